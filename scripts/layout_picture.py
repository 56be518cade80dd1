# Picture of a layout

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Size the picture to the layout's shape
box = view.active_cellview().layout().top_cell().dbbox()
height = max(200, int(width * box.height() / box.width()))
print(f"writing {png}, {width} x {height}")
view.save_image(png, width, height)
