# ==============================================================================
# plot.py   PNG view of the drawn tank layout
# ==============================================================================

import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/arita_tank.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/arita_tank_layout.png"

# layer, datatype, colour
LAYERS = [
    (64, 20, 0xA0E0A0),   # nwell
    (65, 20, 0x30A030),   # diffusion
    (66, 20, 0xD03030),   # poly
    (67, 20, 0x9060C0),   # li
    (68, 20, 0x3060E0),   # m1
    (69, 20, 0xE08020),   # m2
    (70, 20, 0x20B0B0),   # m3
    (89, 44, 0x808080),   # capm
    (71, 20, 0xC040A0),   # m4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image_with_options(PNG, 900, 900, 0, 0, 0, view.box(), False)
