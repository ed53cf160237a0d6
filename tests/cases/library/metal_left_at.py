"""Extends the A pad of cleat_inv_1 to 0.09 um from the left edge, the keep-out itself."""

from edit import Cell

cell = Cell()
cell.add("Metal1", 0.09, 1.155, 0.195, 1.365)
cell.save()
