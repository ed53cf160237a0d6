"""Moves cleat_inv_1 so that its origin is the centre of its prBoundary, x -0.72 to 0.72 and
y -1.47 to 1.47, as some libraries draw their cells."""

import klayout.db as db

from edit import Cell

cell = Cell()
cell.cell.transform(db.Trans(-720, -1470))
cell.save()
