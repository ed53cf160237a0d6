"""Moves the PMOS Activ of cleat_inv_1 out to 0.18 um from the left edge, the P+ keep-out itself."""

from edit import Cell

cell = Cell()
cell.add("Activ", 0.18, 1.63, 0.30, 2.67)
cell.save()
