# axcarry

axcarry is a standard-cell library for SKY130, `axc7t`, drawn on a dense 7-track row of our own (2.38 um high), and, built from it, a hard 8-bit prefix-adder macro whose sum and carry-out are captured by Razor-style flip-flops. A late result at a slow corner or on a sagging supply raises an error flag instead of passing silently. The goal is the least energy per add at 1.8 V, measured after extraction against the same adder built from sky130_fd_sc_hd.

Every view of every cell is rebuilt from source: xschem schematics, Magic layouts generated from Python, LEF written by Magic, and Liberty and Verilog from our own ngspice characterisation of the extracted cells. The design is in `doc/`, starting with `doc/library.rst`.

## Set-up

Two commands, run from the repository's root:

| command | what it does |
|---|---|
| `make` | builds every cell (netlists, layouts, GDS, LEF), characterises it at every corner (Liberty, Verilog), places and routes `libtest` (`make libtest`), all into `build/`, and runs `signoff run signoff/axc7t.toml` |
| `make check` | the same build, then the tests (`pytest`) and the sign-off; CI runs this through `.ci/run` |

`make check` installs the package with its test extra (`pip install -e ".[test]"`) when pytest is missing. The committed views in `lib/` are copies of what the build writes, and `signoff`'s rebuilt check holds them equal. After a change to a layout or to the template, `make lef` copies the LEF just built over `lib/axc7t.lef` and `lib/axc7t_site.lef`. After a change that moves a cell's timing or power, `make update-lib` copies the Liberty and Verilog just built over `lib/`.

## Tools

The project needs the tools of its machine: `PDK_ROOT` with sky130A, xschem, Magic, Netgen, ngspice, OpenROAD and KLayout, and `signoff`, the sign-off command installed on the machine (`signoff help` describes it). `signoff` judges what we build and we write no check of our own in its place. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failing item is a row of `signoff/pending`, which lists everything not built or not met yet.

## Layout of the repository

| path | contents |
|---|---|
| `src/axcarry/template.py` | the row template, the one place that holds its numbers |
| `src/axcarry/layout/` | helpers that write Magic Tcl with the kit's layer and device names |
| `src/axcarry/build.py` | `make cells`: xschem, Magic, LEF |
| `src/axcarry/characterise/` | `make lib`: ngspice benches on the extracted cells, Liberty and Verilog writers |
| `src/axcarry/flow/` | `make libtest`: the libtest netlist, the LEF and DEF readers, the run of OpenROAD and KLayout |
| `flow/` | the OpenROAD script with its tracks, taps and power grid, and the KLayout stream step |
| `cells/CELL/` | each cell's xschem schematic and symbol, its `layout.py`, and `cell.toml` with its outputs' functions |
| `lib/` | committed LEF, Liberty at tt, ss and ff, and Verilog (generated; copied by `make lef` and `make update-lib`) |
| `signoff/` | the `signoff` configuration, the razor, D-pin and clock-energy benches of the Razor flop (`signoff/benches/`) and the list of open items |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the library, its characterisation, placement and routing, the review findings and the macro's timing |
