"""Plants an NWell overhang of 0.305 um on cleat_inv_1, 5 nm short of the template's 0.31 um."""

from edit import Cell

cell = Cell()
cell.cut("NWell", 0, 3.245, cell.width, 3.25)
cell.save()
