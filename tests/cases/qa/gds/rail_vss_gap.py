"""Plants a 5 nm gap across the VSS rail halfway along the cell."""

from edit import Cell

cell = Cell()
middle = cell.width / 2
cell.cut("Metal1", middle, -0.14, middle + 0.005, 0.14)
cell.save()
