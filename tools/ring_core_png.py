# Picture of the drawn ring core for the docs: klayout -zz -r tools/ring_core_png.py
# (run from the project's root, after tools/draw_ring_core.py has written build/layout/ring_core.gds).
import os

import pya

root = os.getcwd()
view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "layout", "ring_core.gds"), True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                                   "sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# Implants and markers hidden, so that the devices and wiring read clearly
hidden = {(93, 44), (94, 20), (125, 44), (78, 44), (75, 20), (81, 60), (95, 20)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "ring_core_layout.png"), 800, 620)
