# The razor, D-pin and clock-energy benches against second benches, hand figures and stand-in cells
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from axcarry.characterise.bench import MODELS, PDK, PDK_ROOT

ROOT = Path(__file__).resolve().parents[1]
CELL = "axc7t__razor_1"
EXTRACTED = ROOT / "build" / "extracted"
RAZOR = ROOT / "signoff" / "benches" / "razor.sp"
CLOCK_ENERGY = ROOT / "signoff" / "benches" / "clock_energy.sp"
D_PIN = ROOT / "signoff" / "benches" / "d_pin.sp"
KIT_CELLS = PDK_ROOT / PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
TYPICAL = "tt_025C_1v80"

# gate oxide capacitance from toxe of the kit's 1.8 V models (4.148 nm nfet, 4.23 nm pfet), in F
# per um2, because the kit's devices take W and L in um
EPSILON_OX = 3.9 * 8.854e-12
COX = {"nfet": EPSILON_OX / 4.148e-9 * 1e-12, "pfet": EPSILON_OX / 4.23e-9 * 1e-12}

# the benches' clock, as in signoff/benches/razor.sp
PERIOD, FIRST, RAMP = 1.5e-9, 0.3e-9, 50e-12
EDGE2 = FIRST + PERIOD

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def corner(name=TYPICAL):
    data = tomllib.loads((ROOT / "signoff" / "axc7t.toml").read_text())
    (found,) = [entry for entry in data["corner"] if entry["name"] == name]
    return found


def header(entry, includes=(), models=True, **params):
    values = {"vdd": entry["vdd"], **entry["params"], **params}
    lines = [f"* {entry['name']}"]
    if models:
        lines += [f".lib {MODELS} {entry['process']}", f".temp {entry['temp']}"]
    lines.append(".param " + " ".join(f"{name}={value}" for name, value in values.items()))
    return "\n".join(lines + [f".include {path}" for path in includes]) + "\n"


