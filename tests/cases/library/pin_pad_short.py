"""Plants the A pad of cleat_inv_1 (metal and pin) cut to 0.25 um long, x 0.375 to 0.625, too short for the 0.29 um landing either way round."""

from edit import Cell

cell = Cell()
cell.cut("Metal1", 0.195, 1.155, 0.375, 1.365)
cell.cut("Metal1.pin", 0.195, 1.155, 0.375, 1.365)
cell.save()
