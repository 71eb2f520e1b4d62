from axcarry.layout import two_stage


# a NAND2 into an OAI21, Y = !((A | B) & !(A & B))
def draw():
    return two_stage.draw("axc7t__xnor2_1", broken="n", output="Y")
