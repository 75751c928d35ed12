# ==============================================================================
# picture.py            PNG of a drawn cell
# ==============================================================================

import os

import pya

WIDTH = 1200
HEIGHT = 1100

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"wrote {png}")
