# ==============================================================================
# plot_layout.py   Picture of the drawn signal core
# ==============================================================================
# Run with $PYTHON_EXE, whose interpreter has the klayout module:
#   $PYTHON_EXE scripts/plot_layout.py build/layout/ccia_core.gds doc/img/ccia_core_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# The core is long and low, so the picture keeps its aspect.
box = view.active_cellview().cell.dbbox()
width = 1600
height = max(200, int(width * box.height() / box.width()) + 40)
view.save_image(png, width, height)
