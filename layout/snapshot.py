# PNG of the drawn core for the docs (make layout-plot writes doc/layout.png)

import pya

STYLE = [
    ("NWell", 31, 0, "#c8d8c8"), ("Activ", 1, 0, "#40a040"), ("GatPoly", 5, 0, "#c03030"),
    ("PolyRes", 128, 0, "#e08020"), ("Metal1", 8, 0, "#4060d0"), ("Metal2", 10, 0, "#d040d0"),
    ("Metal3", 30, 0, "#20b0b0"), ("Metal4", 50, 0, "#b0b020"), ("Metal5", 67, 0, "#806040"),
    ("MIM", 36, 0, "#303030"), ("TopMetal1", 126, 0, "#f0a000"),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for name, layer, datatype, colour in STYLE:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, int(globals().get("width", 560)), int(globals().get("height", 1240)),
                             0, 0, 0, pya.DBox(), False)
