"""Adds a Cont to cleat_inv_1 at 0.09 um from the bottom edge, the keep-out itself, under the VSS rail."""

from edit import Cell

cell = Cell()
cell.add("Cont", 1.19, 0.09, 1.35, 0.25)
cell.save()
