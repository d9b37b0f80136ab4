# Writes doc/pfd_core_layout.png from build/layout/pfd_core.gds.
import os

import klayout.lay as lay

GDS = "build/layout/pfd_core.gds"
PNG = "doc/pfd_core_layout.png"
LAYERS = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
if os.path.exists(LAYERS):
    view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(PNG, 1000, 560)
