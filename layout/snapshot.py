import os
import pya

GDS = os.environ["GDS_IN"]
PNG = os.environ["PNG_OUT"]
WIDTH = int(os.environ.get("PNG_WIDTH", "900"))

# LAYERS SHOWN
SHOWN = {
    (1, 0): 0x00c000, (5, 0): 0xd00000, (31, 0): 0xc0c0ff, (8, 0): 0x0060ff,
    (10, 0): 0xff9000, (30, 0): 0x00b0b0, (36, 0): 0x806000, (14, 0): 0xffd0ff,
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in SHOWN.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (31, 14) else 1
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = view.box()
height = int(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)
cell = view.cellview(0).layout().top_cell().dbbox()
print(f"{cell.width():.3f} {cell.height():.3f}")
