from axcarry.layout import Cell

# P = !(PNH | PNL) by a NOR2 and G = !(GNH & (PNH | GNL)) by an OAI21, gates in the order
# PNL, PNH | PNH, GNL, GNH, with the two PNH gates on one poly bridge and one pad.
#   pfets: P | PNL | k | PNH | VPWR | PNH | m | GNL | G | GNH | VPWR, one strip
#   nfets: VGND | PNL | P | PNH | VGND | PNH | n1 | GNL | VGND  and  n1 | GNH | G
# The nfets break before GNH, which leaves room for GNH's pad on the left of its gate, so G
# rises on the pin track beside its n contact with no column of its own. P rises straight
# above its n contact and runs along the p channel to the left end. n1 is joined in the n
# channel over a low VGND contact.
PNL, PNH_NOR, PNH_OAI, GNL, GNH = 0.475, 0.905, 1.335, 1.765, 2.715
D0, D1, D2, D3, D4, D5, D6 = 0.26, 0.69, 1.12, 1.55, 1.98, 2.50, 2.93
GNH_PAD = 2.59
OUT = 2.99


def draw():
    cell = Cell("axc7t__black_oai_1", sites=7)
    cell.rails()
    cell.wells()
    cell.diffusion("n", 0.135, D4 + 0.125)
    cell.diffusion("n", D5 - 0.125, D6 + 0.125)
    cell.diffusion("p", 0.135, D6 + 0.125)
    for x in (PNL, PNH_NOR, PNH_OAI, GNL, GNH):
        cell.gate(x)

    n_li, p_li = cell.contact_li("n"), cell.contact_li("p")
    n_channel, p_channel = cell.channel("n"), cell.channel("p")

    # nfets
    for x in (D0, D2):
        cell.contact("n", x, rail=True)
    cell.contact("n", D4, "low", rail=True)
    for x in (D1, D3, D5, D6):
        cell.contact("n", x)
    for x in (D3, D5):
        cell.strap(x, n_li[0], n_channel[1])
    cell.wire(D3, D5, n_channel)

    # pfets
    for x in (D2, D6):
        cell.contact("p", x, "high", rail=True)
    for x in (D0, D5):
        cell.contact("p", x)
        cell.strap(x, p_channel[0], p_li[1])

    # P: straight up from its n contact, then left along the p channel
    cell.strap(D1, n_li[0], p_channel[1])
    cell.wire(D0, D1, p_channel)

    # G: up the pin track beside its n contact, then left along the p channel
    cell.strap(OUT, n_li[0], p_channel[1])
    cell.wire(D5, OUT, p_channel)

    # inputs
    cell.pad(0.24, reach=PNL)
    cell.bridge(PNH_NOR, PNH_OAI)
    cell.pad(1.15, reach=PNH_NOR)
    cell.pad(GNL, reach=GNL)
    cell.pad(GNH_PAD, reach=GNH)
    cell.li(1.525, 1.105, GNL, 1.275)
    cell.pin("PNL", 0.23, 1.19)
    cell.pin("PNH", 1.15, 1.19)
    cell.pin("GNL", 1.61, 1.19)
    cell.pin("GNH", 2.53, 1.19)
    cell.pin("P", D1, 0.85, "output")
    cell.pin("G", OUT, 0.85, "output")
    cell.supply_ports()
    return cell
