"""Add EXTBlock (111/0) over every rppd body of a GDS layout, in place.

Magic writes the rppd body on PolyRes (128/0) and its heads on GatPoly
(5/0), but no EXTBlock, which the kit's rules need over the resistor.

Run as: klayout -zz -r scripts/add_extblock.py -rd gds=FILE
"""

import pya

# The variable gds comes from klayout's -rd option.
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
resistors = (poly.interacting(marker) + marker).merged()
block = resistors.sized(int(round(0.18 / layout.dbu)))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print(f"add_extblock: {resistors.count()} resistor bodies covered in {gds}")
