import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Frame the top cell with a small border, at the layout's own aspect ratio
bounds = view.cellview(0).layout().top_cell().dbbox()
border = 0.02 * bounds.width()
bounds = bounds.enlarged(border, border)
height = int(width * bounds.height() / bounds.width())
view.save_image_with_options(png, width, height, 0, 0, 0, bounds, False)
