[function]
Y = "!A"
