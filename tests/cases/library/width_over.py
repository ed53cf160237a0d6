"""Plants a cleat_inv_1 5 nm wider (1.445 um): prBoundary, rails, NWell and pSD run on 5 nm."""

from edit import Cell

cell = Cell()
cell.add("prBoundary", 1.44, 0, 1.445, 2.94)
cell.add("Metal1", 1.44, -0.14, 1.445, 0.14)
cell.add("Metal1", 1.44, 2.80, 1.445, 3.08)
cell.add("Metal1.pin", 1.44, -0.14, 1.445, 0.14)
cell.add("Metal1.pin", 1.44, 2.80, 1.445, 3.08)
cell.add("NWell", 1.44, 1.32, 1.445, 3.25)
cell.add("pSD", 1.44, 1.32, 1.445, 2.99)
cell.save()
