"""The inverter's tt figures against a second bench and hand figures; needs `make lib` first."""

import re
import subprocess
from pathlib import Path

import pytest

from axcarry.characterise import bench
from axcarry.characterise.cells import CellView, Corner, subckt_ports
from axcarry.characterise.logic import Function
from axcarry.characterise.run import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
CELL = "axc7t__inv_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "build" / "lib" / "axc7t__tt_025C_1v80.lib"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
SLEW, LOAD = 1, 2  # table indices: 30 ps, 6 fF
BIASES = [round(0.005 * k, 3) for k in range(361)]
EPSILON_OX = 3.9 * 8.854e-12  # F/m
TOX = 4.148e-9  # sw_tox_lv_nom of the kit's models_global.spice


def inverter_group():
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing; run `make lib` first")
    text = LIBERTY.read_text()
    start = text.find(f'cell ("{CELL}")')
    if start < 0:
        pytest.fail(f"{LIBERTY} has no cell {CELL}")
    return text[start:text.find("\n  cell (", start + 1)]


def table(group, kind):
    found = re.search(rf"{kind} \(\w+\) \{{.*?values \((.*?)\);", group, flags=re.S)
    assert found, f"no {kind} table"
    rows = re.findall(r'"([^"]*)"', found.group(1))
    return [[float(value) for value in row.split(",")] for row in rows]


def scalar(group, pattern):
    found = re.search(pattern, group, flags=re.S)
    assert found, f"no match for {pattern}"
    return float(found.group(1))


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    return second_bench(tmp_path_factory.mktemp("crosscheck"))


