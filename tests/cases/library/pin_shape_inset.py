"""Moves the right end of the A pin shape (8/2) of cleat_inv_1 5 nm in; the Metal1 pad and label, which the LEF publishes, still hold the landing."""

from edit import Cell

cell = Cell()
cell.cut("Metal1.pin", 0.62, 1.155, 0.625, 1.365)
cell.save()
