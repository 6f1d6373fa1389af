"""Generates doc/figures/csa_core_layout.png from build/layout/csa_core.gds."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]

# layer, datatype, colour, dither pattern (0 solid, 1 clear, 5 and 9 hatched)
STYLE = [
    (64, 20, 0x9ec9e0, 9),   # nwell
    (65, 20, 0x3cb043, 0),   # diffusion and taps
    (66, 20, 0xd03030, 0),   # poly
    (68, 20, 0x2060d0, 5),   # metal1
    (69, 20, 0xa040c0, 5),   # metal2
    (70, 20, 0xe0a020, 9),   # metal3
    (89, 44, 0x704010, 1),   # MIM top plate
    (71, 20, 0x20a0a0, 5),   # metal4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, dither in STYLE:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.width = 1
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
view.save_image_with_options(png, 1400, 760, 0, 0, 0, db.DBox(), False)
