"""The axc7t row template: the one place that holds its numbers."""

from dataclasses import dataclass, fields

LIBRARY = "axc7t"
SITE = "axc7t"

# sky130 rules (um) that set the template's edges
RULES = {
    "grid": 0.005,
    "poly.2": 0.21,  # poly spacing
    "poly.8": 0.13,  # poly endcap past diffusion
    "diff/tap.3": 0.27,  # diffusion spacing
    "diff/tap.8": 0.18,  # nwell enclosure of pdiff
    "diff/tap.9": 0.34,  # ndiff spacing to nwell
    "licon.14": 0.19,  # poly contact spacing to diffusion
    "licon.15": 0.10,  # npc enclosure of a poly contact
    "licon.9+psdm.5a": 0.235,  # poly contact spacing to pdiff
    "met1.1": 0.14,  # met1 width
    "met1.2": 0.14,  # met1 spacing
    "li.6": 0.0561,  # li1 area
    "nsd.2": 0.38,  # implant spacing, nsdm and psdm alike
    "nsd.5a": 0.125,  # implant enclosure of a tap
    "npc.4": 0.09,  # npc spacing to a gate
}


@dataclass(frozen=True)
class Template:
    height: float = 2.38
    site_width: float = 0.46
    track_pitch: float = 0.34  # met1, horizontal
    pin_offset_x: float = 0.23  # li1 and met2 vertical tracks
    rail_met1_width: float = 0.48
    rail_li_width: float = 0.17
    nwell_bottom: float = 1.00
    well_overhang: float = 0.19
    nfet_bottom: float = 0.235
    nfet_top: float = 0.655
    pfet_bottom: float = 1.505
    pfet_top: float = 2.145
    pfet_floor: float = 1.46  # lowest edge of a pfet grown into the gap
    gate_length: float = 0.15
    contact: float = 0.17
    poly_contact_bottom: float = 1.10
    diff_margin: float = 0.135  # diffusion to a cell's side edge
    nsdm_top: float = 0.78
    psdm_bottom: float = 1.38
    implant_overhang: float = 0.19  # past the rail's centre line

    @property
    def nfet_width(self):
        return round(self.nfet_top - self.nfet_bottom, 4)

    @property
    def pfet_width(self):
        return round(self.pfet_top - self.pfet_bottom, 4)

    @property
    def nwell_top(self):
        return round(self.height + self.well_overhang, 4)

    @property
    def poly_contact_top(self):
        return round(self.poly_contact_bottom + self.contact, 4)

    @property
    def npc_top(self):
        return round(self.poly_contact_top + RULES["licon.15"], 4)

    def met1_tracks(self):
        count = round(self.height / self.track_pitch)
        return [round(self.track_pitch / 2 + k * self.track_pitch, 4) for k in range(count)]

    def free_met1_tracks(self):
        """Horizontal tracks whose minimum wire clears both rails."""
        half_rail = self.rail_met1_width / 2
        half_wire = RULES["met1.1"] / 2
        return [
            y for y in self.met1_tracks()
            if y - half_wire - half_rail >= RULES["met1.2"] - 1e-9
            and self.height - half_rail - (y + half_wire) >= RULES["met1.2"] - 1e-9
        ]

    def pin_tracks_x(self, width):
        sites = round(width / self.site_width)
        return [round(self.pin_offset_x + k * self.site_width, 4) for k in range(sites)]

    def margins(self):
        """Slack of every edge against the rule that set it (um); negative breaks the rule."""
        endcap = RULES["poly.8"]
        gap = {
            "nfet_bottom": ("poly.2 across the VGND rail",
                            2 * (self.nfet_bottom - endcap) - RULES["poly.2"]),
            "pfet_top": ("poly.2 across the VPWR rail",
                         2 * (self.height - self.pfet_top - endcap) - RULES["poly.2"]),
            "nfet_top": ("diff/tap.9 ndiff to nwell",
                         self.nwell_bottom - self.nfet_top - RULES["diff/tap.9"]),
            "nwell_bottom": ("diff/tap.8 nwell over pdiff",
                             self.pfet_bottom - self.nwell_bottom - RULES["diff/tap.8"]),
            "poly_contact_bottom": ("licon.14 poly contact to ndiff",
                                    self.poly_contact_bottom - self.nfet_top - RULES["licon.14"]),
            "pfet_bottom": ("licon.9+psdm.5a poly contact to pdiff",
                            self.pfet_bottom - self.poly_contact_top - RULES["licon.9+psdm.5a"]),
            "pfet_floor": ("npc.4 npc band to a grown pfet's gate",
                           self.pfet_floor - self.npc_top - RULES["npc.4"]),
            "well_overhang": ("diff/tap.8 nwell over pdiff at a row's end",
                              self.diff_margin + self.well_overhang - RULES["diff/tap.8"]),
            "diff_margin": ("diff/tap.3 across an abutment",
                            2 * self.diff_margin - RULES["diff/tap.3"]),
            "nsdm_top": ("nsd.5a nsdm over ndiff", self.nsdm_top - self.nfet_top - RULES["nsd.5a"]),
            "psdm_bottom": ("nsd.5a psdm over pdiff", self.pfet_bottom - self.psdm_bottom - RULES["nsd.5a"]),
            "implant_overhang": ("nsd.2 where flipped rows' bands meet",
                                 2 * self.implant_overhang - RULES["nsd.2"]),
        }
        return {edge: (rule, round(slack, 4)) for edge, (rule, slack) in gap.items()}

    def off_grid(self):
        grid = RULES["grid"]
        return [
            field.name for field in fields(self)
            if abs(getattr(self, field.name) / grid - round(getattr(self, field.name) / grid)) > 1e-6
        ]


AXC7T = Template()
