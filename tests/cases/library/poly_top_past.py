"""Plants the gate of cleat_inv_1 ending 0.085 um from the top edge, 5 nm inside the keep-out (the built gate ends at 0.09 um)."""

from edit import Cell

cell = Cell()
cell.add("GatPoly", 0.64, 2.85, 0.77, 2.855)
cell.save()
