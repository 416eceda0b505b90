# klayout -zz -r layout/plot_layout.py -rd gds=build/gds/pulse_receiver.gds -rd png=doc/img/pulse_receiver_layout.png
# Renders a drawn block with the kit's layer colours; it writes doc/img/pulse_receiver_layout.png.

import os

import pya

properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# only the layers that tell the drawing apart
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (31, 0), (128, 0), (8, 2), (10, 2)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    iterator.next()

view.zoom_fit()
view.save_image(png, 1000, 800)
print(f"wrote {png}")
