from axcarry.layout import Cell

# A NOR2 gives nor = !(A | B), and an AOI21 gives X = !((A & B) | nor). This is axc7t__pg_1
# with the bands swapped: the nfets run in one strip and the pfets break before the nor gate.
# Gates A, B | B, A, nor. The B gates share a poly bridge and one pad, and the A gates meet in
# li1 along the p channel, above B's pad.
#   nfets: VGND | A | nor | B | VGND | B | n1 | A | X | nor | VGND
#   pfets: nor | A | p1 | B | VPWR | B | m | A | VPWR  and  m | nor | X
# nor comes down at the left end into the n channel, which takes it to its n contact and to
# the pad of the AOI's nor gate. X crosses the gap in the pad row next to that pad. The two m
# contacts meet in the p channel under a high VPWR contact.
A_NOR, B_NOR, B_AOI, A_AOI, NOR_AOI = 0.60, 1.03, 1.71, 2.14, 3.175
D0, D1, D2, D3, D4, D4_AOI, D5 = 0.26, 0.815, 1.37, 1.925, 2.355, 2.96, 3.39
NOR_PAD = 2.62
HALF = 0.085


def draw():
    cell = Cell("axc7t__xor2_1", sites=8)
    cell.rails()
    cell.wells()
    cell.diffusion("n", 0.135, D5 + 0.125)
    cell.diffusion("p", 0.135, D4 + 0.125)
    cell.diffusion("p", D4_AOI - 0.125, D5 + 0.125)
    for x in (A_NOR, B_NOR, B_AOI, A_AOI, NOR_AOI):
        cell.gate(x)

    n_li = cell.contact_li("n")
    p_li = cell.contact_li("p")
    n_channel = cell.channel("n")
    p_channel = cell.channel("p")
    pad_row = cell.pad_row()

    # pfets
    for x in (D0, D3, D4_AOI, D5):
        cell.contact("p", x)
    for x in (D2, D4):
        cell.contact("p", x, "high", rail=True)
    cell.strap(D3, p_channel[0], p_li[1])
    cell.strap(D4_AOI, p_channel[0], p_li[1])
    cell.wire(D3, D4_AOI, p_channel)

    # nfets
    for x in (D0, D2, D5):
        cell.contact("n", x, "low", rail=True)
    cell.contact("n", D1)
    cell.contact("n", D4_AOI)

    # nor
    cell.strap(D0, n_channel[0], p_li[1])
    cell.wire(D0, NOR_PAD, n_channel)
    cell.strap(D1, n_li[0], n_channel[1])
    cell.pad(NOR_PAD, reach=NOR_AOI)
    cell.strap(NOR_PAD, n_channel[1], pad_row[0])

    # X
    cell.strap(D4_AOI, n_li[0], pad_row[1])
    cell.wire(D4_AOI, D5, pad_row)
    cell.strap(D5, pad_row[0], p_li[1])

    # A through the p channel
    cell.pad(A_NOR, reach=A_NOR)
    cell.pad(A_AOI, reach=A_AOI)
    cell.li(A_NOR - HALF, pad_row[0], 0.775, pad_row[1])
    cell.li(0.605, pad_row[0], 0.775, p_channel[1])
    cell.li(0.605, p_channel[0], 1.67, p_channel[1])
    cell.li(1.50, pad_row[0], 1.67, p_channel[1])
    cell.li(1.50, pad_row[0], A_AOI + HALF, pad_row[1])

    # B on one bridge
    cell.bridge(B_NOR, B_AOI)
    cell.pad(1.15, reach=B_NOR)

    cell.pin("A", 0.69, 1.19)
    cell.pin("B", 1.15, 1.19)
    cell.pin("X", 2.99, 1.19, "output")
    cell.supply_ports()
    return cell
