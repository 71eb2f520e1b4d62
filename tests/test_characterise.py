import re
import shutil
import stat
from pathlib import Path

import numpy as np
import pytest

from axcarry.characterise import bench, liberty
from axcarry.characterise.cells import CellError, CellView, Corner, read_cell
from axcarry.characterise.logic import Function, FunctionError, arcs
from axcarry.characterise.measure import (SETTLED, MeasureError, crossing, edge, integral, leakage_current,
                                          read_table, transient_edges)
from axcarry.characterise.run import ArcTables, CellFigures, RunError, characterise, cost, mean, measure, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
NAND = "case__nand2_1"


# functions
@pytest.mark.parametrize("text, truth", [
    ("!(A & B)", lambda a, b: 1 - (a & b)),
    ("!(A ^ B)", lambda a, b: 1 - (a ^ b)),
    ("A | B & !A", lambda a, b: a | (b & (1 - a))),
    ("(A + B)'", lambda a, b: 1 - (a | b)),
    ("A * B ^ 1", lambda a, b: (a & b) ^ 1),
])
def test_function_truth_tables(text, truth):
    function = Function.parse(text)
    for a in (0, 1):
        for b in (0, 1):
            assert function({"A": a, "B": b}) == truth(a, b), (text, a, b)


def test_function_renders_for_liberty_and_verilog():
    function = Function.parse("!(GH | PH & GL)")
    assert function.render("!") == "!(GH | (PH & GL))"
    assert function.render("~") == "~(GH | (PH & GL))"


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A B", "!(A))"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function.parse(text)


def test_xnor_gives_both_senses_with_when():
    found = arcs("PN", Function.parse("!(A ^ B)"), ["A", "B"])
    assert [(arc.pin, arc.sense, arc.when) for arc in found] == [
        ("A", "positive_unate", "B"), ("A", "negative_unate", "!B"),
        ("B", "positive_unate", "A"), ("B", "negative_unate", "!A")]


def test_aoi_arc_keeps_every_side_state_and_no_when():
    found = arcs("GN", Function.parse("!(GH | (PH & GL))"), ["GH", "GL", "PH"])
    gh = [arc for arc in found if arc.pin == "GH"]
    assert len(gh) == 1 and gh[0].sense == "negative_unate" and gh[0].when == ""
    assert sorted(tuple(side.values()) for side in gh[0].sides) == [(0, 0), (0, 1), (1, 0)]


# cells
@pytest.fixture
def nand(tmp_path):
    (tmp_path / "cells" / NAND).mkdir(parents=True)
    return tmp_path


def read_nand(root, toml="good.toml"):
    shutil.copy(CASES / "toml" / toml, root / "cells" / NAND / "cell.toml")
    return read_cell(NAND, root, schematic=CASES / f"{NAND}.spice", lef=CASES / f"{NAND}.lef")


def test_read_cell(nand):
    view = read_nand(nand)
    assert (view.inputs, view.outputs) == (["A", "B"], ["Y"])
    assert view.supplies == ["VGND", "VNB", "VPB", "VPWR"]
    assert view.area == pytest.approx(1.38 * 2.38)


@pytest.mark.parametrize("toml, message", [
    ("unknown_output.toml", "functions are given for ['Y', 'Z']"),
    ("reads_non_input.toml", "reads ['C'], which are not inputs"),
    ("idle_input.toml", "inputs ['B'] change no output"),
    ("unbalanced.toml", "ends too early"),
    ("not_toml.toml", "cell.toml"),
    ("no_logic_with_pins.toml", "has no_logic but also signal pins"),
    ("sequential_with_function.toml", "no function or no_logic beside it"),
    ("sequential_not_text.toml", "sequential takes a description"),
])
def test_bad_cell_description_fails(nand, toml, message):
    with pytest.raises(CellError, match=re.escape(message)):
        read_nand(nand, toml)


def test_sequential_cell_has_no_function(nand):
    view = read_nand(nand, "sequential.toml")
    assert view.sequential.startswith("Y holds A")
    assert view.functions == {}


