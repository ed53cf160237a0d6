"""Plants the A pad of cleat_inv_1 0.085 um from the left edge, 5 nm inside the keep-out."""

from edit import Cell

cell = Cell()
cell.add("Metal1", 0.085, 1.155, 0.195, 1.365)
cell.save()
