"""Plants NWell from 1.315 um, 5 nm under the well line, over the full width."""

from edit import Cell

cell = Cell()
cell.add("NWell", 0, 1.315, cell.width, 1.32)
cell.save()
