"""Moves the PMOS Activ of cleat_inv_1 up to 0.105 um from the top edge, the keep-out itself."""

from edit import Cell

cell = Cell()
cell.add("Activ", 0.30, 2.67, 1.11, 2.835)
cell.save()
