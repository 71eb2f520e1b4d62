[function
Y = "!(A & B)"
