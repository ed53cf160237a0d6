"""Drawing: the packed plan as shapes on the kit's layers, one region per net where the
net check needs it."""

import klayout.db as db

from .dimensions import TIES, snap_down


class Shapes:
    """Regions by layer and net."""

    def __init__(self):
        self.regions = {}

    def add(self, layer, net, shape):
        self.regions.setdefault(layer, {}).setdefault(net, db.Region()).insert(shape)

    def layer(self, layer):
        return self.regions.setdefault(layer, {})

    def merged(self, layer):
        region = db.Region()
        for part in self.layer(layer).values():
            region += part
        return region.merged()


def draw(c, layout):
    d = c.d
    rules = c.rules
    cell = layout.create_cell(c.stick.name)
    c.cell = cell
    c.layer = {name: layout.layer(*rules.layer(name)) for name in rules.layers}
    box = db.Box
    shapes = lambda name: cell.shapes(c.layer[name])
    nets = Shapes()
    c.nets = nets

    # diffusion, by segment
    members = {}
    for (row, column), segment in c.segment.items():
        members.setdefault(segment, []).append(column)
    for segment, columns in members.items():
        bottom, top = c.spans[segment]
        shapes("Activ.drawing").insert(box(c.x[min(columns)] - d.activ_half, bottom,
                                           c.x[max(columns)] + d.activ_half, top))

    # gates, poly contacts and the bars that join each contact to its fingers
    fingers = db.Region()
    for column, kind in enumerate(c.kinds):
        if kind == "gate":
            half = c.lengths[column] // 2
            low, high = c.finger_span(column)
            finger = box(c.x[column] - half, low, c.x[column] + half, high)
            fingers.insert(finger)
            nets.add("poly", c.gate_net(column), finger)
    for contact in c.contacts:
        net = contact.net
        cx, y = c.slot_x[c.slot[contact.position]], contact.track * d.track
        pad = db.Region(box(cx - d.poly_pad_half, y - d.poly_pad_half, cx + d.poly_pad_half,
                            y + d.poly_pad_half))
        edges = [(c.x[column] - c.lengths[column] // 2, c.x[column] + c.lengths[column] // 2)
                 for column in contact.fingers]
        left = min([cx - d.poly_pad_half] + [edge[0] for edge in edges])
        right = max([cx + d.poly_pad_half] + [edge[1] for edge in edges])
        pad.insert(box(left, y - d.poly_pad_half, right, y + d.poly_pad_half))
        c.pads.setdefault(net, db.Region())
        c.pads[net] += pad - fingers
        nets.add("poly", net, pad)
        nets.add("polycont", net, box(cx - d.half_cont, y - d.half_cont, cx + d.half_cont,
                                      y + d.half_cont))
        half_x, half_y = c.pad_box(contact)
        nets.add("metal1", net, box(cx - half_x, y - half_y, cx + half_x, y + half_y))
    for net, region in nets.layer("poly").items():
        shapes("GatPoly.drawing").insert(region.merged())
    for net, region in nets.layer("polycont").items():
        for polygon in region.each():
            shapes("Cont.drawing").insert(polygon.bbox())
    activ = db.Region(cell.shapes(c.layer["Activ.drawing"]))
    for net, pad in c.pads.items():
        if not (pad & activ).is_empty():
            c.fail(f"the poly contact or bar of {net} lies on diffusion")

    # diffusion contacts and straps
    for (row, column), stack in c.stacks.items():
        net = c.stick.token(row, column).net
        cx = c.x[column]
        for y in stack:
            shapes("Cont.drawing").insert(box(cx - d.half_cont, y, cx + d.half_cont, y + d.cont))
        y0, y1 = c.strap_span(row, column, net)
        nets.add("metal1", net, box(cx - d.half_strap, max(y0, 0), cx + d.half_strap,
                                    min(y1, d.height)))

    # wires, leg by leg
    for wire in c.stick.wires:
        half = c.wire_half(wire)
        for (c0, t0), (c1, t1) in zip(wire.points, wire.points[1:]):
            x0, x1 = sorted((c.position_x(c0), c.position_x(c1)))
            y0, y1 = sorted((t0 * d.track, t1 * d.track))
            nets.add("metal1", wire.net, box(x0 - half, y0 - half, x1 + half, y1 + half))

    # jumpers: a Via1 on its landing at each column, joined in Metal2
    for jumper in c.stick.jumpers:
        y = jumper.track * d.track
        for column in jumper.columns:
            x = c.position_x(column)
            nets.add("metal1", jumper.net, c.jumper_landing(jumper, column, x))
            nets.add("via1", jumper.net, box(x - d.half_via, y - d.half_via, x + d.half_via,
                                             y + d.half_via))
        x0, x1 = c.position_x(jumper.columns[0]), c.position_x(jumper.columns[-1])
        metal2 = box(x0 - d.metal2_reach, y - d.metal2_half, x1 + d.metal2_reach,
                     y + d.metal2_half)
        if metal2.area() < d.metal2_area:
            c.fail(f"jumper {jumper.net} is under Mn.d ({d.metal2_area / 1e6} um2)", jumper.line)
        nets.add("metal2", jumper.net, metal2)
    for net, region in nets.layer("via1").items():
        for polygon in region.each():
            shapes("Via1.drawing").insert(polygon.bbox())
    for net, region in nets.layer("metal2").items():
        shapes("Metal2.drawing").insert(region.merged())

    # ties
    for tie in c.stick.ties:
        draw_tie(c, tie, shapes, nets)

    # pins
    c.landings = []
    bridges = iter(c.bridges)
    for pin in c.stick.pins:
        draw_pin(c, pin, nets, bridges)

    # rails
    half_rail = d.rail // 2
    nets.add("metal1", "VSS", box(0, -half_rail, c.width, half_rail))
    nets.add("metal1", "VDD", box(0, d.height - half_rail, c.width, d.height + half_rail))

    metal = nets.layer("metal1")
    grow_small(c, metal)
    c.metal = {net: region.merged() for net, region in metal.items()}
    c.poly = {net: region.merged() for net, region in nets.layer("poly").items()}
    for net, region in c.metal.items():
        shapes("Metal1.drawing").insert(region)

    # wells and implant
    shapes("NWell.drawing").insert(box(0, d.well_line, c.width, d.height + d.nwell_over))
    psd = db.Region(box(0, d.well_line, c.width, d.height + d.psd_over))
    for tie in c.stick.ties:
        x0, y0, x1, y1 = c.tie_boxes[tie.row]
        if tie.row == "n":
            psd -= db.Region(box(0, y0 - d.hole_margin, c.width, y1 + d.hole_margin))
        else:
            # half of pSD.b from every edge, so islands of neighbouring taps in any
            # flip stay apart, and the island keeps clear of the neighbours' NFET gates
            inset = d.psd_keepout
            psd += db.Region(box(inset, inset, c.width - inset, y1 + d.psd_enclosure))
    shapes("pSD.drawing").insert(psd.merged())

    shapes("prBoundary.boundary").insert(box(0, 0, c.width, d.height))
    draw_labels(c, shapes)
    c.obstructions = [("Via1", nets.merged("via1")), ("Metal2", nets.merged("metal2"))]
    return cell


def draw_tie(c, tie, shapes, nets):
    d = c.d
    if tie.net != TIES[tie.row]:
        c.fail(f"an {tie.row.upper()}+ tie must go to {TIES[tie.row]}", tie.line)
    if tie.row in c.tie_boxes:
        c.fail(f"a second {tie.row.upper()}+ tie; a tap holds one of each", tie.line)
    x0, x1 = d.tie_inset, c.width - d.tie_inset
    height = d.cont + 2 * d.cont_in_activ
    if tie.bottom is not None:
        y0 = int(round(tie.bottom * 1000))
    elif tie.row == "n":
        y0 = d.height - d.keepoff - d.cont - d.cont_in_activ
    else:
        y0 = d.keepoff - d.cont_in_activ
    y1 = y0 + height
    if tie.row == "n" and y1 > d.ntie_top_max:
        c.fail(f"N+ tie top {y1 / 1000} um is above the template's "
               f"{d.ntie_top_max / 1000} um", tie.line)
    # the pSD left beside the N+ tie's hole, and the P+ tie's island under the line
    if tie.row == "n":
        low = d.well_line + d.psd_width + d.hole_margin
        high = d.height + d.psd_over - d.psd_width - d.hole_margin
        if y0 < low:
            c.fail(f"N+ tie bottom {y0 / 1000} um leaves pSD under pSD.a below its hole "
                   f"(lowest {low / 1000} um)", tie.line)
        if y1 > high:
            c.fail(f"N+ tie top {y1 / 1000} um leaves pSD under pSD.a above its hole "
                   f"(highest {high / 1000} um)", tie.line)
    else:
        high = d.well_line - d.psd_space - d.psd_enclosure
        if y1 > high:
            c.fail(f"P+ tie top {y1 / 1000} um brings its pSD within pSD.b of the "
                   f"well line (highest {high / 1000} um)", tie.line)
    shapes("Activ.drawing").insert(db.Box(x0, y0, x1, y1))
    pitch = d.cont + d.cont_space
    count = (x1 - x0 - 2 * d.cont_in_activ + d.cont_space) // pitch
    used = count * d.cont + (count - 1) * d.cont_space
    start = x0 + d.cont_in_activ + snap_down((x1 - x0 - 2 * d.cont_in_activ - used) // 2, d.grid)
    cy = y0 + d.cont_in_activ
    for index in range(count):
        cx = start + index * pitch
        shapes("Cont.drawing").insert(db.Box(cx, cy, cx + d.cont, cy + d.cont))
    middle = (x0 + x1) // 2
    if tie.row == "n":
        strap = db.Box(middle - d.half_strap, cy - d.metal_endcap, middle + d.half_strap, d.height)
    else:
        strap = db.Box(middle - d.half_strap, 0, middle + d.half_strap, cy + d.cont + d.metal_endcap)
    nets.add("metal1", tie.net, strap)
    c.tie_boxes[tie.row] = (x0, y0, x1, y1)


def draw_pin(c, pin, nets, bridges):
    """Landings held on a strap or pad lie along it; the others take the packer's bridges,
    in the same order, one per track."""
    d = c.d
    px = c.pin_x(pin)
    region = nets.layer("metal1").get(pin.net)
    if region is None:
        c.fail(f"pin {pin.net} has no metal", pin.line)
    pad = c.pin_pad(pin) if pin.on is not None else None
    along = pin.on is not None and (pad is None or pad.tall)
    for track in pin.tracks:
        py = track * d.track
        if along:
            landing = db.Box(px - d.landing_short // 2, py - d.landing_long // 2,
                             px + d.landing_short // 2, py + d.landing_long // 2)
        else:
            landing = db.Box(px - d.landing_long // 2, py - d.landing_short // 2,
                             px + d.landing_long // 2, py + d.landing_short // 2)
        region.insert(landing)
        if pin.on is None:
            net, left, right, _ = next(bridges)
            region.insert(db.Box(left, landing.bottom, right, landing.top))
        c.landings.append((pin.net, landing))


def grow_small(c, metal):
    """Lengthen any Metal1 piece under M1.d along its long side, where there is room."""
    d = c.d
    for net in list(metal):
        pieces = list(metal[net].merged().each())
        for piece in pieces:
            area = piece.area()
            if area >= d.metal_area:
                continue
            bbox = piece.bbox()
            others = db.Region()
            for other, region in metal.items():
                if other != net:
                    others += region
            horizontal = bbox.width() >= bbox.height()
            across = bbox.height() if horizontal else bbox.width()
            extra = -(-(d.metal_area - area) // across)
            extra += (-extra) % d.grid
            keep = d.keepout["metal1"]
            half = -(-extra // 2)
            half += (-half) % d.grid
            options = [(half, half), (extra, 0), (0, extra)]
            grown = None
            for before, after in options:
                if horizontal:
                    candidate = db.Box(bbox.left - before, bbox.bottom, bbox.right + after,
                                       bbox.top)
                    if candidate.left < keep or candidate.right > c.width - keep:
                        continue
                else:
                    candidate = db.Box(bbox.left, bbox.bottom - before, bbox.right,
                                       bbox.top + after)
                halo = db.Region(candidate).sized(d.metal_space - 1)
                if not (halo & others).is_empty():
                    continue
                grown = candidate
                break
            if grown is None:
                c.fail(f"a Metal1 piece of {net} is under M1.d and has no room to grow")
            metal[net].insert(grown)


def draw_labels(c, shapes):
    d = c.d
    seen = set()
    for net, landing in c.landings:
        if net in seen:
            continue
        seen.add(net)
        centre = landing.center()
        shapes("Metal1.text").insert(db.Text(net, db.Trans(centre.x, centre.y)))
        shapes("Metal1.pin").insert(c.metal[net])
    for net, y in (("VSS", 0), ("VDD", d.height)):
        shapes("Metal1.text").insert(db.Text(net, db.Trans(c.width // 2, y)))
        half = d.rail // 2
        shapes("Metal1.pin").insert(db.Box(0, y - half, c.width, y + half))
