import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

for name in ("integrator_1", "integrator_2", "integrator_3"):
    gds = os.path.join(root, "build", "gds", f"{name}.gds")
    png = os.path.join(root, "doc", "plots", f"{name}_layout.png")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, 1200, 700)
