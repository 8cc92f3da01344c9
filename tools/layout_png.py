# Picture of a drawn cell for the docs: klayout -zz -r tools/layout_png.py -rd gds=FILE -rd png=FILE
import pya

# (layer, datatype, colour, dither pattern): wells and diffusion under the metals, metal5 on top
LAYERS = [
    (64, 20, 0x9fd39f, 5), (65, 20, 0x2ca02c, 0), (66, 20, 0xd62728, 0), (67, 20, 0x8c564b, 9),
    (68, 20, 0x1f77b4, 9), (69, 20, 0xff7f0e, 9), (70, 20, 0x17becf, 9), (89, 44, 0x7f7f7f, 0),
    (71, 20, 0x9467bd, 9), (72, 20, 0xbcbd22, 9),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)  # noqa: F821 (gds and png come from -rd)
view.clear_layers()
for layer, datatype, colour, dither in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