def test_missing_cell_description_fails(nand):
    with pytest.raises(CellError, match="cell.toml is missing"):
        read_cell(NAND, nand, schematic=CASES / f"{NAND}.spice", lef=CASES / f"{NAND}.lef")


def test_missing_or_garbled_schematic_fails(nand, tmp_path):
    shutil.copy(CASES / "toml" / "good.toml", nand / "cells" / NAND / "cell.toml")
    with pytest.raises(CellError, match="missing or empty"):
        read_cell(NAND, nand, schematic=tmp_path / "none.spice", lef=CASES / f"{NAND}.lef")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / f"{NAND}.spice").read_text().replace("Y:O", "Y:Q"))
    with pytest.raises(CellError, match="cannot read the pin 'Y:Q'"):
        read_cell(NAND, nand, schematic=garbled, lef=CASES / f"{NAND}.lef")
    with pytest.raises(CellError, match="has no MACRO"):
        read_cell(NAND, nand, schematic=CASES / f"{NAND}.spice", lef=garbled)


# data files
@pytest.mark.parametrize("case, message", [
    ("none.txt", "missing"),
    ("empty.txt", "empty"),
    ("header_only.txt", "a header and no data"),
    ("short_row.txt", "4 fields where the header has 5"),
    ("garbled.txt", "could not convert"),
    ("not_a_number.txt", "not a finite number"),
])
def test_unreadable_data_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / case)


def test_leakage_file_must_hold_one_operating_point():
    with pytest.raises(MeasureError, match="2 rows"):
        leakage_current(CASES / "two_operating_points.txt")
    with pytest.raises(MeasureError, match="no column i\\(vsupply\\)"):
        leakage_current(CASES / "wrong_column.txt")


# crossings and windows
RAMP_T = np.array([0.0, 1.0, 2.0, 3.0])
RAMP_V = np.array([0.0, 0.0, 1.0, 1.0])


def test_crossing_inside_the_window():
    assert crossing(RAMP_T, RAMP_V, 0.5, True, 0.0, 3.0) == pytest.approx(1.5)
    assert crossing(RAMP_T, RAMP_V, 0.5, True, 1.0, 2.0) == pytest.approx(1.5)


def test_crossing_just_past_the_window_fails():
    t = np.linspace(0, 3, 301)
    v = np.interp(t, RAMP_T, RAMP_V)
    assert crossing(t, v, 0.5, True, 0.0, 1.51) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(t, v, 0.5, True, 0.0, 1.49)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(t, v, 0.5, True, 1.51, 3.0)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(t, v, 0.5, False, 0.0, 3.0)


def test_last_crossing_is_taken_after_a_glitch():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert crossing(t, v, 0.5, True, 0.0, 5.0) == pytest.approx(3.5)


def test_integral_of_a_ramp_with_interpolated_ends():
    assert integral(RAMP_T, RAMP_V, 0.0, 3.0) == pytest.approx(1.5)
    assert integral(RAMP_T, RAMP_V, 1.5, 2.5) == pytest.approx(0.375 + 0.5)
    with pytest.raises(MeasureError):
        integral(RAMP_T, RAMP_V, 0.0, 3.5)


def inverter_edge(final, vdd=1.8):
    """A falling output that ends at `final` volts, with its input rising."""
    t = np.linspace(0, 10e-9, 1001)
    vin = np.interp(t, [0, 1e-9, 1.1e-9, 10e-9], [0, 0, vdd, vdd])
    vout = np.interp(t, [0, 1.1e-9, 1.3e-9, 10e-9], [vdd, vdd, 0, final])
    supply = np.where((t > 1e-9) & (t < 1.3e-9), -10e-6, 0.0)
    pin = np.where((t > 1e-9) & (t < 1.1e-9), -36e-6, 0.0)
    return edge(t, vin, vout, supply, pin, vdd, True, False, 0.5e-9, 10e-9)


