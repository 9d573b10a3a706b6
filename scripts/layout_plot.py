# Ring core layout picture

import os

import pya

GDS = os.environ.get("RING_CORE_GDS", "build/layout/ring_core.gds")
PNG = os.environ.get("RING_CORE_PNG", "doc/plots/ring_core_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 1400, 1270

# Show the device and routing layers only, so the picture stays readable and small
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0), (44, 0)}

print(f"layout_plot: reading {GDS}", flush=True)
if not os.path.isfile(GDS):
    raise SystemExit(f"layout_plot: {GDS} does not exist, run make layout first")
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYERS)
view.max_hier()

# hide every layer but the shown ones
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, WIDTH, HEIGHT)
print(f"layout_plot: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)", flush=True)
