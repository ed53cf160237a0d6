"""Stick diagrams: the text form of a cell, and its parser."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class StickError(Exception):
    pass


@dataclass
class Token:
    kind: str                   # contact, gate, break, empty, spacer
    net: str = ""
    length: float | None = None     # a gate's length, or a spacer's width, in um
    count: int | None = None        # most contacts in a contact column


@dataclass
class Strip:
    row: str           # n or p
    tokens: list
    widths: list       # one per diffusion segment, left to right
    line: int

    @property
    def width(self):
        return self.widths[0]


@dataclass
class Poly:
    net: str
    column: float | None     # a half step (0.5) places the contact between two columns
    track: int | None
    line: int
    tall: bool = False       # the Metal1 pad stands along the column, as a strap does


@dataclass
class Wire:
    net: str
    points: list             # (column, track), each leg along a track or a column
    width: float | None
    line: int

    @property
    def track(self):
        return self.points[0][1]

    @property
    def first(self):
        return min(column for column, _ in self.points)

    @property
    def last(self):
        return max(column for column, _ in self.points)


@dataclass
class Jumper:
    net: str
    track: int
    columns: list            # a Via1 at each, joined in Metal2
    line: int


@dataclass
class Pin:
    net: str
    tracks: tuple
    column: int
    line: int
    on: float | None = None  # the column whose strap or tall pad carries the pin


@dataclass
class Tie:
    row: str
    net: str
    bottom: float | None
    line: int


@dataclass
class Split:
    net: str
    column: int              # a contact column whose two straps are drawn apart
    line: int


@dataclass
class Pair:
    first: str               # the net driven straight from the input
    second: str              # its delayed copy
    line: int


@dataclass
class Stick:
    path: Path
    name: str = ""
    sites: int = 0
    strips: dict = field(default_factory=dict)
    polys: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    splits: list = field(default_factory=list)

    @property
    def columns(self):
        return max((len(strip.tokens) for strip in self.strips.values()), default=0)

    def token(self, row, column):
        strip = self.strips.get(row)
        if strip is None or column >= len(strip.tokens):
            return Token("empty")
        return strip.tokens[column]


NAME = r"[A-Za-z_][A-Za-z0-9_]*"
NUMBER = r"[0-9]+(?:\.[0-9]{1,3})?"     # um, to the nm


def _token(text, where):
    if text == "|":
        return Token("break")
    if text == ".":
        return Token("empty")
    match = re.fullmatch(rf"~({NUMBER})", text)
    if match:
        return Token("spacer", length=float(match.group(1)))
    match = re.fullmatch(rf"\[({NAME})(?::({NUMBER}))?\]", text)
    if match:
        length = float(match.group(2)) if match.group(2) else None
        return Token("gate", match.group(1), length=length)
    match = re.fullmatch(rf"({NAME})(?::([0-9]+))?", text)
    if match:
        count = int(match.group(2)) if match.group(2) else None
        if count == 0:
            raise StickError(f"{where}: {text!r} asks for no contact")
        return Token("contact", match.group(1), count=count)
    raise StickError(f"{where}: bad strip token {text!r}")


def segment_count(tokens):
    count, inside = 0, False
    for token in tokens:
        if token.kind in ("contact", "gate"):
            count += not inside
            inside = True
        else:
            inside = False
    return count


def _options(words, where, allowed):
    options = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep or key not in allowed:
            raise StickError(f"{where}: unexpected {word!r}")
        if key in options:
            raise StickError(f"{where}: {key} given twice")
        options[key] = value
    return options


def _integer(value, where, key):
    if not re.fullmatch(r"[0-9]+", value or ""):
        raise StickError(f"{where}: {key} must be a whole number, got {value!r}")
    return int(value)


def _span(value, where, key):
    match = re.fullmatch(r"([0-9]+)(?:\.\.([0-9]+))?", value or "")
    if not match:
        raise StickError(f"{where}: {key} must be N or N..M, got {value!r}")
    first = int(match.group(1))
    last = int(match.group(2)) if match.group(2) else first
    if last < first:
        raise StickError(f"{where}: {key} runs backwards ({value})")
    return first, last


def _position(value, where, key="col"):
    if not re.fullmatch(r"[0-9]+(\.5)?", value or ""):
        raise StickError(f"{where}: {key} must be a column or a half step such as 1.5, "
                         f"got {value!r}")
    return float(value)


def _length(value, where, key):
    if not re.fullmatch(NUMBER, value or ""):
        raise StickError(f"{where}: {key} must be a length in um to the nm, got {value!r}")
    return float(value)


def _widths(value, where):
    parts = (value or "").split(",")
    return [_length(part, where, "w") for part in parts]


def _path(value, where):
    """COLUMN@TRACK points; each leg keeps its track or its column."""
    points = []
    for part in (value or "").split(","):
        match = re.fullmatch(r"([0-9]+(?:\.5)?)@([0-9]+)", part)
        if not match:
            raise StickError(f"{where}: path must be COLUMN@TRACK points joined by commas, "
                             f"got {value!r}")
        points.append((float(match.group(1)), int(match.group(2))))
    if len(points) < 2:
        raise StickError(f"{where}: a path needs two points at least, got {value!r}")
    for (c0, t0), (c1, t1) in zip(points, points[1:]):
        if (c0 != c1) == (t0 != t1):
            raise StickError(f"{where}: path leg {c0}@{t0} to {c1}@{t1} must change "
                             "exactly one of column and track")
    return points


def _strip(keyword, rest, where, number):
    tokens = [word for word in rest if "=" not in word]
    options = _options([word for word in rest if "=" in word], where, {"w"})
    if "w" not in options:
        raise StickError(f"{where}: strip needs w=WIDTH")
    if not tokens:
        raise StickError(f"{where}: empty strip")
    parsed = [_token(word, where) for word in tokens]
    widths = _widths(options["w"], where)
    segments = segment_count(parsed)
    if len(widths) > 1 and len(widths) != segments:
        raise StickError(f"{where}: w={options['w']!r} gives {len(widths)} widths for "
                         f"{segments} diffusion segments")
    return Strip(keyword, parsed, widths * segments if len(widths) == 1 else widths, number)


def parse_text(text, path="<stick>"):
    path = Path(path)
    stick = Stick(path)
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword, rest = words[0], words[1:]

        if keyword == "cell":
            if len(rest) != 1 or not re.fullmatch(NAME, rest[0]):
                raise StickError(f"{where}: expected 'cell NAME'")
            stick.name = rest[0]
        elif keyword == "sites":
            if len(rest) != 1:
                raise StickError(f"{where}: expected 'sites N'")
            stick.sites = _integer(rest[0], where, "sites")
        elif keyword in ("n", "p"):
            if keyword in stick.strips:
                raise StickError(f"{where}: second {keyword} strip")
            stick.strips[keyword] = _strip(keyword, rest, where, number)
        elif keyword == "poly":
            if not rest or not re.fullmatch(NAME, rest[0]):
                raise StickError(f"{where}: expected 'poly NET [col=C] [track=K] [pad=tall]'")
            options = _options(rest[1:], where, {"col", "track", "pad"})
            if options.get("pad", "tall") != "tall":
                raise StickError(f"{where}: pad must be 'tall', got {options['pad']!r}")
            stick.polys.append(Poly(
                rest[0],
                _position(options["col"], where) if "col" in options else None,
                _integer(options["track"], where, "track") if "track" in options else None,
                number, "pad" in options))
        elif keyword == "wire":
            if not rest or not re.fullmatch(NAME, rest[0]):
                raise StickError(f"{where}: expected 'wire NET track=K cols=A..B' "
                                 "or 'wire NET path=C@K,C@K,..'")
            options = _options(rest[1:], where, {"track", "cols", "path", "w"})
            if "path" in options:
                if {"track", "cols"} & set(options):
                    raise StickError(f"{where}: a wire takes path= or track= and cols=, not both")
                points = _path(options["path"], where)
            elif {"track", "cols"} <= set(options):
                first, last = _span(options["cols"], where, "cols")
                track = _integer(options["track"], where, "track")
                points = [(float(first), track), (float(last), track)]
            else:
                raise StickError(f"{where}: wire needs track= and cols=, or path=")
            width = _length(options["w"], where, "w") if "w" in options else None
            stick.wires.append(Wire(rest[0], points, width, number))
        elif keyword == "jumper":
            if not rest or not re.fullmatch(NAME, rest[0]):
                raise StickError(f"{where}: expected 'jumper NET track=K cols=A,B[,C..]'")
            options = _options(rest[1:], where, {"track", "cols"})
            if set(options) != {"track", "cols"}:
                raise StickError(f"{where}: jumper needs track= and cols=")
            if not re.fullmatch(r"[0-9]+(\.5)?(,[0-9]+(\.5)?)+", options["cols"]):
                raise StickError(f"{where}: jumper cols must be two columns or more joined by "
                                 f"commas, got {options['cols']!r}")
            columns = [float(part) for part in options["cols"].split(",")]
            if columns != sorted(set(columns)):
                raise StickError(f"{where}: jumper cols must rise from left to right")
            stick.jumpers.append(Jumper(rest[0], _integer(options["track"], where, "track"),
                                        columns, number))
        elif keyword == "pin":
            if not rest or not re.fullmatch(NAME, rest[0]):
                raise StickError(f"{where}: expected 'pin NET track=K col=J [on=C]'")
            options = _options(rest[1:], where, {"track", "col", "on"})
            if not {"track", "col"} <= set(options):
                raise StickError(f"{where}: pin needs track= and col=")
            first, last = _span(options["track"], where, "track")
            stick.pins.append(Pin(rest[0], tuple(range(first, last + 1)),
                                  _integer(options["col"], where, "col"), number,
                                  _position(options["on"], where, "on") if "on" in options else None))
        elif keyword == "tie":
            if len(rest) < 2 or rest[0] not in ("n", "p") or not re.fullmatch(NAME, rest[1]):
                raise StickError(f"{where}: expected 'tie n|p NET [y=BOTTOM]'")
            options = _options(rest[2:], where, {"y"})
            bottom = _length(options["y"], where, "y") if "y" in options else None
            stick.ties.append(Tie(rest[0], rest[1], bottom, number))
        elif keyword == "split":
            if not rest or not re.fullmatch(NAME, rest[0]):
                raise StickError(f"{where}: expected 'split NET col=C'")
            options = _options(rest[1:], where, {"col"})
            if "col" not in options:
                raise StickError(f"{where}: split needs col=")
            column = _integer(options["col"], where, "col")
            if any(split.column == column for split in stick.splits):
                raise StickError(f"{where}: column {column} is split twice")
            stick.splits.append(Split(rest[0], column, number))
        elif keyword == "pair":
            if len(rest) != 2 or not all(re.fullmatch(NAME, word) for word in rest) \
                    or rest[0] == rest[1]:
                raise StickError(f"{where}: expected 'pair NET NET' with two different nets")
            if stick.pairs:
                raise StickError(f"{where}: second pair; a cell holds one redundant pair")
            stick.pairs.append(Pair(rest[0], rest[1], number))
        else:
            raise StickError(f"{where}: unknown statement {keyword!r}")

    if not stick.name:
        raise StickError(f"{path}: no 'cell' line")
    if stick.sites < 1:
        raise StickError(f"{path}: no 'sites' line")
    lengths = {len(strip.tokens) for strip in stick.strips.values()}
    if len(lengths) > 1:
        raise StickError(f"{path}: the n and p strips have different column counts")
    return stick


def parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StickError(f"{path}: cannot read ({error.strerror})") from None
    return parse_text(text, path)
