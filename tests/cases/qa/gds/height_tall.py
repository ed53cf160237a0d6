"""Plants a prBoundary 5 nm taller (2.945 um); the rails and NWell stay where they are."""

from edit import Cell

cell = Cell()
cell.add("prBoundary", 0, cell.height, cell.width, cell.height + 0.005)
cell.save()
