"""Moves the VDD pin shape of cleat_inv_1 to a 0.30 x 0.12 um marker inside the rail, x 0.57 to 0.87 and y 2.81 to 2.93."""

from edit import Cell

cell = Cell()
cell.cut("Metal1.pin", 0.0, 2.80, cell.width, 3.08)
cell.add("Metal1.pin", 0.57, 2.81, 0.87, 2.93)
cell.save()
