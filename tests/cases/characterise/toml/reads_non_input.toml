[function]
Y = "!(A & C)"