def run(deck, folder):
    """Runs ngspice on a deck and returns every figure it printed as 'name = number', in order."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    printed = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in printed or "aborted" in printed:
        raise RuntimeError(f"ngspice exited {result.returncode}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                continue
    return figures


def one(figures, name):
    assert name in figures, f"the bench printed no {name}"
    (value,) = figures[name]
    return value


def extracted(cell=CELL):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; `make extract` writes it")
    return path


def sum_cells():
    return [extracted("axc7t__xor2_1"), extracted("axc7t__xnor2_1")]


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


# the benches at tt, run once for the whole module, two at a time
@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    entry = corner()
    folder = tmp_path_factory.mktemp("benches")
    razor = [extracted(), *sum_cells()]
    decks = {
        "ideal": header(entry, razor, driver=0, sweep=0, supply_search=0, resolve=1) + RAZOR.read_text(),
        "xor2": header(entry, razor, driver=1, sweep=0, supply_search=1) + RAZOR.read_text(),
        "energy": header(entry, [extracted(), KIT_CELLS]) + CLOCK_ENERGY.read_text(),
        "pin": header(entry, [extracted()]) + D_PIN.read_text(),
    }
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(run, deck, folder / name) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


# sections of the razor deck run on given values
def section(start, end):
    text = RAZOR.read_text()
    return text[text.index(start):text.index(end)]


def given(lets):
    return "".join(f"let {name} = {value}\n" for name, value in lets.items())


def run_section(folder, lets, body, prints=()):
    deck = ("* section\nVnone none 0 0\nRnone none 0 1\n.control\nop\nsetplot const\n" + given(lets) + body
            + "".join(f'echo "{name} = $&{name}"\n' for name in prints)
            + ".endc\n.end\n")
    return run(deck, folder)


@pytest.mark.parametrize("rise, fall", [(15e-12, -6e-12), (-6e-12, 15e-12)])
def test_razor_picks_the_earlier_deadline_and_end_and_the_later_settling(tmp_path, rise, fall):
    lets = {"t_cap_rise": rise, "t_cap_fall": fall, "end_rise": 300e-12 + rise, "end_fall": 300e-12 + fall,
            "settle_rise": 100e-12 + rise, "settle_fall": 100e-12 + fall, "win_width": 340e-12,
            "driver_index": 1, "full": 0, "floor_search": 0, "resolve_end": 0}
    for name in ("early_rise", "early_fall", "late_rise", "late_fall", "silent_rise", "silent_fall", "bracketed",
                 "trials", "delay_rise", "delay_fall", "arrival_error", "offset_error", "dip_rise", "dip_fall"):
        lets[name] = 0
    for edge in ("rise", "fall"):
        for point in ("10", "1", "01"):
            lets[f"settle_{edge}_{point}"] = 0
            lets[f"shadow_{edge}_{point}"] = 0
    figures = run_section(tmp_path, lets, section("* figures", ".endc"))
    assert one(figures, "t_cap") == pytest.approx(-6)
    assert one(figures, "window_end") == pytest.approx(294)
    assert one(figures, "shadow_setup") == pytest.approx(46)
    assert one(figures, "err_settle") == pytest.approx(115)
    assert (one(figures, "t_cap_rise"), one(figures, "t_cap_fall")) == pytest.approx((rise * 1e12, fall * 1e12))


# silent errors up to the window's end, and DR18's unflagged rises after t_cap up to W - 100 ps
COUNT = ("  * silent errors", "  let t_cap = t_cap_reached")


def count(folder, trials, t_cap=-40e-12, window_end=200e-12):
    lets = {"t_cap": t_cap, "window_end": window_end, "win_width": 340e-12, "record_count": len(trials),
            "record_arrival": "vector(10) * 0", "record_right": "vector(10) * 0", "record_flagged": "vector(10) * 0"}
    body = given(lets)
    for position, (arrival, right, flagged) in enumerate(trials):
        body += (f"let record_arrival[{position}] = {arrival}\nlet record_right[{position}] = {right}\n"
                 f"let record_flagged[{position}] = {flagged}\n")
    figures = run_section(folder, {}, body + section(*COUNT), prints=("silent", "unflagged"))
    return one(figures, "silent"), one(figures, "unflagged")


@pytest.mark.parametrize("arrival, silent", [(200e-12, 1), (200.01e-12, 0)])
def test_silent_errors_count_up_to_the_window_end(tmp_path, arrival, silent):
    assert count(tmp_path, [(arrival, 0, 0)])[0] == silent


@pytest.mark.parametrize("arrival, unflagged", [(240e-12, 1), (240.01e-12, 0), (-40e-12, 0), (-39.99e-12, 1)])
def test_unflagged_rises_count_after_t_cap_up_to_w_less_100_ps(tmp_path, arrival, unflagged):
    assert count(tmp_path, [(arrival, 1, 0)], window_end=300e-12)[1] == unflagged


def test_flagged_or_right_arrivals_are_not_silent(tmp_path):
    assert count(tmp_path, [(100e-12, 1, 0), (110e-12, 0, 1), (120e-12, 1, 1)]) == (0, 1)


# stand-in cells, with no models: the flop's Q and ERR sit at fixed levels (ERR gets there in the
# first 100 ps, so that a flagged trial finds its rise), and each sum cell follows its input
# through 10 kohm
SUM_CELLS = """.subckt axc7t__xor2_1 A B VGND VNB VPB VPWR X
Ex inner VGND A VGND 1
Rx inner X 10k
.ends
.subckt axc7t__xnor2_1 A B VGND VNB VPB VPWR Y
Ey inner VGND VPWR A 1
Ry inner Y 10k
.ends
"""


def stand_in(q_share, err_share, d_load=""):
    return (f".subckt {CELL} CLK D ERR Q VGND VNB VPB VPWR WIN\n"
            f"Vq Q VGND {{{q_share}*vdd}}\nVerr ERR VGND pwl(0 0 100p {{{err_share}*vdd}})\n"
            f"Vshb shb VGND pwl(0 0 4n {{vdd}})\nCd D VGND 2f\n{d_load}.ends\n" + SUM_CELLS)


def run_stand_in(folder, q_share, err_share, driver=0, d_load=""):
    deck = header(corner(), models=False, driver=driver, sweep=0, supply_search=0, resolve=1) + stand_in(
        q_share, err_share, d_load) + RAZOR.read_text()
    return run(deck, folder)


@pytest.mark.parametrize("q_share, bracketed", [(0.905, 4), (0.895, 3)])
def test_razor_takes_q_as_right_within_ten_percent_of_its_rail(tmp_path, q_share, bracketed):
    # rising D: the low bracket end counts only while Q is within 10 % of VPWR; falling D never
    # captures, so only its high end counts, and no arrival is flagged, so both windows close
    figures = run_stand_in(tmp_path, q_share, 0)
    assert one(figures, "searches_bracketed") == bracketed
    assert one(figures, "silent") == 0


@pytest.mark.parametrize("err_share, early", [(0.505, 1), (0.495, 0)])
def test_razor_reads_err_at_half_supply_beside_t_cap(tmp_path, err_share, early):
    figures = run_stand_in(tmp_path, 0, err_share)
    assert one(figures, "err_early_rise") == early
    assert one(figures, "err_late_fall") == early


@pytest.mark.parametrize("err_share, closed", [(0.895, 2), (0.905, 0)])
def test_razor_flags_above_ninety_percent_and_then_finds_no_closing_window(tmp_path, err_share, closed):
    # a stuck-high ERR flags every arrival, so neither edge's window is found closed
    figures = run_stand_in(tmp_path, 0, err_share)
    rising_high_end = 1
    falling_low_end = 1
    assert one(figures, "searches_bracketed") == rising_high_end + falling_low_end + closed


def test_razor_sees_a_d_pin_that_loads_its_driver_more_after_the_edge(tmp_path):
    # 20 fF joins D while CLK is high, so trials placed by the driver's delay in the CLK-low phase
    # reach D tens of ps late after the edge. This stand-in always holds Q low, so falling D is
    # captured up to the bracket's end after the edge, where the load switches in under the
    # trials beside t_cap and moves them off t_cap - 5 ps and t_cap + 5 ps
    load = ".model clocked sw vt=0.9 ron=1 roff=1e12\nSload D extra CLK VGND clocked\nCextra extra VGND 20f\n"
    loaded = run_stand_in(tmp_path / "loaded", 0, 0, driver=1, d_load=load)
    assert one(loaded, "arrival_error") > 5
    assert one(loaded, "offset_error") > 1
    plain = run_stand_in(tmp_path / "plain", 0, 0, driver=1)
    assert one(plain, "arrival_error") < 0.5
    assert one(plain, "offset_error") < 0.5


def test_razor_bench_without_its_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice"):
        run(header(corner(), models=False, driver=0, sweep=0, supply_search=0) + SUM_CELLS + RAZOR.read_text(),
            tmp_path)


# t_cap, the window's end and ERR's settling against a second bench with a finer time step
def clocks(vdd, entry):
    edge = entry["params"]["slew_ps"] * 1.25e-12
    win = entry["params"]["win_ps"] * 1e-12
    return edge, [
        f"Vpwr vpwr 0 {vdd}",
        f"Vclk clk 0 pulse(0 {vdd} {FIRST - edge / 2} {edge} {edge} {PERIOD / 2 - edge} {PERIOD})",
        f"Vwin win 0 pulse(0 {vdd} {FIRST - edge / 2} {edge} {edge} {win - edge} {PERIOD})",
    ]


def second_bench(entry, points, driver="ideal", delays=None):
    """A deck of trials (edge, arrival, label) that prints each trial's Q, ERR, D crossing and ERR's rise."""
    vdd = entry["vdd"]
    edge, sources = clocks(vdd, entry)
    stop = FIRST + 2 * PERIOD
    sample = stop - edge / 2 - 10e-12
    close = EDGE2 + entry["params"]["win_ps"] * 1e-12
    carry = entry["params"]["carry_ps"] * 1e-12 / 0.6
    lines = [header(entry, [extracted(), *sum_cells()]).rstrip("\n"), *sources, "Vd d_in 0 pwl(0 0 1n 0)"]
    if driver == "ideal":
        lines.append("Rd d_in d 1")
    else:
        lines.append("Xdriver d_in 0 0 0 vpwr vpwr d axc7t__xor2_1")
    lines += [f"Xdut clk d err q 0 0 vpwr vpwr win {CELL}", "Cq q 0 6f", "Cerr err 0 4f", ".control",
              "set num_threads=1"]
    for edge_name, arrival, label in points:
        old = 0.0 if edge_name == "rise" else vdd
        ramp = RAMP if driver == "ideal" else carry
        shift = 0.0 if driver == "ideal" else delays[edge_name]
        start = EDGE2 + arrival - shift - ramp / 2
        lines += [f"alter @vd[pwl] = [ 0 {old} {start:.6e} {old} {start + ramp:.6e} {vdd - old} ]",
                  f"tran 0.5p {stop:.6e} 0 1p",
                  f"meas tran cross when v(d)={vdd / 2} cross=last",
                  f"meas tran q_end find v(q) at={sample:.6e}",
                  f"meas tran err_end find v(err) at={sample:.6e}",
                  f'echo "{label}_q = $&q_end"', f'echo "{label}_err = $&err_end"',
                  f"let arrived = cross - {EDGE2}", f'echo "{label}_arrival = $&arrived"']
        if label.startswith("settle"):
            lines += [f"meas tran rises when v(err)={vdd / 2} rise=last", f"let settle = rises - {close}",
                      f'echo "{label}_after_close = $&settle"',
                      f"meas tran resolves when v(xdut.shb)={vdd / 2} cross=last", f"let shadow = resolves - {close}",
                      f'echo "{label}_shadow = $&shadow"']
        if label.startswith("dip"):
            lines += [f"meas tran lowest min v(d) from={EDGE2} to={close}", f"let dip = {vdd} - lowest",
                      f'echo "{label}_mv = $&dip"']
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def boundary(figures, labels, vdd, new, kind):
    """The last arrival that is still captured (kind 'cap') or flagged (kind 'flag')."""
    results = []
    for label in labels:
        if kind == "cap":
            ok = abs(one(figures, f"{label}_q") - new) < vdd / 2
        else:
            ok = one(figures, f"{label}_err") > 0.9 * vdd
        results.append((one(figures, f"{label}_arrival"), ok))
    assert results[0][1] and not results[-1][1], f"{kind}: {results} does not bracket the boundary"
    return max(arrival for arrival, ok in results if ok), results


OFFSETS = (-1.5e-12, -0.5e-12, 0.5e-12, 1.5e-12)


def ideal_points(figures):
    points = []
    for edge in ("rise", "fall"):
        for kind, figure in (("cap", f"t_cap_{edge}"), ("end", f"window_end_{edge}")):
            centre = one(figures, figure) * 1e-12
            points += [(edge, centre + offset, f"{kind}_{edge}_{index}") for index, offset in enumerate(OFFSETS)]
    points.append(("rise", one(figures, "window_end_rise") * 1e-12 - 10e-12, "settle_rise"))
    return points


def xor2_second(entry, figures, folder):
    """A probe at t_cap finds how far D's crossing lies from where the driver's delay puts it
    near the edge; the sweep around t_cap is then placed by that."""
    delays = {edge: one(figures, f"driver_delay_{edge}") * 1e-12 for edge in ("rise", "fall")}
    t_cap = one(figures, "t_cap_rise") * 1e-12
    probe = run(second_bench(entry, [("rise", t_cap, "probe")], driver="xor2", delays=delays), folder / "probe")
    aim = 2 * t_cap - one(probe, "probe_arrival")
    points = [("rise", aim + step * 1e-12, f"cap_rise_{index}") for index, step in enumerate(range(-3, 4))]
    points.append(("rise", -450e-12, "dip_rise"))
    return run(second_bench(entry, points, driver="xor2", delays=delays), folder / "sweep")


def floor_bench(entry, supply):
    """Six late arrivals at one supply, with the driver's delay measured first on each edge."""
    edge = entry["params"]["slew_ps"] * 1.25e-12
    win = entry["params"]["win_ps"] * 1e-12
    carry = entry["params"]["carry_ps"] * 1e-12 / 0.6
    stop = FIRST + 2 * PERIOD
    sample = stop - edge / 2 - 10e-12
    lines = [header(entry, [extracted(), *sum_cells()]).rstrip("\n"),
             f"Vpwr vpwr 0 {supply}",
             f"Vclk clk 0 pulse(0 {supply} {FIRST - edge / 2} {edge} {edge} {PERIOD / 2 - edge} {PERIOD})",
             f"Vwin win 0 pulse(0 {supply} {FIRST - edge / 2} {edge} {edge} {win - edge} {PERIOD})",
             "Vd d_in 0 pwl(0 0 1n 0)", "Xdriver d_in 0 0 0 vpwr vpwr d axc7t__xor2_1",
             f"Xdut clk d err q 0 0 vpwr vpwr win {CELL}", "Cq q 0 6f", "Cerr err 0 4f", ".control",
             "set num_threads=1"]
    for edge_name, old in (("rise", 0.0), ("fall", supply)):
        new = supply - old
        start = EDGE2 - 700e-12 - carry / 2
        lines += [f"alter @vd[pwl] = [ 0 {old} {start:.6e} {old} {start + carry:.6e} {new} ]",
                  f"tran 1p {stop:.6e} 0 2p", f"meas tran cross when v(d)={supply / 2} cross=last",
                  f"let delay_{edge_name} = cross - {EDGE2 - 700e-12}", "set keep = \"$&delay_" + edge_name + "\"",
                  "setplot const", f"let delay_{edge_name} = $keep", "destroy all"]
        for arrival in (220, 180, 120):
            lines += [f"let start = {EDGE2 + arrival * 1e-12 - carry / 2} - delay_{edge_name}",
                      f"let finish = start + {carry}",
                      f"alter @vd[pwl] = [ 0 {old} $&start {old} $&finish {new} ]",
                      f"tran 1p {stop:.6e} 0 2p", f"meas tran err_end find v(err) at={sample:.6e}",
                      f'echo "flag_{edge_name}_{arrival} = $&err_end"', "setplot const", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def flagged_all(figures, supply):
    return all(one(figures, f"flag_{edge}_{arrival}") > 0.9 * supply
               for edge in ("rise", "fall") for arrival in (220, 180, 120))


def toggle_bench(entry):
    """One flop with D toggling, its energy averaged over four periods at a finer time step."""
    vdd = entry["vdd"]
    edge, sources = clocks(vdd, entry)
    toggle = FIRST + PERIOD - 600e-12 - edge / 2
    start, stop = FIRST + 3 * PERIOD - PERIOD / 4, FIRST + 7 * PERIOD - PERIOD / 4
    return "\n".join([
        header(entry, [extracted()]).rstrip("\n"), *sources,
        f"Vd d 0 pulse(0 {vdd} {toggle} {edge} {edge} {PERIOD - edge} {2 * PERIOD})",
        f"Xdut clk d err q 0 0 vpwr vpwr win {CELL}", "Cq q 0 6f", "Cerr err 0 4f", ".control",
        "set num_threads=1", f"tran 0.5p {stop + 10e-12} 0 2p",
        "let supply_power = -v(vpwr) * i(vpwr)",
        f"meas tran supply integ supply_power from={start} to={stop}",
        "foreach source vclk vwin vd",
        "  let into = -i({$source}) * (-i({$source}) gt 0)",
        f"  meas tran {{$source}}_charge integ into from={start} to={stop}",
        "end",
        f"let total = 1e15 * (supply + {vdd} * (vclk_charge + vwin_charge + vd_charge)) / 4",
        'echo "toggle_fj = $&total"', ".endc", ".end"]) + "\n"


# the second benches, on the figures of the first, two at a time
@pytest.fixture(scope="module")
def seconds(benches, tmp_path_factory):
    entry = corner()
    folder = tmp_path_factory.mktemp("seconds")
    floor = one(benches["xor2"], "flagging_floor_v")
    decks = {
        "ideal": second_bench(entry, ideal_points(benches["ideal"])),
        "toggle": toggle_bench(entry),
    }
    if floor < 0:
        decks["nominal"] = floor_bench(entry, entry["vdd"])
    else:
        decks["at"] = floor_bench(entry, floor)
        decks["below"] = floor_bench(entry, floor - 0.01)
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(run, deck, folder / name) for name, deck in decks.items()}
        futures["xor2"] = pool.submit(xor2_second, entry, benches["xor2"], folder / "xor2")
        return {name: future.result() for name, future in futures.items()}


