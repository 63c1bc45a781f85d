import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

view = lay.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Background and shapes only, no grid
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
