from axcarry.layout import Cell

# Blocks from left to right: master latch, MB inverter, clock buffer, slave latch, Q inverter,
# AOI22, SHB inverter, shadow latch (mirrored) and WINB inverter.
#
# In each latch the transmission gate and the clocked feedback share their clock columns, with
# the feedback stacks turned so that the clocked device sits at the rail:
#   n: DN | TN | X | DATA | x | TP | VGND     p: VPWR | TN | x | DATA | X | TP | DN
# DN (D, MB, D) and X (M, S, SH) have to cross. DN stays on li1, with a strap at its nfet, the
# high channel and a stub to its pfet. X climbs a strap to the pad row and reaches its pfet on
# met1. The data gate (MB, Q, SHB) takes its net on the low channel from the inverter beside it.
#
# D feeds both the master and the shadow latch, so it crosses the cell on met1 track 0.51, and
# Magic's LEF lists that wire under D's pin.

# rows and channels (um)
N_LI = (0.255, 0.585)
N_CUT = (0.335, 0.505)
P_LI = (1.785, 2.115)
P_CUT = (1.865, 2.035)
LOW = (0.755, 0.925)
HIGH = (1.445, 1.615)
PAD_CUT = (1.10, 1.27)
PAD_TALL = (1.02, 1.35)
PAD_LOW_CUT = (1.02, 1.19)  # a low pad's li clears the high channel, so it needs no width
PAD_LOW = (0.94, 1.27)
NPC_BOTTOM = 0.92  # npc 0.10 under a low pad's contact (licon.15)
STRAP_TOP = 1.275  # X's strap stops under the high channel

# mcon centres, one per row, and met1 track centres
VIA_Y = {"n": 0.495, "low": 0.84, "pad": 1.185, "high": 1.53, "p": 1.885}
TRACK = {1: 0.51, 2: 0.85, 3: 1.19, 4: 1.53, 5: 1.87}

HALF = 0.085
WIRE = 0.07

# latch columns and pads, from the DN contact
LATCH = {"c0": 0.0, "g0": 0.34, "c1": 0.77, "g1": 0.985, "c2": 1.235, "g2": 1.53, "c3": 1.745,
         "p0": 0.34, "p1": 1.11, "p2": 1.59}
# the shadow latch's first gate has no pad: poly in the pad row joins it to the WINB inverter's gate
LATCH_BRIDGED = {"c0": 0.0, "g0": 0.215, "c1": 0.43, "g1": 0.645, "c2": 0.88, "g2": 1.19, "c3": 1.405,
                 "p1": 0.77, "p2": 1.25}
BREAK = 0.52  # contact to contact across a diffusion break
END = 0.125  # diffusion past a contact's centre


class RazorCell(Cell):
    def npc_band(self):
        """npc from 0.92 um for the low pads; it still overlaps the neighbours' band and merges."""
        t = self.t
        return [(0, NPC_BOTTOM, self.width, t.poly_contact_top + 0.10)]


