# ============================================================================
# drv_png.py  picture of the drawn driver for the datasheet
# ============================================================================
# klayout -zz -r layout/drv_png.py -rd gds=build/layout/drv.gds -rd png=doc/drv_layout.png
import pya

GDS = globals().get("gds", "build/layout/drv.gds")
PNG = globals().get("png", "doc/drv_layout.png")

# layers shown, bottom up: GDS layer/datatype, colour, stipple (0 solid, 1 hollow)
LAYERS = [
    ("64/20", 0xE8D890, 12),   # nwell
    ("65/20", 0x40A040, 5),    # diffusion
    ("66/20", 0xD03030, 0),    # poly
    ("67/20", 0x8060C0, 9),    # local interconnect
    ("68/20", 0x3070E0, 10),   # met1
    ("69/20", 0xD040D0, 11),   # met2
    ("70/20", 0x20B0B0, 1),    # met3
    ("71/20", 0xE08020, 1),    # met4
    ("72/20", 0x606060, 1),    # met5
]

view = pya.LayoutView()
# one drawing thread
view.set_config("drawing-workers", "1")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, False)
view.max_hier()
view.clear_layers()
for source, colour, stipple in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = source + "@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.width = 1
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image_with_options(PNG, 1000, 660, 0, 0, 0, pya.DBox(), False)
