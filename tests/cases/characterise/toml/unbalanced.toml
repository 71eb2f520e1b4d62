[function]
Y = "!(A & B"
