# Drawn core picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) < 3:
    sys.exit("usage: layout_png.py PICTURE.png LAYOUT.gds ...")
picture, sources = sys.argv[1], sys.argv[2:]

# Set the cells side by side in one layout
# Each cell is copied with its own tree, so generated devices of the same name in two files stay apart.
core = db.Layout()
core.dbu = 0.001
top = core.create_cell("core")
x = 0.0
for source in sources:
    print(f"png: reading {source}")
    layout = db.Layout()
    layout.read(source)
    cell = layout.top_cell()
    copy = core.create_cell(cell.name)
    copy.copy_tree(cell)
    box = copy.dbbox()
    top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 5.0

# Show it with the kit's colours
view = lay.LayoutView()
view.show_layout(core, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Hide HVI, the area markers and the boundary, which cover the devices
for layer in view.each_layer():
    if layer.source_layer in (75, 81, 235):
        layer.visible = False

# Save the picture with a small margin
box = top.dbbox().enlarged(1.0, 1.0)
width = 1600
height = round(width * box.height() / box.width())
print(f"png: writing {picture}, {width} x {height} pixels")
view.save_image_with_options(picture, width, height, 0, 0, 0, box, False)
