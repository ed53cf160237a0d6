"""Plants the NMOS Activ of cleat_inv_1 0.10 um from the left edge, 5 nm inside the keep-out."""

from edit import Cell

cell = Cell()
cell.add("Activ", 0.10, 0.27, 0.30, 1.01)
cell.save()
