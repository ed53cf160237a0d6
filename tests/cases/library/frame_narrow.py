"""Plants a prBoundary 5 nm narrower (1.435 um) on cleat_inv_1; rails, NWell and pSD stay 1.44 um."""

from edit import Cell

cell = Cell()
cell.cut("prBoundary", cell.width - 0.005, 0, cell.width, cell.height)
cell.save()
