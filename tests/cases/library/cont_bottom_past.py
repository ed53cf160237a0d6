"""Plants a Cont in cleat_inv_1 0.085 um from the bottom edge, 5 nm inside the keep-out, under the VSS rail."""

from edit import Cell

cell = Cell()
cell.add("Cont", 1.19, 0.085, 1.35, 0.245)
cell.save()