def test_t_cap_window_end_and_settling_hold_at_a_finer_time_step(benches, seconds):
    vdd = corner()["vdd"]
    figures, second = benches["ideal"], seconds["ideal"]
    for edge in ("rise", "fall"):
        new = vdd if edge == "rise" else 0.0
        labels = [f"cap_{edge}_{index}" for index in range(len(OFFSETS))]
        last, results = boundary(second, labels, vdd, new, "cap")
        # the bisection stops 1 ps below the boundary at most
        assert abs(last - one(figures, f"t_cap_{edge}") * 1e-12) <= 1.5e-12, f"t_cap {edge}: {results}"
        labels = [f"end_{edge}_{index}" for index in range(len(OFFSETS))]
        last, results = boundary(second, labels, vdd, new, "flag")
        assert abs(last - one(figures, f"window_end_{edge}") * 1e-12) <= 1.5e-12, f"end {edge}: {results}"
    settle = one(second, "settle_rise_after_close") * 1e12
    assert settle == pytest.approx(one(figures, "err_settle_rise_10ps"), rel=0.1, abs=10)
    shadow = one(second, "settle_rise_shadow") * 1e12
    assert shadow == pytest.approx(one(figures, "shadow_settle_rise_10ps"), rel=0.1, abs=10)


def test_xor2_driven_t_cap_and_d_dip_hold_in_a_second_bench(benches, seconds):
    vdd = corner()["vdd"]
    figures, second = benches["xor2"], seconds["xor2"]
    t_cap = one(figures, "t_cap_rise") * 1e-12
    last, results = boundary(second, [f"cap_rise_{index}" for index in range(7)], vdd, vdd, "cap")
    # D's own crossing is compared, so the driver's delay is tested with it
    assert abs(last - t_cap) <= 3e-12, results
    dip = one(second, "dip_rise_mv") * 1e3
    assert dip == pytest.approx(one(figures, "d_dip_rise_mv"), rel=0.25, abs=1)


