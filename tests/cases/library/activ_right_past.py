"""Plants the NMOS Activ of cleat_inv_1 0.10 um from the right edge, 5 nm inside the keep-out."""

from edit import Cell

cell = Cell()
cell.add("Activ", 1.11, 0.27, 1.34, 1.01)
cell.save()
