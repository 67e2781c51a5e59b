"""Write one cell of a GDS layout, with the cells under it, to a GDS file of its own.

Magic drops the pSD of the kit's rppd cell from every GDS that it writes after
the first in one session, so the core's script writes only the core, and the
pair and the bias strip are taken from it here.

Run as: klayout -zz -r scripts/gds_cell.py -rd gds=FILE -rd cell=NAME -rd out=FILE
"""

import pya

# The variables gds, cell and out come from klayout's -rd options.
layout = pya.Layout()
layout.read(gds)
if not layout.has_cell(cell):
    raise RuntimeError(f"{gds} holds no cell {cell}")
options = pya.SaveLayoutOptions()
options.select_cell(layout.cell(cell).cell_index())
layout.write(out, options)
print(f"gds_cell: wrote {cell} from {gds} to {out}")
