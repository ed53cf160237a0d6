"""Plants a cleat_tap without its P+ tie: its Activ, Cont and pSD island are gone."""

from edit import Cell

cell = Cell()
cell.cut("Activ", 0.24, 0.30, 0.72, 0.60)
cell.cut("Cont", 0.24, 0.30, 0.72, 0.60)
cell.cut("pSD", 0, 0, cell.width, 1.0)
cell.save()
