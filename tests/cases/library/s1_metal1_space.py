"""Plants two Metal1 wires 0.10 um apart in cleat_fill_4 of a copy of build/lib.gds (M1.b is 0.18 um).

Design review case S1: cleat drc must judge the named file, so the kit's M1.b fails it.
Usage: python s1_metal1_space.py COPY_OF_LIB.gds
"""

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
metal = layout.layer(8, 0)
cell = layout.cell("cleat_fill_4")
cell.shapes(metal).insert(db.Box(360, 1155, 860, 1365))
cell.shapes(metal).insert(db.Box(960, 1155, 1500, 1365))
layout.write(sys.argv[1])
