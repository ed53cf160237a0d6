"""Plants a cleat_inv_1 5 nm narrower (1.435 um): prBoundary, rails, NWell and pSD end 5 nm early."""

from edit import Cell

cell = Cell()
for layer in ("prBoundary", "Metal1", "Metal1.pin", "NWell", "pSD"):
    cell.cut(layer, 1.435, -1, 1.44, 4)
cell.save()
