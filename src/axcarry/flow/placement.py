"""Where a DEF puts its rows and instances, and how far each row cell lies from a tap."""

import re
from dataclasses import dataclass

from axcarry.flow.lef import LefError

TAP_REACH_UM = 15.0  # every cell lies within this of a tap in its own row


@dataclass(frozen=True)
class Placed:
    name: str
    master: str
    x0: float
    x1: float
    y: float


def read_def(text, library, where="DEF"):
    """Rows (their y) and placed instances, in um; anything unplaced or unknown raises LefError."""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, flags=re.M)
    if not units:
        raise LefError(f"{where}: no UNITS DISTANCE MICRONS line")
    scale = int(units.group(1))
    rows = sorted({int(y) / scale for y in re.findall(r"^\s*ROW\s+\S+\s+\S+\s+-?\d+\s+(-?\d+)\s", text, flags=re.M)})
    if not rows:
        raise LefError(f"{where}: no ROW")
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, flags=re.M | re.S)
    if not section:
        raise LefError(f"{where}: no COMPONENTS section")
    entries = [entry.strip() for entry in section.group(2).split(";") if entry.strip()]
    if len(entries) != int(section.group(1)):
        raise LefError(f"{where}: COMPONENTS says {section.group(1)} and holds {len(entries)}")
    placed = []
    for entry in entries:
        match = re.match(r"-\s+(\S+)\s+(\S+)\b.*?\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
                         entry, flags=re.S)
        if not match:
            raise LefError(f"{where}: component '{entry.splitlines()[0]}' is not placed")
        name, master, x, y, _ = match.groups()
        if master not in library.macros:
            raise LefError(f"{where}: {name} is a {master}, which the LEF does not hold")
        width = library.macros[master].size[0]
        x0 = int(x) / scale
        if not any(abs(int(y) / scale - row) < 1e-6 for row in rows):
            raise LefError(f"{where}: {name} at y = {int(y) / scale} is on no row")
        placed.append(Placed(name, master, x0, round(x0 + width, 6), int(y) / scale))
    return rows, placed


def reach(cell, taps):
    """The largest distance from any point of `cell` to the nearest tap among `taps` (um)."""
    if not taps:
        return float("inf")

    def nearest(x):
        return min(max(tap.x0 - x, x - tap.x1, 0.0) for tap in taps)

    points = [cell.x0, cell.x1]
    edges = sorted((tap.x0, tap.x1) for tap in taps)
    for (_, right), (left, _) in zip(edges, edges[1:]):
        middle = (right + left) / 2
        if cell.x0 < middle < cell.x1:
            points.append(middle)
    return round(max(nearest(x) for x in points), 6)


def tap_reach(rows, placed, tap):
    """(distance, instance) of every row cell that is not a tap, farthest first."""
    found = []
    for y in rows:
        row = [cell for cell in placed if abs(cell.y - y) < 1e-6]
        taps = [cell for cell in row if cell.master == tap]
        found += [(reach(cell, taps), cell.name) for cell in row if cell.master != tap]
    return sorted(found, reverse=True)
