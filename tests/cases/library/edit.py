"""Edits of one built cell for the library deck's cases, in um on the kit's layers."""

import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}
RAIL_HALF = 0.14


def nm(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


class Cell:
    """The only top cell of a GDS, edited in place and written back by save()."""

    def __init__(self, path=None):
        self.path = path or sys.argv[1]
        self.layout = db.Layout()
        self.layout.read(self.path)
        self.cell = self.layout.top_cell()
        frame = self.region("prBoundary").bbox()
        self.width = frame.width() / 1000
        self.height = frame.height() / 1000

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def region(self, layer):
        return db.Region(self.shapes(layer)).merged()

    def replace(self, layer, region):
        shapes = self.shapes(layer)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(region.merged())
        for text in texts:
            shapes.insert(text)

    def add(self, layer, *corners):
        self.replace(layer, self.region(layer) + db.Region(box(*corners)))

    def cut(self, layer, *corners):
        self.replace(layer, self.region(layer) - db.Region(box(*corners)))

    def move(self, layers, corners, dx=0.0, dy=0.0):
        """Move the polygons and labels that lie inside a box, on each named layer."""
        area = box(*corners)
        shift = db.Trans(nm(dx), nm(dy))
        for layer in layers:
            shapes = self.shapes(layer)
            chosen = [shape for shape in shapes.each()
                      if (shape.is_text() and area.contains(shape.text.trans.disp))
                      or (not shape.is_text() and shape.bbox().inside(area))]
            for shape in chosen:
                shape.transform(shift)

    def set_rail(self, edge, low, high):
        """Redraw the rail on edge y (0 or the top) from low to high, keeping its straps joined."""
        old = box(0, edge - RAIL_HALF, self.width, edge + RAIL_HALF)
        metal = self.region("Metal1")
        if edge == 0:
            probe = box(0, RAIL_HALF, self.width, RAIL_HALF + 0.005)
        else:
            probe = box(0, edge - RAIL_HALF - 0.005, self.width, edge - RAIL_HALF)
        straps = [piece.bbox() for piece in (metal & db.Region(probe)).each()]
        metal -= db.Region(old)
        metal += db.Region(box(0, low, self.width, high))
        for strap in straps:
            if edge == 0 and high < RAIL_HALF:
                metal += db.Region(db.Box(strap.left, nm(high), strap.right, nm(RAIL_HALF)))
            if edge != 0 and low > edge - RAIL_HALF:
                metal += db.Region(db.Box(strap.left, nm(edge - RAIL_HALF), strap.right, nm(low)))
        self.replace("Metal1", metal)
        pins = self.region("Metal1.pin") - db.Region(old) + db.Region(box(0, low, self.width, high))
        self.replace("Metal1.pin", pins)

    def save(self):
        self.layout.write(self.path)
