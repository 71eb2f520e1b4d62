"""`make libtest`: the libtest netlist, then OpenROAD and KLayout into build/libtest."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from axcarry.flow.lef import LefError, read
from axcarry.flow.libtest import netlist, row_cells
from axcarry.flow.placement import TAP_REACH_UM, read_def, tap_reach

ROOT = Path(__file__).resolve().parents[3]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
SITE = "axc7t"
TYPICAL = "tt_025C_1v80"
TAP = "axc7t__tap_1"

# floorplan of libtest: a loose block, so that every pin is reached on met1 to met3
FLOORPLAN = {"UTILIZATION": "25", "ASPECT_RATIO": "0.5", "CORE_SPACE": "4", "DENSITY": "0.5"}


class FlowError(RuntimeError):
    pass


def kit_files():
    tech = PDK_ROOT / PDK / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    layer_map = PDK_ROOT / PDK / "libs.tech" / "klayout" / "tech" / f"{PDK}.map"
    for path in (tech, layer_map):
        if not path.is_file():
            raise FlowError(f"{path} is missing; is PDK_ROOT set to the kit?")
    return tech, layer_map


def tool(name):
    found = shutil.which(name)
    if not found:
        raise FlowError(f"{name} is not on PATH")
    return found


def run(command, cwd, log, what, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{what} exited {result.returncode}; see {log}\n{tail}")


def libtest(root, config, out, lefs):
    tech, layer_map = kit_files()
    library = read(lefs)
    if SITE not in library.sites:
        raise LefError(f"no SITE {SITE} in {', '.join(map(str, lefs))}")
    cells = row_cells(root / config)
    text = netlist(cells, library, SITE, config=config)
    gds = [root / "build" / "gds" / f"{cell}.gds" for cell in cells]
    missing = [str(path) for path in gds if not path.is_file()]
    if missing:
        raise FlowError(f"no cell GDS {', '.join(missing)}; `make cells` builds them")
    liberty = root / "lib" / f"axc7t__{TYPICAL}.lib"
    if not liberty.is_file():
        raise FlowError(f"{liberty} is missing")

    out.mkdir(parents=True, exist_ok=True)
    for stale in out.glob("libtest*"):
        stale.unlink()
    for stale in ("route_drc.rpt", "route.guide"):
        (out / stale).unlink(missing_ok=True)
    source = out / "libtest.v"
    source.write_text(text)

    flow = root / "flow"
    env = dict(os.environ, TECH_LEF=str(tech), SITE_LEF=str(lefs[1]), CELL_LEF=str(lefs[0]),
               LIBERTY=str(liberty), NETLIST=str(source), TOP="libtest", OUT=str(out), FLOW=str(flow),
               **FLOORPLAN)
    begun = time.monotonic()
    run([tool("openroad"), "-exit", "-no_init", "-no_splash", "-threads", "1", str(flow / "route.tcl")],
        out, out / "openroad.log", "openroad", env)
    routed = time.monotonic() - begun
    for name in ("libtest.odb", "libtest.def"):
        if not (out / name).is_file():
            raise FlowError(f"openroad wrote no {out / name}")
    rows, placed = read_def((out / "libtest.def").read_text(), library, out / "libtest.def")
    reach = tap_reach(rows, placed, TAP)
    if not reach:
        raise FlowError(f"{out / 'libtest.def'} places no row cell besides taps")
    distance, farthest = reach[0]
    if distance > TAP_REACH_UM:
        raise FlowError(f"{farthest} lies {distance} um from a tap in its row, more than {TAP_REACH_UM}")

    run([tool("klayout"), "-zz", "-r", str(flow / "stream.py"),
         "-rd", f"def={out / 'libtest.def'}", "-rd", f"gds={out / 'libtest.gds'}", "-rd", f"map={layer_map}",
         "-rd", "lefs=" + " ".join(str(path) for path in (tech, lefs[1], lefs[0])),
         "-rd", "cells=" + " ".join(str(path) for path in gds), "-rd", "macros=" + " ".join(cells)],
        out, out / "stream.log", "klayout")
    if not (out / "libtest.gds").is_file():
        raise FlowError(f"klayout wrote no {out / 'libtest.gds'}")
    print(f"libtest: {len(cells)} row cells placed and routed in {routed:.1f} s, "
          f"streamed in {time.monotonic() - begun - routed:.1f} s; {farthest} is farthest from a tap, "
          f"{distance} um; {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axcarry.flow")
    parser.add_argument("block", choices=["libtest"])
    parser.add_argument("--root", type=Path, default=ROOT, help="the project's root")
    parser.add_argument("--config", default="signoff/axc7t.toml")
    parser.add_argument("--lef", type=Path, nargs=2, metavar=("CELLS", "SITE"),
                        help="default: lib/axc7t.lef lib/axc7t_site.lef")
    parser.add_argument("--out", type=Path, help="default: ROOT/build/libtest")
    args = parser.parse_args(argv)
    root = args.root.resolve()
    lefs = [path.resolve() for path in (args.lef or [root / "lib" / "axc7t.lef", root / "lib" / "axc7t_site.lef"])]
    out = (args.out or root / "build" / "libtest").resolve()
    try:
        libtest(root, args.config, out, lefs)
    except (FlowError, LefError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
