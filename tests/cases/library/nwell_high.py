"""Plants the NWell of cleat_inv_1 starting 5 nm over the well line, at 1.325 um."""

from edit import Cell

cell = Cell()
cell.cut("NWell", 0, 1.32, cell.width, 1.325)
cell.save()
