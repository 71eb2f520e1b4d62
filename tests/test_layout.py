import os
import re
import subprocess
from pathlib import Path

import pytest

from axcarry.layout import Cell
from axcarry.layout.magic import on_grid
from axcarry.template import AXC7T

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def boxes(cell, layer):
    """The boxes painted on a layer, from the Tcl the helpers wrote."""
    found, last = [], None
    for line in cell.script.lines:
        match = re.match(r"box values (\S+)um (\S+)um (\S+)um (\S+)um", line)
        if match:
            last = tuple(float(value) for value in match.groups())
        elif line == f"paint {layer}":
            found.append(last)
    return found


def one_nfet():
    cell = Cell("one_nfet", sites=3)
    cell.rails()
    cell.wells()
    cell.diffusion("n", 0.135, 0.815)
    cell.gate(0.475)
    cell.contact("n", 0.26, rail=True)
    cell.contact("n", 0.69)
    cell.pad(0.24, reach=0.475)
    cell.pin("G", 0.23, 1.19)
    cell.pin("D", 0.69, 0.51, "output")
    cell.supply_ports()
    return cell


def test_nfet_geometry():
    cell = one_nfet()
    (diffusion,) = boxes(cell, "ndiff")
    gate = boxes(cell, "poly")[0]
    assert diffusion == (0.135, 0.235, 0.815, 0.655)
    assert gate == (0.4, 0.105, 0.55, 2.275)
    # channel: L across the poly, W across the band
    assert gate[2] - gate[0] == pytest.approx(0.15)
    assert diffusion[3] - diffusion[1] == pytest.approx(0.42)
    # endcaps (poly.8) and the contacts' spacing to the gate (licon.11)
    assert diffusion[1] - gate[1] == pytest.approx(0.13)
    assert gate[3] - AXC7T.pfet_top == pytest.approx(0.13)
    source, drain = boxes(cell, "ndc")
    assert gate[0] - source[2] == pytest.approx(0.055)
    assert drain[0] - gate[2] == pytest.approx(0.055)
    assert drain[2] - drain[0] == pytest.approx(0.17)


def test_nfet_extracts_with_its_size(tmp_path):
    cell = one_nfet()
    script = cell.tcl(tmp_path, tmp_path, tmp_path).replace("quit -noprompt\n", "")
    script += "extract all\next2spice lvs\next2spice -o one_nfet.spice\nquit -noprompt\n"
    (tmp_path / "one_nfet.tcl").write_text(script)
    rcfile = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "one_nfet.tcl"],
                            cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    devices = [line for line in (tmp_path / "one_nfet.spice").read_text().splitlines()
               if "sky130_fd_pr__nfet_01v8" in line]
    assert len(devices) == 1
    sizes = dict(re.findall(r"\b([wl])=([\d.]+)", devices[0]))
    assert float(sizes["w"]) == pytest.approx(0.42)
    assert float(sizes["l"]) == pytest.approx(0.15)
    terminals = devices[0].split()[1:5]
    assert set(terminals[::2]) == {"D", "VGND"}
    assert terminals[1] == "G"
    assert terminals[3] == "VNB"


def test_off_grid_coordinate_fails():
    assert on_grid(0.235) == pytest.approx(0.235)
    with pytest.raises(ValueError, match="off the"):
        on_grid(0.2375)


def test_diffusion_just_past_the_side_margin_fails():
    cell = Cell("edge", sites=3)
    cell.diffusion("n", 0.135, 1.245)
    with pytest.raises(ValueError, match="to a side"):
        cell.diffusion("n", 0.13, 0.815)
    with pytest.raises(ValueError, match="to a side"):
        cell.diffusion("p", 0.135, 1.25)


def test_grown_pfet_stops_at_the_floor():
    cell = Cell("grown", sites=3)
    cell.diffusion("p", 0.135, 0.815, bottom=1.46)
    assert boxes(cell, "pdiff") == [(0.135, 1.46, 0.815, 2.145)]
    with pytest.raises(ValueError, match="below the floor"):
        cell.diffusion("p", 0.135, 0.815, bottom=1.455)
    with pytest.raises(ValueError, match="does not fill"):
        cell.diffusion("p", 0.135, 0.815, bottom=1.51)
    with pytest.raises(ValueError, match="cannot grow"):
        cell.diffusion("n", 0.135, 0.815, bottom=0.23)


