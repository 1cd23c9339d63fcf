import os
import sys

import pya

# Writes a PNG of the drawn core: klayout -zz -r doc/plot_layout.py -rd gds=... -rd png=...
gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "doc/core_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 870)
print("wrote " + png, file=sys.stderr)
