"""Plants the gate of cleat_inv_1 ending 0.085 um from the bottom edge, 5 nm inside the keep-out (the built gate ends at 0.09 um)."""

from edit import Cell

cell = Cell()
cell.add("GatPoly", 0.64, 0.085, 0.77, 0.09)
cell.save()
