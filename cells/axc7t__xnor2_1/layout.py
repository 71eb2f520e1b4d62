from axcarry.layout import Cell

# A NAND2 gives nand = !(A & B), and an OAI21 gives Y = !((A | B) & nand). The devices and
# wires are those of axc7t__pg_1, with nand kept inside the cell.
# Gates A, B | B, A, nand. The B gates share a poly bridge and one pad, and the A gates meet in
# li1 along the n channel, under B's pad.
#   pfets: VPWR | A | nand | B | VPWR | B | p1 | A | Y | nand | VPWR
#   nfets: nand | A | n1 | B | VGND | B | m | A | VGND  and  m | nand | Y
# nand goes up at the left end into the p channel, which takes it to its p contact and to the
# pad of the OAI's nand gate. Y crosses the gap in the pad row next to that pad. The two m
# contacts meet in the n channel over a low VGND contact.
A_NAND, B_NAND, B_OAI, A_OAI, NAND_OAI = 0.60, 1.03, 1.71, 2.14, 3.175
D0, D1, D2, D3, D4, D4_OAI, D5 = 0.26, 0.815, 1.37, 1.925, 2.355, 2.96, 3.39
NAND_PAD = 2.62
HALF = 0.085


def draw():
    cell = Cell("axc7t__xnor2_1", sites=8)
    cell.rails()
    cell.wells()
    cell.diffusion("n", 0.135, D4 + 0.125)
    cell.diffusion("n", D4_OAI - 0.125, D5 + 0.125)
    cell.diffusion("p", 0.135, D5 + 0.125)
    for x in (A_NAND, B_NAND, B_OAI, A_OAI, NAND_OAI):
        cell.gate(x)

    n_li = cell.contact_li("n")
    p_li = cell.contact_li("p")
    n_channel = cell.channel("n")
    p_channel = cell.channel("p")
    pad_row = cell.pad_row()

    # nfets
    for x in (D0, D3, D4_OAI, D5):
        cell.contact("n", x)
    for x in (D2, D4):
        cell.contact("n", x, "low", rail=True)
    cell.strap(D3, n_li[0], n_channel[1])
    cell.strap(D4_OAI, n_li[0], n_channel[1])
    cell.wire(D3, D4_OAI, n_channel)

    # pfets
    for x in (D0, D2, D5):
        cell.contact("p", x, "high", rail=True)
    cell.contact("p", D1)
    cell.contact("p", D4_OAI)

    # nand
    cell.strap(D0, n_li[0], p_channel[1])
    cell.wire(D0, NAND_PAD, p_channel)
    cell.strap(D1, p_channel[0], p_li[1])
    cell.pad(NAND_PAD, reach=NAND_OAI)
    cell.strap(NAND_PAD, pad_row[1], p_channel[0])

    # Y
    cell.strap(D4_OAI, pad_row[0], p_li[1])
    cell.wire(D4_OAI, D5, pad_row)
    cell.strap(D5, n_li[0], pad_row[1])

    # A through the n channel
    cell.pad(A_NAND, reach=A_NAND)
    cell.pad(A_OAI, reach=A_OAI)
    cell.li(A_NAND - HALF, pad_row[0], 0.775, pad_row[1])
    cell.li(0.605, n_channel[0], 0.775, pad_row[1])
    cell.li(0.605, n_channel[0], 1.67, n_channel[1])
    cell.li(1.50, n_channel[0], 1.67, pad_row[1])
    cell.li(1.50, pad_row[0], A_OAI + HALF, pad_row[1])

    # B on one bridge
    cell.bridge(B_NAND, B_OAI)
    cell.pad(1.15, reach=B_NAND)

    cell.pin("A", 0.69, 1.19)
    cell.pin("B", 1.15, 1.19)
    cell.pin("Y", 2.99, 1.19, "output")
    cell.supply_ports()
    return cell
