"""Plants a pSD band on cleat_inv_1 that ends 0.055 um above the top edge, 5 nm too far."""

from edit import Cell

cell = Cell()
cell.add("pSD", 0, 2.99, cell.width, 2.995)
cell.save()
