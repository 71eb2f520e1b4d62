[function]
Y = "!(A & B)"
Z = "A"
