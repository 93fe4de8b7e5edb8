import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# metal drawing layers only, met1 to met5
shown = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.exists(properties):
    view.load_layer_props(properties)

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    view.set_layer_properties(layers, node)
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, 700, 700)
print(f"wrote {png}")
