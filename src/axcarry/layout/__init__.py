"""Layout helpers that write Magic Tcl with the kit's layer and device names."""

from axcarry.layout.cell import Cell, filler

__all__ = ["Cell", "filler"]
