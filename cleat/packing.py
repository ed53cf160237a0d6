"""Packing: each column of the stick becomes a slot of features, and slots are placed left
to right at the least distance that the kit's spacings allow, then pulled right onto the pin
columns they are anchored to.

Shapes that run across several columns (poly bars, wires, jumpers and pin bridges) are
features of the slots at their ends, and a slot between the ends must hold nothing that
they would touch. Pin landings sit on fixed pin columns, so a slot that meets a landing or
its bridge is moved right of it and the placement runs again, a bounded number of times.
"""

from dataclasses import dataclass


@dataclass
class Feature:
    layer: str         # activ, poly, cont, metal1, via1, metal2, spacer
    x0: int
    x1: int
    y0: int
    y1: int
    net: str
    on_poly: bool = False
    group: str | None = None     # driver or stage, for the diffusion of a redundant pair
    finger: bool = False         # a gate finger, which never merges with another
    crosses: tuple = ()          # the segments that a finger crosses


def spacing(d, a, b):
    """Least distance between features a and b, or None where none applies."""
    pair = {a.layer, b.layer}
    if "spacer" in pair:
        # a spacer holds diffusion, poly and contacts apart; metal may cross it
        return None if pair & {"metal1", "via1", "metal2"} else 0
    if a.layer == b.layer:
        if a.layer == "cont":
            return d.cont_space
        if a.layer == "poly":
            # two fingers never merge, even of one net; a finger and its own pad or bar do
            if a.net == b.net and not (a.finger and b.finger):
                return None
            return d.poly_space
        if a.net == b.net:
            return None
        return {"activ": d.activ_space, "metal1": d.metal_space, "via1": d.via_space,
                "metal2": d.metal2_space}[a.layer]
    if pair == {"cont", "poly"}:
        contact = a if a.layer == "cont" else b
        return None if contact.on_poly else d.cont_to_gate
    if pair == {"cont", "activ"}:
        contact = a if a.layer == "cont" else b
        return d.polycont_to_activ if contact.on_poly else None
    if pair == {"poly", "activ"}:
        poly = a if a.layer == "poly" else b
        activ = b if poly is a else a
        # a finger crosses its own strips; pads, bars and other strips keep Gat.d
        return None if activ.net in poly.crosses else d.poly_to_activ
    if pair in ({"via1", "metal1"}, {"via1", "metal2"}):
        # a Via1 on another net's metal joins the two
        return None if a.net == b.net else 0
    return None


def apart(d, a, b):
    """Distance a needs to its right to b: x distance, or None where y keeps them apart."""
    if a.layer == b.layer == "activ" and {a.group, b.group} == {"driver", "stage"}:
        return d.redundant
    space = spacing(d, a, b)
    if space is None:
        return None
    if a.y1 + space <= b.y0 or b.y1 + space <= a.y0:
        return None
    return space


