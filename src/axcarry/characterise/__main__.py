"""`make lib`: characterises every cell at every corner of signoff/axc7t.toml into build/lib."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from axcarry.build import cell_names
from axcarry.characterise.cells import CellError, corners, read_cell
from axcarry.characterise.liberty import library_name, liberty, verilog
from axcarry.characterise.measure import MeasureError
from axcarry.characterise.run import RunError, characterise

ROOT = Path(__file__).resolve().parents[3]
TYPICAL = "tt_025C_1v80"


def summary(figures, seconds):
    return {"cell": figures.name, "corner": figures.corner.name, "seconds": round(seconds, 2),
            "ngspice": figures.cost,
            "leakage_nW": [[state, value] for state, value in figures.leakage],
            "capacitance_pF": figures.capacitance,
            "arcs": [{"pin": tables.arc.pin, "output": tables.arc.output, "sense": tables.arc.sense,
                      "when": tables.arc.when,
                      **{kind: getattr(tables, kind) for kind in
                         ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                          "rise_energy", "fall_energy")}}
                     for tables in figures.arcs]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axcarry.characterise")
    parser.add_argument("--root", type=Path, default=ROOT, help="the project's root")
    parser.add_argument("--config", default="signoff/axc7t.toml")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", type=Path, help="default: ROOT/build/lib")
    args = parser.parse_args(argv)
    root = args.root.resolve()
    out = args.out or root / "build" / "lib"
    runs = root / "build" / "characterise"
    started = time.monotonic()

    try:
        views = [read_cell(cell, root) for cell in cell_names(root)]
        covered = corners(root / args.config)
    except CellError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if TYPICAL not in [corner.name for corner in covered]:
        print(f"error: {args.config} has no corner {TYPICAL}, which the Verilog's delays come from",
              file=sys.stderr)
        return 1

    def one(view, corner):
        begun = time.monotonic()
        netlist = root / "build" / "extracted" / f"{view.name}.spice"
        figures = characterise(view, corner, netlist, runs / corner.name / view.name)
        return figures, time.monotonic() - begun

    # Storage cells are characterised by the sequential benches, which are not written yet,
    # so they stay out of the Liberty and the Verilog and their items stay on signoff/pending.
    for view in views:
        if view.sequential:
            print(f"{view.name}: sequential, left out of the Liberty and the Verilog")
    views = [view for view in views if not view.sequential]
    jobs = [(view, corner) for corner in covered for view in views if not view.no_logic]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [(view, corner, pool.submit(one, view, corner)) for view, corner in jobs]
    results, errors, report = {}, [], []
    for view, corner, future in futures:
        try:
            figures, seconds = future.result()
        except (RunError, CellError, MeasureError) as error:
            errors.append(str(error))
            continue
        results[(view.name, corner.name)] = figures
        report.append(summary(figures, seconds))
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for corner in covered:
        figures = {view.name: results.get((view.name, corner.name)) for view in views}
        (out / f"{library_name(corner)}.lib").write_text(liberty(corner, views, figures))
        if corner.name == TYPICAL:
            (out / "axc7t.v").write_text(verilog(corner, views, figures))
    wall = time.monotonic() - started
    (runs / "summary.json").write_text(json.dumps(
        {"jobs": args.jobs, "wall_seconds": round(wall, 1), "runs": report}, indent=1, default=str))
    for entry in report:
        cost = entry["ngspice"]
        print(f"{entry['cell']:20} {entry['corner']:14} {cost['transients']:4} transients, "
              f"models {cost['model_load_s']:5.1f} s, {cost['seconds_per_transient']:.3f} s each, "
              f"{entry['seconds']:5.1f} s in all")
    print(f"characterised {len(jobs)} cell-corners on {args.jobs} jobs in {wall:.0f} s; wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
