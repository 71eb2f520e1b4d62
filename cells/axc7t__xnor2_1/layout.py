from axcarry.layout import two_stage


# axc7t__pg_1 with the NAND2's output kept inside: Y = !((A | B) & !(A & B))
def draw():
    return two_stage.draw("axc7t__xnor2_1", broken="n", output="Y")
