"""Moves the NMOS Activ of cleat_inv_1 down to 0.105 um from the bottom edge, the keep-out itself."""

from edit import Cell

cell = Cell()
cell.add("Activ", 0.30, 0.105, 1.11, 0.27)
cell.save()
