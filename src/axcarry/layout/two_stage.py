"""NAND2 into OAI21, or NOR2 into AOI21, in 8 sites: the sum cells."""

from axcarry.layout.cell import Cell

A_FIRST, B_FIRST, B_SECOND, A_SECOND, INNER = 0.60, 1.03, 1.71, 2.14, 3.175
D0, D1, D2, D3, D4, D4_SECOND, D5 = 0.26, 0.815, 1.37, 1.925, 2.355, 2.96, 3.39
INNER_PAD = 2.62
HALF = 0.085
RAIL_ROW = {"n": "low", "p": "high"}

# With the n band broken a NAND2 feeds an OAI21, Y = !((A | B) & !(A & B)). With the p band
# broken a NOR2 feeds an AOI21, Y = !((A & B) | !(A | B)). Gates run A, B | B, A, INNER. The B
# gates share one poly bridge and one pad, and the A gates meet in li1 along the broken band's
# channel, beside B's pad.
#   NAND2 and OAI21, pfets: VPWR | A | inner | B | VPWR | B | m | A | Y | inner | VPWR
#                    nfets: inner | A | n1 | B | VGND | B | y | A | VGND  and  y | inner | Y
# The NOR2 and AOI21 exchange the two bands. The inner node leaves its first contact for the far
# band's channel, which takes it to its second contact and to the pad of the last gate, and Y
# crosses the gap in the pad row next to that pad. The complex gate's two y contacts meet in
# the broken band's channel over a contact at the rail.


def covering(*spans):
    return min(span[0] for span in spans), max(span[1] for span in spans)


def gap(lower, upper):
    """The span between two li1 tracks that do not overlap, in either order."""
    return min(lower[1], upper[1]), max(lower[0], upper[0])


def draw(name, broken, output):
    """A sum cell whose strip breaks in band `broken`, with output pin `output`."""
    far = "p" if broken == "n" else "n"
    cell = Cell(name, sites=8)
    cell.rails()
    cell.wells()
    cell.diffusion(broken, 0.135, D4 + 0.125)
    cell.diffusion(broken, D4_SECOND - 0.125, D5 + 0.125)
    cell.diffusion(far, 0.135, D5 + 0.125)
    for x in (A_FIRST, B_FIRST, B_SECOND, A_SECOND, INNER):
        cell.gate(x)

    broken_li, far_li = cell.contact_li(broken), cell.contact_li(far)
    broken_channel, far_channel = cell.channel(broken), cell.channel(far)
    pad_row = cell.pad_row()

    # broken band
    for x in (D0, D3, D4_SECOND, D5):
        cell.contact(broken, x)
    for x in (D2, D4):
        cell.contact(broken, x, RAIL_ROW[broken], rail=True)
    cell.strap(D3, *covering(broken_li, broken_channel))
    cell.strap(D4_SECOND, *covering(broken_li, broken_channel))
    cell.wire(D3, D4_SECOND, broken_channel)

    # far band, one strip
    for x in (D0, D2, D5):
        cell.contact(far, x, RAIL_ROW[far], rail=True)
    cell.contact(far, D1)
    cell.contact(far, D4_SECOND)

    # inner node
    cell.strap(D0, *covering(broken_li, far_channel))
    cell.wire(D0, INNER_PAD, far_channel)
    cell.strap(D1, *covering(far_channel, far_li))
    cell.pad(INNER_PAD, reach=INNER)
    cell.strap(INNER_PAD, *gap(pad_row, far_channel))

    # output
    cell.strap(D4_SECOND, *covering(pad_row, far_li))
    cell.wire(D4_SECOND, D5, pad_row)
    cell.strap(D5, *covering(broken_li, pad_row))

    # A through the broken band's channel
    cell.pad(A_FIRST, reach=A_FIRST)
    cell.pad(A_SECOND, reach=A_SECOND)
    cell.li(A_FIRST - HALF, pad_row[0], 0.775, pad_row[1])
    a_column = covering(broken_channel, pad_row)
    cell.li(0.605, a_column[0], 0.775, a_column[1])
    cell.li(0.605, broken_channel[0], 1.67, broken_channel[1])
    cell.li(1.50, a_column[0], 1.67, a_column[1])
    cell.li(1.50, pad_row[0], A_SECOND + HALF, pad_row[1])

    # B on one bridge
    cell.bridge(B_FIRST, B_SECOND)
    cell.pad(1.15, reach=B_FIRST)

    cell.pin("A", 0.69, 1.19)
    cell.pin("B", 1.15, 1.19)
    cell.pin(output, 2.99, 1.19, "output")
    cell.supply_ports()
    return cell
