# Layout picture of the shared core
# Run by KLayout (klayout -zz -r layout/plot.py) with PLOT_GDS, PLOT_PNG and PLOT_LYP set.
import os

import pya

view = pya.LayoutView()
view.load_layout(os.environ["PLOT_GDS"], True)
view.load_layer_props(os.environ["PLOT_LYP"])
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# draw the metals and devices only, so that the picture stays readable
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    layer.next()

view.save_image(os.environ["PLOT_PNG"], int(os.environ.get("PLOT_WIDTH", "1600")),
                int(os.environ.get("PLOT_HEIGHT", "420")))
print("layout: wrote " + os.environ["PLOT_PNG"])
