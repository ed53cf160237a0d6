"""Redraws both rails of cleat_inv_1 as 0.28 um Metal1 paths with square ends (GDS path type 2),
which stick out 0.14 um past each side edge, as a hand-drawn cell often has them."""

import klayout.db as db

from edit import Cell, nm

cell = Cell()
width = nm(cell.width)
metal = cell.region("Metal1")
for y in (0, 2940):
    metal -= db.Region(db.Box(0, y - 140, width, y + 140))
cell.replace("Metal1", metal)
for y in (0, 2940):
    cell.shapes("Metal1").insert(db.Path([db.Point(0, y), db.Point(width, y)], 280, 140, 140))
cell.save()
