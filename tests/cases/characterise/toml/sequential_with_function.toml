sequential = "Y holds A from the rising edge of B"

[function]
Y = "!(A & B)"
