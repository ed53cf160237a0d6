"""Plants the P+ tie island of cleat_tap 0.15 um from the bottom edge, 5 nm inside half of pSD.b."""

from edit import Cell

cell = Cell()
cell.add("pSD", 0.155, 0.15, 0.805, 0.155)
cell.save()
