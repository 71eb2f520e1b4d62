"""Magic Tcl for one cell, in um on the manufacturing grid."""

from axcarry.template import RULES

DIRECTIONS = {"input": "input", "output": "output", "inout": "inout"}
USES = {"signal", "power", "ground"}


def on_grid(value):
    steps = value / RULES["grid"]
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{value} um is off the {RULES['grid']} um grid")
    return round(steps) * RULES["grid"]


def um(value):
    return f"{on_grid(value):.3f}um"


class Script:
    def __init__(self, name):
        self.name = name
        self.lines = [f"load {name} -force", "snap internal"]

    def box(self, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box {x0} {y0} {x1} {y1} in {self.name}")
        self.lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")

    def port(self, name, layer, rect, index, direction, use):
        if direction not in DIRECTIONS or use not in USES:
            raise ValueError(f"port {name}: direction {direction!r} or use {use!r} unknown")
        self.box(*rect)
        self.lines += [
            f"label {name} FreeSans 0.1um 0 0 0 c {layer}",
            f"port make {index}",
            f"port class {DIRECTIONS[direction]}",
            f"port use {use}",
        ]

    def properties(self, width, height, site, symmetry, lef_class):
        grid = RULES["grid"]
        self.lines += [
            f"property FIXED_BBOX {{0 0 {round(width / grid)} {round(height / grid)}}}",
            f"property LEFclass {{{lef_class}}}",
            f"property LEFsite {site}",
            f"property LEFsymmetry {{{symmetry}}}",
        ]

    def mask_hints(self, layer, rects):
        """Implant drawn as Magic mask hints, which its GDS output adds to the generated layer."""
        if not rects:
            return
        grid = RULES["grid"]
        values = " ".join(str(round(on_grid(v) / grid)) for rect in rects for v in rect)
        self.lines.append(f"property MASKHINTS_{layer} {{{values}}}")

    def finish(self, mag_dir, gds_dir, lef_dir):
        """Check the drawn rules, then write the views; any DRC error stops Magic with exit 1.

        Magic's default style leaves out the tap-distance rules, which a lone tapless cell
        breaks; signoff's drc judges every cell between taps in the full style.
        """
        self.lines += [
            "select top cell",
            "drc check",
            "drc catchup",
            "set errors [drc listall why]",
            "if {[llength $errors] > 0} {",
            f"    puts stderr \"DRC {self.name}: $errors\"",
            "    exit 1",
            "}",
            f"cd {mag_dir}",
            f"save {self.name}",
            f"gds write {gds_dir}/{self.name}.gds",
            f"lef write {lef_dir}/{self.name}.lef",
            "quit -noprompt",
        ]
        return "\n".join(self.lines) + "\n"
