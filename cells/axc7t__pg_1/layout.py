from axcarry.layout import Cell

# GN = !(A & B) by one NAND2, PN = !((A | B) & inner) by an OAI21 that reads a second NAND2.
# Gates run I, A1, B1 | B2, A2, A3, B3, and each column pairs an nfet and a pfet of one input
# but not always of one sub-circuit:
#   pfets: VPWR | I | PN | A1 | m | B1 | VPWR | B2 | inner | A2 | VPWR | A3 | GN | B3 | VPWR
#   nfets: PN | I | y | A1 | VGND | B1 | y  and  inner | B2 | n2 | A2 | VGND | A3 | n1 | B3 | GN
# PN rises at the left edge and crosses over I in the p channel, and GN does the same at the
# right edge, so neither cuts the cell. inner rises in the nfet gap, left of B2's pad, and runs
# along the p channel back to I's pad. That shuts A1's pad in, so A1 reaches A2 and A3 by one
# met1 jumper over inner's strap, while B1 and B2 share a poly bridge under it. y is joined in
# the n channel.
I, A1, B1, B2, A2, A3, B3 = 0.475, 1.11, 1.79, 2.74, 3.17, 3.60, 4.085
D0, D1, D2, D3, D4, D5, D6, D7, D8 = 0.26, 0.69, 1.45, 2.005, 2.525, 2.955, 3.385, 3.84, 4.30
INNER_DROP, INNER_RISE = 1.03, 2.345
A1_PAD, B2_PAD, B2_DOWN, B3_PAD = 1.37, 2.685, 2.865, 4.03
GN_STRAP = 4.37
JUMPER = (2.005, 3.205)


def draw():
    cell = Cell("axc7t__pg_1", sites=10)
    cell.rails()
    cell.wells()
    cell.diffusion("n", 0.135, D3 + 0.125)
    cell.diffusion("n", D4 - 0.125, D8 + 0.125)
    cell.diffusion("p", 0.135, D8 + 0.125)
    for x in (I, A1, B1, B2, A2, A3, B3):
        cell.gate(x)

    n_li = cell.contact_li("n")
    n_channel, p_channel = cell.channel("n"), cell.channel("p")
    pad_row = cell.pad_row()

    # rails
    for x in (D0, D3, D6, D8):
        cell.contact("p", x, "high", rail=True)
    for x in (D2, D6):
        cell.contact("n", x, "low", rail=True)

    # PN
    cell.contact("n", D0)
    cell.contact("p", D1)
    cell.strap(D0, n_li[0], p_channel[1])
    cell.wire(D0, D1, p_channel)

    # y
    for x in (D1, D3):
        cell.contact("n", x)
        cell.strap(x, n_li[0], n_channel[1])
    cell.wire(D1, D3, n_channel)

    # inner, from its n contact along the p channel to I's pad
    cell.contact("n", D4)
    cell.contact("p", D5)
    cell.strap(D4, n_li[0], n_channel[1])
    cell.wire(INNER_RISE, D4, n_channel)
    cell.strap(INNER_RISE, n_channel[0], p_channel[1])
    cell.wire(INNER_DROP, D5, p_channel)
    cell.strap(INNER_DROP, pad_row[0], p_channel[1])
    cell.pad(D1, reach=I)
    cell.wire(D1, INNER_DROP, pad_row)

    # GN; its strap stands right of the n contact to leave B3's pad room
    cell.contact("n", D8, "low")
    cell.contact("p", D7)
    cell.strap(GN_STRAP, n_li[0], p_channel[1])
    cell.wire(D7, GN_STRAP, p_channel)

    # B: bridge under inner's strap, then the n channel to B3
    cell.bridge(B1, B2)
    cell.pad(B2_PAD, reach=B2)
    cell.wire(B2_PAD, B2_DOWN, pad_row)
    cell.strap(B2_DOWN, n_channel[0], pad_row[1])
    cell.wire(B2_DOWN, B3_PAD, n_channel)
    cell.strap(B3_PAD, n_channel[0], pad_row[1])
    cell.pad(B3_PAD, reach=B3)

    # A: A1's pad and the A2-A3 bridge, joined over inner's strap on met1
    cell.pad(A1_PAD, reach=A1)
    cell.wire(A1_PAD, JUMPER[0], pad_row)
    cell.bridge(A2, A3)
    cell.pad(D6, reach=A2)
    cell.wire(JUMPER[1], D6, pad_row)
    y = (pad_row[0] + pad_row[1]) / 2
    for x in JUMPER:
        cell.mcon(x, y)
    cell.metal(JUMPER[0] - 0.145, y - 0.115, JUMPER[1] + 0.145, y + 0.115)

    cell.pin("A", 1.61, 1.19)
    cell.pin("B", 3.91, 1.19)
    cell.pin("PN", 0.23, 0.85, "output")
    cell.pin("GN", 4.37, 0.85, "output")
    cell.supply_ports()
    return cell
