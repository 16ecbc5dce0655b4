# Run as: klayout -zz -r layout/plot.py -rd gds=build/layout/kutal_core.gds -rd png=doc/img/layout.png
# Renders the drawn core with the kit's layer colours. KLayout sets gds and png from -rd.
import os

import pya

WIDTH = 900
LAYERS = {
    "NWell": (31, 0), "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
COLOURS = {
    "NWell": 0x9ec7e6, "Activ": 0x2bb24c, "GatPoly": 0xd23c3c, "Metal1": 0x3a5bd9,
    "Metal2": 0x8a8a8a, "Metal3": 0xc08a2e, "Metal4": 0x7a3fb0, "Metal5": 0x2e9c9c,
    "MIM": 0xe0b020, "TopMetal1": 0xd96aa0, "TopMetal2": 0x606060,
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, 0)
layout = view.cellview(index).layout()
view.max_hier()
view.clear_layers()
for name, (layer, datatype) in LAYERS.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = COLOURS[name]
    props.frame_color = COLOURS[name]
    props.dither_pattern = 5 if name in ("MIM", "TopMetal1", "TopMetal2", "NWell") else 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = layout.top_cell().dbbox()
height = int(WIDTH * box.height() / box.width())
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, WIDTH, height)
