# Writes a PNG of a drawn block from its GDS, with the kit's layer colours.
# Usage: $PYTHON_EXE doc/layout_png.py build/layout/BLOCK.gds doc/BLOCK_layout.png
import os
import sys

import pya

gds, png = sys.argv[1], sys.argv[2]
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 520)