def test_pad_off_every_gate_fails():
    cell = Cell("pads", sites=3)
    cell.gate(0.475, kinds=("n",))
    with pytest.raises(ValueError, match="meets no gate"):
        cell.pad(0.24, reach=0.475)


def test_poly_just_past_the_side_keep_out_fails():
    cell = Cell("edge", sites=3)
    cell.gate(0.475)
    cell.pad(0.24, reach=0.475)
    with pytest.raises(ValueError, match="to a side"):
        cell.pad(0.235, reach=0.475)


def test_pin_off_its_tracks_fails():
    cell = Cell("pins", sites=3)
    cell.pin("A", 0.69, 0.85)
    with pytest.raises(ValueError, match="not a pin track"):
        cell.pin("B", 0.70, 0.85)
    with pytest.raises(ValueError, match="not a free met1 track"):
        cell.pin("B", 0.69, 0.17)


def test_unknown_contact_row_fails():
    cell = Cell("rows", sites=3)
    with pytest.raises(ValueError, match="no high contact row"):
        cell.contact("n", 0.26, "high")


def test_ports_in_the_kits_order():
    cell = one_nfet()
    assert cell.port_order() == ["D", "G", "VGND", "VNB", "VPB", "VPWR"]


def test_gate_spans_its_bands_in_either_order():
    forward, backward = Cell("forward", sites=3), Cell("backward", sites=3)
    forward.gate(0.475, kinds=("n", "p"))
    backward.gate(0.475, kinds=("p", "n"))
    assert boxes(forward, "poly") == boxes(backward, "poly") == [(0.4, 0.105, 0.55, 2.275)]


def test_pad_reaches_its_gate_on_either_side():
    cell = Cell("reach", sites=6)
    cell.gate(0.475)
    cell.gate(1.835)
    cell.pad(0.24, reach=0.475)
    cell.pad(2.07, reach=1.835)
    left, right = boxes(cell, "poly")[2:]
    assert left[0] == pytest.approx(0.105) and left[2] == pytest.approx(0.55)
    assert right[0] == pytest.approx(1.76) and right[2] == pytest.approx(2.205)


def test_pad_that_only_touches_a_gate_fails():
    cell = Cell("touch", sites=3)
    cell.gate(0.75)
    # the pad's poly ends at x = 0.675, the gate's left edge
    with pytest.raises(ValueError, match="meets no gate"):
        cell.pad(0.54, reach=0.54)
    cell.pad(0.545, reach=0.545)


def test_mcon_pad_encloses_the_cut():
    cell = Cell("one_mcon", sites=2)
    cell.mcon(0.46, 1.19)
    (cut,) = boxes(cell, "viali")
    (pad,) = boxes(cell, "metal1")
    assert cut == pytest.approx((0.375, 1.105, 0.545, 1.275))
    # met1.5 in x, met1.4 in y
    assert cut[0] - pad[0] == pytest.approx(0.06)
    assert pad[2] - cut[2] == pytest.approx(0.06)
    assert cut[1] - pad[1] == pytest.approx(0.03)
    assert pad[3] - cut[3] == pytest.approx(0.03)


def test_inner_met1_just_past_a_side_or_a_rail_fails():
    cell = Cell("inner_met1", sites=3)
    cell.metal(0.07, 0.38, 1.31, 2.00)
    with pytest.raises(ValueError, match="to a side"):
        cell.metal(0.065, 0.85, 0.5, 0.99)
    with pytest.raises(ValueError, match="to a side"):
        cell.metal(0.5, 0.85, 1.315, 0.99)
    with pytest.raises(ValueError, match="to a rail"):
        cell.metal(0.5, 0.375, 0.8, 0.6)
    with pytest.raises(ValueError, match="to a rail"):
        cell.metal(0.5, 1.8, 0.8, 2.005)
