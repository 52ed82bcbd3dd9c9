# ============================================================================
# plot.py  PNG of the drawn as_core for the documents
# ============================================================================
# klayout -zz -r layout/plot.py -rd gds=build/extracted/as_core.gds -rd png=doc/core_layout.png
import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 640)
