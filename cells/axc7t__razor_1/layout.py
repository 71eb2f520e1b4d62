from axcarry.layout import Cell

# rows, lanes and tracks (um)
N_LI = (0.255, 0.585)
N_CUT = (0.335, 0.505)
P_LI = (1.785, 2.115)
P_CUT = (1.865, 2.035)
LOW = (0.755, 0.925)
HIGH = (1.445, 1.615)
PAD_CUT = {"low": (1.02, 1.19), "mid": (1.10, 1.27)}
PAD_POLY = {"low": (0.94, 1.27), "mid": (1.02, 1.35)}
NPC_BOTTOM = 0.92  # npc 0.10 under a low pad's contact (licon.15)
VIA_Y = {"n": 0.495, "low": 0.84, "pad": 1.185, "high": 1.53, "p": 1.885}
TRACK = {1: 0.51, 2: 0.85, 3: 1.19, 4: 1.53, 5: 1.87}

HALF = 0.085
WIRE = 0.07
END = 0.125  # diffusion past a contact's centre
GATE_HALF = 0.075

# column centres (um), left to right
X = {
    # S inverter, slave, clock pair, M inverter, master and D
    "a0": 0.26, "gS": 0.475, "pS": 0.6, "a1": 0.69, "c0": 1.21, "gCKP": 1.425, "pCKP": 1.5,
    "vCKP": 1.58, "c1": 1.64, "gSB": 1.92, "pSB": 2, "c2": 2.42, "gCKN": 2.635, "pCKN": 2.76,
    "c3": 2.85, "k0": 3.37, "gCLK": 3.585, "pCLK": 3.79, "k1": 3.8, "pinCLK": 3.91, "gCKNi": 4.21,
    "pCKNi": 4.34, "k2": 4.68, "kCKP": 4.71, "vMB": 5.035, "jCKN0": 5.065, "b0": 5.2, "gM": 5.415,
    "pM": 5.54, "b1": 5.63, "jCKN1": 5.895, "d0": 6.25, "gA0": 6.465, "pA0": 6.62, "d1": 6.68,
    "gA1": 7.04, "pMB": 7.12, "d2": 7.54, "gA2": 7.755, "pCKPm": 7.97, "d3": 7.97, "gD": 8.39,
    "pinD": 8.51, "pD": 8.51, "d4": 8.875,
    # shadow latch, WIN pair, SH pair, comparator, Q inverter
    "vDB": 9.23, "gWIND": 9.375, "pWIND": 9.585, "s1": 9.925, "gSHB": 10.14, "pSHB": 10.265,
    "vSHB": 10.265, "s2": 10.355, "gWINB": 10.685, "s3": 10.9, "vSH": 11.255, "w0": 11.625,
    "gWINBi": 11.84, "pWINB": 12.045, "w1": 12.055, "gWIN": 12.465, "pWIN": 12.545, "pinWIN": 12.65,
    "w2": 12.99, "h0": 13.51, "gSH": 13.725, "pSH": 13.93, "h1": 13.94, "gSHBi": 14.35,
    "pSHBi": 14.43, "h2": 14.85, "q0": 15.37, "pSHBB": 15.375, "gSHBB": 15.585, "q1": 15.8,
    "pSBc": 16.005, "gSBc": 16.015, "pinERR": 16.33, "q2": 16.685, "gQ": 16.9, "pQ": 17.025,
    "q3": 17.115, "gSHBc": 17.445, "pSHBc": 17.505, "q4": 17.66, "pinQ": 18.17, "z0": 18.18,
    "gSBq": 18.395, "pSBq": 18.54, "z1": 18.61,
}
SITES = 42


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

    def stub(self, x0, x1, y):
        """li1 one contact tall at y from column x0 to column x1, for a pin beside its net."""
        self.li(min(x0, x1) - HALF, y - HALF, max(x0, x1) + HALF, y + HALF)

    # devices
    def strip(self, kind, x0, x1):
        """Diffusion in one band from the contact at x0 to the contact at x1."""
        self.cell.diffusion(kind, round(x0 - END, 3), round(x1 + END, 3))

    def gate(self, x):
        self.cell.gate(x)

    def contact(self, kind, x, rail=False):
        cut, li = (N_CUT, N_LI) if kind == "n" else (P_CUT, P_LI)
        self.cell.paint("ndc" if kind == "n" else "pdc", x - HALF, cut[0], x + HALF, cut[1])
        y0, y1 = li
        if rail and kind == "n":
            y0 = 0
        elif rail:
            y1 = self.cell.t.height
        self.strap(x, y0, y1)

    def rails(self, x):
        self.contact("n", x, rail=True)
        self.contact("p", x, rail=True)

    def output(self, x):
        """n and p contacts at x joined by a strap across the gap."""
        self.contact("n", x)
        self.contact("p", x)
        self.strap(x, N_LI[0], P_LI[1])

    def pad(self, x, gate, shape):
        """A poly contact at x on the gate at `gate`, its poly reaching over to the gate.

        A low pad (contact 1.02-1.19, li 0.94-1.27) clears the high lane. A wide pad (contact
        1.10-1.27, li 0.33 wide and no taller than the cut) clears both lanes.
        """
        row = "low" if shape == "low" else "mid"
        cut, poly = PAD_CUT[row], PAD_POLY[row]
        self.cell.paint("pc", x - HALF, cut[0], x + HALF, cut[1])
        self.cell.poly(min(x - 0.135, gate - GATE_HALF), poly[0], max(x + 0.135, gate + GATE_HALF), poly[1])
        if shape == "wide":
            self.li(x - 0.165, cut[0], x + 0.165, cut[1])
        else:
            self.strap(x, *poly)

    # met1
    def via(self, x, row):
        self.cell.mcon(x, VIA_Y[row])

    def wire(self, x0, x1, track):
        y = TRACK[track]
        self.cell.metal(min(x0, x1) - WIRE, y - WIRE, max(x0, x1) + WIRE, y + WIRE)

    def drop(self, x, y0, y1):
        self.cell.metal(x - WIRE, min(y0, y1), x + WIRE, max(y0, y1))


