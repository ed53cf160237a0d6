"""Mirrors the one library cell of a GDS about its vertical centre line, in place."""

import sys

import klayout.db as db

BOUNDARY = (189, 4)

layout = db.Layout()
layout.read(sys.argv[1])
boundary = layout.find_layer(db.LayerInfo(*BOUNDARY))
[cell] = [top for top in layout.top_cells() if not top.shapes(boundary).is_empty()]

# x goes to left + right - x, so the prBoundary keeps its place
frame = db.Region(cell.shapes(boundary)).bbox()
cell.transform(db.Trans(db.Trans.M90, frame.left + frame.right, 0))
layout.write(sys.argv[1])
