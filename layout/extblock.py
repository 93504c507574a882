# Adds EXTBlock (111/0) over every rppd of a GDS that Magic wrote, as the kit's PCell
# draws it: over the pSD of the resistor body and its heads. Magic leaves it out.
# Usage: $PYTHON_EXE layout/extblock.py BLOCK.gds
import sys

import pya

path = sys.argv[1]
layout = pya.Layout()
layout.read(path)
top = layout.top_cell()


def region(layer, datatype):
    return pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


salblock = region(28, 0)
body = salblock & region(128, 0)
if body.count() != salblock.count():
    sys.exit(f"{path}: SalBlock that holds no resistor")
extblock = region(14, 0).interacting(salblock)
top.shapes(layout.layer(111, 0)).insert(extblock)
layout.write(path)
print(f"{path}: EXTBlock over {extblock.count()} resistors")
