# Picture of the amp cell for the docs:
#   klayout -zz -r layout/plot.py -rd gds=build/layout/amp.gds -rd png=doc/amp_layout.png
import pya

layers = [
    ("64/20", "#c8c8ff"),  # nwell
    ("65/20", "#40a040"),  # diff
    ("65/44", "#80c080"),  # tap
    ("66/20", "#d03030"),  # poly
    ("67/20", "#a060d0"),  # li
    ("68/20", "#3070e0"),  # met1
    ("69/20", "#e0a020"),  # met2
    ("70/20", "#20b0b0"),  # met3
    ("89/44", "#909090"),  # capm
    ("71/20", "#f070a0"),  # met4
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.max_hier()
for source, colour in layers:
    props = pya.LayerProperties()
    props.source = source + "@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = view.box()
width = 800
view.save_image(png, width, int(width * box.height() / box.width()))
