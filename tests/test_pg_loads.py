"""axc7t__pg_1's PN and GN against the committed Liberty with the other output loaded; needs `make extract`."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from axcarry.characterise import bench
from axcarry.characterise.cells import corners, subckt_ports
from axcarry.characterise.measure import MeasureError, column, delay_and_slew, read_table
from axcarry.characterise.run import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
CELL = "axc7t__pg_1"
ELEMENT = "axc7t__black_oai_1"
CONFIG = ROOT / "signoff" / "axc7t.toml"

SLEWS = (0, 2, 4)  # table indices: 10, 80, 500 ps
LOADS = (2, 4)  # 6 and 24 fF
RELATIVE, ABSOLUTE = 0.05, 2e-12  # a table against a fresh simulation

# (input, side input, side level): PN's four arcs
ARCS = (("A", "B", 1), ("A", "B", 0), ("B", "A", 1), ("B", "A", 0))

# Two copies of the cell share the ideal input sources. In "element" GN drives the GNL input of
# an extracted black_oai_1 with GNH high and PNH low, so that its G follows GNL as it does on a
# live carry path. In "equal" GN carries the same capacitor as PN.
COPIES = ("element", "equal")


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    pin: str
    side: str
    level: int
    run: bench.Transient


def cases():
    found = []
    for pin, side, level in ARCS:
        for slew_index in SLEWS:
            for load_index in LOADS:
                run = bench.transient(f"{pin.lower()}{level}_slew{slew_index}_load{load_index}", None, 0,
                                      {side: level}, slew_index, load_index)
                found.append(Case(pin, side, level, run))
    return found


# Liberty
def group(text, head, following, what):
    start = text.find(head)
    if start < 0:
        raise LibertyError(f"no {what}")
    end = text.find(following, start + 1)
    return text[start:] if end < 0 else text[start:end]


def pin_group(text, cell, pin):
    cell_text = group(text, f'cell ("{cell}")', "\n  cell (", f"cell {cell}")
    return group(cell_text, f'pin ("{pin}")', "\n    pin (", f"pin {pin}")


def timing_table(text, cell, output, related, when, kind):
    """Index 1, index 2 and values (s) of one table of an arc, named by its related pin and `when`."""
    found = []
    for block in pin_group(text, cell, output).split("timing () {")[1:]:
        block = block.split("internal_power ()")[0]
        if f'related_pin : "{related}";' not in block:
            continue
        condition = re.search(r'when : "([^"]*)";', block)
        if (condition.group(1) if condition else None) != when:
            continue
        table = re.search(rf"{kind} \(\w+\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);"
                          rf"\s*values \((.*?)\);", block, flags=re.S)
        if not table:
            raise LibertyError(f"{cell} {output} from {related} when {when}: no {kind} table")
        try:
            first = [float(value) for value in table.group(1).split(",")]
            second = [float(value) for value in table.group(2).split(",")]
            rows = [[float(value) * 1e-9 for value in row.split(",")]
                    for row in re.findall(r'"([^"]*)"', table.group(3))]
        except ValueError as error:
            raise LibertyError(f"{cell} {output} from {related} when {when}: {kind}: {error}") from error
        if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
            raise LibertyError(f"{cell} {output} from {related} when {when}: {kind} is not "
                               f"{len(first)} by {len(second)}")
        found.append(rows)
    if len(found) != 1:
        raise LibertyError(f"{cell} {output} from {related} when {when}: {len(found)} timing groups, not 1")
    return found[0]


def within(simulated, table):
    return abs(simulated - table) <= max(RELATIVE * abs(table), ABSOLUTE)


def misses(figures, text, cell=CELL):
    """Each simulated figure that the committed tables miss, as a line of text."""
    lines = []
    for copy, output, related, when, kind, case, value in figures:
        expected = timing_table(text, cell, output, related, when, kind)[case.run.slew_index][case.run.load_index]
        if not within(value, expected):
            lines.append(f"{copy}: {related} to {output} when {when}, {kind} at "
                         f"{case.run.slew * 1e3:g} ps and {case.run.load * 1e3:g} fF: "
                         f"{value * 1e12:.1f} ps against {expected * 1e12:.1f} ps")
    return lines


# bench
def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; `make extract` writes it")
    return path


def instance(name, cell, path, nodes):
    ports = subckt_ports(path, cell)
    wiring = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0", **nodes}
    return f"{name} {' '.join(wiring[port] for port in ports)} {cell}"


def deck(corner):
    pg, element = netlist(CELL), netlist(ELEMENT)
    vdd = corner.vdd
    lines = [f"* {CELL} with GN loaded, at {corner.name}",
             f'.lib "{bench.MODELS}" {corner.process}',
             f'.include "{pg}"', f'.include "{element}"',
             f".temp {corner.temp:g}", f"vsupply supply 0 {vdd:g}",
             f"va a 0 pulse({bench.pulse(0, 0)})", f"vb b 0 pulse({bench.pulse(0, 0)})"]
    for copy in COPIES:
        lines.append(instance(f"xpg_{copy}", CELL, pg, {"A": "a", "B": "b", "GN": f"gn_{copy}", "PN": f"pn_{copy}"}))
        lines.append(f"cpn_{copy} pn_{copy} 0 1e-18")
    lines.append("cgn_equal gn_equal 0 1e-18")
    lines.append(instance("xload", ELEMENT, element,
                          {"GNL": "gn_element", "GNH": "supply", "PNH": "0", "PNL": "0", "G": "g", "P": "p"}))

    probes = " ".join(["v(a)", "v(b)"] + [f"v({kind}_{copy})" for copy in COPIES for kind in ("gn", "pn")])
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for case in cases():
        run, side = case.run, case.level * vdd
        control += [f"alter @v{case.pin.lower()}[pulse] = [ {bench.pulse(0, vdd, run)} ]",
                    f"alter @v{case.side.lower()}[pulse] = [ {bench.pulse(side, side)} ]"]
        capacitance = run.load * 1e-12
        control += [f"alter cpn_{copy} = {capacitance:.9g}" for copy in COPIES]
        control += [f"alter cgn_equal = {capacitance:.9g}",
                    f"tran {run.step:.9g} {run.stop:.9g} 0 {run.step:.9g}",
                    f"wrdata {run.name}.txt {probes}"]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def measure(folder, corner):
    """(copy, output, related pin, when, table kind, case, seconds) for every simulated edge."""
    vdd = corner.vdd
    figures = []
    for case in cases():
        run = case.run
        path = folder / f"{run.name}.txt"
        table = read_table(path)
        time = column(table, "time", path)
        if time[-1] < run.stop - 1e-15:
            raise MeasureError(f"{path}: the run ends at {time[-1]:.4g} s, before {run.stop:.4g} s")
        vin = column(table, f"v({case.pin.lower()})", path)
        when = case.side if case.level else f"!{case.side}"
        for copy in COPIES:
            outputs = [("PN", case.level == 1, when)]
            if case.level:
                outputs.append(("GN", False, None))
            for output, positive, condition in outputs:
                vout = column(table, f"v({output.lower()}_{copy})", path)
                for input_rises, start, end in ((True, run.first, run.second), (False, run.second, run.stop)):
                    output_rises = input_rises == positive
                    try:
                        delay, slew = delay_and_slew(time, vin, vout, vdd, input_rises, output_rises, start,
                                                     min(end, time[-1]))
                    except MeasureError as error:
                        raise MeasureError(f"{path}: {copy} {output}: {error}") from error
                    # GN in the element copy carries no table load, so only PN is held to a table there
                    if output == "GN" and copy == "element":
                        continue
                    edge = "rise" if output_rises else "fall"
                    figures.append((copy, output, case.pin, condition, f"cell_{edge}", case, delay))
                    figures.append((copy, output, case.pin, condition, f"{edge}_transition", case, slew))
    return figures


def simulate(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck(corner))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=bench.environment())
    if result.returncode:
        pytest.fail(f"ngspice at {corner.name} exited {result.returncode}: {(result.stdout + result.stderr)[-1500:]}")
    return measure(folder, corner)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pg_loads")
    every = corners(CONFIG)
    for cell in (CELL, ELEMENT):
        netlist(cell)
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = pool.map(lambda corner: simulate(corner, folder / corner.name), every)
        return dict(zip((corner.name for corner in every), results))


@pytest.mark.parametrize("corner", [corner.name for corner in corners(CONFIG)])
def test_pn_and_gn_hold_their_tables_with_the_other_output_loaded(runs, corner):
    text = (ROOT / "lib" / f"axc7t__{corner}.lib").read_text()
    found = misses(runs[corner], text)
    assert not found, f"{len(found)} of {len(runs[corner])} figures miss:\n" + "\n".join(found)


# the comparison and the reader
LIBRARY = ROOT / "tests" / "cases" / "pg_tables.lib"


def one_case():
    return Case("A", "B", 1, bench.Transient("c", None, 0, {"B": 1}, 0, 0, 0, 0, 0, 0, 0))


@pytest.mark.parametrize("simulated, table, inside", [
    (104.99e-12, 100e-12, True), (105.01e-12, 100e-12, False), (94.99e-12, 100e-12, False),
    (21.99e-12, 20e-12, True), (22.01e-12, 20e-12, False), (17.99e-12, 20e-12, False)])
def test_tolerance_is_five_percent_or_two_picoseconds(simulated, table, inside):
    assert within(simulated, table) is inside


def test_reader_picks_the_arc_by_its_related_pin_and_condition():
    text = LIBRARY.read_text()
    high = timing_table(text, "pgcase", "PN", "A", "B", "cell_rise")
    low = timing_table(text, "pgcase", "PN", "A", "!B", "cell_rise")
    assert high[0][0] == pytest.approx(0.1e-9) and low[0][0] == pytest.approx(0.2e-9)
    assert timing_table(text, "pgcase", "GN", "A", None, "cell_fall")[1][1] == pytest.approx(0.4e-9)


def test_a_miss_is_found_in_either_copy_and_sense():
    text = LIBRARY.read_text()
    case = one_case()
    good = ("equal", "PN", "A", "B", "cell_rise", case, 0.1e-9)
    slow = ("element", "PN", "A", "B", "cell_rise", case, 0.2e-9)
    fast = ("element", "PN", "A", "!B", "cell_rise", case, 0.1e-9)
    assert misses([good], text, "pgcase") == []
    assert len(misses([slow, good], text, "pgcase")) == 1 and len(misses([good, slow], text, "pgcase")) == 1
    assert "100.0 ps against 200.0 ps" in misses([fast], text, "pgcase")[0]


@pytest.mark.parametrize("cell, output, related, when, kind, message", [
    ("nokit", "PN", "A", "B", "cell_rise", "no cell nokit"),
    ("pgcase", "Q", "A", "B", "cell_rise", "no pin Q"),
    ("pgcase", "PN", "B", "A", "cell_rise", "0 timing groups"),
    ("pgcase", "PN", "A", "B", "fall_transition", "no fall_transition table"),
    ("pgcase", "GN", "A", None, "cell_rise", "cell_rise: could not convert"),
    ("pgcase", "GN", "A", None, "rise_transition", "is not 2 by 2")])
def test_reader_refuses_what_it_cannot_find_or_read(cell, output, related, when, kind, message):
    with pytest.raises(LibertyError, match=message):
        timing_table(LIBRARY.read_text(), cell, output, related, when, kind)


def test_a_short_data_file_fails(tmp_path):
    case = cases()[0]
    (tmp_path / f"{case.run.name}.txt").write_text("time v(a)\n0 0\n1e-12 0\n")
    tt = corners(CONFIG)[0]
    with pytest.raises(MeasureError, match="the run ends at"):
        measure(tmp_path, tt)
