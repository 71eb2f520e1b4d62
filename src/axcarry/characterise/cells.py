"""What the characteriser knows of a cell: ports, functions, area and corners."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from axcarry.characterise.logic import Function, FunctionError, arcs

SUPPLIES = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class CellView:
    name: str
    ports: list  # in the order of the netlist's .subckt line
    inputs: list
    outputs: list
    supplies: list
    functions: dict = field(default_factory=dict)  # output -> Function
    width: float = 0.0
    height: float = 0.0
    no_logic: str = ""
    sequential: str = ""  # a storage cell, which this characteriser leaves out

    @property
    def area(self):
        return round(self.width * self.height, 6)

    def arcs(self):
        found = []
        for output in self.outputs:
            found.extend(arcs(output, self.functions[output], self.inputs))
        return found


def corners(config):
    """The [[corner]] entries of a signoff configuration."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{config}: {error}") from error
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise CellError(f"{config}: a [[corner]] has no {error.args[0]}") from error
    if not found:
        raise CellError(f"{config}: no [[corner]]")
    return found


def subckt_ports(netlist, cell):
    """The ports of `.subckt CELL` in `netlist`, in order."""
    text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    if not text:
        raise CellError(f"{cell}: {netlist} is missing or empty")
    header = re.search(rf"^\.subckt\s+{cell}((?:[ \t]+\S+)*)[ \t]*$", text, flags=re.M | re.I)
    if not header or not re.search(r"^\.ends\b", text, flags=re.M | re.I):
        raise CellError(f"{cell}: {netlist} has no .subckt {cell} line or no .ends")
    return header.group(1).split()


def pininfo(netlist, cell):
    """Ports and their directions from xschem's *.PININFO line, in the .subckt order of `netlist`."""
    order = subckt_ports(netlist, cell)
    info = re.search(r"^\*\.PININFO((?:[ \t]+\S+)*)[ \t]*$", Path(netlist).read_text(), flags=re.M)
    if not info:
        raise CellError(f"{cell}: {netlist} has no *.PININFO line")
    directions = {}
    for item in info.group(1).split():
        name, _, kind = item.partition(":")
        if kind not in ("I", "O", "B"):
            raise CellError(f"{cell}: {netlist}: cannot read the pin {item!r}")
        directions[name] = kind
    if sorted(directions) != sorted(order):
        raise CellError(f"{cell}: {netlist}: the .subckt ports {order} differ from *.PININFO {sorted(directions)}")
    return order, directions


def lef_size(lef, cell):
    text = Path(lef).read_text() if Path(lef).is_file() else ""
    block = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}\n", text, flags=re.M | re.S)
    size = block and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1), flags=re.M)
    if not size:
        raise CellError(f"{cell}: {lef} has no MACRO {cell} with a SIZE")
    return float(size.group(1)), float(size.group(2))


def read_cell(cell, root, schematic=None, lef=None):
    """Reads cells/CELL/cell.toml, the schematic's netlist and the LEF."""
    root = Path(root)
    schematic = schematic or root / "build" / "schematic" / f"{cell}.spice"
    lef = lef or root / "build" / "lef" / "axc7t.lef"
    order, directions = pininfo(schematic, cell)
    source = root / "cells" / cell / "cell.toml"
    try:
        data = tomllib.loads(source.read_text())
    except FileNotFoundError as error:
        raise CellError(f"{cell}: {source.relative_to(root)} is missing") from error
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{cell}: {source.relative_to(root)}: {error}") from error

    view = CellView(
        name=cell, ports=order,
        inputs=[name for name in order if directions[name] == "I"],
        outputs=[name for name in order if directions[name] == "O"],
        supplies=[name for name in order if directions[name] == "B"],
        no_logic=data.get("no_logic", ""),
        sequential=data.get("sequential", ""),
    )
    unknown = [name for name in view.supplies if name not in SUPPLIES]
    if unknown:
        raise CellError(f"{cell}: inout ports {unknown} are not supplies the characteriser knows")

    functions = data.get("function", {})
    if view.sequential:
        if not isinstance(view.sequential, str) or view.no_logic or functions:
            raise CellError(f"{cell}: sequential takes a description of the storage, "
                            "and no function or no_logic beside it")
        if not view.inputs or not view.outputs:
            raise CellError(f"{cell}: is sequential but has no signal pins")
    elif view.no_logic:
        if functions or view.inputs or view.outputs:
            raise CellError(f"{cell}: has no_logic but also signal pins or functions")
    else:
        if sorted(functions) != sorted(view.outputs):
            raise CellError(f"{cell}: functions are given for {sorted(functions)}, "
                            f"but the outputs are {sorted(view.outputs)}")
        for output, text in functions.items():
            try:
                function = Function.parse(text)
            except FunctionError as error:
                raise CellError(f"{cell}: the function of {output}: {error}") from error
            stray = [pin for pin in function.pins() if pin not in view.inputs]
            if stray:
                raise CellError(f"{cell}: the function of {output} reads {stray}, which are not inputs")
            view.functions[output] = function
        idle = [pin for pin in view.inputs if not any(arc.pin == pin for arc in view.arcs())]
        if idle:
            raise CellError(f"{cell}: inputs {idle} change no output")
    view.width, view.height = lef_size(lef, cell)
    return view
