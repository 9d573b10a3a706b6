# Routed logic block picture

# Run with: klayout -zz -r scripts/logic_layout_plot.py -rd gds=GDS -rd png=PNG
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")
SIZE = 700

# Check the inputs
# A missing GDS or layer file must stop the script, never draw an empty picture.
for path in (gds, LAYER_PROPERTIES):  # noqa: F821 (set by klayout -rd)
    if not os.path.isfile(path):
        raise SystemExit(f"logic_layout_plot: {path} missing")

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# Draw the picture
view.save_image(png, SIZE, SIZE)  # noqa: F821
print(f"logic_layout_plot: wrote {png}")  # noqa: F821
