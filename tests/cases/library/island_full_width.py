"""Plants the P+ tie island of cleat_tap widened to the full width and up to the well line, x 0 to 0.96 and y 0.155 to 1.32."""

from edit import Cell

cell = Cell()
cell.add("pSD", 0.0, 0.155, cell.width, 1.32)
cell.save()
