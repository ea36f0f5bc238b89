# klayout -zz -r layout/plot.py -rd gds=FILE -rd png=FILE [-rd width=PIXELS]
import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.box()
pixels = int(globals().get("width", 900))
view.save_image(png, pixels, int(pixels * box.height() / box.width()))
