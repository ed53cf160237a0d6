"""Plants a VSS rail of 0.26 um, still centred on the bottom edge."""

from edit import Cell

cell = Cell()
cell.set_rail(0, -0.13, 0.13)
cell.save()
