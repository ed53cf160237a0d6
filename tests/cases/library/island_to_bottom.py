"""Plants the P+ tie island of cleat_tap from the bottom edge up to the well line, x 0.155 to 0.805 and y 0 to 1.32 (the pSD.j fault of L2, joined to the band)."""

from edit import Cell

cell = Cell()
cell.add("pSD", 0.155, 0.0, 0.805, 1.32)
cell.save()