class Razor:
    def __init__(self, sites):
        self.cell = RazorCell("axc7t__razor_1", sites=sites)
        self.cell.has_pads = True

    # li1
    def li(self, x0, y0, x1, y1):
        self.cell.li(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def strap(self, x, y0, y1):
        self.cell.strap(x, min(y0, y1), max(y0, y1))

    def run(self, x0, x1, span):
        self.cell.wire(min(x0, x1), max(x0, x1), span)

    # devices
    def diffusion(self, x0, x1):
        for kind in ("n", "p"):
            self.cell.diffusion(kind, x0 - END, x1 + END)

    def contact(self, kind, x, rail=False):
        cut, li = (N_CUT, N_LI) if kind == "n" else (P_CUT, P_LI)
        self.cell.paint("ndc" if kind == "n" else "pdc", x - HALF, cut[0], x + HALF, cut[1])
        y0, y1 = li
        if rail and kind == "n":
            y0 = 0
        elif rail:
            y1 = self.cell.t.height
        self.strap(x, y0, y1)

    def output(self, x):
        """n and p contacts at x joined by a strap across the gap."""
        self.contact("n", x)
        self.contact("p", x)
        self.strap(x, N_LI[0], P_LI[1])

    def pad(self, x, gate, shape="tall"):
        """A poly contact at x on the gate at `gate`.

        A wide pad lets a channel pass above and below it; a low pad clears the high channel
        but not the low one.
        """
        cell = self.cell
        cut, span = (PAD_LOW_CUT, PAD_LOW) if shape == "low" else (PAD_CUT, PAD_TALL)
        cell.paint("pc", x - HALF, cut[0], x + HALF, cut[1])
        cell.poly(min(x - 0.135, gate - 0.075), span[0], max(x + 0.135, gate + 0.075), span[1])
        if shape == "wide":
            self.li(x - 0.165, PAD_CUT[0], x + 0.165, PAD_CUT[1])
        else:
            self.strap(x, *span)

    # met1
    def via(self, x, row):
        self.cell.mcon(x, VIA_Y[row])

    def wire(self, x0, x1, track):
        y = TRACK[track]
        self.cell.metal(min(x0, x1) - WIRE, y - WIRE, max(x0, x1) + WIRE, y + WIRE)

    def drop(self, x, y0, y1):
        self.cell.metal(x - WIRE, min(y0, y1), x + WIRE, max(y0, y1))


def latch(r, at, flip, bridged=False):
    """Columns of a latch from its DN contact at x = at, running right, or left with flip."""
    sign = -1 if flip else 1
    table = LATCH_BRIDGED if bridged else LATCH
    x = {name: round(at + sign * value, 4) for name, value in table.items()}
    r.diffusion(min(x["c0"], x["c3"]), max(x["c0"], x["c3"]))
    for gate in ("g0", "g1", "g2"):
        r.cell.gate(x[gate])

    # DN: strap at its nfet, high channel, stub to its pfet
    r.contact("n", x["c0"])
    r.contact("p", x["c3"])
    r.strap(x["c0"], N_LI[0], HIGH[1])
    r.run(x["c0"], x["c3"], HIGH)
    r.strap(x["c3"], HIGH[0], P_LI[0])

    # X: strap to the pad row, met1 over to its pfet
    r.contact("n", x["c1"])
    r.contact("p", x["c2"])
    r.strap(x["c1"], N_LI[0], STRAP_TOP)
    r.via(x["c1"], "pad")
    r.wire(x["c1"], x["c2"], 3)
    r.drop(x["c2"], TRACK[3], TRACK[5])
    r.via(x["c2"], "p")

    # rails
    r.contact("p", x["c0"], rail=True)
    r.contact("n", x["c3"], rail=True)

    # pads: the data gate reaches down to the low channel
    if not bridged:
        r.pad(x["p0"], x["g0"], "low")
    r.pad(x["p1"], x["g1"], "low")
    r.pad(x["p2"], x["g2"], "wide")
    r.strap(x["p1"], LOW[0], PAD_LOW[0])
    return x


def inverter(r, rail):
    """rails | gate | output, running right from the rail contact, with a wide pad beside it."""
    x = {"r": rail, "g": rail + 0.215, "o": rail + 0.43, "pad": rail + 0.01}
    r.diffusion(x["r"], x["o"])
    r.cell.gate(x["g"])
    r.contact("n", x["r"], rail=True)
    r.contact("p", x["r"], rail=True)
    r.output(x["o"])
    r.pad(x["pad"], x["g"], "wide")
    return x


def aligned(x, offset=0.0):
    """The least x' >= x that puts x' + offset on a pin track."""
    k = -(-(x + offset - 0.23 - 1e-9) // 0.46)
    return round(0.23 + 0.46 * k - offset, 4)


def draw(sites=32):
    r = Razor(sites)
    cell = r.cell
    cell.rails()
    cell.wells()

    # master latch
    m = latch(r, 0.26, flip=False)
    r.via(m["c0"], "n")  # D onto track 0.51

    # MB inverter: M comes down to the high channel beside the latch and runs to the pad
    drop_m = m["c3"] + 0.34
    inv_m = inverter(r, m["c3"] + BREAK)
    r.wire(m["c2"], drop_m, 5)
    r.drop(drop_m, TRACK[4], TRACK[5])
    r.via(drop_m, "high")
    r.run(drop_m, inv_m["pad"], HIGH)
    r.strap(inv_m["pad"], PAD_CUT[1], HIGH[0])
    r.run(m["p1"], inv_m["o"], LOW)  # MB to the master's data gate

    # clock buffer: CKN | CLK | rails | CKN | CKP; CLK's pin lies over the low CKN pad
    ckn = inv_m["o"] + BREAK
    clk_pad = ckn + 0.42
    ckn_pad = ckn + 0.90
    rail_c = ckn + 0.66
    ckp = ckn + 1.24
    r.diffusion(ckn, ckp)
    cell.gate(clk_pad)
    cell.gate(ckn_pad)
    r.output(ckn)
    r.output(ckp)
    r.contact("n", rail_c, rail=True)
    r.contact("p", rail_c, rail=True)
    r.pad(clk_pad, clk_pad, "wide")
    r.strap(clk_pad, PAD_CUT[1], HIGH[1])  # CLK's pin on the high channel
    clk_pin = aligned(ckn + 0.34)
    r.run(clk_pad, clk_pin, HIGH)
    r.pad(ckn_pad, ckn_pad, "low")
    r.run(ckn, ckn_pad, LOW)
    r.strap(ckn_pad, LOW[0], PAD_LOW[0])

    # slave latch
    s = latch(r, ckp + BREAK, flip=False)

    # Q inverter
    inv_q = inverter(r, s["c3"] + BREAK)
    r.run(s["p1"], inv_q["o"], LOW)  # Q to the slave's data gate

    # AOI22, gates SH, Q, S, SHB; the SH pad sits left of its gate to bring ERR onto a pin track
    a0 = aligned(inv_q["o"] + BREAK, 0.975)
    a2 = a0 + 0.975
    a = {"a0": a0, "sh": a0 + 0.215, "sh_pad": a0 + 0.135, "a1": a0 + 0.43, "q": a0 + 0.645,
         "q_pad": a0 + 0.635, "a2": a2, "s": a2 + 0.42, "s_pad": a2 + 0.445, "a3": a2 + 0.65,
         "shb": a2 + 0.865, "shb_pad": a2 + 0.99, "a4": a2 + 1.08}
    r.diffusion(a["a0"], a["a4"])
    for gate in ("sh", "q", "s", "shb"):
        cell.gate(a[gate])
    r.contact("n", a["a0"], rail=True)
    r.contact("n", a["a4"], rail=True)
    r.contact("n", a["a2"])
    r.contact("p", a["a1"], rail=True)
    for name in ("a0", "a2", "a4"):
        r.contact("p", a[name])
        r.via(a[name], "p")
    r.wire(a["a0"], a["a4"], 5)  # e1
    r.contact("p", a["a3"])
    r.strap(a["a2"], N_LI[0], HIGH[1])  # ERR
    r.run(a["a2"], a["a3"], HIGH)
    r.strap(a["a3"], HIGH[0], P_LI[0])
    r.pad(a["sh_pad"], a["sh"], "wide")
    r.pad(a["q_pad"], a["q"])
    r.strap(a["q_pad"], LOW[0], PAD_TALL[0])
    r.run(inv_q["o"], a["q_pad"], LOW)  # Q
    r.pad(a["s_pad"], a["s"], "wide")
    r.pad(a["shb_pad"], a["shb"], "wide")

    # SHB inverter: SHB | SH | rails
    o_sh = a["a4"] + BREAK
    inv_sh = {"o": o_sh, "g": o_sh + 0.215, "r": o_sh + 0.43, "pad": o_sh + 0.42}
    r.diffusion(inv_sh["o"], inv_sh["r"])
    cell.gate(inv_sh["g"])
    r.output(inv_sh["o"])
    r.contact("n", inv_sh["r"], rail=True)
    r.contact("p", inv_sh["r"], rail=True)
    r.pad(inv_sh["pad"], inv_sh["g"], "wide")
    r.run(a["shb_pad"], inv_sh["o"], PAD_CUT)  # SHB to the AOI

    # shadow latch, mirrored: its DN contact is its rightmost column
    h = latch(r, inv_sh["r"] + BREAK + LATCH_BRIDGED["c3"], flip=True, bridged=True)
    r.run(inv_sh["o"], h["p1"], LOW)  # SHB to the shadow's data gate
    r.via(h["c0"], "n")  # D from track 0.51

    # WINB inverter: rails | WIN | WINB; its gate and the shadow's first gate share one pad
    pad_w = aligned(h["c0"] + 0.34)
    rail_w = max(h["c0"] + BREAK, pad_w - 0.09)
    inv_w = {"r": rail_w, "g": rail_w + 0.215, "o": rail_w + 0.43, "pad": pad_w}
    r.diffusion(inv_w["r"], inv_w["o"])
    cell.gate(inv_w["g"])
    r.contact("n", inv_w["r"], rail=True)
    r.contact("p", inv_w["r"], rail=True)
    r.output(inv_w["o"])
    cell.poly(h["g0"] - 0.075, PAD_TALL[0], inv_w["g"] + 0.075, PAD_TALL[1])
    r.pad(pad_w, inv_w["g"])
    win_pin = pad_w

    # met1: D along track 0.51
    r.wire(m["c0"], h["c0"], 1)

    # CKN: buffer output to the master's first gate, the CKP inverter and the slave's last gate
    r.via(ckn, "low")
    r.wire(m["p0"], s["p2"], 2)
    for x in (m["p0"], s["p2"]):
        r.drop(x, TRACK[2], TRACK[3])
        r.via(x, "pad")

    # CKP: master's last gate and slave's first gate along track 1.19
    r.via(ckp, "pad")
    r.wire(m["p2"], s["p0"], 3)
    r.via(m["p2"], "pad")
    r.via(s["p0"], "pad")

    # MB: from the inverter on track 1.87 to the slave's high channel
    mb_drop = s["c0"] - 0.05
    r.run(mb_drop, s["c0"], HIGH)
    r.via(inv_m["o"], "p")
    r.wire(inv_m["o"], mb_drop, 5)
    r.drop(mb_drop, TRACK[4], TRACK[5])
    r.via(mb_drop, "high")

    # S: slave to its inverter's pad, then on track 1.53 to the AOI
    s_turn = inv_q["o"] + 0.07
    r.wire(s["c2"], s_turn, 5)
    r.drop(inv_q["pad"], TRACK[3], TRACK[5])
    r.via(inv_q["pad"], "pad")
    r.drop(s_turn, TRACK[4], TRACK[5])
    r.wire(s_turn, a["s_pad"], 4)
    r.drop(a["s_pad"], TRACK[3], TRACK[4])
    r.via(a["s_pad"], "pad")

    # SH: shadow to its inverter's pad, then on track 0.85 to the AOI
    r.wire(inv_sh["pad"], h["c2"], 5)
    r.drop(inv_sh["pad"], TRACK[2], TRACK[5])
    r.via(inv_sh["pad"], "pad")
    r.wire(a["sh_pad"], inv_sh["pad"], 2)
    r.drop(a["sh_pad"], TRACK[2], TRACK[3])
    r.via(a["sh_pad"], "pad")

    # WINB to the shadow latch
    winb_turn = h["c0"] + 0.36  # clear of D's mcon
    r.via(inv_w["o"], "n")
    r.wire(winb_turn, inv_w["o"], 1)
    r.drop(winb_turn, TRACK[1], TRACK[2])
    r.wire(h["p2"], winb_turn, 2)
    r.drop(h["p2"], TRACK[2], TRACK[3])
    r.via(h["p2"], "pad")

    # pins
    cell.pin("D", 0.23, 0.51)
    cell.pin("CLK", clk_pin, 1.53)
    cell.pin("ERR", round(a["a2"], 4), 1.19, "output")
    cell.pin("WIN", win_pin, 1.19)
    q_pin = aligned(inv_q["o"])
    r.li(inv_q["o"] - HALF, LOW[0], q_pin + HALF, TRACK[2] + HALF)
    cell.pin("Q", q_pin, TRACK[2], "output")
    cell.supply_ports()
    return cell
