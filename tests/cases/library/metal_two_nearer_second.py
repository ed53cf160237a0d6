"""Plants two Metal1 pieces in cleat_fill_4 inside the left keep-out, one at 0.085 um drawn first, then the nearer (0.08 um)."""

from edit import Cell

cell = Cell()
cell.add("Metal1", 0.085, 0.84, 0.40, 1.05)
cell.add("Metal1", 0.08, 1.68, 0.40, 1.89)
cell.save()
