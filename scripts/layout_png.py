# =============================================================================
# layout_png.py  generates the PNG view of the lowbq_gm layout
# =============================================================================
# Usage: $PYTHON_EXE scripts/layout_png.py CELL.gds OUT.png

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layer_props)
view.max_hier()
view.zoom_fit()

# Fill patterns alias badly at this scale, so every layer is drawn as a
# transparent outline with a light solid fill
props = view.begin_layers()
while not props.at_end():
    node = props.current()
    node.dither_pattern = 0
    node.transparent = True
    props.next()

view.save_image(png, 900, 1100)
print(f"layout_png.py: {png}")
