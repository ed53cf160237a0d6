"""The two-net check: after drawing, no piece of conductor carries two nets of the stick.

Metal1, GatPoly and Metal2 are merged over all nets, and contacts on poly and Via1 join the
pieces they land on. A piece or a joined group that holds shapes of two nets is a short,
and shapes of two nets within their layer's spacing are refused too, so a stick that would
short is an error, never a layout.
"""

import klayout.db as db


def _pieces(regions):
    merged = db.Region()
    for region in regions.values():
        merged += region
    pieces = []
    for polygon in merged.merged().each():
        piece = db.Region(polygon)
        nets = {net for net, region in regions.items() if not region.interacting(piece).is_empty()}
        pieces.append((piece, nets))
    return pieces


def joined_nets(layers, connectors):
    """Groups of nets that touch through the conductors. layers: name -> {net: Region};
    connectors: (name, {net: Region}, lower layer, upper layer)."""
    pieces = []
    for name, regions in layers.items():
        for piece, nets in _pieces(regions):
            pieces.append((name, piece, nets))
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for _, regions, lower, upper in connectors:
        for region in regions.values():
            for polygon in region.merged().each():
                cut = db.Region(polygon)
                touched = [index for index, (name, piece, _) in enumerate(pieces)
                           if name in (lower, upper) and not (piece & cut).is_empty()]
                for index in touched[1:]:
                    parent[root(index)] = root(touched[0])

    groups = {}
    for index, (_, _, nets) in enumerate(pieces):
        groups.setdefault(root(index), set()).update(nets)
    return [nets for nets in groups.values()]


def check(c, cell):
    d = c.d
    layers = {"Metal1": c.metal, "GatPoly": c.poly, "Metal2": c.nets.layer("metal2")}
    connectors = [("Cont", c.nets.layer("polycont"), "GatPoly", "Metal1"),
                  ("Via1", c.nets.layer("via1"), "Metal1", "Metal2")]
    groups = joined_nets(layers, connectors)
    for nets in groups:
        if len(nets) > 1:
            c.fail(f"Metal1, GatPoly, Via1 and Metal2 join {' and '.join(sorted(nets))} "
                   "in one piece")
    pieces = {}
    for nets in groups:
        for net in nets:
            pieces[net] = pieces.get(net, 0) + 1
    for net, count in sorted(pieces.items()):
        if count > 1:
            c.fail(f"{net} is drawn in {count} pieces that nothing joins")

    # pads and bars off the fingers keep Gat.d, and contacts on poly Cnt.e, from diffusion
    activ = db.Region(cell.shapes(c.layer["Activ.drawing"]))
    for net, pad in c.pads.items():
        if not pad.separation_check(activ, d.poly_to_activ).is_empty():
            c.fail(f"the poly contact or bar of {net} comes within Gat.d "
                   f"({d.poly_to_activ / 1000} um) of diffusion")
    for net, cut in c.nets.layer("polycont").items():
        if not cut.separation_check(activ, d.polycont_to_activ).is_empty():
            c.fail(f"the poly contact of {net} comes within Cnt.e "
                   f"({d.polycont_to_activ / 1000} um) of diffusion")

    for layer, space in (("Metal1", d.metal_space), ("GatPoly", d.poly_space),
                         ("Metal2", d.metal2_space)):
        regions = layers[layer]
        nets = sorted(regions)
        for index, net in enumerate(nets):
            halo = regions[net].sized(space - 1)
            for other in nets[index + 1:]:
                if not (halo & regions[other]).is_empty():
                    c.fail(f"{layer} of {net} comes within {space / 1000} um of {other}")

    # one net's own pieces and notches keep the same spacing, and nothing is too narrow
    for layer, width, space in (("Metal1", d.metal_width, d.metal_space),
                                ("GatPoly", d.gate, d.poly_space),
                                ("Metal2", d.metal2_width, d.metal2_space)):
        merged = db.Region()
        for region in layers[layer].values():
            merged += region
        merged.merge()
        for kind, found in (("space", merged.space_check(space)),
                            ("width", merged.width_check(width))):
            if not found.is_empty():
                edge = next(iter(found.each())).first
                c.fail(f"{layer} {kind} under {(space if kind == 'space' else width) / 1000} um "
                       f"at ({edge.p1.x / 1000:.3f}, {edge.p1.y / 1000:.3f})")

    for shape in cell.shapes(c.layer["Cont.drawing"]).each():
        b = shape.box
        if b.bottom < d.keepoff or b.top > d.height - d.keepoff:
            c.fail(f"contact at y {b.bottom / 1000:.3f}..{b.top / 1000:.3f} um is inside "
                   f"the {d.keepoff / 1000} um keep-off")
    for name, index in c.layer.items():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                if point.x % d.grid or point.y % d.grid:
                    c.fail(f"{name} point {point} is off the {d.grid} nm grid")
