from dataclasses import replace

import pytest

from axcarry.template import AXC7T, RULES

GRID = RULES["grid"]

# each edge, and the direction of the move that eats into its rule's slack
EDGES = {
    "nfet_bottom": ("nfet_bottom", -1),
    "pfet_top": ("pfet_top", +1),
    "nfet_top": ("nfet_top", +1),
    "nwell_bottom": ("nwell_bottom", +1),
    "poly_contact_bottom": ("poly_contact_bottom", -1),
    "pfet_bottom": ("pfet_bottom", -1),
    "pfet_floor": ("pfet_floor", -1),
    "well_overhang": ("well_overhang", -1),
    "diff_margin": ("diff_margin", -1),
    "nsdm_top": ("nsdm_top", -1),
    "psdm_bottom": ("psdm_bottom", +1),
    "implant_overhang": ("implant_overhang", -1),
}


def test_pin_tracks_on_grid_and_off_rails():
    width = 5 * AXC7T.site_width
    tracks = AXC7T.pin_tracks_x(width)
    assert tracks == pytest.approx([0.23, 0.69, 1.15, 1.61, 2.07])
    for x in tracks:
        assert x / GRID == pytest.approx(round(x / GRID))
        assert 0 < x < width
    free = AXC7T.free_met1_tracks()
    assert free == pytest.approx([0.51, 0.85, 1.19, 1.53, 1.87])
    half_rail = AXC7T.rail_met1_width / 2
    for y in free:
        assert y - RULES["met1.1"] / 2 - half_rail >= RULES["met1.2"] - 1e-9
        assert AXC7T.height - half_rail - y - RULES["met1.1"] / 2 >= RULES["met1.2"] - 1e-9


def test_rail_tracks_are_not_free():
    assert set(AXC7T.met1_tracks()) - set(AXC7T.free_met1_tracks()) == {0.17, 2.21}


def test_a_wider_rail_takes_its_neighbour_track_just_past_met1_spacing():
    # a 0.60 um rail leaves exactly met1.2 to a minimum wire on y = 0.51
    at_rule = replace(AXC7T, rail_met1_width=0.60)
    assert at_rule.free_met1_tracks() == pytest.approx([0.51, 0.85, 1.19, 1.53, 1.87])
    past = replace(AXC7T, rail_met1_width=0.60 + 2 * GRID)
    assert past.free_met1_tracks() == pytest.approx([0.85, 1.19, 1.53])


def test_template_is_on_grid():
    assert AXC7T.off_grid() == []
    assert replace(AXC7T, nfet_top=0.6575).off_grid() == ["nfet_top"]


def test_band_edges_meet_their_rules():
    margins = AXC7T.margins()
    assert set(margins) == set(EDGES)
    for edge, (rule, slack) in margins.items():
        assert slack >= 0, f"{edge} breaks {rule} by {-slack} um"
    # the edges that sit on their rule, or within one grid step of it
    assert margins["nfet_bottom"][1] == pytest.approx(0)
    assert margins["pfet_top"][1] == pytest.approx(0)
    assert margins["nfet_top"][1] == pytest.approx(0.005)
    assert margins["pfet_bottom"][1] == pytest.approx(0)
    assert margins["diff_margin"][1] == pytest.approx(0)
    assert margins["pfet_floor"][1] == pytest.approx(0)


@pytest.mark.parametrize("edge", sorted(EDGES))
def test_band_edge_just_past_its_rule_fails(edge):
    field, sign = EDGES[edge]
    slack = AXC7T.margins()[edge][1]
    at_rule = replace(AXC7T, **{field: round(getattr(AXC7T, field) + sign * slack, 4)})
    assert at_rule.margins()[edge][1] == pytest.approx(0)
    past = replace(AXC7T, **{field: round(getattr(AXC7T, field) + sign * (slack + GRID), 4)})
    assert past.margins()[edge][1] < 0


def test_nfet_band_width_is_fixed():
    assert AXC7T.nfet_width == pytest.approx(0.42)
    assert AXC7T.pfet_width == pytest.approx(0.64)
    assert AXC7T.height == pytest.approx(2.38)
    assert AXC7T.height < 2.72


def test_grown_pfet_floor_clears_the_npc_band():
    # DR14: the npc band ends at 1.37 um, and a gate 0.09 um above it is the lowest allowed
    assert AXC7T.npc_top == pytest.approx(1.37)
    assert AXC7T.pfet_floor == pytest.approx(1.46)
    assert AXC7T.pfet_top - AXC7T.pfet_floor == pytest.approx(0.685)
    assert replace(AXC7T, pfet_floor=1.455).margins()["pfet_floor"][1] == pytest.approx(-GRID)
