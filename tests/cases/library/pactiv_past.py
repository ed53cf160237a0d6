"""Plants the PMOS Activ of cleat_inv_1 0.175 um from the left edge: clear of the 0.105 um Activ keep-out, inside the 0.18 um P+ one."""

from edit import Cell

cell = Cell()
cell.add("Activ", 0.175, 1.63, 0.30, 2.67)
cell.save()
