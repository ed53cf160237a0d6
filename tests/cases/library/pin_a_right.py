"""Moves the A pad of cleat_inv_1 5 nm right; the pad still holds its landing on column 1, track 3."""

from edit import Cell

cell = Cell()
cell.move(["Metal1", "Metal1.pin", "Metal1.text"], (0.19, 1.15, 0.63, 1.37), dx=0.005)
cell.save()
