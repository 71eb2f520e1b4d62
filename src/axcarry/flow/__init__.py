"""The place-and-route flow of the axc7t blocks: LEF reading, netlists and OpenROAD runs."""
