"""Adds a Cont to cleat_inv_1 at 0.09 um from the left edge, the keep-out itself."""

from edit import Cell

cell = Cell()
cell.add("Cont", 0.09, 1.88, 0.25, 2.04)
cell.save()
