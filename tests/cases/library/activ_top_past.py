"""Plants the PMOS Activ of cleat_inv_1 0.10 um from the top edge, 5 nm inside the keep-out."""

from edit import Cell

cell = Cell()
cell.add("Activ", 0.30, 2.67, 1.11, 2.84)
cell.save()
