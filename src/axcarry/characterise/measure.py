"""Figures from the data files that the deck writes: crossings, delays, slews, charge and energy."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from axcarry.characterise.bench import DELAY_LEVEL, SLEW_HIGH, SLEW_LOW, node, source

# An output must sit within this share of the swing of its rail at the start
# and the end of each edge's window.
SETTLED = 0.02


class MeasureError(RuntimeError):
    pass


def read_table(path):
    """A wrdata file as {lower-case column name: array}; anything short of a whole table is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing; ngspice did not write it")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: a header and no data")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names):
        # find the first bad line for the message
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
            try:
                [float(value) for value in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
        raise MeasureError(f"{path}: numpy cannot read it as a table of {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a finite number")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path=""):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}; the file has {sorted(table)}")
    return table[name]


def crossing(time, value, level, rising, start, end):
    """The last time in [start, end] at which `value` crosses `level` in the given direction."""
    inside = np.flatnonzero((time >= start) & (time <= end))
    if len(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} and {end:.4g} s")
    t, v = time[inside], value[inside] - level
    if rising:
        hits = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    else:
        hits = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    if not len(hits):
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} between {start:.4g} and {end:.4g} s")
    k = hits[-1]
    return t[k] + (t[k + 1] - t[k]) * (-v[k]) / (v[k + 1] - v[k])


def level_at(time, value, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"no data at {at:.4g} s; the run covers {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, value))


def integral(time, value, start, end):
    """The integral of `value` over [start, end], the ends interpolated."""
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"cannot integrate over {start:.4g} to {end:.4g} s; "
                           f"the run covers {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


@dataclass(frozen=True)
class Edge:
    """One switching event of an input and the output it changes."""
    output_rises: bool
    delay: float  # s
    slew: float  # s
    energy: float  # J drawn from the supply over the window
    charge: float  # C into the input pin over the window


def delay_and_slew(time, vin, vout, vdd, input_rises, output_rises, start, end):
    """Delay and output slew (s) at the library's thresholds, once the output has settled at both ends."""
    before, after = (0.0, vdd) if output_rises else (vdd, 0.0)
    for at, target, what in ((start, before, "start"), (end, after, "end")):
        if abs(level_at(time, vout, at) - target) > SETTLED * vdd:
            raise MeasureError(f"the output is {level_at(time, vout, at):.4g} V at the window's {what} "
                               f"({at:.4g} s), not within {SETTLED:.0%} of {target:g} V")
    t_in = crossing(time, vin, DELAY_LEVEL * vdd, input_rises, start, end)
    t_out = crossing(time, vout, DELAY_LEVEL * vdd, output_rises, start, end)
    low = crossing(time, vout, SLEW_LOW * vdd, output_rises, start, end)
    high = crossing(time, vout, SLEW_HIGH * vdd, output_rises, start, end)
    slew = high - low if output_rises else low - high
    if slew <= 0:
        raise MeasureError(f"the output's {SLEW_LOW:.0%} and {SLEW_HIGH:.0%} crossings are out of order")
    return t_out - t_in, slew


def edge(time, vin, vout, supply, pin_current, vdd, input_rises, output_rises, start, end):
    """Delay and slew at the library's thresholds, and the supply energy and input charge over [start, end]."""
    delay, slew = delay_and_slew(time, vin, vout, vdd, input_rises, output_rises, start, end)
    sign = -1.0 if input_rises else 1.0
    return Edge(output_rises, delay, slew,
                energy=-vdd * integral(time, supply, start, end),
                charge=sign * integral(time, pin_current, start, end))


def transient_edges(path, transient, vdd):
    """The input's rising and falling edge of one run, in that order."""
    table = read_table(path)
    time = column(table, "time", path)
    if time[-1] < transient.stop - 1e-15:
        raise MeasureError(f"{path}: the run ends at {time[-1]:.4g} s, before {transient.stop:.4g} s")
    arc = transient.arc
    vin = column(table, f"v({node(arc.pin)})", path)
    vout = column(table, f"v({node(arc.output)})", path)
    supply = column(table, "i(vsupply)", path)
    current = column(table, f"i({source(arc.pin)})", path)
    positive = arc.sense == "positive_unate"
    edges = []
    for input_rises, start, end in ((True, transient.first, transient.second),
                                    (False, transient.second, min(transient.stop, time[-1]))):
        try:
            edges.append(edge(time, vin, vout, supply, current, vdd, input_rises,
                              input_rises == positive, start, end))
        except MeasureError as error:
            raise MeasureError(f"{path}: input {'rising' if input_rises else 'falling'}: {error}") from error
    return edges


def leakage_current(path):
    table = read_table(path)
    values = column(table, "i(vsupply)", path)
    if len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} rows where an operating point gives one")
    return -float(values[0])
