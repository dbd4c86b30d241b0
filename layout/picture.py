# Renders the drawn core to a PNG: klayout -zz -r layout/picture.py -rd gds=... -rd png=...
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# drawing layers only, metals on top
shown = {(64, 20): "nwell", (65, 20): "diff", (66, 20): "poly", (67, 20): "li",
         (68, 20): "met1", (69, 20): "met2", (70, 20): "met3", (89, 44): "capm", (71, 20): "met4"}
colours = {"nwell": 0xc0c0c0, "diff": 0x00a000, "poly": 0xd00000, "li": 0x9060c0,
           "met1": 0x3060ff, "met2": 0xff40ff, "met3": 0x00c0c0, "capm": 0x806000, "met4": 0xffa000}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    info = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
    key = (info.layer, info.datatype) if info else None
    if key in shown:
        node.visible = True
        node.fill_color = colours[shown[key]]
        node.frame_color = colours[shown[key]]
        node.dither_pattern = 1 if shown[key] in ("nwell", "met3", "met4") else 0
    else:
        node.visible = False
    view.set_layer_properties(layers, node)
    layers.next()
view.zoom_fit()
view.save_image(png, 640, 1000)
