#------------------------------------------------------------
# layout_png.py   Picture of the drawn core
#------------------------------------------------------------
# $PYTHON_EXE scripts/layout_png.py build/layout/wv_core.gds doc/wv_core_layout.png
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
height = 1000

# layer, colour and stipple; implants and markers stay hidden
style = {
    (64, 18): (0x9c9c9c, 12),   # deep n-well
    (64, 20): (0xd9c27a, 12),   # n-well
    (65, 20): (0x1e9e3c, 2),    # diffusion and taps
    (66, 20): (0xd0302a, 2),    # poly
    (68, 20): (0x2a5bd7, 5),    # met1
    (69, 20): (0xb03ab5, 6),    # met2
    (70, 20): (0x1aa7b0, 7),    # met3
    (71, 20): (0xe07b10, 8),    # met4
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.max_hier()

layout = view.cellview(0).layout()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    info = layout.get_info(props.layer_index())
    key = (info.layer, info.datatype)
    props.visible = key in style
    if key in style:
        colour, stipple = style[key]
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
box = layout.top_cell().dbbox()
view.save_image(png, int(height * box.width() / box.height()), height)
