"""Devices, contacts and wiring of a row cell on the axc7t template."""

from axcarry.layout.magic import Script, on_grid
from axcarry.template import AXC7T, RULES, SITE

# drawing rules the helpers keep (um)
LI_END = 0.08  # li.5: li1 past a contact on two opposite sides
POLY_CONTACT_END = 0.08  # licon.8a: poly past a poly contact on two opposite sides
POLY_CONTACT_SIDE = 0.05  # licon.8
DIFF_CONTACT_SIDE = 0.04  # licon.5a
DIFF_CONTACT_END = 0.06  # licon.5c
TAP_CONTACT_END = 0.12  # licon.7
NPC_ENCLOSURE = RULES["licon.15"]
LI_SPACING = 0.17  # li.3
MCON_END = 0.06  # met1.5: met1 past an mcon on two opposite sides
MCON_SIDE = 0.03  # met1.4

DIFFUSION = {"n": "ndiff", "p": "pdiff"}
DIFF_CONTACT = {"n": "ndc", "p": "pdc"}


class Cell:
    """A row cell drawn in um from its lower left corner.

    Diffusion contacts sit in one of three rows: "mid", centred in the band, or, to free a
    routing channel between the band and the poly contact row, "low" in the nfet band and
    "high" in the pfet band. A low or high contact's li1 reaches past it sideways.
    """

    def __init__(self, name, sites, template=AXC7T, lef_class="CORE"):
        self.name = name
        self.lef_class = lef_class
        self.sites = sites
        self.t = template
        self.width = on_grid(sites * template.site_width)
        self.script = Script(name)
        self.ports = {}
        self.implants = None
        self.has_pads = False
        self.row_poly = []  # x spans of poly that crosses the poly contact row

    # rows
    def band(self, kind):
        t = self.t
        return (t.nfet_bottom, t.nfet_top) if kind == "n" else (t.pfet_bottom, t.pfet_top)

    def contact_row(self, kind, place="mid"):
        bottom, top = self.band(kind)
        size = self.t.contact
        if place == "mid":
            y0 = on_grid((bottom + top - size) / 2)
        elif (kind, place) == ("n", "low"):
            y0 = bottom + DIFF_CONTACT_END
        elif (kind, place) == ("p", "high"):
            y0 = top - DIFF_CONTACT_END - size
        else:
            raise ValueError(f"{self.name}: no {place} contact row in the {kind} band")
        return on_grid(y0), on_grid(y0 + size)

    def channel(self, kind):
        """The li1 track between a band's low or high contacts and the poly contact row."""
        if kind == "n":
            y0 = self.contact_row("n", "low")[1] + LI_SPACING
        else:
            y0 = self.contact_row("p", "high")[0] - 2 * LI_SPACING
        return on_grid(y0), on_grid(y0 + LI_SPACING)

    def pad_row(self):
        """The li1 span of a poly contact's pad."""
        return on_grid(self.t.poly_contact_bottom - LI_END), on_grid(self.t.poly_contact_top + LI_END)

    # drawing
    def paint(self, layer, x0, y0, x1, y1):
        self.script.paint(layer, x0, y0, x1, y1)

    def li(self, x0, y0, x1, y1):
        self.paint("locali", x0, y0, x1, y1)

    def strap(self, x, y0, y1):
        """A vertical li1 strap one contact wide, centred on column x."""
        half = self.t.contact / 2
        self.li(x - half, y0, x + half, y1)

    def wire(self, x0, x1, span):
        """A horizontal li1 wire along a row or channel span, from column x0 to column x1."""
        half = self.t.contact / 2
        self.li(x0 - half, span[0], x1 + half, span[1])

    def contact_li(self, kind):
        """The y span of a mid contact's li1."""
        y0, y1 = self.contact_row(kind)
        return on_grid(y0 - LI_END), on_grid(y1 + LI_END)

    def diffusion(self, kind, x0, x1, bottom=None):
        """A diffusion strip across its band; gates drawn over it become devices.

        A pfet strip may grow down into the gap to bottom, never below the template's floor,
        which keeps its gates npc.4 clear of the npc band. The caller keeps it away from poly
        contacts (licon.9). nfets never grow: the nwell leaves them 0.005 um.
        """
        margin = self.t.diff_margin
        if x0 < margin - 1e-9 or x1 > self.width - margin + 1e-9:
            raise ValueError(f"{self.name}: diffusion {x0}..{x1} closer than {margin} um to a side")
        band_bottom, top = self.band(kind)
        if bottom is None:
            bottom = band_bottom
        elif kind != "p":
            raise ValueError(f"{self.name}: an {kind} strip cannot grow out of its band")
        elif bottom < self.t.pfet_floor - 1e-9:
            raise ValueError(f"{self.name}: pfet strip down to y = {bottom} is below the floor "
                             f"y = {self.t.pfet_floor} (npc.4)")
        elif bottom > band_bottom + 1e-9:
            raise ValueError(f"{self.name}: pfet strip from y = {bottom} does not fill its band")
        self.paint(DIFFUSION[kind], x0, bottom, x1, top)

    def poly(self, x0, y0, x1, y1):
        """Poly kept half of poly.2 from the side edges, so that abutted cells keep poly.2."""
        keep = RULES["poly.2"] / 2
        if x0 < keep - 1e-9 or x1 > self.width - keep + 1e-9:
            raise ValueError(f"{self.name}: poly {x0}..{x1} closer than {keep} um to a side")
        self.paint("poly", x0, y0, x1, y1)

    def gate(self, x, kinds=("n", "p")):
        """A vertical poly gate centred at x over the given bands."""
        endcap = RULES["poly.8"]
        bottom = min(self.band(k)[0] for k in kinds) - endcap
        top = max(self.band(k)[1] for k in kinds) + endcap
        half = self.t.gate_length / 2
        self.poly(x - half, bottom, x + half, top)
        if bottom <= self.t.poly_contact_bottom and top >= self.t.poly_contact_top:
            self.row_poly.append((x - half, x + half))

    def contact(self, kind, x, place="mid", rail=False):
        """A diffusion contact centred at x with its li1; rail=True runs the li1 on to the band's rail."""
        half = self.t.contact / 2
        y0, y1 = self.contact_row(kind, place)
        self.paint(DIFF_CONTACT[kind], x - half, y0, x + half, y1)
        if place == "mid":
            x0, x1, y0, y1 = x - half, x + half, y0 - LI_END, y1 + LI_END
        else:
            x0, x1 = x - half - LI_END, x + half + LI_END
        if rail and kind == "n":
            y0 = 0
        elif rail:
            y1 = self.t.height
        self.li(x0, y0, x1, y1)

    def drain(self, x):
        """Joins mid contacts in both bands at x with one li1 strap through the gap."""
        self.contact("n", x)
        self.contact("p", x)
        self.strap(x, self.contact_li("n")[0], self.contact_li("p")[1])

    def pad(self, x, reach):
        """A poly contact centred at x in the poly contact row, its poly reaching to x = reach.

        reach is a gate's centre, or the far end of a poly bridge; the li1 pad reaches 0.08 um
        above and below the contact, which also gives it the li.6 area.
        """
        self.has_pads = True
        half = self.t.contact / 2
        y0, y1 = self.t.poly_contact_bottom, self.t.poly_contact_top
        gate_half = self.t.gate_length / 2
        self.paint("pc", x - half, y0, x + half, y1)
        side = half + POLY_CONTACT_SIDE
        x0, x1 = min(x - side, reach - gate_half), max(x + side, reach + gate_half)
        if not any(left < x1 and right > x0 for left, right in self.row_poly):
            raise ValueError(f"{self.name}: the pad at x = {x} meets no gate or bridge in the poly contact row")
        self.poly(x0, y0 - POLY_CONTACT_END, x1, y1 + POLY_CONTACT_END)
        self.strap(x, *self.pad_row())

    def bridge(self, gate_left, gate_right):
        """Joins two gates with poly along the poly contact row."""
        gate_half = self.t.gate_length / 2
        y0, y1 = self.t.poly_contact_bottom, self.t.poly_contact_top
        self.poly(gate_left - gate_half, y0 - POLY_CONTACT_END, gate_right + gate_half, y1 + POLY_CONTACT_END)
        self.row_poly.append((gate_left - gate_half, gate_right + gate_half))

    def mcon(self, x, y):
        """An mcon centred at (x, y) with met1 0.06 um past it in x and 0.03 um in y.

        That met1 alone is under met1.6's area (0.083 um2), so it must join a wire.
        """
        half = self.t.contact / 2
        self.metal(x - half - MCON_END, y - half - MCON_SIDE, x + half + MCON_END, y + half + MCON_SIDE)
        self.paint("viali", x - half, y - half, x + half, y + half)

    def metal(self, x0, y0, x1, y1):
        """Inner met1, which Magic's LEF lists under OBS unless it joins a pin.

        It keeps half of met1.2 from the side edges, for a mirrored neighbour's met1, and
        met1.2 from both rails.
        """
        spacing = RULES["met1.2"]
        low = self.t.rail_met1_width / 2 + spacing
        high = self.t.height - low
        if x0 < spacing / 2 - 1e-9 or x1 > self.width - spacing / 2 + 1e-9:
            raise ValueError(f"{self.name}: met1 {x0}..{x1} closer than {spacing / 2} um to a side")
        if y0 < low - 1e-9 or y1 > high + 1e-9:
            raise ValueError(f"{self.name}: met1 {y0}..{y1} closer than {spacing} um to a rail")
        self.paint("metal1", x0, y0, x1, y1)

    def rails(self):
        t = self.t
        li = t.rail_li_width / 2
        met1 = t.rail_met1_width / 2
        half = t.contact / 2
        for y in (0, t.height):
            self.li(0, y - li, self.width, y + li)
            self.paint("metal1", 0, y - met1, self.width, y + met1)
            for x in t.pin_tracks_x(self.width):
                self.paint("viali", x - half, y - half, x + half, y + half)

    def wells(self):
        t = self.t
        self.paint("nwell", -t.well_overhang, t.nwell_bottom, self.width + t.well_overhang, t.nwell_top)

    def taps(self):
        """An n tap under VPWR and a p tap under VGND, each strapped to its rail.

        The implant bands keep their strips across the rails, so each tap stands clear of its
        rail's strip, and the tap's own implant runs the whole width.
        """
        t = self.t
        enclosure = RULES["nsd.5a"]
        overhang = t.implant_overhang
        half = t.contact / 2
        centre = self.width / 2
        height = t.contact + 2 * TAP_CONTACT_END
        x0, x1 = centre - half - DIFF_CONTACT_END, centre + half + DIFF_CONTACT_END
        n_top = on_grid(t.height - overhang - enclosure)
        p_bottom = on_grid(overhang + enclosure)
        n_bottom, p_top = n_top - height, p_bottom + height
        self.paint("nsubdiff", x0, n_bottom, x1, n_top)
        self.paint("psubdiff", x0, p_bottom, x1, p_top)
        n_mid = on_grid((n_bottom + n_top) / 2)
        p_mid = on_grid((p_bottom + p_top) / 2)
        self.paint("nsubdiffcont", centre - half, n_mid - half, centre + half, n_mid + half)
        self.paint("psubdiffcont", centre - half, p_mid - half, centre + half, p_mid + half)
        self.li(centre - half, n_mid - half - LI_END, centre + half, t.height)
        self.li(centre - half, 0, centre + half, p_mid + half + LI_END)
        self.implants = {
            "NSDM": [(0, -overhang, self.width, overhang), (0, n_bottom - enclosure, self.width, n_top + enclosure)],
            "PSDM": [(0, p_bottom - enclosure, self.width, p_top + enclosure),
                     (0, t.height - overhang, self.width, t.height + overhang)],
        }

    def implant_bands(self):
        """nsdm and psdm across the whole width, each 0.19 um past its rail.

        Magic grows an implant 0.125 um round each diffusion, which leaves it 0.01 um from the
        side edges, so abutted and flipped neighbours would break nsd.1. Bands drawn as mask
        hints in every row cell, fill included, merge with their neighbours' instead.
        """
        t = self.t
        return {
            "NSDM": [(0, -t.implant_overhang, self.width, t.nsdm_top)],
            "PSDM": [(0, t.psdm_bottom, self.width, t.height + t.implant_overhang)],
        }

    def npc_band(self):
        """npc across the whole width over the poly contact row, so that it meets its neighbours' (npc.2)."""
        t = self.t
        return [(0, t.poly_contact_bottom - NPC_ENCLOSURE, self.width, t.poly_contact_top + NPC_ENCLOSURE)]

    # ports
    def pin(self, name, x, y, direction="input"):
        """Labels a signal pin on li1 at the crossing of pin track x and met1 track y."""
        if x not in self.t.pin_tracks_x(self.width):
            raise ValueError(f"{self.name}.{name}: x = {x} is not a pin track")
        if y not in self.t.free_met1_tracks():
            raise ValueError(f"{self.name}.{name}: y = {y} is not a free met1 track")
        half = self.t.contact / 2
        square = (x - half, y - half, x + half, y + half)
        self.li(*square)
        self.ports[name] = ("locali", square, direction, "signal")

    def supply_ports(self, bodies=True):
        """VPWR and VGND on the met1 rails; VPB on the nwell and VNB on a pwell marker.

        The body labels sit at the contact rows, away from the rail labels, so that Magic's
        port commands never find two labels in one box.
        """
        half = self.t.contact / 2
        x = self.t.pin_tracks_x(self.width)[-1]
        height = self.t.height
        self.ports["VGND"] = ("metal1", (x - half, -half, x + half, half), "inout", "ground")
        self.ports["VPWR"] = ("metal1", (x - half, height - half, x + half, height + half), "inout", "power")
        if bodies:
            n0, n1 = self.contact_row("n")
            p0, p1 = self.contact_row("p")
            self.paint("pwell", x - half, n0, x + half, n1)
            self.ports["VNB"] = ("pwell", (x - half, n0, x + half, n1), "inout", "ground")
            self.ports["VPB"] = ("nwell", (x - half, p0, x + half, p1), "inout", "power")

    def port_order(self):
        """Ports in the kit's order: sorted by name."""
        return sorted(self.ports)

    def tcl(self, mag_dir, gds_dir, lef_dir):
        for index, name in enumerate(self.port_order(), start=1):
            layer, rect, direction, use = self.ports[name]
            self.script.port(name, layer, rect, index, direction, use)
        self.script.properties(self.width, self.t.height, SITE, "X Y", self.lef_class)
        hints = dict(self.implants or self.implant_bands())
        if self.has_pads:
            hints["NPC"] = self.npc_band()
        for layer, rects in hints.items():
            self.script.mask_hints(layer, rects)
        return self.script.finish(mag_dir, gds_dir, lef_dir)


def filler(name, sites):
    """A fill cell: rails, nwell and implant bands only, so that a row stays continuous."""
    cell = Cell(name, sites, lef_class="CORE SPACER")
    cell.rails()
    cell.wells()
    cell.supply_ports()
    return cell
