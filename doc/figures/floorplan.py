# Floor plan picture of a cell
#
# Usage: $PYTHON_EXE doc/figures/floorplan.py GDS CELL PNG
# Draws the cell's GDS with the kit's KLayout layer colours, every level of
# hierarchy shown, on a white background.
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Read the arguments
if len(sys.argv) != 4:
    sys.exit("usage: floorplan.py GDS CELL PNG")
gds, cell_name, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"floorplan: cannot read {gds}")
layers = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(layers):
    sys.exit(f"floorplan: cannot read the kit's layer properties {layers}")

# Load the layout and find the cell
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
cell = layout.cell(cell_name)
if cell is None:
    sys.exit(f"floorplan: {gds} holds no cell {cell_name}")
view.load_layer_props(layers)
view.cellview(index).cell = cell
view.max_hier()
view.zoom_fit()

# Write the picture
box = cell.dbbox()
width = 1200
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"floorplan: wrote {png}, {box.width():.2f} x {box.height():.2f} um")
