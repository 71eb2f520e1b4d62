# Streams a routed DEF to GDS with the cells' own layouts:
#   klayout -zz -r flow/stream.py -rd def=IN.def -rd gds=OUT.gds -rd map=LAYERS.map \
#       -rd lefs="A.lef B.lef" -rd cells="X.gds Y.gds" -rd macros="X Y"
# Every path must be absolute: KLayout counts relative LEF paths from the DEF's folder, and a
# wrong one drops the vias with no more than a warning.
import os
import sys

import pya


def fail(message):
    print(f"stream.py: {message}", file=sys.stderr)
    sys.exit(1)


paths = {"def": globals().get("def"), "gds": globals().get("gds"), "map": globals().get("map")}
lefs = globals().get("lefs", "").split()
cells = globals().get("cells", "").split()
macros = set(globals().get("macros", "").split())
for name, value in paths.items():
    if not value:
        fail(f"-rd {name}= is missing")
for path in [paths["def"], paths["map"], *lefs, *cells]:
    if not os.path.isabs(path):
        fail(f"{path} is not an absolute path")
    if not os.path.isfile(path):
        fail(f"{path} is missing")
if not lefs or not cells or not macros:
    fail("no LEF, cell GDS or macro names given")

options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = paths["map"]
config.lef_files = lefs
config.read_lef_with_def = False
config.macro_layout_files = cells
config.macro_resolution_mode = 2
config.produce_net_names = True
config.dbu = 0.001

layout = pya.Layout()
layout.read(paths["def"], options)
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{paths['def']} gives {len(tops)} top cells")

# every placed macro must take its layout from the cells' GDS, not from the LEF abstract
cell_names = set()
for path in cells:
    cell_layout = pya.Layout()
    cell_layout.read(path)
    cell_names.update(cell.name for cell in cell_layout.each_cell())
placed = {layout.cell(index).name for index in tops[0].each_child_cell()}
abstract = sorted((placed & macros) - cell_names)
if abstract:
    fail(f"no GDS for {', '.join(abstract)}")

layout.write(paths["gds"])
print(f"stream.py: {paths['gds']} with {len(placed & macros)} kinds of cell under {tops[0].name}")