def test_flagging_floor_holds_in_a_second_bench(benches, seconds):
    entry = corner()
    floor = one(benches["xor2"], "flagging_floor_v")
    if floor < 0:
        # the nominal supply already misses one of the six arrivals
        assert not flagged_all(seconds["nominal"], entry["vdd"])
        return
    assert flagged_all(seconds["at"], floor)
    assert not flagged_all(seconds["below"], floor - 0.01)


# energies and the D pin against C V^2 of the pins' gates
def test_clock_and_d_energy_match_the_pins_gate_capacitance(benches):
    entry = corner()
    vdd = entry["vdd"]
    figures = benches["energy"]
    razor = extracted()
    expected = {
        "razor_clock_fj": gate_load(razor, CELL, "CLK") * vdd ** 2,
        "razor_window_fj": gate_load(razor, CELL, "WIN") * vdd ** 2,
        "kit_clock_fj": gate_load(KIT_CELLS, "sky130_fd_sc_hd__dfxtp_1", "CLK") * vdd ** 2,
        # D toggles once a period, so its source charges the pin every other period
        "razor_toggle_d_fj": gate_load(razor, CELL, "D") * vdd ** 2 / 2,
        "kit_toggle_d_fj": gate_load(KIT_CELLS, "sky130_fd_sc_hd__dfxtp_1", "D") * vdd ** 2 / 2,
    }
    for name, energy in expected.items():
        hand = energy * 1e15
        # overlap and fringe capacitance come on top of the gate area
        assert 0.8 <= one(figures, name) / hand <= 1.5, f"{name}: {one(figures, name):.2f} fJ against {hand:.2f} fJ"
    assert one(figures, "ratio") == pytest.approx(one(figures, "razor_fj") / one(figures, "kit_fj"), rel=1e-3)
    assert one(figures, "toggle_ratio") == pytest.approx(
        one(figures, "razor_toggle_fj") / one(figures, "kit_toggle_fj"), rel=1e-3)


def test_d_pin_matches_its_gate_capacitance(benches):
    hand = gate_load(extracted(), CELL, "D") * 1e15
    values = benches["pin"]["d_pin_ff"]
    assert len(values) == 8
    for value in values:
        assert 0.8 <= value / hand <= 1.5, f"D pin {value:.2f} fF against {hand:.2f} fF by hand"


def test_toggle_energy_holds_in_a_second_bench(benches, seconds):
    assert one(seconds["toggle"], "toggle_fj") == pytest.approx(one(benches["energy"], "razor_toggle_fj"), rel=0.05)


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
