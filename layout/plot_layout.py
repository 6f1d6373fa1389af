"""Generates doc/figures/csa_core_layout.png from build/layout/csa_core.gds."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# implants and markers only clutter the picture
hidden = {(93, 44), (94, 20), (95, 20), (78, 44), (81, 4), (235, 4), (66, 13), (86, 20), (79, 20)}
for item in view.each_layer():
    if (item.source_layer, item.source_datatype) in hidden:
        item.visible = False

view.zoom_fit()
view.save_image_with_options(png, 1200, 640, 0, 0, 0, db.DBox(), True)
