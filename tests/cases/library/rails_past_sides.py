"""Extends both rails of cleat_inv_1 (metal and pin) 0.05 um past each side edge, as a rail that laps its neighbour's does."""

from edit import Cell

cell = Cell()
for layer in ("Metal1", "Metal1.pin"):
    for y0, y1 in ((-0.14, 0.14), (2.80, 3.08)):
        cell.add(layer, -0.05, y0, 0.0, y1)
        cell.add(layer, cell.width, y0, cell.width + 0.05, y1)
cell.save()
