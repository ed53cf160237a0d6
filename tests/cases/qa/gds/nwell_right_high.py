"""Plants a 5 nm step in NWell 0.1 um from the right side, which it now meets at 1.325 um."""

from edit import Cell

cell = Cell()
cell.cut("NWell", cell.width - 0.1, 1.32, cell.width, 1.325)
cell.save()