class Packer:
    def __init__(self, compiler):
        self.c = compiler
        self.d = compiler.d
        self.features = [[] for _ in compiler.positions]
        self.spans = []          # (first slot, last slot, feature, what) across slots

    def add(self, position, feature):
        self.features[self.c.slot[position]].append(feature)

    # features of each slot, relative to its centre

    def build(self):
        c, d = self.c, self.d
        for column in range(len(c.kinds)):
            position = float(column)
            for row in c.stick.strips:
                token = c.stick.token(row, column)
                if token.kind != "contact":
                    continue
                segment = c.segment[(row, column)]
                bottom, top = c.span_at(row, column)
                self.add(position, Feature("activ", -d.activ_half, d.activ_half, bottom, top,
                                           segment, group=c.groups.get((row, column))))
                for y in c.stacks[(row, column)]:
                    self.add(position, Feature("cont", -d.half_cont, d.half_cont, y, y + d.cont,
                                               token.net))
                y0, y1 = c.strap_span(row, column, token.net)
                self.add(position, Feature("metal1", -d.half_strap, d.half_strap, y0, y1,
                                           token.net))
            if c.kinds[column] == "gate":
                half = c.lengths[column] // 2
                for row in c.gate_rows(column):
                    bottom, top = c.span_at(row, column)
                    self.add(position, Feature("activ", -half, half, bottom, top,
                                               c.segment[(row, column)],
                                               group=c.groups.get((row, column))))
                low, high = c.finger_span(column)
                crosses = tuple(c.segment[(row, column)] for row in c.gate_rows(column))
                self.add(position, Feature("poly", -half, half, low, high, c.gate_net(column),
                                           finger=True, crosses=crosses))
            if c.kinds[column] == "spacer":
                half = c.spacers[column] // 2
                self.add(position, Feature("spacer", -half, half, 0, d.height, ""))

        for contact in c.contacts:
            y = contact.track * d.track
            net = contact.net
            self.add(contact.position, Feature("poly", -d.poly_pad_half, d.poly_pad_half,
                                               y - d.poly_pad_half, y + d.poly_pad_half, net))
            self.add(contact.position, Feature("cont", -d.half_cont, d.half_cont, y - d.half_cont,
                                               y + d.half_cont, net, on_poly=True))
            half_x, half_y = c.pad_box(contact)
            self.add(contact.position, Feature("metal1", -half_x, half_x, y - half_y, y + half_y,
                                               net))
            # the bar to the fingers it serves
            ends = [float(column) for column in contact.fingers] + [contact.position]
            first, last = min(ends), max(ends)
            if first != last:
                bar = Feature("poly", 0, 0, y - d.poly_pad_half, y + d.poly_pad_half, net)
                self.spans.append((c.slot[first], c.slot[last], bar, f"the poly bar of {net}"))

        for wire in c.stick.wires:
            half = c.wire_half(wire)
            for (c0, t0), (c1, t1) in zip(wire.points, wire.points[1:]):
                y0, y1 = sorted((t0 * d.track, t1 * d.track))
                leg = Feature("metal1", -half, half, y0 - half, y1 + half, wire.net)
                for column in (c0, c1):
                    self.add(column, leg)
                first, last = sorted((c0, c1))
                if first != last:
                    self.spans.append((c.slot[first], c.slot[last], leg,
                                       f"wire {wire.net} on track {t0}"))

        for jumper in c.stick.jumpers:
            y = jumper.track * d.track
            metal2 = Feature("metal2", -d.metal2_reach, d.metal2_reach, y - d.metal2_half,
                             y + d.metal2_half, jumper.net)
            for column in jumper.columns:
                landing = c.jumper_landing(jumper, column, 0)
                self.add(column, Feature("metal1", landing.left, landing.right,
                                         landing.bottom, landing.top, jumper.net))
                self.add(column, Feature("via1", -d.half_via, d.half_via, y - d.half_via,
                                         y + d.half_via, jumper.net))
                self.add(column, metal2)
            self.spans.append((c.slot[jumper.columns[0]], c.slot[jumper.columns[-1]],
                               metal2, f"jumper {jumper.net}"))

    def check_slots(self):
        """No two nets meet within one slot, where no spacing can part them."""
        for slot, features in enumerate(self.features):
            for index, a in enumerate(features):
                for b in features[index + 1:]:
                    if a.net == b.net and a.layer == b.layer:
                        continue
                    space = apart(self.d, a, b)
                    if space is None or a.x1 + space <= b.x0 or b.x1 + space <= a.x0:
                        continue
                    if a.group and b.group and a.group != b.group:
                        self.c.fail(f"the driver of a pair and its delay stage share column "
                                    f"{self.c.positions[slot]:g}, closer than the redundant "
                                    f"spacing ({self.d.redundant / 1000} um)")
                    self.c.fail(f"{a.layer} of {a.net} and {b.layer} of {b.net} meet at column "
                                f"{self.c.positions[slot]:g}")

    def check_spans(self):
        """Nothing between the ends of a bar, wire or jumper that it would touch."""
        for first, last, feature, what in self.spans:
            for slot in range(first + 1, last):
                for other in self.features[slot]:
                    if other.net == feature.net and other.layer == feature.layer:
                        continue
                    if apart(self.d, feature, other) is None:
                        continue
                    self.c.fail(f"{what} crosses {other.layer} of {other.net or 'a spacer'} at "
                                f"column {self.c.positions[slot]:g}")

    # placement

    def distance(self, left, right):
        need = None
        for a in self.features[left]:
            for b in self.features[right]:
                space = apart(self.d, a, b)
                if space is None:
                    continue
                gap = a.x1 - b.x0 + space
                need = gap if need is None else max(need, gap)
        return 0 if need is None else need

    def side_keepout(self, feature):
        keep = self.d.keepout[feature.layer]
        if feature.layer == "activ" and feature.net.startswith("p"):
            # a tap's N+ tie opens the pSD beside it, so P diffusion keeps pSD.c inside its own
            keep = max(keep, self.d.pactiv_keepout)
        return keep

    def anchors(self):
        c, d = self.c, self.d
        anchors = {}

        def anchor(slot, x, line):
            if anchors.get(slot, x) != x:
                c.fail(f"slot {c.positions[slot]} is anchored to two pin columns", line)
            anchors[slot] = x

        for pin in c.stick.pins:
            if pin.column < 1 or pin.column > c.stick.sites - 1:
                c.fail(f"pin {pin.net} column {pin.column} is outside 1..{c.stick.sites - 1}",
                       pin.line)
            for track in pin.tracks:
                if not d.pin_tracks[0] <= track <= d.pin_tracks[1]:
                    c.fail(f"pin {pin.net} track {track} is outside the pin tracks "
                           f"{d.pin_tracks[0]}..{d.pin_tracks[1]}", pin.line)
            x = c.pin_x(pin)
            if pin.on is not None:
                strap = pin.on.is_integer() and pin.on < len(c.kinds) \
                    and pin.net in c.contact_nets(int(pin.on))
                pad = c.pin_pad(pin) is not None
                if not (strap or pad):
                    c.fail(f"pin {pin.net} on={pin.on:g} is neither a {pin.net} contact column "
                           f"nor a {pin.net} pad on the pin's tracks", pin.line)
                anchor(c.slot[pin.on], x, pin.line)
            else:
                pad = c.pin_pad(pin)
                if pad is not None:
                    anchor(c.slot[pad.position], x, pin.line)
        return anchors

    def place_once(self, anchors, floor):
        count = len(self.features)
        x = [0] * count
        for slot in range(count):
            position = floor[slot]
            for before in range(slot):
                position = max(position, x[before] + self.distance(before, slot))
            if slot in anchors:
                if anchors[slot] < position:
                    self.c.fail(f"slot {self.c.positions[slot]} cannot reach its pin column at "
                                f"x = {anchors[slot] / 1000:.3f} um (needs {position / 1000:.3f}) "
                                f"in {self.c.stick.sites} sites")
                position = anchors[slot]
            x[slot] = position

        # pull unanchored slots right, up to the anchored ones after them
        last_anchor = max(anchors, default=-1)
        for slot in range(last_anchor - 1, -1, -1):
            if slot in anchors:
                continue
            limit = min(x[after] - self.distance(slot, after) for after in range(slot + 1, count))
            x[slot] = max(x[slot], limit)
        return x

    def bridges(self, x):
        """(net, left, right, band) of each pin landing that is not held on a strap or pad,
        widened into a bridge to the nearest metal of its net on that track."""
        c, d = self.c, self.d
        found = []
        for pin in c.stick.pins:
            if pin.on is not None:
                continue
            px = c.pin_x(pin)
            for track in pin.tracks:
                py = track * d.track
                band = (py - d.landing_short // 2, py + d.landing_short // 2)
                reach = []
                for slot, features in enumerate(self.features):
                    for feature in features:
                        if feature.layer == "metal1" and feature.net == pin.net \
                                and feature.y0 < band[1] and feature.y1 > band[0]:
                            reach.append((x[slot] + feature.x0, x[slot] + feature.x1))
                if not reach:
                    c.fail(f"pin {pin.net} finds no {pin.net} metal on track {track}", pin.line)
                left, right = px - d.landing_long // 2, px + d.landing_long // 2
                near = min(reach, key=lambda span: max(span[0] - right, left - span[1], 0))
                found.append((pin.net, min(left, near[1]), max(right, near[0]), band))
        return found

    def place(self):
        c, d = self.c, self.d
        count = len(self.features)
        anchors = self.anchors()
        floor = [max((self.side_keepout(f) - f.x0 for f in self.features[slot]), default=0)
                 for slot in range(count)]
        for _ in range(count + 1):
            x = self.place_once(anchors, floor)
            moved = False
            for net, left, right, (y0, y1) in self.bridges(x):
                for slot in range(count):
                    for feature in self.features[slot]:
                        if feature.layer != "metal1" or feature.net == net:
                            continue
                        if feature.y1 + d.metal_space <= y0 or y1 + d.metal_space <= feature.y0:
                            continue
                        if x[slot] + feature.x1 + d.metal_space <= left \
                                or x[slot] + feature.x0 - d.metal_space >= right:
                            continue
                        if slot in anchors:
                            c.fail(f"pin {net}'s landing meets {feature.net} metal at column "
                                   f"{c.positions[slot]}, which a pin holds in place")
                        floor[slot] = max(floor[slot], right + d.metal_space - feature.x0)
                        moved = True
            if not moved:
                break
        else:
            c.fail("pin landings still meet other nets' metal after every slot was moved")
        self.landed = self.bridges(x)

        for slot in range(count):
            for feature in self.features[slot]:
                if x[slot] + feature.x1 > c.width - self.side_keepout(feature):
                    c.fail(f"slot {c.positions[slot]} runs past the right edge keep-out; "
                           f"{c.stick.sites} sites are too few")
        return x


def place(compiler):
    packer = Packer(compiler)
    packer.build()
    packer.check_slots()
    packer.check_spans()
    x = packer.place()
    compiler.bridges = packer.landed
    compiler.features = packer.features
    compiler.slot_x = x
    compiler.x = [x[compiler.column_slot(column)] for column in range(len(compiler.kinds))]
