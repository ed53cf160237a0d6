"""Plants a Cont in cleat_inv_1 0.085 um from the left edge, 5 nm inside the keep-out."""

from edit import Cell

cell = Cell()
cell.add("Cont", 0.085, 1.88, 0.245, 2.04)
cell.save()
