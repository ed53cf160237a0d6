"""Adds a Metal2 jumper to cleat_buf_4 at 0.105 um from the left edge, the keep-out itself, x 0.105 to 0.75 and y 1.58 to 1.78."""

from edit import Cell

cell = Cell()
cell.add("Metal2", 0.105, 1.58, 0.75, 1.78)
cell.save()
