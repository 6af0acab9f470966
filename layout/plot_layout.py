import os
import pya

# Draw the drawn layers only; pin, text and marker layers would cover the devices.
SHOWN = {1, 5, 6, 8, 19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 31, 36, 128}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = node.source_layer in SHOWN and node.source_datatype == 0
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, int(width), int(height), 0, 0, 0, pya.DBox(), False)