def second_bench(folder):
    """Runs the second bench in `folder` and returns its printed figures."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run `make lib` first")
    transient = next(t for t in bench.plan(inverter_view())[1]
                     if (t.slew_index, t.load_index) == (SLEW, LOAD))
    step = transient.step / 10
    ports = subckt_ports(NETLIST, CELL)
    wiring = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0"}
    pfet = re.search(r"^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8 (.*)$", NETLIST.read_text(), flags=re.M)
    assert pfet, "no pfet in the extracted inverter"
    vdd = TT.vdd

    def instance(name, a, y, supply):
        return f"{name} {' '.join({**wiring, 'VPWR': supply, 'VPB': supply, 'A': a, 'Y': y}[p] for p in ports)} {CELL}"

    loads = (bench.LOADS_PF[LOAD], 2 * bench.LOADS_PF[LOAD])
    lines = [
        f"* second bench of {CELL} at {TT.name}",
        f'.lib "{bench.MODELS}" {TT.process}',
        f'.include "{NETLIST}"',
        f".temp {TT.temp:g}",
        f"vsupply supply 0 {vdd}",
        instance("xstep", "a", "y", "supply"),
        f"vin a 0 pulse(0 {vdd} {transient.first:.9g} {transient.ramp:.9g} {transient.ramp:.9g} "
        f"{transient.second - transient.first - transient.ramp:.9g} 1)",
        f"cload y 0 {loads[0]}p",
        f"vsmall supply2 0 {vdd}",
        instance("xsmall", "as", "ys", "supply2"),
        "vac as 0 dc 0 ac 1",
        f"voffs soff 0 {vdd}",
        f"voffg goff 0 {vdd}",
        f"xoff 0 goff soff soff sky130_fd_pr__pfet_01v8 {pfet.group(1)}",
        ".control",
        "set num_threads=1",
        "option numdgt=8",
        "option gmin=1e-15",
        "op",
        "let off_current = -i(voffs)",
        "print off_current",
        "option gmin=1e-12",
    ]
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    for index, load in enumerate(loads):
        lines += [
            f"alter cload = {load}p",
            f"tran {step:.6g} {transient.stop:.9g} 0 {step:.6g}",
            f"meas tran delay_fall_{index} trig v(a) val={half} rise=1 targ v(y) val={half} fall=1",
            f"meas tran delay_rise_{index} trig v(a) val={half} fall=1 targ v(y) val={half} rise=1",
            f"meas tran slew_fall_{index} trig v(y) val={high} fall=1 targ v(y) val={low} fall=1",
            f"meas tran slew_rise_{index} trig v(y) val={low} rise=1 targ v(y) val={high} rise=1",
            f"meas tran charge_rise_{index} integ i(vsupply) from={transient.second:.9g} to={transient.stop:.9g}",
            f"meas tran charge_fall_{index} integ i(vsupply) from={transient.first:.9g} to={transient.second:.9g}",
        ]
    lines.append(f"foreach bias {' '.join(str(bias) for bias in BIASES)}")
    lines += ["  alter vac dc = $bias", "  ac lin 1 1e6 1e6",
              "  let cap = -imag(i(vac)) / (2 * pi * 1e6)", '  echo "cap $bias $&cap"', "end",
              "quit", ".endc", ".end"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "second.spice").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "second.spice"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=bench.environment())
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", output, flags=re.M)}
    caps = {float(bias): float(value) for bias, value in
            re.findall(r"^cap ([\d.]+) ([-+\d.eE]+)\s*$", output, flags=re.M)}
    assert len(caps) == len(BIASES), f"{len(caps)} of {len(BIASES)} capacitance points printed"
    figures["caps"] = caps
    figures["transient"] = transient
    return figures


def inverter_view():
    return CellView(CELL, subckt_ports(NETLIST, CELL), ["A"], ["Y"], ["VGND", "VNB", "VPB", "VPWR"],
                    {"Y": Function.parse("!A")})


def printed(figures, name):
    assert name in figures, f"the second bench printed no {name}"
    return figures[name]


def test_delay_against_a_tenfold_smaller_step(second):
    group = inverter_group()
    for kind, name in (("cell_rise", "delay_rise_0"), ("cell_fall", "delay_fall_0")):
        ours = table(group, kind)[SLEW][LOAD] * 1e-9
        theirs = printed(second, name)
        assert abs(ours - theirs) <= max(0.01 * theirs, 0.5e-12), (kind, ours, theirs)


def test_slew_against_ngspice_meas(second):
    group = inverter_group()
    for kind, name in (("rise_transition", "slew_rise_0"), ("fall_transition", "slew_fall_0")):
        ours = table(group, kind)[SLEW][LOAD] * 1e-9
        theirs = printed(second, name)
        assert abs(ours - theirs) <= max(0.02 * theirs, 0.5e-12), (kind, ours, theirs)


def test_energy_against_the_supply_charge(second):
    group = inverter_group()
    vdd, load = TT.vdd, bench.LOADS_PF[LOAD] * 1e-12
    transient = second["transient"]
    leak_low = scalar(group, r'value : ([\d.]+);\s*when : "!A";') * 1e-9
    leak_high = scalar(group, r'value : ([\d.]+);\s*when : "A";') * 1e-9
    rise = -vdd * printed(second, "charge_rise_0") - leak_low * (transient.stop - transient.second) - load * vdd ** 2
    fall = -vdd * printed(second, "charge_fall_0") - leak_high * (transient.second - transient.first)
    assert table(group, "rise_power")[SLEW][LOAD] * 1e-12 == pytest.approx(rise, rel=0.03, abs=0.05e-15)
    assert table(group, "fall_power")[SLEW][LOAD] * 1e-12 == pytest.approx(fall, rel=0.03, abs=0.05e-15)


def test_supply_energy_grows_by_the_added_load_times_vdd_squared(second):
    added = bench.LOADS_PF[LOAD] * 1e-12
    grown = -TT.vdd * (printed(second, "charge_rise_1") - printed(second, "charge_rise_0"))
    assert grown == pytest.approx(added * TT.vdd ** 2, rel=0.02)
    falling = -TT.vdd * (printed(second, "charge_fall_1") - printed(second, "charge_fall_0"))
    assert abs(falling) < 0.1 * added * TT.vdd ** 2


def test_capacitance_against_small_signal_admittance_over_the_swing(second):
    caps = second["caps"]
    biases = sorted(caps)
    average = sum((caps[a] + caps[b]) / 2 * (b - a) for a, b in zip(biases, biases[1:])) / TT.vdd
    group = inverter_group()
    for kind in ("rise_capacitance", "fall_capacitance"):
        ours = scalar(group, rf'pin \("A"\).*?{kind} : ([\d.]+);') * 1e-12
        assert ours == pytest.approx(average, rel=0.03), kind


def test_capacitance_against_the_gate_area():
    """Cox W L of both gates and the extracted wiring on A, the coupling to Y counted twice (Miller)."""
    text = NETLIST.read_text()
    widths = [float(width) for width in re.findall(r"sky130_fd_pr__[np]fet_01v8 .*?\bw=([\d.]+)", text)]
    lengths = {float(length) for length in re.findall(r"sky130_fd_pr__[np]fet_01v8 .*?\bl=([\d.]+)", text)}
    assert len(widths) == 2 and lengths == {0.15}
    gate = EPSILON_OX / TOX * sum(widths) * 1e-6 * 0.15e-6
    wiring = 0.0
    for first, other, value in re.findall(r"^Cw\d+ (\S+) (\S+) ([\d.eE+-]+)$", text, flags=re.M):
        if "A" in (first, other):
            wiring += float(value) * (2 if "Y" in (first, other) else 1)
    hand = gate + wiring
    ours = scalar(inverter_group(), r'pin \("A"\).*?rise_capacitance : ([\d.]+);') * 1e-12
    assert 0.75 * hand <= ours <= 1.25 * hand, (ours, hand)


def test_leakage_against_a_lone_pfet(second):
    """With A high only the pfet is off, so the cell leaks about what the lone pfet does."""
    pfet = printed(second, "off_current")
    cell = scalar(inverter_group(), r'value : ([\d.]+);\s*when : "A";') * 1e-9 / TT.vdd
    assert cell == pytest.approx(pfet, rel=0.10)
