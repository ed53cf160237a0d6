"""Plants the pSD hole of cleat_tap 5 nm long over its N+ tie (margin 0.035 um)."""

from edit import Cell

cell = Cell()
cell.cut("pSD", 0, 2.67, cell.width, 2.675)
cell.save()
