"""Plants the VSS rail of cleat_inv_1 5 nm up (-0.135 to 0.145 um), still 0.28 um wide."""

from edit import Cell

cell = Cell()
cell.set_rail(0, -0.135, 0.145)
cell.save()
