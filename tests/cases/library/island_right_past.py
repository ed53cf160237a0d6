"""Plants the P+ tie island of cleat_tap 0.15 um from the right edge, 5 nm inside half of pSD.b."""

from edit import Cell

cell = Cell()
cell.add("pSD", 0.805, 0.155, 0.81, 0.78)
cell.save()
