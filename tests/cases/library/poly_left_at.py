"""Extends the poly pad of cleat_inv_1 to 0.09 um from the left edge, the keep-out itself."""

from edit import Cell

cell = Cell()
cell.add("GatPoly", 0.09, 1.11, 0.33, 1.41)
cell.save()
