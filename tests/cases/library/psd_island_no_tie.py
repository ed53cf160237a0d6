"""Plants a second pSD island under the well line of cleat_tap, at y 0.93 to 1.01 um beside the P+ tie's island, holding no tie."""

from edit import Cell

cell = Cell()
cell.add("pSD", 0.155, 0.93, 0.805, 1.01)
cell.save()
