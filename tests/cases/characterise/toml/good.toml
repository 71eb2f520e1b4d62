[function]
Y = "!(A & B)"
