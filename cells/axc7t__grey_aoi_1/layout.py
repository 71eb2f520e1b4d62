from axcarry.layout import Cell

# Gates in the order PH, GL, GH. The nfets run GN | PH | n1 | GL | VGND | GH | GN, so GN
# appears at both ends and is joined in the n channel. The pfets run m | PH | VPWR | GL | m |
# GH | GN, so m is joined in the p channel over a high VPWR contact. GH's pad reaches out to
# the right, and GN crosses the gap in a column of its own beyond it.
PH, GL, GH = 0.475, 0.905, 1.335
C0, C1, C2, C3 = 0.26, 0.69, 1.12, 1.55
OUT = 2.07


def draw():
    cell = Cell("axc7t__grey_aoi_1", sites=5)
    cell.rails()
    cell.wells()
    for kind in ("n", "p"):
        cell.diffusion(kind, 0.135, 1.675)
    for x in (PH, GL, GH):
        cell.gate(x)

    # nfets
    n_channel = cell.channel("n")
    cell.contact("n", C0)
    cell.contact("n", C2, "low", rail=True)
    cell.contact("n", C3)
    n_li, p_li = cell.contact_li("n"), cell.contact_li("p")
    cell.strap(C0, n_li[0], n_channel[1])
    cell.strap(C3, n_li[0], n_channel[1])
    cell.wire(C0, OUT, n_channel)

    # pfets
    p_channel = cell.channel("p")
    cell.contact("p", C0)
    cell.contact("p", C1, "high", rail=True)
    cell.contact("p", C2)
    cell.contact("p", C3)
    for x in (C0, C2):
        cell.strap(x, p_channel[0], p_li[1])
    cell.wire(C0, C2, p_channel)
    cell.wire(C3, OUT, p_li)

    # output column
    cell.strap(OUT, n_channel[0], p_li[1])

    # inputs
    cell.pad(0.24, reach=PH)
    cell.pad(GL, reach=GL)
    cell.pad(1.40, reach=GH)
    cell.li(0.605, 1.105, GL, 1.275)
    cell.li(1.40, 1.105, 1.695, 1.275)
    cell.pin("PH", 0.23, 1.19)
    cell.pin("GL", 0.69, 1.19)
    cell.pin("GH", 1.61, 1.19)
    cell.pin("GN", OUT, 0.85, "output")
    cell.supply_ports()
    return cell
