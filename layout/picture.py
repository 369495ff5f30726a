import os

import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

view = pya.LayoutView()
view.load_layout(gds, "")
view.load_layer_props(f"{PDK}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
