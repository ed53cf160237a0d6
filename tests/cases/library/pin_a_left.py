"""Plants the A pad of cleat_inv_1 (metal, pin and label) 5 nm left, so its landing overhangs the pad."""

from edit import Cell

cell = Cell()
cell.move(["Metal1", "Metal1.pin", "Metal1.text"], (0.19, 1.15, 0.63, 1.37), dx=-0.005)
cell.save()
