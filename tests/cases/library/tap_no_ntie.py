"""Plants a cleat_tap without its N+ tie: its Activ and Cont are gone and pSD closes the hole."""

from edit import Cell

cell = Cell()
cell.cut("Activ", 0.24, 2.34, 0.72, 2.64)
cell.cut("Cont", 0.24, 2.34, 0.72, 2.64)
cell.add("pSD", 0, 2.31, cell.width, 2.67)
cell.save()
