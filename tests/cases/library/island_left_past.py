"""Plants the P+ tie island of cleat_tap 0.15 um from the left edge, 5 nm inside half of pSD.b."""

from edit import Cell

cell = Cell()
cell.add("pSD", 0.15, 0.155, 0.155, 0.78)
cell.save()
