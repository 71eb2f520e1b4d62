"""The ngspice deck that characterises one cell at one corner, and the plan of its runs."""

import os
from dataclasses import dataclass
from pathlib import Path

from axcarry.characterise.logic import states

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
MODELS = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"

# Table axes. Loads run from one gate input (about 2 fF) to 24 fF, above
# a fan-out of five (the largest in the adder's plan) with its wire.
SLEWS_NS = (0.01, 0.03, 0.08, 0.2, 0.5)
LOADS_PF = (0.001, 0.003, 0.006, 0.012, 0.024)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8  # share of the swing
DELAY_LEVEL = 0.5

# Transient timing. Each edge's window gives a pull-up of SETTLE_OHMS
# five time constants, and the measurement refuses a window whose output
# has not settled, so a weaker cell stops the run instead of passing
# with a short delay.
START = 50e-12
SETTLE_OHMS = 40e3
SETTLE_FIXED_S = 150e-12
SELF_LOAD_F = 4e-15
STEP_MIN, STEP_MAX = 1e-12, 5e-12
UNLOADED_F = 1e-18
LEAKAGE_GMIN = 1e-15
TRANSIENT_GMIN = 1e-12


@dataclass(frozen=True)
class Transient:
    """One run: `arc`'s input rises at `first` and falls at `second`, with side inputs `side`."""
    name: str
    arc: object
    arc_index: int
    side: dict
    slew_index: int
    load_index: int
    ramp: float
    first: float
    second: float
    stop: float
    step: float

    @property
    def slew(self):
        return SLEWS_NS[self.slew_index]

    @property
    def load(self):
        return LOADS_PF[self.load_index]


def femtoseconds(seconds):
    """Times on a 1 fs grid, so that the deck and the measurement agree on every edge."""
    return round(seconds * 1e15) / 1e15


def settle_time(ramp, load_pf):
    return ramp + SETTLE_FIXED_S + 5 * SETTLE_OHMS * (load_pf * 1e-12 + SELF_LOAD_F)


def time_step(ramp, load_pf):
    slowest = max(ramp, SETTLE_OHMS * load_pf * 1e-12)
    return min(STEP_MAX, max(STEP_MIN, slowest / 50))


def transient(name, arc, arc_index, side, slew_index, load_index):
    """One run at a table point: the input ramps at the table slew and each edge gets its settling window."""
    slew, load = SLEWS_NS[slew_index], LOADS_PF[load_index]
    ramp = femtoseconds(slew * 1e-9 / (SLEW_HIGH - SLEW_LOW))
    settle = settle_time(ramp, load)
    second = femtoseconds(START + ramp + settle)
    stop = femtoseconds(second + ramp + settle)
    return Transient(name, arc, arc_index, side, slew_index, load_index, ramp, START, second, stop,
                     time_step(ramp, load))


def plan(view):
    """Leakage states and transients, in the order the deck runs them."""
    leakage = list(states(view.inputs))
    transients = []
    for arc_index, arc in enumerate(view.arcs()):
        for side_index, side in enumerate(arc.sides):
            for slew_index in range(len(SLEWS_NS)):
                for load_index in range(len(LOADS_PF)):
                    transients.append(transient(
                        f"arc{arc_index}_side{side_index}_slew{slew_index}_load{load_index}",
                        arc, arc_index, side, slew_index, load_index))
    return leakage, transients


def node(pin):
    return pin.lower()


def source(pin):
    return f"v_{pin.lower()}"


def load(pin):
    return f"c_{pin.lower()}"


def pulse(low, high, transient=None):
    """A pulse source's parameters; without a transient, a level held throughout."""
    if transient is None:
        return f"{low:g} {low:g} 0 1e-12 1e-12 1e-9 2e-9"
    width = transient.second - transient.first - transient.ramp
    period = 2 * (transient.stop - transient.first)
    return (f"{low:g} {high:g} {transient.first:.9g} {transient.ramp:.9g} {transient.ramp:.9g} "
            f"{width:.9g} {period:.9g}")


def deck(view, corner, netlist, models=MODELS):
    """The deck's text; each run writes one data file named after it, in the working folder."""
    vdd = corner.vdd
    connection = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0"}
    pins = [connection.get(port, node(port)) for port in view.ports]
    lines = [
        f"* {view.name} at {corner.name}, characterised by `make lib`",
        f'.lib "{models}" {corner.process}',
        f'.include "{netlist}"',
        f".temp {corner.temp:g}",
        f"vsupply supply 0 {vdd:g}",
        f"xcell {' '.join(pins)} {view.name}",
    ]
    lines += [f"{source(pin)} {node(pin)} 0 pulse({pulse(0, 0)})" for pin in view.inputs]
    lines += [f"{load(pin)} {node(pin)} 0 {UNLOADED_F:g}" for pin in view.outputs]

    probes = " ".join([f"v({node(pin)})" for pin in view.inputs + view.outputs]
                      + ["i(vsupply)"] + [f"i({source(pin)})" for pin in view.inputs])
    control = [".control", "rusage all", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=8"]
    leakage, transients = plan(view)

    # The default gmin of 1e-12 S would add a picoamp to every node and
    # swamp the low-leakage states, so leakage runs without it.
    control += ["* leakage", f"option gmin={LEAKAGE_GMIN:g}"]
    for index, state in enumerate(leakage):
        for pin, level in state.items():
            control.append(f"alter @{source(pin)}[pulse] = [ {pulse(level * vdd, level * vdd)} ]")
        control += ["op", f"wrdata leak{index}.txt i(vsupply)"]

    control += ["* arcs", f"option gmin={TRANSIENT_GMIN:g}"]
    for transient in transients:
        arc = transient.arc
        control.append(f"alter @{source(arc.pin)}[pulse] = [ {pulse(0, vdd, transient)} ]")
        for pin, level in transient.side.items():
            control.append(f"alter @{source(pin)}[pulse] = [ {pulse(level * vdd, level * vdd)} ]")
        for pin in view.outputs:
            value = transient.load * 1e-12 if pin == arc.output else UNLOADED_F
            control.append(f"alter {load(pin)} = {value:.9g}")
        control += [f"tran {transient.step:.9g} {transient.stop:.9g} 0 {transient.step:.9g}",
                    f"wrdata {transient.name}.txt {probes}"]
    control += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def environment():
    """The process environment for one ngspice run on one thread."""
    return {**os.environ, "OMP_NUM_THREADS": "1"}
