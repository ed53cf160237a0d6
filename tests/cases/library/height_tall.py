"""Plants a prBoundary 5 nm tall (2.945 um high) on cleat_inv_1; nothing else moves."""

from edit import Cell

cell = Cell()
cell.add("prBoundary", 0, 2.94, cell.width, 2.945)
cell.save()
