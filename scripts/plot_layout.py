import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

# LAYERS
# Front end faint, metals from metal1 up, MIM on top
layers = [
    ("64/20", "#c8e6c9", "nwell"), ("65/20", "#66bb6a", "diff"), ("66/20", "#e53935", "poly"),
    ("67/20", "#8d6e63", "li"), ("68/20", "#1e88e5", "metal1"), ("69/20", "#ab47bc", "metal2"),
    ("70/20", "#26a69a", "metal3"), ("71/20", "#ffb300", "metal4"), ("89/44", "#5d4037", "capm"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
for source, color, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = source
    props.name = name
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
