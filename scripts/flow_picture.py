# Picture of the routed trim search

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Save a square picture, since the die is square
size = 600
print(f"writing {png}, {size} x {size}")
view.save_image(png, size, size)