def test_edge_settles_just_inside_the_limit():
    found = inverter_edge(SETTLED * 1.8 * 0.99)
    assert found.delay == pytest.approx(150e-12, abs=0.2e-12)
    assert found.slew == pytest.approx(0.6 * 200e-12, rel=0.02)
    assert found.energy == pytest.approx(1.8 * 10e-6 * 0.3e-9, rel=0.02)
    assert found.charge / 1.8 == pytest.approx(36e-6 * 0.1e-9 / 1.8, rel=0.02)


def test_edge_not_settled_just_past_the_limit_fails():
    with pytest.raises(MeasureError, match="at the window's end"):
        inverter_edge(SETTLED * 1.8 * 1.01)


def test_edge_in_the_wrong_sense_fails():
    t = np.linspace(0, 10e-9, 1001)
    vin = np.interp(t, [0, 1e-9, 1.1e-9], [0, 0, 1.8])
    vout = np.interp(t, [0, 1.1e-9, 1.3e-9], [1.8, 1.8, 0])
    zero = np.zeros_like(t)
    with pytest.raises(MeasureError, match="window's start"):
        edge(t, vin, vout, zero, zero, 1.8, True, True, 0.5e-9, 10e-9)


# worst and mean picks
@pytest.mark.parametrize("values", [[0.1, 0.3], [0.3, 0.1]])
def test_worst_is_the_greatest_in_either_order(values):
    assert worst(values) == 0.3


def test_worst_and_mean_of_nothing_fail():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        mean([])


# a whole cell on made-up waveforms
AOI = CellView("case__aoi_1", ["A", "B", "C", "Y", "VGND", "VNB", "VPB", "VPWR"], ["A", "B", "C"], ["Y"],
               ["VGND", "VNB", "VPB", "VPWR"], {"Y": Function.parse("!(A | (B & C))")}, 1.38, 2.38)
LEAK_A = 1e-10


def write_run(folder, view, delay_of, vdd=1.8, internal=2e-15):
    """Data files of a made-up run. `delay_of(transient)` gives both edges' output delay in seconds;
    every output transition draws `internal` coulombs from the supply beyond what charges the load."""
    states, transients = bench.plan(view)
    for index, _ in enumerate(states):
        (folder / f"leak{index}.txt").write_text(f" supply i(vsupply)\n {vdd} {-LEAK_A}\n")
    for transient in transients:
        delay = delay_of(transient)
        out_ramp = 0.1e-9
        fall_at = transient.first + transient.ramp / 2 + delay
        rise_at = transient.second + transient.ramp / 2 + delay
        marks = [transient.first, transient.first + transient.ramp, transient.second,
                 transient.second + transient.ramp]
        for at in (fall_at, rise_at):
            marks += [at - out_ramp / 2, at, at + out_ramp / 2]
        t = np.unique(np.concatenate([np.linspace(0, transient.stop, 801), marks]))
        v_in = np.interp(t, [0, transient.first, transient.first + transient.ramp, transient.second,
                             transient.second + transient.ramp, transient.stop], [0, 0, vdd, vdd, 0, 0])
        v_out = np.interp(t, [0, fall_at - out_ramp / 2, fall_at + out_ramp / 2, rise_at - out_ramp / 2,
                              rise_at + out_ramp / 2, transient.stop], [vdd, vdd, 0, 0, vdd, vdd])

        # triangles of current, whose knots are samples, so the integral is exact
        def triangle(at, charge):
            peak = 2 * charge / out_ramp
            return np.interp(t, [0, at - out_ramp / 2, at, at + out_ramp / 2, transient.stop + 1],
                             [0, 0, peak, 0, 0])
        load = transient.load * 1e-12
        supply = -LEAK_A - triangle(rise_at, load * vdd + internal) - triangle(fall_at, internal)
        pin = np.zeros_like(t)
        rows = np.column_stack([t, v_in if transient.arc.pin == "A" else v_in * 0,
                                v_in if transient.arc.pin == "B" else v_in * 0,
                                v_in if transient.arc.pin == "C" else v_in * 0, v_out, supply, pin])
        names = ["time", "v(a)", "v(b)", "v(c)", "v(y)", "i(vsupply)", f"i(v_{transient.arc.pin.lower()})"]
        for side_pin, level in transient.side.items():
            rows[:, names.index(f"v({side_pin.lower()})")] = level * vdd
        text = " " + "  ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
        (folder / f"{transient.name}.txt").write_text(text + "\n")


