"""Plants a VSS rail of 0.29 um on cleat_inv_1, still centred on the bottom edge."""

from edit import Cell

cell = Cell()
cell.set_rail(0, -0.145, 0.145)
cell.save()
