"""Redraws the cell without NWell."""

from edit import Cell

cell = Cell()
cell.shapes("NWell").clear()
cell.save()
