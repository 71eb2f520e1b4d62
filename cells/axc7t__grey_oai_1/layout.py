from axcarry.layout import Cell

# Gates in the order PNH, GNL, GNH. The pfets run VPWR | PNH | m | GNL | G | GNH | VPWR, so G
# has a single p drain, shared by GNL and GNH, and m needs no contact. The nfets run n1 | PNH |
# VGND | GNL | n1 | GNH | G, so n1 is joined in the n channel over a low VGND contact. GNH's pad
# reaches out to the right, and G crosses the gap in a column of its own beyond it.
PNH, GNL, GNH = 0.475, 0.905, 1.335
C0, C1, C2, C3 = 0.26, 0.69, 1.12, 1.55
OUT = 2.07


def draw():
    cell = Cell("axc7t__grey_oai_1", sites=5)
    cell.rails()
    cell.wells()
    for kind in ("n", "p"):
        cell.diffusion(kind, 0.135, 1.675)
    for x in (PNH, GNL, GNH):
        cell.gate(x)

    n_li, p_li = cell.contact_li("n"), cell.contact_li("p")
    n_channel, p_channel = cell.channel("n"), cell.channel("p")

    # nfets
    cell.contact("n", C0)
    cell.contact("n", C1, "low", rail=True)
    cell.contact("n", C2)
    cell.contact("n", C3)
    for x in (C0, C2):
        cell.strap(x, n_li[0], n_channel[1])
    cell.wire(C0, C2, n_channel)
    cell.wire(C3, OUT, n_li)

    # pfets
    cell.contact("p", C0, rail=True)
    cell.contact("p", C2)
    cell.contact("p", C3, "high", rail=True)
    cell.strap(C2, p_channel[0], p_li[1])
    cell.wire(C2, OUT, p_channel)

    # output column
    cell.strap(OUT, n_li[0], p_channel[1])

    # inputs
    cell.pad(0.24, reach=PNH)
    cell.pad(GNL, reach=GNL)
    cell.pad(1.40, reach=GNH)
    cell.li(0.605, 1.105, GNL, 1.275)
    cell.li(1.40, 1.105, 1.695, 1.275)
    cell.pin("PNH", 0.23, 1.19)
    cell.pin("GNL", 0.69, 1.19)
    cell.pin("GNH", 1.61, 1.19)
    cell.pin("G", OUT, 0.85, "output")
    cell.supply_ports()
    return cell
