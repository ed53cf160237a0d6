"""Moves the NMOS Activ of cleat_inv_1 out to 0.105 um from the right edge, the keep-out itself."""

from edit import Cell

cell = Cell()
cell.add("Activ", 1.11, 0.27, 1.335, 1.01)
cell.save()
