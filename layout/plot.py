# Writes doc/layout.png from build/layout: the four drawn cells side by side at one scale, in the
# order of CELLS from the left, their bottoms aligned.
import os

import klayout.db as db
import klayout.lay as lay

CELLS = ["pfd_core", "pfd_couple", "pfd_cmsense", "pfd_bias"]
PNG = "doc/layout.png"
LAYERS = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
GAP = 20.0

sheet = db.Layout()
top = sheet.create_cell("drawn")
x = 0.0
for name in CELLS:
    part = db.Layout()
    part.read(f"build/layout/{name}.gds")
    cell = sheet.create_cell(name)
    cell.copy_tree(part.cell(name))
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

view = lay.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(sheet)
view.select_cell(view.cellview(index).layout().cell("drawn").cell_index(), index)
if os.path.exists(LAYERS):
    view.load_layer_props(LAYERS)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(PNG, 1400, 520)