@pytest.mark.parametrize("order", [(80e-12, 120e-12, 100e-12), (120e-12, 80e-12, 100e-12)])
def test_cell_tables_take_the_slowest_side_in_either_order(tmp_path, order):
    def delay_of(transient):
        if transient.arc.pin != "A":
            return 60e-12
        return order[transient.arc.sides.index(transient.side)]
    write_run(tmp_path, AOI, delay_of)
    figures = measure(AOI, TT, tmp_path)
    a = next(tables for tables in figures.arcs if tables.arc.pin == "A")
    b = next(tables for tables in figures.arcs if tables.arc.pin == "B")
    assert a.cell_fall[2][2] == pytest.approx(0.120, abs=1e-3)
    assert a.cell_rise[4][0] == pytest.approx(0.120, abs=1e-3)
    assert b.cell_rise[0][4] == pytest.approx(0.060, abs=1e-3)
    # energy: the internal charge at 1.8 V, with the leakage and the load's CV2 taken off
    assert a.rise_energy[2][2] == pytest.approx(2e-15 * 1.8 * 1e12, rel=0.01)
    assert a.fall_energy[2][2] == pytest.approx(2e-15 * 1.8 * 1e12, rel=0.01)
    assert figures.leakage[0][1] == pytest.approx(LEAK_A * 1.8 * 1e9)


def test_a_missing_data_file_fails_the_cell(tmp_path):
    write_run(tmp_path, AOI, lambda transient: 60e-12)
    (tmp_path / "arc1_side0_slew3_load2.txt").unlink()
    with pytest.raises(MeasureError, match="arc1_side0_slew3_load2.txt: missing"):
        measure(AOI, TT, tmp_path)


# ngspice runs that go wrong
def fake_ngspice(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: no such device' >&2; exit 1", "ngspice exit 1"),
    ("exit 0", "leak0.txt: missing"),
    ("echo 'Error: unknown subckt' ; exit 0", "ngspice reported"),
    ("for f in leak0 leak1 leak2 leak3; do : > $f.txt; done; exit 0", "leak0.txt: empty"),
])
def test_failed_ngspice_run_fails(tmp_path, nand, body, message):
    view = read_nand(nand)
    with pytest.raises(RunError, match=message):
        characterise(view, TT, CASES / f"{NAND}.spice", tmp_path / "run", ngspice=fake_ngspice(tmp_path, body))


# views
def figures_of(view, rise_by_arc):
    """CellFigures whose delay tables are flat at the given rise delay of each arc, falls at half that."""
    figures = CellFigures(view.name, TT)
    for arc, rise in zip(view.arcs(), rise_by_arc):
        flat = [[rise] * 5 for _ in range(5)]
        half = [[rise / 2] * 5 for _ in range(5)]
        figures.arcs.append(ArcTables(arc, flat, half, flat, half, flat, half))
    return figures


XNOR = CellView("case__xnor2_1", ["A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"], ["A", "B"], ["Y"],
                ["VGND", "VNB", "VPB", "VPWR"], {"Y": Function.parse("!(A ^ B)")}, 1.38, 2.38)


@pytest.mark.parametrize("rises", [(0.2, 0.1, 0.05, 0.05), (0.1, 0.2, 0.05, 0.05)])
def test_specify_delay_is_the_slower_sense_in_either_order(rises):
    delays = liberty.specify_delays(figures_of(XNOR, rises))
    assert delays[("A", "Y")] == (0.2, 0.1)
    assert delays[("B", "Y")] == (0.05, 0.025)


