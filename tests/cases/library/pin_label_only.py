"""Plants the A pad of cleat_inv_1 at x 0.09 to 0.62 with its label and no pin shape (8/2), so its landing stops 5 nm short of column 0.48."""

from edit import Cell

cell = Cell()
cell.add("Metal1", 0.09, 1.155, 0.195, 1.365)
cell.cut("Metal1", 0.62, 1.155, 0.625, 1.365)
cell.cut("Metal1.pin", 0.195, 1.155, 0.625, 1.365)
cell.save()
