"""Plants an NWell ear past the left edge of cleat_inv_1, x -0.30 to 0 and y 0.50 to 2.00, so NWell reaches under the well line in the neighbour."""

from edit import Cell

cell = Cell()
cell.add("NWell", -0.30, 0.50, 0.0, 2.00)
cell.save()
