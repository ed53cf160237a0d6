"""Plants a strip on the P+ tie island of cleat_tap at the left edge, x 0 to 0.20 and y 0.155 to 1.32, joining the island to the band above the line."""

from edit import Cell

cell = Cell()
cell.add("pSD", 0.0, 0.155, 0.20, 1.32)
cell.save()
