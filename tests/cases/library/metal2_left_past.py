"""Plants a Metal2 jumper in cleat_buf_4 reaching the left edge, x 0 to 0.75 and y 1.58 to 1.78."""

from edit import Cell

cell = Cell()
cell.add("Metal2", 0.0, 1.58, 0.75, 1.78)
cell.save()
