"""Plants the NMOS Activ of cleat_inv_1 0.10 um from the bottom edge, 5 nm inside the keep-out."""

from edit import Cell

cell = Cell()
cell.add("Activ", 0.30, 0.10, 1.11, 0.27)
cell.save()
