import os
import pya

source = os.environ.get("CORE_GDS", "build/gds/core.gds")
target = os.environ.get("CORE_PNG", "doc/core_layout.png")
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# hide implant, marker and fill-blocking layers so the wiring stays readable
hidden = {(14, 0), (28, 0), (111, 0), (51, 0), (52, 0), (63, 0), (40, 0), (32, 0), (129, 0)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    info = view.cellview(node.cellview()).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in hidden:
        node.visible = False
    iterator.next()

view.save_image(target, 1600, 1100)
