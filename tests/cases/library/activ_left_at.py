"""Moves the NMOS Activ of cleat_inv_1 out to 0.105 um from the left edge, the keep-out itself."""

from edit import Cell

cell = Cell()
cell.add("Activ", 0.105, 0.27, 0.30, 1.01)
cell.save()
