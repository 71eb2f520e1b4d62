from axcarry.layout import two_stage


# GN = !(A & B) by the NAND2, PN = !(A ^ B) = !((A | B) & GN) by the OAI21 that reads it
def draw():
    return two_stage.draw("axc7t__pg_1", broken="n", output="PN", inner="GN")
