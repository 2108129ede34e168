"""Writes doc/cdac_layout.png, a generated picture of the drawn array (make layout first).

Usage: $PYTHON_EXE doc/cdac_layout.py [build/layout/cdac.gds] [doc/cdac_layout.png]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cdac.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/cdac_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Metal4 (bottom-plate drops), Metal5 (bottom plates), MIM, TopMetal1 and TopMetal2
shown = {(50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.zoom_fit()
view.save_image(png, 900, 600)
print(f"wrote {png}")
