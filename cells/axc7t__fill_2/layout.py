from axcarry.layout import filler


def draw():
    return filler("axc7t__fill_2", sites=2)
