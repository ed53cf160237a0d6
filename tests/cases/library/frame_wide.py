"""Plants a prBoundary 5 nm wider (1.445 um) on cleat_inv_1; rails, NWell and pSD stay 1.44 um."""

from edit import Cell

cell = Cell()
cell.add("prBoundary", cell.width, 0, cell.width + 0.005, cell.height)
cell.save()
