import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# block, image width and height in pixels
BLOCKS = [("hammer_pole", 1100, 612), ("integrator_1", 1200, 700), ("integrator_2", 1200, 700), ("integrator_3", 1200, 700), ("agnd", 1600, 360),
          ("bias", 800, 600), ("moccii_input", 600, 920)]

for block, width, height in BLOCKS:
    gds = os.path.join(root, "build", "gds", block + ".gds")
    png = os.path.join(root, "doc", "plots", block + "_layout.png")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, height)
