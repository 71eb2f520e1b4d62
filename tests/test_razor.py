# The razor and clock-energy benches against a second bench, a hand calculation and stand-in cells
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from axcarry.characterise.bench import MODELS, PDK, PDK_ROOT

ROOT = Path(__file__).resolve().parents[1]
CELL = "axc7t__razor_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
RAZOR = ROOT / "signoff" / "benches" / "razor.sp"
CLOCK_ENERGY = ROOT / "signoff" / "benches" / "clock_energy.sp"
KIT_CELLS = PDK_ROOT / PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
TYPICAL = "tt_025C_1v80"

# gate oxide capacitance from toxe of the kit's 1.8 V models (4.148 nm nfet, 4.23 nm pfet), in F
# per um2, because the kit's devices take W and L in um
EPSILON_OX = 3.9 * 8.854e-12
COX = {"nfet": EPSILON_OX / 4.148e-9 * 1e-12, "pfet": EPSILON_OX / 4.23e-9 * 1e-12}

# the bench's clock, as in signoff/benches/razor.sp
PERIOD, FIRST, RAMP = 1.5e-9, 0.3e-9, 50e-12

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def corner(name=TYPICAL):
    data = tomllib.loads((ROOT / "signoff" / "axc7t.toml").read_text())
    (found,) = [entry for entry in data["corner"] if entry["name"] == name]
    return found


def header(entry, *includes):
    lines = [f"* {entry['name']}", f".lib {MODELS} {entry['process']}", f".temp {entry['temp']}",
             f".param vdd={entry['vdd']} win_ps={entry['params']['win_ps']}"]
    return "\n".join(lines + [f".include {path}" for path in includes]) + "\n"


def run(deck, folder):
    """Runs ngspice on a deck and returns the figures it printed as 'name = number'."""
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing; `make extract` writes it")
    return EXTRACTED


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def gate_load(netlist, subckt, pin):
    """Gate capacitance on a pin from its devices' gate area, plus the extracted wiring (F)."""
    text = netlist.read_text()
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, flags=re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{netlist} has no subckt {subckt}")
    total, devices = 0.0, 0
    for line in body.group(0).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]:
            if words[2] != pin:
                continue
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            kind = "pfet" if "pfet" in words[5] else "nfet"
            total += COX[kind] * spice_number(sizes["w"]) * spice_number(sizes["l"])
            devices += 1
        elif words[0][0] in "Cc" and pin in words[1:3]:
            total += spice_number(words[3])
    if devices == 0:
        raise ValueError(f"no gate on {pin} in {subckt}")
    return total


# pick of the worst edge, on the deck's own figures section
def figures_section():
    text = RAZOR.read_text()
    return text[text.index("* figures"):text.index(".endc")]


@pytest.mark.parametrize("rise, fall", [(15e-12, -6e-12), (-6e-12, 15e-12)])
def test_razor_picks_the_earlier_deadline_and_the_later_settling(tmp_path, rise, fall):
    lets = {"t_cap_rise": rise, "t_cap_fall": fall, "end_rise": 300e-12 + rise, "end_fall": 300e-12 + fall,
            "settle_rise": 100e-12 + rise, "settle_fall": 100e-12 + fall, "win_width": 340e-12}
    lets.update({name: 0 for name in ("early_rise", "early_fall", "late_rise", "late_fall", "silent_rise",
                                      "silent_fall", "bracketed", "trials")})
    deck = ("* pick\nVnone none 0 0\nRnone none 0 1\n.control\nop\nsetplot const\n" + "".join(f"let {name} = {value}\n" for name, value in lets.items())
            + figures_section() + ".endc\n.end\n")
    figures = run(deck, tmp_path)
    assert figures["t_cap"] == pytest.approx(-6)
    assert figures["window_end"] == pytest.approx(294)
    assert figures["shadow_setup"] == pytest.approx(46)
    assert figures["err_settle"] == pytest.approx(115)
    assert (figures["t_cap_rise"], figures["t_cap_fall"]) == pytest.approx((rise * 1e12, fall * 1e12))


# stand-in cells whose Q and ERR sit at fixed levels, so that each threshold is seen alone
def stand_in(q_share, err_share):
    return (f".subckt {CELL} CLK D ERR Q VGND VNB VPB VPWR WIN\n"
            f"Vq Q VGND {{{q_share}*vdd}}\nVerr ERR VGND {{{err_share}*vdd}}\n.ends\n")


def run_stand_in(folder, q_share, err_share):
    deck = "* stand-in\n.param vdd=1.8 win_ps=340\n" + stand_in(q_share, err_share) + RAZOR.read_text()
    return run(deck, folder)


@pytest.mark.parametrize("q_share, bracketed", [(0.905, 4), (0.895, 3)])
def test_razor_takes_q_as_right_within_ten_percent_of_its_rail(tmp_path, q_share, bracketed):
    # rising D: the low bracket end counts only while Q is within 10 % of VPWR; falling D never
    # captures, so only its high end counts, and no arrival is flagged, so both windows close
    figures = run_stand_in(tmp_path, q_share, 0)
    assert figures["searches_bracketed"] == bracketed
    assert figures["silent"] == 0


