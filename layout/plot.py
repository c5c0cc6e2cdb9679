import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ataslewbuffer.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"

# GDS layer, colour
LAYERS = [
    ((64, 18), 0x8080ff),   # deep n-well
    ((64, 20), 0x60a060),   # n-well
    ((65, 20), 0xd0d000),   # diffusion
    ((66, 20), 0xe03030),   # poly
    ((67, 20), 0xa000a0),   # local interconnect
    ((68, 20), 0x3060ff),   # metal1
    ((69, 20), 0xff60c0),   # metal2
    ((70, 20), 0x30c0c0),   # metal3
    ((71, 20), 0xff9000),   # metal4
    ((89, 44), 0x404040),   # MIM
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
for (layer, datatype), colour in LAYERS:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if layer >= 68 else 2
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
extent = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 1000, round(1000 * extent.height() / extent.width()))
