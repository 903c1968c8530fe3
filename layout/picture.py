import sys

import pya

GDS = globals().get("gds", "build/gds/comparator_core.gds")
PNG = globals().get("png", "doc/layout.png")
LAYERS = globals().get("layers", "")

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
if LAYERS:
    view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(PNG, 900, 560)
print(f"picture: wrote {PNG}")
