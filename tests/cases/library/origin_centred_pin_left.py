"""Plants the A pad of cleat_inv_1 5 nm left, as pin_a_left, in a cell moved so that its origin
is the centre of its prBoundary."""

import klayout.db as db

from edit import Cell

cell = Cell()
cell.move(["Metal1", "Metal1.pin", "Metal1.text"], (0.19, 1.15, 0.63, 1.37), dx=-0.005)
cell.cell.transform(db.Trans(-720, -1470))
cell.save()
