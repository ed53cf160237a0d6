"""Plants the pSD hole of cleat_tap 5 nm short over its N+ tie (margin 0.025 um)."""

from edit import Cell

cell = Cell()
cell.add("pSD", 0, 2.665, cell.width, 2.67)
cell.save()
