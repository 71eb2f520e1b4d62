from axcarry.layout import two_stage


# the dual of axc7t__xnor2_1: a NOR2 into an AOI21, X = !((A & B) | !(A | B))
def draw():
    return two_stage.draw("axc7t__xor2_1", broken="p", output="X")
