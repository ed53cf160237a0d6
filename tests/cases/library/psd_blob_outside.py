"""Plants a pSD blob wholly past the left edge of cleat_inv_1 under the well line, x -0.40 to -0.05 and y 0.30 to 0.90, holding no tie."""

from edit import Cell

cell = Cell()
cell.add("pSD", -0.40, 0.30, -0.05, 0.90)
cell.save()
