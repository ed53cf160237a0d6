"""Plants the VSS rail of cleat_inv_1 5 nm down (-0.145 to 0.135 um), still 0.28 um wide."""

from edit import Cell

cell = Cell()
cell.set_rail(0, -0.145, 0.135)
cell.save()
