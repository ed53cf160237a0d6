"""Plants the poly pad of cleat_inv_1 0.085 um from the left edge, 5 nm inside the keep-out."""

from edit import Cell

cell = Cell()
cell.add("GatPoly", 0.085, 1.11, 0.33, 1.41)
cell.save()
