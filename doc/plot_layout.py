# Picture of the drawn OTA and CMFB, side by side, for the design notes

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
cells = ["hubcap_ota", "hubcap_cmfb"]
output = os.path.join(root, "doc", "hubcap_amp_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Both cells under one top cell, 10 um apart
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("hubcap_amp_layout")
x = 0.0
for cell in cells:
    path = os.path.join(root, "build", "layout", cell + ".gds")
    if not os.path.exists(path):
        sys.exit("no layout at %s; run make layout first" % path)
    source = db.Layout()
    source.read(path)
    target = combined.create_cell(cell)
    target.copy_tree(source.cell(cell))
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(combined)
view.cellview(index).cell_name = "hubcap_amp_layout"
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1200, 800)
print("wrote %s" % output)
