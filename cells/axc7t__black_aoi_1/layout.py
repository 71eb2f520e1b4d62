from axcarry.layout import Cell

# Gates in the order PL, PH | PH, GL, GH: a NAND2 on the left and the AOI21 of
# axc7t__grey_aoi_1 on the right, with both PH gates on one poly bridge under one pad.
#   nfets: VGND | PL | n2 | PH | PN   and   GN | PH | n1 | GL | VGND | GH | GN
#   pfets: VPWR | PL | PN | PH | VPWR   and   m | PH | VPWR | GL | m | GH | GN
# Both bands break between the PH gates, where the two halves share no node. PN rises from
# its n contact through the n channel and a strap left of PH's pad. GN joins its n contacts
# in the n channel and crosses the gap beyond GH's pad, as in the grey cell.
PL, PH_NAND, PH_AOI, GL, GH = 0.475, 0.905, 1.855, 2.285, 2.715
D0, D1, D2, D3, D4, D5, D6 = 0.26, 0.69, 1.12, 1.64, 2.07, 2.50, 2.93
GN_COLUMN = 3.45
HALF = 0.085


def draw():
    cell = Cell("axc7t__black_aoi_1", sites=8)
    cell.rails()
    cell.wells()
    for kind in ("n", "p"):
        cell.diffusion(kind, 0.135, D2 + 0.125)
        cell.diffusion(kind, D3 - 0.125, D6 + 0.125)
    for x in (PL, PH_NAND, PH_AOI, GL, GH):
        cell.gate(x)

    n_li, p_li = cell.contact_li("n"), cell.contact_li("p")
    n_channel, p_channel = cell.channel("n"), cell.channel("p")

    # NAND2
    cell.contact("n", D0, rail=True)
    cell.contact("p", D0, rail=True)
    cell.contact("p", D1)
    cell.contact("n", D2)
    cell.contact("p", D2, rail=True)
    cell.strap(D1, n_channel[0], p_li[1])
    cell.strap(D2, n_li[0], n_channel[1])
    cell.wire(D1, D2, n_channel)

    # AOI21 nfets
    cell.contact("n", D3)
    cell.contact("n", D5, "low", rail=True)
    cell.contact("n", D6)
    for x in (D3, D6):
        cell.strap(x, n_li[0], n_channel[1])
    cell.wire(D3, GN_COLUMN, n_channel)

    # AOI21 pfets
    cell.contact("p", D3)
    cell.contact("p", D4, "high", rail=True)
    cell.contact("p", D5)
    cell.contact("p", D6)
    for x in (D3, D5):
        cell.strap(x, p_channel[0], p_li[1])
    cell.wire(D3, D5, p_channel)
    cell.wire(D6, GN_COLUMN, p_li)

    # output column
    cell.strap(GN_COLUMN, n_channel[0], p_li[1])

    # inputs
    cell.bridge(PH_NAND, PH_AOI)
    cell.pad(0.24, reach=PL)
    cell.pad(1.15, reach=PH_NAND)
    cell.pad(GL, reach=GL)
    cell.pad(2.99, reach=GH)
    cell.li(2.07 - HALF, 1.105, GL, 1.275)
    cell.pin("PL", 0.23, 1.19)
    cell.pin("PH", 1.15, 1.19)
    cell.pin("GL", 2.07, 1.19)
    cell.pin("GH", 2.99, 1.19)
    cell.pin("PN", D1, 0.85, "output")
    cell.pin("GN", GN_COLUMN, 0.85, "output")
    cell.supply_ports()
    return cell
