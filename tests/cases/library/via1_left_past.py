"""Plants a Via1 in cleat_buf_4 0.105 um from the left edge, 5 nm inside the 0.11 um keep-out, on the A pad."""

from edit import Cell

cell = Cell()
cell.add("Via1", 0.105, 1.165, 0.295, 1.355)
cell.save()
