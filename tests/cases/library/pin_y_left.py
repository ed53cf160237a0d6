"""Plants the Y strap of cleat_inv_1 (metal, pin and label) 5 nm left of its column."""

from edit import Cell

cell = Cell()
cell.move(["Metal1", "Metal1.pin", "Metal1.text"], (0.85, 0.35, 1.07, 2.61), dx=-0.005)
cell.save()
