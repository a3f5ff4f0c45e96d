# Renders the drawn row for the documentation:
#   klayout -zz -r layout/ml_row_png.py -rd gds=build/layout/ml_row.gds -rd png=doc/ml_row_layout.png
import os

import klayout.lay as lay

gds = globals().get("gds", "build/layout/ml_row.gds")
png = globals().get("png", "doc/ml_row_layout.png")
layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1800, 300)
