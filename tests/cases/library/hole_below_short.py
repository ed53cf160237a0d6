"""Plants the pSD hole of cleat_tap 5 nm short under its N+ tie (margin 0.025 um)."""

from edit import Cell

cell = Cell()
cell.add("pSD", 0, 2.31, cell.width, 2.315)
cell.save()