@pytest.mark.parametrize("err_share, early", [(0.505, 1), (0.495, 0)])
def test_razor_reads_err_at_half_supply_beside_t_cap(tmp_path, err_share, early):
    figures = run_stand_in(tmp_path, 0, err_share)
    assert figures["err_early_rise"] == early
    assert figures["err_late_fall"] == early


@pytest.mark.parametrize("err_share, closed", [(0.895, 2), (0.905, 0)])
def test_razor_flags_above_ninety_percent_and_then_finds_no_closing_window(tmp_path, err_share, closed):
    # a stuck-high ERR flags every arrival, so neither edge's window is found closed
    figures = run_stand_in(tmp_path, 0, err_share)
    falling_high_end = 1
    rising_high_end = 1
    assert figures["searches_bracketed"] == falling_high_end + rising_high_end + closed


def test_razor_bench_without_its_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice"):
        run("* no cell\n.param vdd=1.8 win_ps=340\n" + RAZOR.read_text(), tmp_path)


# t_cap against a second bench with a finer time step
def second_bench(entry, t_caps):
    vdd = entry["vdd"]
    edge2 = FIRST + PERIOD
    stop = FIRST + 2 * PERIOD
    win = entry["params"]["win_ps"] * 1e-12
    lines = [header(entry, extracted()).rstrip("\n"),
             "Vpwr vpwr 0 {vdd}",
             f"Vclk clk 0 pulse(0 {vdd} {FIRST - RAMP / 2} {RAMP} {RAMP} {PERIOD / 2 - RAMP} {PERIOD})",
             f"Vwin win 0 pulse(0 {vdd} {FIRST - RAMP / 2} {RAMP} {RAMP} {win - RAMP} {PERIOD})",
             f"Vd d 0 pwl(0 0 1n 0)",
             f"Xdut clk d err q 0 0 vpwr vpwr win {CELL}",
             "Cq q 0 6f", "Cerr err 0 2f", ".control", "set num_threads=1"]
    for edge, old in (("rise", 0.0), ("fall", vdd)):
        new = vdd - old
        for step in range(-4, 5):
            arrival = t_caps[edge] + step * 0.5e-12
            start = edge2 + arrival - RAMP / 2
            lines += [f"alter @vd[pwl] = [ 0 {old} {start:.6e} {old} {start + RAMP:.6e} {new} ]",
                      f"tran 0.25p {stop:.6e} 0 0.5p",
                      "let sample = v(q)[length(v(q)) - 1]",
                      f"let captured = abs(sample - {new}) lt {vdd / 2}",
                      f'echo "{edge}_{step + 4} = $&captured"',
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_t_cap_holds_at_a_finer_time_step(tmp_path):
    entry = corner()
    (tmp_path / "bench").mkdir()
    (tmp_path / "second").mkdir()
    bench = run(header(entry, extracted()) + RAZOR.read_text(), tmp_path / "bench")
    t_caps = {edge: bench[f"t_cap_{edge}"] * 1e-12 for edge in ("rise", "fall")}
    second = run(second_bench(entry, t_caps), tmp_path / "second")
    for edge in ("rise", "fall"):
        captured = [second[f"{edge}_{index}"] for index in range(9)]
        assert captured[0] == 1 and captured[-1] == 0, f"{edge}: {captured} does not bracket t_cap"
        last = captured.index(0) - 1
        boundary = t_caps[edge] + (last - 4) * 0.5e-12
        # the bisection ends 1 ps below the boundary at most
        assert abs(boundary - t_caps[edge]) <= 1.5e-12, f"{edge}: {boundary} against {t_caps[edge]}"


# clock and window energy against C V^2 of the pins' gates
def test_clock_energy_matches_the_pins_gate_capacitance(tmp_path):
    entry = corner()
    vdd = entry["vdd"]
    figures = run(header(entry, extracted(), KIT_CELLS) + CLOCK_ENERGY.read_text(), tmp_path)
    expected = {
        "razor_clock_fj": gate_load(EXTRACTED, CELL, "CLK"),
        "razor_window_fj": gate_load(EXTRACTED, CELL, "WIN"),
        "kit_clock_fj": gate_load(KIT_CELLS, "sky130_fd_sc_hd__dfxtp_1", "CLK"),
    }
    for name, capacitance in expected.items():
        hand = capacitance * vdd ** 2 * 1e15
        # overlap and fringe capacitance come on top of the gate area
        assert 0.8 <= figures[name] / hand <= 1.5, f"{name}: {figures[name]:.2f} fJ against {hand:.2f} fJ"
    assert figures["ratio"] == pytest.approx(figures["razor_fj"] / figures["kit_fj"], rel=1e-3)


def test_spice_numbers():
    assert spice_number("420000u") == pytest.approx(0.42)
    assert spice_number("3.1e-17") == pytest.approx(3.1e-17)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError, match="not a SPICE number"):
        spice_number("w0.4")


def test_gate_load_refuses_a_pin_with_no_gate(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt one A Y VGND VPWR\nX0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15\n.ends\n")
    assert gate_load(netlist, "one", "A") == pytest.approx(COX["pfet"] * 0.64 * 0.15)
    with pytest.raises(ValueError, match="no gate on Y"):
        gate_load(netlist, "one", "Y")
    with pytest.raises(ValueError, match="no subckt two"):
        gate_load(netlist, "two", "A")
