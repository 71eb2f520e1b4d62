# Test case: a library of a NAND2, a tap and a block that does not sit in rows
kind = "cells"
kit = "sky130"

[library]
cells = ["case__nand2_1", "case__tap_1", "case__block"]

[[cell]]
name = "case__block"
row = false
