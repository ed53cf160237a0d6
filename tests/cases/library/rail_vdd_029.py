"""Plants a VDD rail of 0.29 um on cleat_inv_1, still centred on the top edge."""

from edit import Cell

cell = Cell()
cell.set_rail(2.94, 2.795, 3.085)
cell.save()
