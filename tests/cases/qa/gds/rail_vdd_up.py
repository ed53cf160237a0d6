"""Moves the VDD rail 5 nm up, so that its centre lies 5 nm over the top edge."""

from edit import Cell

cell = Cell()
cell.set_rail(cell.height, cell.height - 0.135, cell.height + 0.145)
cell.save()
