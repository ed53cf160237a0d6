"""Stick diagram to layout, on the template and the kit's rule values.

The compiler reads the stick into a plan (columns, diffusion segments, contact stacks, poly
contacts and the redundant pair), packs the columns left to right (cleat/packing.py), draws
the shapes (cleat/drawing.py) and refuses a layout in which one piece of conductor carries
two nets (cleat/netcheck.py). Every length is held in nanometres, the kit's database unit,
so that nothing leaves the 5 nm grid by rounding.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import drawing, netcheck, packing
from .dimensions import RAILS, TIES, Dimensions, nm, snap_down
from .errors import CompileError

__all__ = ["CompileError", "Compiler", "compile_stick", "nm"]


@dataclass
class PolyContact:
    net: str
    position: float          # a column, or a half step between two
    track: int
    line: int | None
    tall: bool = False
    fingers: list = field(default_factory=list)     # gate columns that it serves


class Compiler:
    def __init__(self, stick, template, rules):
        self.stick = stick
        self.template = template
        self.rules = rules
        self.d = Dimensions(template, rules)
        self.width = stick.sites * self.d.site
        self.tie_boxes = {}
        self.pads = {}
        self.split_columns = set()

    def fail(self, message, line=None):
        where = f"{self.stick.path}:{line}" if line else str(self.stick.path)
        raise CompileError(f"{where}: {self.stick.name}: {message}")

    # columns, segments and gate lengths

    def classify(self):
        d = self.d
        self.kinds, self.lengths, self.spacers = [], {}, {}
        for column in range(self.stick.columns):
            tokens = [self.stick.token(row, column) for row in ("n", "p")]
            kinds = {token.kind for token in tokens} - {"empty"}
            if len(kinds) > 1:
                self.fail(f"column {column} mixes {' and '.join(sorted(kinds))}")
            kind = kinds.pop() if kinds else "empty"
            if kind == "gate":
                gates = [token for token in tokens if token.kind == "gate"]
                if len({token.net for token in gates}) > 1:
                    self.fail(f"column {column} has gates of two nets")
                lengths = {token.length for token in gates}
                if len(lengths) > 1:
                    self.fail(f"column {column} has gates of two lengths; one finger has one")
                length = lengths.pop()
                self.lengths[column] = d.gate if length is None else nm(length)
                if self.lengths[column] < d.gate:
                    self.fail(f"gate {gates[0].net} at column {column} is "
                              f"{self.lengths[column] / 1000} um long, under Gat.a "
                              f"({d.gate / 1000} um)")
                if self.lengths[column] % (2 * d.grid):
                    self.fail(f"gate {gates[0].net} at column {column} is "
                              f"{self.lengths[column] / 1000} um long; lengths go in "
                              f"{2 * d.grid} nm steps so that both edges stay on the grid")
            if kind == "spacer":
                widths = {nm(token.length) for token in tokens if token.kind == "spacer"}
                if len(widths) > 1:
                    self.fail(f"column {column} has spacers of two widths")
                self.spacers[column] = widths.pop()
                if self.spacers[column] % (2 * d.grid):
                    self.fail(f"spacer at column {column} is off the {2 * d.grid} nm steps")
            self.kinds.append(kind)

        # segments of continuous diffusion, per row
        self.segment, self.segment_width = {}, {}
        for row, strip in self.stick.strips.items():
            runs, run = [], []
            for column, token in enumerate(strip.tokens):
                if token.kind in ("contact", "gate"):
                    run.append(column)
                else:
                    if run:
                        runs.append(run)
                    run = []
            if run:
                runs.append(run)
            for number, run in enumerate(runs):
                if strip.tokens[run[0]].kind != "contact" or strip.tokens[run[-1]].kind != "contact":
                    self.fail(f"{row} strip segment at column {run[0]} must start and end "
                              "on a contact", strip.line)
                for left, right in zip(run, run[1:]):
                    if strip.tokens[left].kind == strip.tokens[right].kind == "contact":
                        self.fail(f"{row} strip has two contacts side by side at column {left}",
                                  strip.line)
                name = f"{row}{number}"
                for column in run:
                    self.segment[(row, column)] = name
                self.segment_width[name] = (row, nm(strip.widths[number]), strip.line)

        self.spans = {name: self.strip_span(row, width, line)
                      for name, (row, width, line) in self.segment_width.items()}

    def strip_span(self, row, width, line):
        d = self.d
        if width % d.grid:
            self.fail(f"{row} width {width / 1000} is off the {d.grid} nm grid", line)
        if row == "n":
            span = (d.n_bottom, d.n_bottom + width)
            if span[1] > d.n_top:
                self.fail(f"n width {width / 1000} um runs past the template's "
                          f"{d.n_top / 1000} um", line)
        else:
            span = (d.p_top - width, d.p_top)
            if span[0] < d.p_bottom:
                self.fail(f"p width {width / 1000} um runs below the template's "
                          f"{d.p_bottom / 1000} um", line)
        return span

    def span_at(self, row, column):
        return self.spans[self.segment[(row, column)]]

    def contact_stack(self, bottom, top, count=None, rail=None):
        """Contacts centred in [bottom, top], clipped to the contact keep-off. With a count,
        a rail column keeps the contacts nearest its rail and another column the middle ones."""
        d = self.d
        low = max(bottom + d.cont_in_activ, d.keepoff)
        high = min(top - d.cont_in_activ, d.height - d.keepoff)
        pitch = d.cont + d.cont_space
        fit = (high - low + d.cont_space) // pitch
        if fit < 1:
            return []
        used = fit * d.cont + (fit - 1) * d.cont_space
        start = low + snap_down((high - low - used) // 2, d.grid)
        stack = [start + index * pitch for index in range(fit)]
        if count is None:
            return stack
        count = min(count, fit)
        if rail == "bottom":
            return [low + index * pitch for index in range(count)]
        if rail == "top":
            return [high - d.cont - index * pitch for index in reversed(range(count))]
        skip = (fit - count) // 2
        return stack[skip:skip + count]

    def make_stacks(self):
        self.stacks = {}
        for column in range(len(self.kinds)):
            for row in self.stick.strips:
                token = self.stick.token(row, column)
                if token.kind != "contact":
                    continue
                rail = None
                if token.net == RAILS[row]:
                    rail = "bottom" if row == "n" else "top"
                stack = self.contact_stack(*self.span_at(row, column), token.count, rail)
                if not stack:
                    self.fail(f"no contact fits the {row} strip at column {column}")
                self.stacks[(row, column)] = stack

    def check_splits(self):
        """A split column holds its net's contacts in both strips; wires join the two straps."""
        for split in self.stick.splits:
            if split.column >= len(self.kinds) or any(
                    self.stick.token(row, split.column).kind != "contact"
                    or self.stick.token(row, split.column).net != split.net for row in ("n", "p")):
                self.fail(f"split {split.net}: column {split.column} does not hold a contact of "
                          f"{split.net} in both the n and the p strip", split.line)
            self.split_columns.add(split.column)

    def contact_nets(self, column):
        return {self.stick.token(row, column).net for row in self.stick.strips
                if self.stick.token(row, column).kind == "contact"}

    def gate_net(self, column):
        return next(self.stick.token(row, column).net for row in self.stick.strips
                    if self.stick.token(row, column).kind == "gate")

    def gate_rows(self, column):
        return [row for row in self.stick.strips if self.stick.token(row, column).kind == "gate"]

    # poly contacts

    def gap_track(self, column):
        """The track nearest the middle of the gap between the strips at a column."""
        d = self.d
        n_top = d.n_top
        p_bottom = d.p_bottom
        if ("n", column) in self.segment:
            n_top = self.span_at("n", column)[1]
        if ("p", column) in self.segment:
            p_bottom = self.span_at("p", column)[0]
        centre = (n_top + p_bottom) // 2
        return min(range(1, d.tracks), key=lambda k: abs(k * d.track - centre))

    def place_polys(self):
        gate_columns = {}
        for column, kind in enumerate(self.kinds):
            if kind == "gate":
                gate_columns.setdefault(self.gate_net(column), []).append(column)
        self.gate_columns = gate_columns

        self.contacts = []
        for poly in self.stick.polys:
            if poly.net not in gate_columns:
                self.fail(f"poly {poly.net} names no gate", poly.line)
            if poly.column is not None and poly.column > len(self.kinds) - 1:
                self.fail(f"poly {poly.net} lies past the last column", poly.line)
            columns = gate_columns[poly.net]
            position = poly.column if poly.column is not None else float(columns[0])
            if position.is_integer():
                column = int(position)
                if self.kinds[column] == "gate" and self.gate_net(column) != poly.net:
                    self.fail(f"poly {poly.net} sits on another net's gate", poly.line)
                if self.kinds[column] == "spacer":
                    self.fail(f"poly {poly.net} sits on a spacer", poly.line)
            track = poly.track if poly.track is not None else self.gap_track(
                int(position) if position.is_integer() else int(position + 0.5))
            if any(c.net == poly.net and c.position == position for c in self.contacts):
                self.fail(f"second poly contact for {poly.net} at column {position}", poly.line)
            self.contacts.append(PolyContact(poly.net, position, track, poly.line, poly.tall))
        for net, columns in gate_columns.items():
            if not any(contact.net == net for contact in self.contacts):
                self.contacts.append(PolyContact(net, float(columns[0]),
                                                 self.gap_track(columns[0]), None))

        # each finger is served by its net's nearest poly contact, the first one on a tie
        for net, columns in gate_columns.items():
            own = [contact for contact in self.contacts if contact.net == net]
            for column in columns:
                nearest = min(own, key=lambda contact: abs(contact.position - column))
                nearest.fingers.append(column)
        for contact in self.contacts:
            if not contact.fingers:
                self.fail(f"poly contact of {contact.net} at column {contact.position} serves "
                          "no gate; another contact of its net is nearer to each", contact.line)

        positions = {float(column) for column in range(len(self.kinds))}
        positions |= {contact.position for contact in self.contacts}
        self.positions = sorted(positions)
        self.slot = {position: index for index, position in enumerate(self.positions)}

    def column_slot(self, column):
        return self.slot[float(column)]

    def serving(self, column):
        return next(contact for contact in self.contacts if column in contact.fingers)

    # the redundant pair

    def devices(self):
        """Transistors as (row, gate column, gate net, left node, right node). A node is a
        contact's net, or the diffusion between two gates, named after its segment."""
        found = []
        for (row, column), segment in self.segment.items():
            token = self.stick.token(row, column)
            if token.kind != "gate":
                continue
            nodes = []
            for side in (column - 1, column + 1):
                other = self.stick.token(row, side)
                inner = f"{segment}:{min(column, side)}"
                nodes.append(other.net if other.kind == "contact" else inner)
            found.append((row, column, token.net, nodes[0], nodes[1]))
        return found

    def pull_paths(self, net, devices):
        """Devices on a path from net to a rail through inner diffusion only."""
        on_path = set()

        def walk(node, used):
            reached = False
            for device in devices:
                if device in used or node not in device[3:]:
                    continue
                other = device[4] if device[3] == node else device[3]
                if other in RAILS.values():
                    on_path.update(used | {device})
                    reached = True
                elif ":" in other and walk(other, used | {device}):
                    on_path.update(used | {device})
                    reached = True
            return reached

        walk(net, frozenset())
        return on_path

    def fan_in(self, net, devices, stop=None):
        """Devices that drive net, then those that drive their gates, and so on back to the
        cell's inputs or to the net stop; and whether stop was met."""
        found, nets, seen, reached = set(), [net], {net}, False
        while nets:
            paths = self.pull_paths(nets.pop(), devices)
            found |= paths
            for device in paths:
                if device[2] == stop:
                    reached = True
                elif device[2] not in seen:
                    seen.add(device[2])
                    nets.append(device[2])
        return found, reached

    def pair_groups(self):
        """Diffusion of every device in the input cone of the pair's first net (its
        drivers), and of the delay stage that leads from it to the second net."""
        self.groups = {}
        devices = self.devices()
        for pair in self.stick.pairs:
            where = f"pair {pair.first} {pair.second}"
            if not self.pull_paths(pair.first, devices):
                self.fail(f"{where}: no device drives {pair.first}", pair.line)
            cone, _ = self.fan_in(pair.first, devices)
            stage, reached = self.fan_in(pair.second, devices, stop=pair.first)
            if not reached:
                self.fail(f"{where}: no delay stage leads from {pair.first} to {pair.second}",
                          pair.line)
            if cone & stage:
                self.fail(f"{where}: a device both drives {pair.first} and belongs to the "
                          "delay stage", pair.line)

            for group, members in (("driver", cone), ("stage", stage)):
                for row, column, *_ in sorted(members):
                    for place in (column - 1, column, column + 1):
                        key = (row, place)
                        if self.groups.get(key, group) != group:
                            self.fail(f"{where}: the driver of {pair.first} shares diffusion "
                                      f"with the delay stage at column {place} ({row} strip)",
                                      pair.line)
                        self.groups[key] = group

    # shapes that several parts need

    def finger_span(self, column):
        """A gate finger: both endcaps, and on to its poly contact where that lies beyond."""
        d = self.d
        rows = self.gate_rows(column)
        low = min(self.span_at(row, column)[0] for row in rows) - d.endcap
        high = max(self.span_at(row, column)[1] for row in rows) + d.endcap
        y = self.serving(column).track * d.track
        return min(low, y - d.poly_pad_half), max(high, y + d.poly_pad_half)

    def strap_span(self, row, column, net):
        d = self.d
        stack = self.stacks[(row, column)]
        y0, y1 = stack[0] - d.metal_endcap, stack[-1] + d.cont + d.metal_endcap
        if net == RAILS[row]:
            return (0, y1) if row == "n" else (y0, d.height)
        other = "p" if row == "n" else "n"
        if column in self.split_columns:
            return y0, y1
        if (other, column) in self.stacks and self.stick.token(other, column).net == net:
            other_stack = self.stacks[(other, column)]
            y0 = min(y0, other_stack[0] - d.metal_endcap)
            y1 = max(y1, other_stack[-1] + d.cont + d.metal_endcap)
        return y0, y1

    def pin_x(self, pin):
        """The pin column a pin's landings are centred on."""
        return self.d.column_offset + pin.column * self.d.column

    def pin_pad(self, pin):
        """The poly contact that a pin is held on: the one named by on=, or else the only
        half-step pad of its net on its tracks."""
        own = [contact for contact in self.contacts
               if contact.net == pin.net and contact.track in pin.tracks]
        if pin.on is not None:
            return next((contact for contact in own if contact.position == pin.on), None)
        between = [contact for contact in own if not contact.position.is_integer()]
        if len(between) > 1:
            self.fail(f"pin {pin.net} could sit on the pads at "
                      f"{' and '.join(f'{contact.position:g}' for contact in between)}; "
                      "name one with on=", pin.line)
        return between[0] if between else None

    def pad_alone(self, contact):
        """A pad that no wire, pin or strap of its net meets. A jumper's landing adds no
        area to it."""
        net, position, track = contact.net, contact.position, contact.track
        for pin in self.stick.pins:
            if pin.net == net and track in pin.tracks:
                return False
        for wire in self.stick.wires:
            if wire.net != net:
                continue
            for (c0, t0), (c1, t1) in zip(wire.points, wire.points[1:]):
                if min(c0, c1) <= position <= max(c0, c1) and min(t0, t1) <= track <= max(t0, t1):
                    return False
        if position.is_integer() and net in self.contact_nets(int(position)):
            return False
        return True

    def pad_box(self, contact):
        """Half width and half height of a poly contact's Metal1 pad."""
        d = self.d
        long = d.metal_pad_alone_half if self.pad_alone(contact) else d.metal_pad_half
        return (d.half_strap, long) if contact.tall else (long, d.half_strap)

    def position_x(self, position):
        return self.slot_x[self.slot[float(position)]]

    def wire_half(self, wire):
        d = self.d
        if wire.width is None:
            return d.half_strap
        width = nm(wire.width)
        if width < d.metal_width:
            self.fail(f"wire {wire.net} is {wire.width} um wide, under M1.a "
                      f"({d.metal_width / 1000} um)", wire.line)
        if width % (2 * d.grid):
            self.fail(f"wire {wire.net} width {wire.width} um is off the {2 * d.grid} nm steps",
                      wire.line)
        return width // 2

    def jumper_landing(self, jumper, column, x):
        """Metal1 under a jumper's Via1: along the strap on a contact column of its net,
        across it elsewhere."""
        d = self.d
        y = jumper.track * d.track
        strap = column.is_integer() and jumper.net in self.contact_nets(int(column))
        tall = any(contact.net == jumper.net and contact.tall and contact.position == column
                   for contact in self.contacts)
        if strap or tall:
            half_x, half_y = d.landing_short // 2, d.landing_long // 2
        else:
            half_x, half_y = d.landing_long // 2, d.landing_short // 2
        return db.Box(x - half_x, y - half_y, x + half_x, y + half_y)

    def check_columns(self):
        last = len(self.kinds) - 1
        for wire in self.stick.wires:
            for column, track in wire.points:
                if column > last:
                    self.fail(f"wire {wire.net} runs past the last column", wire.line)
                if column not in self.slot:
                    self.fail(f"wire {wire.net} turns at {column}, a half step with no poly "
                              "contact", wire.line)
                if not 0 < track < self.d.tracks:
                    self.fail(f"wire {wire.net} track {track} is outside 1..{self.d.tracks - 1}",
                              wire.line)
                if column.is_integer() and self.kinds[int(column)] == "spacer":
                    self.fail(f"wire {wire.net} turns on a spacer at column {column}", wire.line)
        for jumper in self.stick.jumpers:
            if jumper.columns[-1] > last:
                self.fail(f"jumper {jumper.net} runs past the last column", jumper.line)
            if not 0 < jumper.track < self.d.tracks:
                self.fail(f"jumper {jumper.net} track {jumper.track} is outside "
                          f"1..{self.d.tracks - 1}", jumper.line)
            for column in jumper.columns:
                if column not in self.slot:
                    self.fail(f"jumper {jumper.net} lands at {column:g}, a half step with no "
                              "poly contact", jumper.line)
                if column.is_integer() and self.kinds[int(column)] == "spacer":
                    self.fail(f"jumper {jumper.net} lands on a spacer at column {column}",
                              jumper.line)


def compile_stick(stick, template, rules, layout=None):
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    compiler = Compiler(stick, template, rules)
    compiler.classify()
    compiler.make_stacks()
    compiler.check_splits()
    compiler.place_polys()
    compiler.check_columns()
    compiler.pair_groups()
    packing.place(compiler)
    cell = drawing.draw(compiler, layout)
    netcheck.check(compiler, cell)
    return layout, cell, compiler
