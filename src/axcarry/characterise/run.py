"""Runs a cell's deck at one corner and turns its data files into Liberty figures."""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from axcarry.characterise import bench
from axcarry.characterise.cells import CellError, subckt_ports
from axcarry.characterise.measure import MeasureError, leakage_current, transient_edges

# the kit's settings for ngspice
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


class RunError(RuntimeError):
    pass


@dataclass
class ArcTables:
    """Liberty tables of one timing arc, indexed [slew][load]: ns for times, pJ for energies."""
    arc: object
    cell_rise: list
    cell_fall: list
    rise_transition: list
    fall_transition: list
    rise_energy: list
    fall_energy: list


@dataclass
class CellFigures:
    name: str
    corner: object
    leakage: list = field(default_factory=list)  # (state, nW)
    arcs: list = field(default_factory=list)  # ArcTables
    capacitance: dict = field(default_factory=dict)  # pin -> (rise pF, fall pF)
    cost: dict = field(default_factory=dict)  # seconds of the ngspice run


def grid(value=None):
    return [[value] * len(bench.LOADS_PF) for _ in bench.SLEWS_NS]


def worst(values):
    """The greatest of a point's values over side states; an empty list is an error."""
    if not values:
        raise MeasureError("no side state was measured")
    return max(values)


def mean(values):
    """A point's energy averaged over side states, which a power tool expects of a group with no `when`."""
    if not values:
        raise MeasureError("no side state was measured")
    return sum(values) / len(values)


def state_key(state):
    return tuple(sorted(state.items()))


def measure(view, corner, folder):
    """Reads every data file of a finished run in `folder`."""
    folder = Path(folder)
    vdd = corner.vdd
    states, transients = bench.plan(view)
    figures = CellFigures(view.name, corner)
    leak = {}
    for index, state in enumerate(states):
        current = leakage_current(folder / f"leak{index}.txt")
        leak[state_key(state)] = current
        figures.leakage.append((state, current * vdd * 1e9))

    samples = {}  # (arc index, slew, load) -> list of (rise edge, fall edge, side)
    for transient in transients:
        rise, fall = transient_edges(folder / f"{transient.name}.txt", transient, vdd)
        key = (transient.arc_index, transient.slew_index, transient.load_index)
        samples.setdefault(key, []).append((rise, fall, transient))

    charges = {}  # pin -> ([rise charges], [fall charges]) at the middle of the grid
    middle = (len(bench.SLEWS_NS) // 2, len(bench.LOADS_PF) // 2)
    for arc_index, arc in enumerate(view.arcs()):
        tables = ArcTables(arc, grid(), grid(), grid(), grid(), grid(), grid())
        for i in range(len(bench.SLEWS_NS)):
            for j, load in enumerate(bench.LOADS_PF):
                delays = {"rise": [], "fall": []}
                slews = {"rise": [], "fall": []}
                energies = {"rise": [], "fall": []}
                for rise, fall, transient in samples[(arc_index, i, j)]:
                    for input_edge, window, input_high in ((rise, (transient.first, transient.second), 1),
                                                           (fall, (transient.second, transient.stop), 0)):
                        sense = "rise" if input_edge.output_rises else "fall"
                        final = state_key({**transient.side, arc.pin: input_high})
                        energy = input_edge.energy - leak[final] * vdd * (window[1] - window[0])
                        if input_edge.output_rises:
                            energy -= load * 1e-12 * vdd ** 2
                        delays[sense].append(input_edge.delay * 1e9)
                        slews[sense].append(input_edge.slew * 1e9)
                        energies[sense].append(energy * 1e12)
                    if (i, j) == middle:
                        pair = charges.setdefault(arc.pin, ([], []))
                        pair[0].append(rise.charge / vdd * 1e12)
                        pair[1].append(fall.charge / vdd * 1e12)
                tables.cell_rise[i][j] = worst(delays["rise"])
                tables.cell_fall[i][j] = worst(delays["fall"])
                tables.rise_transition[i][j] = worst(slews["rise"])
                tables.fall_transition[i][j] = worst(slews["fall"])
                tables.rise_energy[i][j] = mean(energies["rise"])
                tables.fall_energy[i][j] = mean(energies["fall"])
        figures.arcs.append(tables)
    for pin in view.inputs:
        if pin not in charges:
            raise MeasureError(f"{view.name}: no run switched input {pin}")
        figures.capacitance[pin] = (worst(charges[pin][0]), worst(charges[pin][1]))
    return figures


def characterise(view, corner, netlist, folder, ngspice="ngspice"):
    """Writes and runs the deck of one cell at one corner in its own folder, then measures it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    ports = subckt_ports(netlist, view.name)
    if sorted(ports) != sorted(view.ports):
        raise CellError(f"{view.name}: {netlist} has ports {ports}, the schematic {view.ports}")
    view.ports = ports
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "deck.spice"
    deck.write_text(bench.deck(view, corner, Path(netlist).resolve()))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=bench.environment())
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{view.name} at {corner.name}: ngspice exit {result.returncode}, "
                       f"see {folder / 'ngspice.out'}\n{result.stderr[-1500:]}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "could not find a valid modelname" in line]
    if errors:
        raise RunError(f"{view.name} at {corner.name}: ngspice reported {errors[0]!r}, see {folder / 'ngspice.out'}")
    try:
        figures = measure(view, corner, folder)
    except MeasureError as error:
        raise RunError(f"{view.name} at {corner.name}: {error}") from error
    figures.cost = cost(result.stdout, len(bench.plan(view)[1]), f"{view.name} at {corner.name}")
    return figures


def cost(output, points, what):
    """Model load and run time from the two `rusage all` reports of a deck."""
    loading = re.findall(r"^Netlist loading time = ([\d.]+)", output, flags=re.M)
    elapsed = re.findall(r"^Total elapsed time \(seconds\) = ([\d.]+)", output, flags=re.M)
    if len(loading) != 2 or len(elapsed) != 2:
        raise RunError(f"{what}: ngspice printed {len(elapsed)} of the two `rusage all` reports")
    load, total = float(loading[0]), float(elapsed[1])
    return {"model_load_s": load, "elapsed_s": total, "transients": points,
            "seconds_per_transient": (total - load) / points}
