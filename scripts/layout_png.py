# klayout -zz -rd gds=FILE -rd out=FILE -r scripts/layout_png.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.zoom_fit()
view.save_image(out, 1200, 1500)
