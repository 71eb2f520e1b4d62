no_logic = "a NAND is logic"
[function]
Y = "!(A & B)"
