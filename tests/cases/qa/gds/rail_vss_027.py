"""Plants a VSS rail of 0.27 um, still centred on the bottom edge."""

from edit import Cell

cell = Cell()
cell.set_rail(0, -0.135, 0.135)
cell.save()
