"""Plants a prBoundary 5 nm short (2.935 um high) on cleat_inv_1; nothing else moves."""

from edit import Cell

cell = Cell()
cell.cut("prBoundary", 0, 2.935, cell.width, 2.94)
cell.save()
