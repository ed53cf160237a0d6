"""Plants the pSD band of cleat_inv_1 starting 5 nm under the well line, at 1.315 um."""

from edit import Cell

cell = Cell()
cell.add("pSD", 0, 1.315, cell.width, 1.32)
cell.save()
