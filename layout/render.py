# Layout picture for the documents

import os

import pya

# Draw the GDS with the kit's layer colours
view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 800, 600)
