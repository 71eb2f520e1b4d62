# Deliberate test bug for the faults check of signoff/axc7t.toml, never applied to the product.
# It rewires the extracted axc7t__pg_1 so that the OAI21's inner gates read the GN pin again,
# the connection that made PN's delay follow GN's load.

import sys
from pathlib import Path

netlist = Path("build/extracted/axc7t__pg_1.spice")
lines = netlist.read_text().splitlines()
rewired = 0
for index, line in enumerate(lines):
    fields = line.split()
    if fields and fields[0].upper().startswith("X") and len(fields) > 2 and fields[2] == "inner":
        fields[2] = "GN"
        lines[index] = " ".join(fields)
        rewired += 1
if rewired != 2:
    sys.exit(f"{netlist}: {rewired} gates on the inner node, where the OAI21 has 2")
netlist.write_text("\n".join(lines) + "\n")
