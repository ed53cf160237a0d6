"""Stick diagram to layout, on the template and the kit's rule values.

Columns of the stick are packed left to right at the least distance that the
kit's spacings allow between their shapes, then pulled right onto the pin
columns they are anchored to. Every length is held in nanometres (the kit's
database unit) so that nothing leaves the 5 nm grid by rounding.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from .stick import StickError

RAILS = {"n": "VSS", "p": "VDD"}
TIES = {"n": "VDD", "p": "VSS"}      # an N+ tie sits in NWell, a P+ tie on the substrate


class CompileError(Exception):
    pass


def nm(value):
    return int(round(value * 1000))


@dataclass
class Feature:
    layer: str         # activ, poly, cont, metal1
    x0: int
    x1: int
    y0: int
    y1: int
    net: str
    on_poly: bool = False


class Dimensions:
    """Rule values and template values in nm, under the names used below."""

    def __init__(self, template, rules):
        rule = lambda name: nm(rules[name])
        self.grid = nm(rules.grid)
        self.cont = rule("Cnt.a")
        self.cont_space = rule("Cnt.b")
        self.cont_in_activ = rule("Cnt.c")
        self.cont_in_poly = rule("Cnt.d")
        self.polycont_to_activ = rule("Cnt.e")
        self.cont_to_gate = rule("Cnt.f")
        self.gate = rule("Gat.a")
        self.poly_space = rule("Gat.b")
        self.endcap = rule("Gat.c")
        self.poly_to_activ = rule("Gat.d")
        self.activ_space = rule("Act.b")
        self.metal_space = rule("M1.b")
        self.metal_endcap = rule("M1.c1")
        self.metal_area = nm(rules["M1.d"] * 1000)     # um2 -> nm2 via two factors of 1000
        self.psd_enclosure = rule("pSD.c")
        self.psd_space = rule("pSD.b")
        self.psd_width = rule("pSD.a")
        self.psd_to_nactiv = rule("pSD.d")
        self.psd_to_nwell_nactiv = rule("pSD.d1")

        self.height = nm(template.height)
        self.site = nm(template.site)
        self.track = nm(template["tracks.pitch"])
        self.column = nm(template["columns.pitch"])
        self.column_offset = nm(template["columns.offset"])
        self.rail = nm(template["rail.width"])
        self.n_bottom = nm(template["diffusion.n_bottom"])
        self.n_top = nm(template["diffusion.n_top"])
        self.p_bottom = nm(template["diffusion.p_bottom"])
        self.p_top = nm(template["diffusion.p_top"])
        self.well_line = nm(template["well.line"])
        self.nwell_over = nm(template["well.nwell_overhang"])
        self.psd_over = nm(template["well.psd_overhang"])
        self.keepoff = nm(template["keepoff.contact"])
        self.keepout = {
            "activ": nm(template["keepout.activ"]),
            "poly": nm(template["keepout.gatpoly"]),
            "cont": nm(template["keepout.cont"]),
            "metal1": nm(template["keepout.metal1"]),
        }
        self.pin_tracks = (template["tracks.pin_first"], template["tracks.pin_last"])
        self.tie_inset = nm(template["tap.tie_inset"])
        self.ntie_top_max = nm(template["tap.ntie_top_max"])
        self.pactiv_keepout = nm(template["keepout.pactiv"])
        self.psd_keepout = nm(template["keepout.psd"])
        self.hole_margin = nm(template["tap.hole_margin"])
        self.landing_long = nm(template["landing.long"])
        self.landing_short = nm(template["landing.short"])

        # template values that stand for a rule of the kit may be larger, never smaller
        via = rule("V1.a")
        floors = (
            ("keepout.pactiv", self.pactiv_keepout, self.psd_enclosure, "pSD.c"),
            ("keepout.psd", self.psd_keepout, -(-self.psd_space // 2), "half of pSD.b"),
            ("tap.hole_margin", self.hole_margin, self.psd_to_nwell_nactiv, "pSD.d1"),
            ("landing.long", self.landing_long, via + 2 * rule("V1.c1"), "V1.a + 2 V1.c1"),
            ("landing.short", self.landing_short, via + 2 * rule("V1.c"), "V1.a + 2 V1.c"),
            ("keepout.via1", nm(template["keepout.via1"]), -(-rule("V1.b") // 2), "half of V1.b"),
            ("keepout.metal2", nm(template["keepout.metal2"]), -(-rule("Mn.b") // 2), "half of Mn.b"),
        )
        for key, value, floor, source in floors:
            if value < floor:
                raise CompileError(f"{template.path}: {key} = {value / 1000} um is under "
                                   f"{source} ({floor / 1000} um)")

        # derived widths
        self.strap = self.landing_short
        self.half_cont = self.cont // 2
        self.half_gate = self.gate // 2
        self.half_strap = self.strap // 2
        self.activ_half = self.half_cont + self.cont_in_activ
        self.poly_pad_half = self.half_cont + self.cont_in_poly
        # a poly contact's pad is as wide as a Via1 landing, so a pin can sit on it
        self.metal_pad_half = max(self.half_cont + self.metal_endcap, self.landing_long // 2)

    def spacing(self, a, b):
        """Least distance between features a and b, or None where none applies."""
        pair = {a.layer, b.layer}
        if a.layer == b.layer:
            if a.layer == "cont":
                return self.cont_space
            if a.layer == "poly":
                # two fingers never merge, even of one net; a finger and its own pad do
                both_fingers = a.net.startswith("gate|") and b.net.startswith("gate|")
                if signal(a.net) == signal(b.net) and not both_fingers:
                    return None
                return self.poly_space
            if a.net == b.net:
                return None
            return self.activ_space if a.layer == "activ" else self.metal_space
        if pair == {"cont", "poly"}:
            contact = a if a.layer == "cont" else b
            return None if contact.on_poly else self.cont_to_gate
        if pair == {"cont", "activ"}:
            contact = a if a.layer == "cont" else b
            return self.polycont_to_activ if contact.on_poly else None
        if pair == {"poly", "activ"}:
            poly = a if a.layer == "poly" else b
            activ = b if poly is a else a
            # a gate crosses its own strips; pads and other strips keep Gat.d
            return None if activ.net in crossed(poly.net) else self.poly_to_activ
        return None


def finger_name(segments, column, net):
    return f"gate|{'+'.join(segments)}|{column}|{net}"


def signal(name):
    return name.split("|")[3] if name.startswith("gate|") else name


def crossed(name):
    return name.split("|")[1].split("+") if name.startswith("gate|") else []


def snap_down(value, grid):
    return value - value % grid


class Compiler:
    def __init__(self, stick, template, rules):
        self.stick = stick
        self.template = template
        self.rules = rules
        self.d = Dimensions(template, rules)
        self.width = stick.sites * self.d.site
        self.tie_boxes = {}
        self.pads = {}

    # stick checks and column classes

    def fail(self, message, line=None):
        where = f"{self.stick.path}:{line}" if line else str(self.stick.path)
        raise CompileError(f"{where}: {self.stick.name}: {message}")

    def classify(self):
        self.kinds = []
        for column in range(self.stick.columns):
            tokens = [self.stick.token(row, column) for row in ("n", "p")]
            kinds = {token.kind for token in tokens} - {"empty"}
            if len(kinds) > 1:
                self.fail(f"column {column} mixes {' and '.join(sorted(kinds))}")
            kind = kinds.pop() if kinds else "empty"
            if kind == "gate":
                nets = {token.net for token in tokens if token.kind == "gate"}
                if len(nets) > 1:
                    self.fail(f"column {column} has gates of two nets")
            self.kinds.append(kind)

        # segments of continuous diffusion, per row
        self.segment = {}
        for row, strip in self.stick.strips.items():
            run = []
            number = 0

            def close(run):
                if not run:
                    return
                if strip.tokens[run[0]].kind != "contact" or strip.tokens[run[-1]].kind != "contact":
                    self.fail(f"{row} strip segment at column {run[0]} must start and end "
                              "on a contact", strip.line)
                for left, right in zip(run, run[1:]):
                    if strip.tokens[left].kind == strip.tokens[right].kind == "contact":
                        self.fail(f"{row} strip has two contacts side by side at column {left}",
                                  strip.line)

            for column, token in enumerate(strip.tokens):
                if token.kind in ("contact", "gate"):
                    run.append(column)
                    self.segment[(row, column)] = f"{row}{number}"
                else:
                    close(run)
                    if run:
                        number += 1
                    run = []
            close(run)

    def strip_span(self, row):
        strip = self.stick.strips[row]
        width = nm(strip.width)
        if width % self.d.grid:
            self.fail(f"{row} width {strip.width} is off the {self.d.grid} nm grid", strip.line)
        if row == "n":
            span = (self.d.n_bottom, self.d.n_bottom + width)
            if span[1] > self.d.n_top:
                self.fail(f"n width {strip.width} um runs past the template's "
                          f"{self.d.n_top / 1000} um", strip.line)
        else:
            span = (self.d.p_top - width, self.d.p_top)
            if span[0] < self.d.p_bottom:
                self.fail(f"p width {strip.width} um runs below the template's "
                          f"{self.d.p_bottom / 1000} um", strip.line)
        return span

    def contact_stack(self, bottom, top):
        """Contacts centred in [bottom, top], clipped to the contact keep-off."""
        low = max(bottom + self.d.cont_in_activ, self.d.keepoff)
        high = min(top - self.d.cont_in_activ, self.d.height - self.d.keepoff)
        pitch = self.d.cont + self.d.cont_space
        count = (high - low + self.d.cont_space) // pitch
        if count < 1:
            return []
        used = count * self.d.cont + (count - 1) * self.d.cont_space
        start = low + snap_down((high - low - used) // 2, self.d.grid)
        return [start + index * pitch for index in range(count)]

    # poly contacts

    def gap_track(self):
        n_top = self.strip_span("n")[1] if "n" in self.stick.strips else self.d.n_top
        p_bottom = self.strip_span("p")[0] if "p" in self.stick.strips else self.d.p_bottom
        centre = (n_top + p_bottom) // 2
        return min(range(1, self.template["tracks.count"]),
                   key=lambda k: abs(k * self.d.track - centre))

    def place_polys(self):
        gate_columns = {}
        for column, kind in enumerate(self.kinds):
            if kind == "gate":
                gate_columns.setdefault(self.gate_net(column), []).append(column)
        self.gate_columns = gate_columns

        given = {}
        for poly in self.stick.polys:
            if poly.net not in gate_columns:
                self.fail(f"poly {poly.net} names no gate", poly.line)
            if poly.net in given:
                self.fail(f"second poly contact for {poly.net}", poly.line)
            if poly.column is not None and poly.column > len(self.kinds) - 1:
                self.fail(f"poly {poly.net} lies past the last column", poly.line)
            given[poly.net] = poly

        # slots: every column, and one of its own for a contact between two columns
        self.polys = {}
        positions = [float(column) for column in range(len(self.kinds))]
        for net, columns in gate_columns.items():
            poly = given.get(net)
            position = poly.column if poly and poly.column is not None else float(columns[0])
            track = poly.track if poly and poly.track is not None else self.gap_track()
            if position.is_integer():
                if self.kinds[int(position)] == "gate" and int(position) not in columns:
                    self.fail(f"poly {net} sits on another net's gate", poly.line)
            else:
                positions.append(position)
            self.polys[net] = (position, track)
        self.positions = sorted(set(positions))
        self.slot = {position: index for index, position in enumerate(self.positions)}

    def column_slot(self, column):
        return self.slot[float(column)]

    # features of each slot, relative to its centre

    def column_features(self):
        d = self.d
        spans = {row: self.strip_span(row) for row in self.stick.strips}
        self.spans = spans
        features = [[] for _ in self.positions]

        self.stacks = {}
        for column in range(len(self.kinds)):
            for row in self.stick.strips:
                if self.stick.token(row, column).kind == "contact":
                    stack = self.contact_stack(*spans[row])
                    if not stack:
                        self.fail(f"no contact fits the {row} strip at column {column}")
                    self.stacks[(row, column)] = stack

        for column in range(len(self.kinds)):
            slot = features[self.column_slot(column)]
            for row in self.stick.strips:
                token = self.stick.token(row, column)
                bottom, top = spans[row]
                if token.kind == "contact":
                    segment = self.segment[(row, column)]
                    slot.append(Feature("activ", -d.activ_half, d.activ_half, bottom, top, segment))
                    for y in self.stacks[(row, column)]:
                        slot.append(Feature("cont", -d.half_cont, d.half_cont, y, y + d.cont,
                                            token.net))
                    y0, y1 = self.strap_span(row, column, token.net)
                    slot.append(Feature("metal1", -d.half_strap, d.half_strap, y0, y1, token.net))

            if self.kinds[column] == "gate":
                rows = [row for row in self.stick.strips
                        if self.stick.token(row, column).kind == "gate"]
                low, high = self.finger_span(column)
                name = finger_name([self.segment[(row, column)] for row in rows], column,
                                   self.stick.token(rows[0], column).net)
                slot.append(Feature("poly", -d.half_gate, d.half_gate, low, high, name))

        for net, (position, track) in self.polys.items():
            y = track * d.track
            slot = features[self.slot[position]]
            slot.append(Feature("poly", -d.poly_pad_half, d.poly_pad_half,
                                y - d.poly_pad_half, y + d.poly_pad_half, net))
            slot.append(Feature("cont", -d.half_cont, d.half_cont, y - d.half_cont,
                                y + d.half_cont, net, on_poly=True))
            slot.append(Feature("metal1", -d.metal_pad_half, d.metal_pad_half,
                                y - d.half_strap, y + d.half_strap, net))
        self.features = features

    def finger_span(self, column):
        """A gate finger: both endcaps, and on to its poly contact where that lies beyond."""
        d = self.d
        rows = [row for row in self.stick.strips if self.stick.token(row, column).kind == "gate"]
        low = min(self.spans[row][0] for row in rows) - d.endcap
        high = max(self.spans[row][1] for row in rows) + d.endcap
        position, track = self.polys[self.stick.token(rows[0], column).net]
        y = track * d.track
        return min(low, y - d.poly_pad_half), max(high, y + d.poly_pad_half)

    def strap_span(self, row, column, net):
        d = self.d
        stack = self.stacks[(row, column)]
        y0, y1 = stack[0] - d.metal_endcap, stack[-1] + d.cont + d.metal_endcap
        if net == RAILS[row]:
            return (0, y1) if row == "n" else (y0, d.height)
        other = "p" if row == "n" else "n"
        if (other, column) in self.stacks and self.stick.token(other, column).net == net:
            other_stack = self.stacks[(other, column)]
            y0 = min(y0, other_stack[0] - d.metal_endcap)
            y1 = max(y1, other_stack[-1] + d.cont + d.metal_endcap)
        return y0, y1

    # packing

    def distance(self, left, right):
        need = None
        for a in self.features[left]:
            for b in self.features[right]:
                space = self.d.spacing(a, b)
                if space is None:
                    continue
                if a.y1 + space <= b.y0 or b.y1 + space <= a.y0:
                    continue
                gap = a.x1 - b.x0 + space
                need = gap if need is None else max(need, gap)
        return 0 if need is None else need

    def anchors(self):
        anchors = {}

        def anchor(slot, x, line):
            if anchors.get(slot, x) != x:
                self.fail(f"slot {self.positions[slot]} is anchored to two pin columns", line)
            anchors[slot] = x

        for pin in self.stick.pins:
            if pin.column < 1 or pin.column > self.stick.sites - 1:
                self.fail(f"pin {pin.net} column {pin.column} is outside 1..{self.stick.sites - 1}",
                          pin.line)
            for track in pin.tracks:
                if not self.d.pin_tracks[0] <= track <= self.d.pin_tracks[1]:
                    self.fail(f"pin {pin.net} track {track} is outside the pin tracks "
                              f"{self.d.pin_tracks[0]}..{self.d.pin_tracks[1]}", pin.line)
            x = self.d.column_offset + pin.column * self.d.column
            if pin.on is not None:
                if pin.on >= len(self.kinds) or pin.net not in self.contact_nets(pin.on):
                    self.fail(f"pin {pin.net} on={pin.on} is not a {pin.net} contact column",
                              pin.line)
                anchor(self.column_slot(pin.on), x, pin.line)
            elif pin.net in self.polys:
                position, track = self.polys[pin.net]
                if not position.is_integer() and track in pin.tracks:
                    anchor(self.slot[position], x, pin.line)
        return anchors

    def contact_nets(self, column):
        return {self.stick.token(row, column).net for row in self.stick.strips
                if self.stick.token(row, column).kind == "contact"}

    def side_keepout(self, feature):
        keep = self.d.keepout[feature.layer]
        if feature.layer == "activ" and feature.net.startswith("p"):
            # a tap's N+ tie opens the pSD beside it, so P diffusion keeps pSD.c inside its own
            keep = max(keep, self.d.pactiv_keepout)
        return keep

    def place(self):
        count = len(self.positions)
        anchors = self.anchors()
        lowest = [max((self.side_keepout(f) - f.x0 for f in self.features[slot]), default=0)
                  for slot in range(count)]

        x = [0] * count
        for slot in range(count):
            position = lowest[slot]
            for before in range(slot):
                position = max(position, x[before] + self.distance(before, slot))
            if slot in anchors:
                if anchors[slot] < position:
                    self.fail(f"slot {self.positions[slot]} cannot reach its pin column at "
                              f"x = {anchors[slot] / 1000:.3f} um (needs {position / 1000:.3f}) "
                              f"in {self.stick.sites} sites")
                position = anchors[slot]
            x[slot] = position

        # pull unanchored slots right, up to the anchored ones after them
        last_anchor = max(anchors, default=-1)
        for slot in range(last_anchor - 1, -1, -1):
            if slot in anchors:
                continue
            limit = min(x[after] - self.distance(slot, after)
                        for after in range(slot + 1, count))
            x[slot] = max(x[slot], limit)

        for slot in range(count):
            for feature in self.features[slot]:
                if x[slot] + feature.x1 > self.width - self.side_keepout(feature):
                    self.fail(f"slot {self.positions[slot]} runs past the right edge keep-out; "
                              f"{self.stick.sites} sites are too few")
        self.slot_x = x
        self.x = [x[self.column_slot(column)] for column in range(len(self.kinds))]

    def poly_x(self, net):
        return self.slot_x[self.slot[self.polys[net][0]]]

    # drawing

    def draw(self, layout):
        d = self.d
        rules = self.rules
        cell = layout.create_cell(self.stick.name)
        self.cell = cell
        self.layer = {name: layout.layer(*rules.layer(name)) for name in rules.layers}
        box = lambda x0, y0, x1, y1: db.Box(x0, y0, x1, y1)
        shapes = lambda name: cell.shapes(self.layer[name])

        metal = {}

        def add_metal(net, rect):
            metal.setdefault(net, db.Region()).insert(rect)

        # diffusion, by segment
        for row in self.stick.strips:
            bottom, top = self.spans[row]
            columns = {}
            for (segment_row, column), segment in self.segment.items():
                if segment_row == row:
                    columns.setdefault(segment, []).append(column)
            for segment, members in columns.items():
                x0 = self.x[min(members)] - d.activ_half
                x1 = self.x[max(members)] + d.activ_half
                shapes("Activ.drawing").insert(box(x0, bottom, x1, top))

        # gates, poly contacts and the bars that join fingers of one net
        fingers = db.Region()
        self.poly = {}
        for column, kind in enumerate(self.kinds):
            if kind == "gate":
                net = self.gate_net(column)
                low, high = self.finger_span(column)
                finger = box(self.x[column] - d.half_gate, low, self.x[column] + d.half_gate, high)
                fingers.insert(finger)
                self.poly.setdefault(net, db.Region()).insert(finger)
        for net, (position, track) in self.polys.items():
            cx, y = self.poly_x(net), track * d.track
            centres = [self.x[column] for column in self.gate_columns[net]]
            left, right = min(centres + [cx]), max(centres + [cx])
            for other, columns in self.gate_columns.items():
                if other != net and any(left < self.x[column] < right for column in columns):
                    self.fail(f"the poly bar of {net} would cross the gate of {other}")
            pad = db.Region(box(cx - d.poly_pad_half, y - d.poly_pad_half, cx + d.poly_pad_half,
                                y + d.poly_pad_half))
            pad.insert(box(left - d.half_gate, y - d.poly_pad_half, right + d.half_gate,
                           y + d.poly_pad_half))
            self.pads[net] = pad - fingers
            self.poly[net] = (self.poly.get(net, db.Region()) + pad).merged()
            shapes("Cont.drawing").insert(box(cx - d.half_cont, y - d.half_cont,
                                              cx + d.half_cont, y + d.half_cont))
            add_metal(net, box(cx - d.metal_pad_half, y - d.half_strap,
                               cx + d.metal_pad_half, y + d.half_strap))
        all_poly = db.Region()
        for region in self.poly.values():
            all_poly += region
        shapes("GatPoly.drawing").insert(all_poly.merged())
        activ = db.Region(cell.shapes(self.layer["Activ.drawing"]))
        for net, pad in self.pads.items():
            if not (pad & activ).is_empty():
                self.fail(f"the poly contact or bar of {net} lies on diffusion")

        # diffusion contacts and straps
        for (row, column), stack in self.stacks.items():
            net = self.stick.token(row, column).net
            cx = self.x[column]
            for y in stack:
                shapes("Cont.drawing").insert(box(cx - d.half_cont, y, cx + d.half_cont,
                                                  y + d.cont))
            y0, y1 = self.strap_span(row, column, net)
            add_metal(net, box(cx - d.half_strap, max(y0, 0), cx + d.half_strap,
                               min(y1, d.height)))

        # wires
        for wire in self.stick.wires:
            if wire.last >= len(self.kinds):
                self.fail(f"wire {wire.net} runs past the last column", wire.line)
            y = wire.track * d.track
            add_metal(wire.net, box(self.x[wire.first] - d.half_strap, y - d.half_strap,
                                    self.x[wire.last] + d.half_strap, y + d.half_strap))

        # ties
        for tie in self.stick.ties:
            self.draw_tie(tie, shapes, add_metal)

        # pins
        self.landings = []
        for pin in self.stick.pins:
            self.draw_pin(pin, metal)

        # rails
        half_rail = d.rail // 2
        add_metal("VSS", box(0, -half_rail, self.width, half_rail))
        add_metal("VDD", box(0, d.height - half_rail, self.width, d.height + half_rail))

        self.grow_small(metal)
        self.metal = {net: region.merged() for net, region in metal.items()}
        for net, region in self.metal.items():
            shapes("Metal1.drawing").insert(region)

        # wells and implant
        shapes("NWell.drawing").insert(box(0, d.well_line, self.width, d.height + d.nwell_over))
        psd = db.Region(box(0, d.well_line, self.width, d.height + d.psd_over))
        for tie in self.stick.ties:
            if tie.row == "n":
                x0, y0, x1, y1 = self.tie_boxes[tie.row]
                psd -= db.Region(box(0, y0 - d.hole_margin, self.width, y1 + d.hole_margin))
            else:
                # half of pSD.b from every edge, so islands of neighbouring taps in any
                # flip stay apart, and the island keeps clear of the neighbours' NFET gates
                x0, y0, x1, y1 = self.tie_boxes[tie.row]
                inset = d.psd_keepout
                psd += db.Region(box(inset, inset, self.width - inset, y1 + d.psd_enclosure))
        shapes("pSD.drawing").insert(psd.merged())

        shapes("prBoundary.boundary").insert(box(0, 0, self.width, d.height))
        self.draw_labels(shapes)
        self.check(cell)
        return cell

    def draw_tie(self, tie, shapes, add_metal):
        d = self.d
        if tie.net != TIES[tie.row]:
            self.fail(f"an {tie.row.upper()}+ tie must go to {TIES[tie.row]}", tie.line)
        if tie.row in self.tie_boxes:
            self.fail(f"a second {tie.row.upper()}+ tie; a tap holds one of each", tie.line)
        x0, x1 = d.tie_inset, self.width - d.tie_inset
        height = d.cont + 2 * d.cont_in_activ
        if tie.bottom is not None:
            y0 = nm(tie.bottom)
        elif tie.row == "n":
            y0 = d.height - d.keepoff - d.cont - d.cont_in_activ
        else:
            y0 = d.keepoff - d.cont_in_activ
        y1 = y0 + height
        if tie.row == "n" and y1 > d.ntie_top_max:
            self.fail(f"N+ tie top {y1 / 1000} um is above the template's "
                      f"{d.ntie_top_max / 1000} um", tie.line)
        # the pSD left beside the N+ tie's hole, and the P+ tie's island under the line
        if tie.row == "n":
            low = d.well_line + d.psd_width + d.hole_margin
            high = d.height + d.psd_over - d.psd_width - d.hole_margin
            if y0 < low:
                self.fail(f"N+ tie bottom {y0 / 1000} um leaves pSD under pSD.a below its hole "
                          f"(lowest {low / 1000} um)", tie.line)
            if y1 > high:
                self.fail(f"N+ tie top {y1 / 1000} um leaves pSD under pSD.a above its hole "
                          f"(highest {high / 1000} um)", tie.line)
        else:
            high = d.well_line - d.psd_space - d.psd_enclosure
            if y1 > high:
                self.fail(f"P+ tie top {y1 / 1000} um brings its pSD within pSD.b of the "
                          f"well line (highest {high / 1000} um)", tie.line)
        shapes("Activ.drawing").insert(db.Box(x0, y0, x1, y1))
        pitch = d.cont + d.cont_space
        count = (x1 - x0 - 2 * d.cont_in_activ + d.cont_space) // pitch
        used = count * d.cont + (count - 1) * d.cont_space
        start = x0 + d.cont_in_activ + snap_down((x1 - x0 - 2 * d.cont_in_activ - used) // 2,
                                                 d.grid)
        cy = y0 + d.cont_in_activ
        for index in range(count):
            cx = start + index * pitch
            shapes("Cont.drawing").insert(db.Box(cx, cy, cx + d.cont, cy + d.cont))
        middle = (x0 + x1) // 2
        if tie.row == "n":
            strap = db.Box(middle - d.half_strap, cy - d.metal_endcap, middle + d.half_strap,
                           d.height)
        else:
            strap = db.Box(middle - d.half_strap, 0, middle + d.half_strap,
                           cy + d.cont + d.metal_endcap)
        add_metal(tie.net, strap)
        self.tie_boxes[tie.row] = (x0, y0, x1, y1)

    def draw_pin(self, pin, metal):
        d = self.d
        px = d.column_offset + pin.column * d.column
        region = metal.get(pin.net)
        if region is None:
            self.fail(f"pin {pin.net} has no metal", pin.line)
        for track in pin.tracks:
            py = track * d.track
            if pin.on is not None:
                # vertical landing on the strap itself
                landing = db.Box(px - d.landing_short // 2, py - d.landing_long // 2,
                                 px + d.landing_short // 2, py + d.landing_long // 2)
                region.insert(landing)
            else:
                landing = db.Box(px - d.landing_long // 2, py - d.landing_short // 2,
                                 px + d.landing_long // 2, py + d.landing_short // 2)
                band = db.Region(db.Box(0, py - d.landing_short // 2, self.width,
                                        py + d.landing_short // 2))
                reach = [polygon.bbox() for polygon in (region.merged() & band).each()]
                if not reach:
                    self.fail(f"pin {pin.net} finds no {pin.net} metal on track {track}",
                              pin.line)
                nearest = min(reach, key=lambda b: max(b.left - landing.right,
                                                       landing.left - b.right, 0))
                left = min(landing.left, nearest.right)
                right = max(landing.right, nearest.left)
                region.insert(landing)
                region.insert(db.Box(left, landing.bottom, right, landing.top))
            self.landings.append((pin.net, landing))

    def grow_small(self, metal):
        """Lengthen any Metal1 piece under M1.d along its long side, where there is room."""
        d = self.d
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
                        if candidate.left < keep or candidate.right > self.width - keep:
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
                    self.fail(f"a Metal1 piece of {net} is under M1.d and has no room to grow")
                metal[net].insert(grown)

    def draw_labels(self, shapes):
        d = self.d
        seen = set()
        for net, landing in self.landings:
            if net in seen:
                continue
            seen.add(net)
            centre = landing.center()
            shapes("Metal1.text").insert(db.Text(net, db.Trans(centre.x, centre.y)))
            shapes("Metal1.pin").insert(self.metal[net])
        for net, y in (("VSS", 0), ("VDD", d.height)):
            shapes("Metal1.text").insert(db.Text(net, db.Trans(self.width // 2, y)))
            half = d.rail // 2
            shapes("Metal1.pin").insert(db.Box(0, y - half, self.width, y + half))

    def gate_net(self, column):
        return next(self.stick.token(row, column).net for row in self.stick.strips
                    if self.stick.token(row, column).kind == "gate")

    def check_nets(self, cell):
        """Shapes of two nets never touch or come within their layer's spacing."""
        d = self.d
        for layer, regions, space in (("Metal1", self.metal, d.metal_space),
                                      ("GatPoly", self.poly, d.poly_space)):
            nets = sorted(regions)
            for index, net in enumerate(nets):
                halo = regions[net].sized(space - 1)
                for other in nets[index + 1:]:
                    if not (halo & regions[other]).is_empty():
                        self.fail(f"{layer} of {net} comes within {space / 1000} um of {other}")

    def check(self, cell):
        d = self.d
        self.check_nets(cell)
        for shape in cell.shapes(self.layer["Cont.drawing"]).each():
            b = shape.box
            if b.bottom < d.keepoff or b.top > d.height - d.keepoff:
                self.fail(f"contact at y {b.bottom / 1000:.3f}..{b.top / 1000:.3f} um is inside "
                          f"the {d.keepoff / 1000} um keep-off")
        for name, index in self.layer.items():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    continue
                for point in shape.polygon.each_point_hull():
                    if point.x % d.grid or point.y % d.grid:
                        self.fail(f"{name} point {point} is off the {d.grid} nm grid")


def compile_stick(stick, template, rules, layout=None):
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    compiler = Compiler(stick, template, rules)
    compiler.classify()
    compiler.place_polys()
    compiler.column_features()
    compiler.place()
    cell = compiler.draw(layout)
    return layout, cell, compiler
