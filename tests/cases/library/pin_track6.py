"""Plants a signal pin B on track 6 of cleat_fill_4, one above the highest pin track: a 0.43 x
0.21 um pad centred on column 2 (x 0.745 to 1.175, y 2.415 to 2.625) with its pin shape and label."""

import klayout.db as db

from edit import Cell, nm

cell = Cell()
cell.add("Metal1", 0.745, 2.415, 1.175, 2.625)
cell.add("Metal1.pin", 0.745, 2.415, 1.175, 2.625)
cell.shapes("Metal1.text").insert(db.Text("B", db.Trans(nm(0.96), nm(2.52))))
cell.save()
