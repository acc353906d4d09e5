# BUCS core layout picture
#
# Run with: klayout -zz -r layout/png.py (KLAYOUT_PATH set as for the layout)

import os
import pya

GDS = os.environ.get("BUCS_GDS", "build/gds/bucs_core.gds")
PNG = os.environ.get("BUCS_PNG", "doc/layout.png")

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1200, 400)
print("wrote %s" % PNG)
