"""Plants a cell 5 nm wider than its sites, with prBoundary, rails and NWell run on to the new side."""

from edit import Cell

cell = Cell()
right = cell.width
top = cell.height
cell.add("prBoundary", right, 0, right + 0.005, top)
for layer in ("Metal1", "Metal1.pin"):
    cell.add(layer, right, -0.14, right + 0.005, 0.14)
    cell.add(layer, right, top - 0.14, right + 0.005, top + 0.14)
well = cell.region("NWell").bbox()
cell.add("NWell", right, well.bottom / 1000, right + 0.005, well.top / 1000)
cell.save()