def test_specify_delay_is_the_middle_of_the_table():
    figures = figures_of(XNOR, (0.2, 0.1, 0.05, 0.05))
    figures.arcs[0].cell_rise[2][2] = 0.333
    assert liberty.specify_delays(figures)[("A", "Y")][0] == 0.333


def test_liberty_writes_when_only_for_a_non_unate_pin():
    figures = figures_of(XNOR, (0.2, 0.1, 0.05, 0.05))
    figures.leakage = [({"A": 0, "B": 0}, 1.0), ({"A": 0, "B": 1}, 2.0), ({"A": 1, "B": 0}, 3.0),
                       ({"A": 1, "B": 1}, 4.0)]
    figures.capacitance = {"A": (0.002, 0.0018), "B": (0.0021, 0.0019)}
    text = "\n".join(liberty.cell_group(XNOR, figures))
    assert text.count('when : "B";') == 2 and text.count('when : "!B";') == 2
    assert "cell_leakage_power : 2.5;" in text
    assert "capacitance : 0.0019;" in text
    aoi = figures_of(AOI, (0.1, 0.1, 0.1))
    aoi.leakage, aoi.capacitance = [({"A": 0, "B": 0, "C": 0}, 1.0)], {pin: (0.002, 0.002) for pin in "ABC"}
    assert "when : \"" not in "".join(line for line in liberty.cell_group(AOI, aoi) if "timing" in line)


def test_verilog_of_a_cell_with_no_logic():
    tap = CellView("case__tap_1", ["VGND", "VPWR"], [], [], ["VGND", "VPWR"], no_logic="a tap")
    text = "\n".join(liberty.verilog_module(tap, None))
    assert "module case__tap_1 (\n`ifdef USE_POWER_PINS\n    VPWR, VGND\n`endif\n);" in text
    assert "specify" not in text


# the deck
def test_deck_runs_every_point_with_a_ramp_of_the_table_slew():
    view = CellView("axc7t__inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"],
                            ["VGND", "VNB", "VPB", "VPWR"], {"Y": Function.parse("!A")}, 1.38, 2.38)
    text = bench.deck(view, TT, "/nowhere/axc7t__inv_1.spice")
    _, transients = bench.plan(view)
    assert len(transients) == 25
    assert text.count("\ntran ") == 25 and text.count("wrdata leak") == 2
    assert "option gmin=1e-15" in text and "set num_threads=1" in text
    first = transients[0]
    assert first.ramp == pytest.approx(0.01e-9 / 0.6, rel=1e-6)
    assert f"pulse] = [ 0 1.8 {first.first:.9g} {first.ramp:.9g} {first.ramp:.9g}" in text


def test_run_cost_needs_both_reports_of_ngspice():
    report = "Total elapsed time (seconds) = {0} \nNetlist loading time = 8.5\n"
    found = cost(report.format(8.6) + report.format(20.6), 100, "a cell")
    assert found["model_load_s"] == 8.5 and found["seconds_per_transient"] == pytest.approx(0.121)
    with pytest.raises(RunError, match="1 of the two"):
        cost(report.format(8.6), 100, "a cell")


def test_run_that_ends_before_its_stop_time_fails(tmp_path):
    write_run(tmp_path, AOI, lambda transient: 60e-12)
    transient = bench.plan(AOI)[1][0]
    path = tmp_path / f"{transient.name}.txt"
    assert len(transient_edges(path, transient, 1.8)) == 2
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="before"):
        transient_edges(path, transient, 1.8)


def test_leakage_of_a_cell_with_no_inputs_has_no_empty_when():
    tie = CellView("case__tie_1", ["HI", "VGND", "VNB", "VPB", "VPWR"], [], ["HI"],
                   ["VGND", "VNB", "VPB", "VPWR"], {"HI": Function.parse("1")}, 0.92, 2.38)
    figures = CellFigures(tie.name, TT, leakage=[({}, 0.5)])
    text = "\n".join(liberty.cell_group(tie, figures))
    assert "value : 0.5;" in text and 'when : ""' not in text
