"""Plants the A pad of cleat_inv_1 on track 6, one above the highest pin track (it then touches the VDD strap)."""

from edit import Cell

cell = Cell()
cell.move(["Metal1", "Metal1.pin", "Metal1.text"], (0.19, 1.15, 0.63, 1.37), dy=1.26)
cell.save()