def draw(sites=None, x=None):
    x = x or X
    razor = Razor(sites or SITES)
    cell = razor.cell
    cell.rails()
    cell.wells()
    pad_y, low_pad_top, mid_pad_top = VIA_Y["pad"], PAD_POLY["low"][1], PAD_POLY["mid"][1] - 0.08

    # diffusion: S inverter, slave, clock pair, M inverter, master with D and shadow, WIN pair,
    # SH pair, comparator, Q inverter
    razor.strip("n", x["a0"], x["a1"])
    razor.strip("n", x["c0"], x["c3"])
    razor.strip("p", x["a0"], x["c3"])
    for kind in ("n", "p"):
        razor.strip(kind, x["k0"], x["k2"])
    razor.strip("n", x["b0"], x["b1"])
    razor.strip("n", x["d0"], x["s3"])
    razor.strip("p", x["b0"], x["s3"])
    for kind in ("n", "p"):
        razor.strip(kind, x["w0"], x["w2"])
        razor.strip(kind, x["h0"], x["h2"])
        razor.strip(kind, x["q0"], x["q4"])
        razor.strip(kind, x["z0"], x["z1"])
    for name in ("gS", "gCKP", "gSB", "gCKN", "gCLK", "gCKNi", "gM", "gA0", "gA1", "gA2", "gD",
                 "gWIND", "gSHB", "gWINB", "gWINBi", "gWIN", "gSH", "gSHBi",
                 "gSHBB", "gSBc", "gQ", "gSHBc", "gSBq"):
        razor.gate(x[name])

    # contacts: slave (c) and master (d) latches, clocked devices at the rails
    for latch in ("c", "d"):
        razor.contact("p", x[f"{latch}0"], rail=True)
        razor.contact("n", x[f"{latch}0"])
        razor.contact("n", x[f"{latch}1"])
        razor.contact("p", x[f"{latch}2"])
        razor.contact("n", x[f"{latch}3"], rail=True)
        razor.contact("p", x[f"{latch}3"])
    # inverters: pairs on shared rails (k, w, h) and the single ones beside the latches (a, b)
    for pair in ("k", "w", "h"):
        razor.output(x[f"{pair}0"])
        razor.rails(x[f"{pair}1"])
        razor.output(x[f"{pair}2"])
    for single in ("a", "b"):
        razor.output(x[f"{single}0"])
        razor.rails(x[f"{single}1"])
    razor.contact("n", x["d4"])
    razor.contact("p", x["d4"], rail=True)
    razor.contact("n", x["s1"])
    razor.contact("p", x["s2"])
    razor.contact("n", x["s3"], rail=True)
    razor.contact("p", x["s3"])
    razor.contact("n", x["q0"], rail=True)
    razor.contact("n", x["q4"], rail=True)
    razor.contact("p", x["q3"], rail=True)
    for name in ("q0", "q2", "q4"):
        razor.contact("p", x[name])
    razor.contact("p", x["q1"])
    razor.contact("n", x["q2"])
    razor.output(x["z0"])
    razor.rails(x["z1"])

    # SB: high lane to the slave's data gate, then along track 0.51 to the comparator and Q inverter
    razor.via(x["a0"], "n")
    razor.run(x["a0"], x["pSB"], HIGH)
    razor.pad(x["pSB"], x["gSB"], "wide")
    razor.strap(x["pSB"], mid_pad_top, HIGH[0])
    razor.wire(x["a0"], x["pSBq"], 1)

    # S: slave strap at c2 down to the low lane, met1 on track 1.87 back to the inverter's pad
    razor.strap(x["c1"], N_LI[0], LOW[1])
    razor.run(x["c1"], x["c2"], LOW)
    razor.strap(x["c2"], LOW[0], P_LI[0])
    razor.via(x["c2"], "p")
    razor.wire(x["pS"], x["c2"], 5)
    razor.pad(x["pS"], x["gS"], "low")
    razor.via(x["pS"], "pad")
    razor.drop(x["pS"], pad_y, TRACK[5])

    # MB: the slave's n contact rises on met1 to track 1.53, which reaches its p contact
    razor.strap(x["c0"], N_LI[0], LOW[1])
    razor.via(x["c0"], "low")
    razor.drop(x["c0"], VIA_Y["low"], TRACK[4])
    razor.wire(x["c0"], x["vMB"], 4)
    razor.strap(x["c3"], HIGH[0], P_LI[0])
    razor.via(x["c3"], "high")
    razor.via(x["vMB"], "high")
    razor.run(x["vMB"], x["pMB"], HIGH)

    # CKP: track 0.85 to the slave's first gate, track 1.87 on to the master
    razor.pad(x["pCKP"], x["gCKP"], "wide")
    razor.via(x["vCKP"], "pad")
    razor.drop(x["vCKP"], TRACK[2], pad_y)
    razor.wire(x["vCKP"], x["kCKP"], 2)
    razor.run(x["k2"], x["kCKP"], LOW)
    razor.via(x["kCKP"], "low")
    razor.via(x["k2"], "p")
    razor.wire(x["k2"], x["pCKPm"], 5)

    # CKN: low lane from the pair's output to both CKN pads beside it
    razor.pad(x["pCKN"], x["gCKN"], "low")
    razor.pad(x["pCLK"], x["gCLK"], "wide")
    razor.pad(x["pCKNi"], x["gCKNi"], "low")
    razor.run(x["pCKN"], x["pCKNi"], LOW)
    razor.strap(x["pCKN"], LOW[0], PAD_POLY["low"][0])
    razor.strap(x["pCKNi"], LOW[0], PAD_POLY["low"][0])

    # CKN to the master's first gate, under the M pad on track 0.85
    razor.via(x["pCKNi"], "pad")
    razor.wire(x["pCKNi"], x["jCKN0"], 3)
    razor.drop(x["jCKN0"], TRACK[2], TRACK[3])
    razor.wire(x["jCKN0"], x["jCKN1"], 2)
    razor.drop(x["jCKN1"], TRACK[2], TRACK[3])
    razor.wire(x["jCKN1"], x["pA0"], 3)
    razor.pad(x["pA0"], x["gA0"], "wide")
    razor.via(x["pA0"], "pad")

    # M: master strap at d2, met1 on track 1.53 back to the inverter's pad
    razor.strap(x["d1"], N_LI[0], LOW[1])
    razor.run(x["d1"], x["d2"], LOW)
    razor.strap(x["d2"], LOW[0], P_LI[0])
    razor.via(x["d2"], "pad")
    razor.drop(x["d2"], pad_y, TRACK[4])
    razor.wire(x["pM"], x["d2"], 4)
    razor.pad(x["pM"], x["gM"], "low")
    razor.via(x["pM"], "pad")
    razor.drop(x["pM"], pad_y, TRACK[4])

    # MB to the master's data gate on the high lane
    razor.pad(x["pMB"], x["gA1"], "wide")
    razor.strap(x["pMB"], mid_pad_top, HIGH[0])

    # CKP down to the master's last gate
    razor.pad(x["pCKPm"], x["gA2"], "low")
    razor.via(x["pCKPm"], "pad")
    razor.drop(x["pCKPm"], pad_y, TRACK[5])

    # DB: the master's n contact on track 0.85, its p contact on the high lane, joined at d4,
    # then up to track 1.87 for the shadow's p contact
    razor.strap(x["d0"], N_LI[0], LOW[1])
    razor.via(x["d0"], "low")
    razor.strap(x["d3"], HIGH[0], P_LI[0])
    razor.run(x["d3"], x["d4"], HIGH)
    razor.strap(x["d4"], N_LI[0], HIGH[1])
    razor.via(x["d4"], "low")
    razor.wire(x["d0"], x["vDB"], 2)
    razor.drop(x["vDB"], TRACK[2], TRACK[5])
    razor.wire(x["vDB"], x["s3"], 5)
    razor.via(x["s3"], "p")

    # D
    razor.pad(x["pD"], x["gD"], "low")
    razor.stub(x["pD"], x["pinD"], TRACK[3])

    # SH: shadow strap at s1 up to the high lane, met1 on track 1.53 to the SH pair
    razor.strap(x["s1"], N_LI[0], HIGH[1])
    razor.strap(x["s2"], HIGH[0], P_LI[0])
    razor.run(x["s1"], x["vSH"], HIGH)
    razor.via(x["vSH"], "high")
    razor.wire(x["vSH"], x["pSH"], 4)
    razor.pad(x["pSH"], x["gSH"], "wide")
    razor.via(x["pSH"], "pad")
    razor.drop(x["pSH"], pad_y, TRACK[4])

    # WIND from the WIN pair on track 1.19
    razor.pad(x["pWIND"], x["gWIND"], "low")
    razor.via(x["pWIND"], "pad")
    razor.via(x["w0"], "pad")
    razor.wire(x["pWIND"], x["w0"], 3)

    # SHB: low lane from the shadow's data gate, track 0.85 to the SH pair
    razor.pad(x["pSHB"], x["gSHB"], "low")
    razor.strap(x["pSHB"], LOW[0], PAD_POLY["low"][0])
    razor.run(x["pSHB"], x["vSHB"], LOW)
    razor.via(x["vSHB"], "low")
    razor.wire(x["vSHB"], x["h0"], 2)
    razor.via(x["h0"], "low")

    # WINB: one poly bridge for both gates, its pad fed on the high lane
    cell.bridge(x["gWINB"], x["gWINBi"])
    razor.pad(x["pWINB"], x["gWINBi"], "wide")
    razor.strap(x["pWINB"], mid_pad_top, HIGH[0])
    razor.run(x["pWINB"], x["w2"], HIGH)

    # WIN
    razor.pad(x["pWIN"], x["gWIN"], "wide")
    razor.stub(x["pWIN"], x["pinWIN"], TRACK[3])

    # SHB on to the SHB inverter and, on track 1.19, to the comparator
    razor.run(x["h0"], x["pSHBi"], HIGH)
    razor.pad(x["pSHBi"], x["gSHBi"], "wide")
    razor.strap(x["pSHBi"], mid_pad_top, HIGH[0])
    razor.via(x["pSHBi"], "pad")
    razor.wire(x["pSHBi"], x["pSHBc"], 3)
    razor.pad(x["pSHBc"], x["gSHBc"], "wide")
    razor.via(x["pSHBc"], "pad")

    # SHBB on the high lane
    razor.run(x["h2"], x["pSHBB"], HIGH)
    razor.pad(x["pSHBB"], x["gSHBB"], "wide")
    razor.strap(x["pSHBB"], mid_pad_top, HIGH[0])

    # comparator: gates SHBB, SB, Q, SHB
    #   n: VGND | SHBB | e4 | SB | ERR | Q | e3 | SHB | VGND
    #   p: e0 | SHBB | ERR | SB | e0 | Q | VPWR | SHB | e0
    for name in ("q0", "q2", "q4"):
        razor.via(x[name], "p")
    razor.wire(x["q0"], x["q4"], 5)

    # ERR: p contact down to the high lane, n contact up to it through the pad row
    razor.strap(x["q1"], HIGH[0], P_LI[0])
    razor.run(x["q1"], x["q2"], HIGH)
    razor.strap(x["q2"], N_LI[0], HIGH[1])
    razor.stub(x["q1"], x["pinERR"], TRACK[4])

    # SB up from track 0.51 to the comparator's low pad and the Q inverter's pad
    razor.pad(x["pSBc"], x["gSBc"], "low")
    razor.strap(x["pSBc"], LOW[0], PAD_POLY["low"][0])
    razor.via(x["pSBc"], "low")
    razor.drop(x["pSBc"], TRACK[1], VIA_Y["low"])
    razor.pad(x["pSBq"], x["gSBq"], "low")
    razor.via(x["pSBq"], "pad")
    razor.drop(x["pSBq"], TRACK[1], pad_y)

    # Q: low lane from the inverter to the comparator's Q pad
    razor.pad(x["pQ"], x["gQ"], "low")
    razor.strap(x["pQ"], LOW[0], PAD_POLY["low"][0])
    razor.run(x["pQ"], x["z0"], LOW)
    razor.stub(x["z0"], x["pinQ"], TRACK[4])

    # pins
    razor.stub(x["pCLK"], x["pinCLK"], TRACK[3])
    cell.pin("CLK", x["pinCLK"], TRACK[3])
    cell.pin("D", x["pinD"], TRACK[3])
    cell.pin("WIN", x["pinWIN"], TRACK[3])
    cell.pin("Q", x["pinQ"], TRACK[4], "output")
    cell.pin("ERR", x["pinERR"], TRACK[4], "output")
    cell.supply_ports()
    return cell
