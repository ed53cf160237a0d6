"""Plants a pSD band on cleat_inv_1 that ends 0.045 um above the top edge, 5 nm short."""

from edit import Cell

cell = Cell()
cell.cut("pSD", 0, 2.985, cell.width, 2.99)
cell.save()
