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
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "ring_core_layout.png"), 1400, 1050)
