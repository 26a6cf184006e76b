# layout picture

import os
import sys

import pya

LAYER_PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH, HEIGHT = 900, 640

# load the drawn section with the kit's layer colours
gds, png = sys.argv[1], sys.argv[2]
print(f"drawing {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# hide the labels and write a small picture
view.set_config("text-visible", "false")
view.save_image(png, WIDTH, HEIGHT)
print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")
