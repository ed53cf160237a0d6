"""cleat qa: a library's views against each other, its routing grid and, for our own, the template."""

import os
import re
from collections import Counter
from math import prod
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import char, decks, template as dense
from .decks import DeckError, Finding

RULES = (
    "views.present",
    "lef.site",
    "lef.pin_track",
    "rail.uniform",
    "well.uniform",
    "drive.ladder",
    "template.match",
)
GENERIC_RULES = RULES[:-1]

# categories of decks/qa.drc
DECK_RULES = ("rail.uniform", "well.uniform")
DECK_TEMPLATE_RULES = DECK_RULES + ("template.match",)

# template keys that QA reads; decks/qa.drc takes the first four
DECK_KEYS = ("site.width", "site.height", "rail.width", "well.line")
TEMPLATE_KEYS = DECK_KEYS + (
    "site.name",
    "site.symmetry",
    "tracks.pitch",
    "tracks.pin_first",
    "tracks.pin_last",
    "columns.pitch",
    "columns.offset",
    "landing.long",
    "landing.short",
)

KIT_TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
POWER_USES = ("POWER", "GROUND")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
# timing groups whose delay does not drive the output into its load
NOT_DRIVING = ("three_state_disable", "three_state_disable_rise", "three_state_disable_fall")
CONSTRAINTS = ("setup", "hold", "recovery", "removal", "skew", "non_seq", "nochange", "min_pulse_width",
               "minimum_period", "max_clock_tree_path", "min_clock_tree_path")


@dataclass(frozen=True)
class Views:
    gds: Path
    lef: tuple            # LEF files of macros and sites
    tech: Path            # --tech-lef, or None
    liberty: tuple        # one file a corner
    verilog: tuple


# what the LEF reader of KLayout leaves out: sites, macro sites and sizes, pin uses and
# placed vias, routing directions and pitches, via definitions

class LefError(DeckError):
    pass


def _tokens(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: unreadable ({getattr(error, 'strerror', None) or error})") from None
    tokens = []
    for line in text.splitlines():
        for word in re.findall(r'"[^"]*"|#.*|[^\s"#]+', line):
            if word.startswith("#"):
                break
            if word.endswith(";") and word != ";":
                tokens += [word[:-1], ";"]
            else:
                tokens.append(word)
    return tokens


class _Reader:
    def __init__(self, path):
        self.path = Path(path)
        self.tokens = _tokens(path)
        self.at = 0

    def fail(self, text):
        raise LefError(f"{self.path}: {text} (token {self.at + 1} of {len(self.tokens)})")

    def peek(self, ahead=0):
        spot = self.at + ahead
        return self.tokens[spot] if spot < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("ends inside a statement or block")
        self.at += 1
        return token

    def at_end(self, name=None):
        """True at END (followed by `name` where one is given); the file's end is an error."""
        if self.peek() is None:
            self.fail(f"ends before END {name or ''}".rstrip())
        return self.peek().upper() == "END" and (name is None or self.peek(1) == name)

    def statement(self):
        words = []
        while True:
            token = self.take()
            if token == ";":
                return words
            words.append(token)

    def number(self, word):
        try:
            return round(float(word) * 1000)
        except ValueError:
            self.fail(f"{word!r} is not a number")

    def size(self, words, where):
        if len(words) != 4 or words[2].upper() != "BY":
            self.fail(f"{where}: SIZE must be 'SIZE w BY h'")
        return self.number(words[1]), self.number(words[3])

    def rect(self, words):
        if len(words) != 5:
            self.fail(f"cannot read {' '.join(words)!r} as a RECT")
        x0, y0, x1, y1 = (self.number(word) for word in words[1:])
        return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def until_end(self, name=None, keyword=False):
        """(keyword, words) of each statement of a block up to its END; a keyword block ends
        with END and its keyword in any case."""
        body = []
        while True:
            if keyword and (self.peek() or "").upper() == "END" and (self.peek(1) or "").upper() == name:
                self.at += 2
                return body
            if not keyword and self.at_end(name):
                self.at += 2 if name is not None else 1
                return body
            words = self.statement()
            body.append((words[0].upper() if words else "", words))


SIMPLE = {"VERSION", "NAMESCASESENSITIVE", "BUSBITCHARS", "DIVIDERCHAR", "MANUFACTURINGGRID",
          "CLEARANCEMEASURE", "USEMINSPACING", "FIXEDMASK", "MAXVIASTACK", "NOWIREEXTENSIONATPIN",
          "ANTENNAINPUTGATEAREA", "ANTENNAINOUTDIFFAREA", "ANTENNAOUTPUTDIFFAREA"}
KEYWORD_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}
NAMED_BLOCKS = {"VIARULE", "NONDEFAULTRULE"}


def read_lef(path):
    """Sites, macros, layers and vias of one LEF file, in database units (nm).

    Keywords are read in any case, as the kit's technology LEF writes 'Via' and 'ViaRULE'.
    """
    reader = _Reader(path)
    found = {"sites": {}, "macros": {}, "layers": [], "vias": {}}
    while reader.peek() is not None:
        written = reader.take()
        word = written.upper()
        if word == "END" and (reader.peek() or "").upper() == "LIBRARY":
            reader.take()
            if reader.peek() is not None:
                reader.fail("holds more after END LIBRARY")
            break
        if word in SIMPLE:
            reader.statement()
        elif word in KEYWORD_BLOCKS:
            reader.until_end(word, keyword=True)
        elif word == "BEGINEXT":
            while reader.take().upper() != "ENDEXT":
                pass
        elif word in NAMED_BLOCKS:
            name = reader.take()
            while not reader.at_end(name):
                reader.take()
            reader.at += 2
        elif word == "SITE":
            name = reader.take()
            site = {"class": None, "symmetry": (), "size": None}
            for key, words in reader.until_end(name):
                if key == "SIZE":
                    site["size"] = reader.size(words, f"SITE {name}")
                elif key == "CLASS":
                    site["class"] = " ".join(words[1:]).upper()
                elif key == "SYMMETRY":
                    site["symmetry"] = tuple(word.upper() for word in words[1:])
            found["sites"][name] = site
        elif word == "LAYER":
            name = reader.take()
            layer = {"name": name, "type": None, "direction": None, "pitch": None, "offset": None}
            for key, words in reader.until_end(name):
                if key in ("TYPE", "DIRECTION") and len(words) == 2:
                    layer[key.lower()] = words[1].upper()
                elif key in ("PITCH", "OFFSET") and len(words) in (2, 3):
                    layer[key.lower()] = tuple(reader.number(value) for value in words[1:])
            found["layers"].append(layer)
        elif word == "VIA":
            name = reader.take()
            while (reader.peek() or "").upper() in ("DEFAULT", "GENERATED"):
                reader.take()
            shapes = {}
            layer = None
            for key, words in reader.until_end(name):
                if key == "LAYER" and len(words) >= 2:
                    layer = words[1]
                    shapes.setdefault(layer, [])
                elif key == "RECT" and layer is not None:
                    shapes[layer].append(reader.rect(words[:1] + words[-4:]))
            found["vias"][name] = shapes
        elif word == "MACRO":
            name = reader.take()
            if name in found["macros"]:
                reader.fail(f"defines MACRO {name} twice")
            found["macros"][name] = _macro(reader, name)
        else:
            reader.fail(f"unknown statement {written!r}")
    return found


def _macro(reader, name):
    macro = {"size": None, "site": None, "pins": {}}
    while not reader.at_end(name):
        word = (reader.peek() or "").upper()
        if word == "PIN":
            reader.take()
            pin = reader.take()
            entry = {"use": None, "vias": []}
            while not reader.at_end(pin):
                if (reader.peek() or "").upper() == "PORT":
                    reader.take()
                    for key, words in reader.until_end():
                        if key == "VIA":
                            # VIA [MASK n] x y name, which KLayout places with no pin name on it
                            place = words[3:] if words[1:2] in (["MASK"], ["mask"]) else words[1:]
                            if len(place) != 3:
                                reader.fail(f"MACRO {name} PIN {pin}: cannot read {' '.join(words)!r}")
                            entry["vias"].append((reader.number(place[0]), reader.number(place[1]), place[2]))
                    continue
                words = reader.statement()
                key = words[0].upper() if words else ""
                if key == "USE" and len(words) >= 2:
                    entry["use"] = words[1].upper()
            reader.at += 2
            if pin in macro["pins"]:
                reader.fail(f"MACRO {name} defines PIN {pin} twice")
            macro["pins"][pin] = entry
        elif word in ("OBS", "DENSITY"):
            reader.take()
            reader.until_end()
        else:
            words = reader.statement()
            key = words[0].upper() if words else ""
            if key == "SIZE":
                macro["size"] = reader.size(words, f"MACRO {name}")
            elif key == "SITE" and len(words) >= 2:
                macro["site"] = words[1]
    reader.at += 2
    return macro


# the views of a library

def find_views(path, lef=None, liberty=None, verilog=None, tech_lef=None):
    """The views of a library: a GDS with folders, or a kit folder with gds/, lef/, lib/, verilog/."""
    path = Path(path)
    if path.is_dir():
        layouts = sorted((path / "gds").glob("*.gds"))
        if len(layouts) != 1:
            raise DeckError(f"{path}/gds holds {len(layouts)} GDS files; QA reads exactly one")
        gds = layouts[0]
        lef = Path(lef) if lef else path / "lef"
        liberty = Path(liberty) if liberty else path / "lib"
        verilog = Path(verilog) if verilog else path / "verilog"
    elif path.is_file():
        gds = path
        if not (lef and liberty and verilog):
            raise DeckError(f"{path}: a GDS needs its LEF, Liberty and Verilog folders")
        lef, liberty, verilog = Path(lef), Path(liberty), Path(verilog)
    else:
        raise DeckError(f"{path}: no such GDS or library folder")

    found = {}
    for kind, folder, pattern in (("LEF", lef, "*.lef"), ("Liberty", liberty, "*.lib"),
                                  ("Verilog", verilog, "*.v")):
        if not folder.is_dir():
            raise DeckError(f"{folder}: no such {kind} folder")
        files = sorted(folder.glob(pattern))
        if not files:
            raise DeckError(f"{folder}: holds no {pattern}")
        found[kind] = files
    if tech_lef is not None and not Path(tech_lef).is_file():
        raise DeckError(f"{tech_lef}: no such technology LEF")
    return Views(gds, tuple(found["LEF"]), Path(tech_lef) if tech_lef else None,
                 tuple(found["Liberty"]), tuple(found["Verilog"]))


# LEF: statements and geometry

@dataclass
class Macro:
    name: str
    file: Path
    size: tuple           # (width, height) in nm, or None
    site: str
    pins: dict            # name -> {"use", "vias"}
    shapes: dict          # pin -> layer -> Region, from the lower left of the outline


def _geometry(path, tech):
    """KLayout's reading of a LEF file: per macro, each pin's shapes by layer, moved to its outline."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.produce_cell_outlines = True
    config.pin_property_name = "pin"
    # a file that is the technology LEF too is read once, or KLayout sees its macros twice
    config.lef_files = [] if Path(path).resolve() == Path(tech).resolve() else [str(Path(tech).resolve())]
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise LefError(f"{path}: KLayout cannot read it: {error}") from None
    pin_layers = {}
    outline = None
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        if name == "OUTLINE":
            outline = index
        elif name.endswith(".PIN"):
            pin_layers[index] = name[:-len(".PIN")]
    found = {}
    for cell in layout.each_cell():
        if outline is None or cell.shapes(outline).is_empty():
            continue
        frame = db.Region(cell.shapes(outline)).bbox()
        shapes = {}
        for index, layer in pin_layers.items():
            iterator = cell.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                pin = shape.property("pin")
                if pin is not None and (shape.is_box() or shape.is_polygon() or shape.is_path()):
                    region = shapes.setdefault(str(pin), {}).setdefault(layer, db.Region())
                    region.insert(shape.polygon.transformed(iterator.trans()).moved(-frame.left, -frame.bottom))
                iterator.next()
        found[cell.name] = (frame, shapes)
    return found


def read_macros(views):
    """The technology LEF, every site and every macro of the library's LEF files.

    The technology LEF is --tech-lef, else the one LEF file of the folder that defines routing
    layers, else the kit's.
    """
    statements = {path: read_lef(path) for path in views.lef}
    techs = [path for path, found in statements.items()
             if any(layer["type"] == "ROUTING" for layer in found["layers"])]
    if views.tech is not None:
        if techs:
            raise LefError(f"{techs[0]} is a technology LEF beside --tech-lef {views.tech}; give one")
        tech_path = views.tech
    elif len(techs) == 1:
        tech_path = techs[0]
    elif techs:
        raise LefError(f"{len(techs)} technology LEF files among the LEF ({techs[0].name}, {techs[1].name})")
    else:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise LefError("the LEF folder holds no technology LEF, and PDK_ROOT is not set for the kit's")
        tech_path = Path(root) / KIT_TECH_LEF
        if not tech_path.is_file():
            raise LefError(f"the LEF folder holds no technology LEF, and the kit's {tech_path} is missing")
    tech = statements[tech_path] if tech_path in statements else read_lef(tech_path)

    sites = dict(tech["sites"])
    vias = dict(tech["vias"])
    for found in statements.values():
        vias.update(found["vias"])
    macros = {}
    for path, found in statements.items():
        for name, site in found["sites"].items():
            if name in sites and sites[name] != site:
                raise LefError(f"{path}: SITE {name} differs from its other definition")
            sites[name] = site
        if not found["macros"]:
            continue
        geometry = _geometry(path, tech_path)
        for name, macro in found["macros"].items():
            if name in macros:
                raise LefError(f"{path}: MACRO {name} is also defined in {macros[name].file}")
            if macro["size"] is not None and name not in geometry:
                raise LefError(f"{path}: KLayout read no MACRO {name}")
            frame, shapes = geometry.get(name, (db.Box(), {}))
            for pin, entry in macro["pins"].items():
                for x, y, via in entry["vias"]:
                    if via not in vias:
                        raise LefError(f"{path}: MACRO {name} PIN {pin} places VIA {via}, which no LEF defines")
                    for layer, boxes in vias[via].items():
                        region = shapes.setdefault(pin, {}).setdefault(layer, db.Region())
                        for box in boxes:
                            region.insert(box.moved(x - frame.left, y - frame.bottom))
            shapes = {pin: {layer: region.merged() for layer, region in layers.items()}
                      for pin, layers in shapes.items()}
            macros[name] = Macro(name, path, macro["size"], macro["site"],
                                 macro["pins"], shapes)
    return tech_path, tech, sites, macros


def routing_grid(tech, path):
    """Via1's lower and upper routing layers with their tracks, and the landings of its single-cut vias."""
    order = [layer for layer in tech["layers"] if layer["type"] in ("ROUTING", "CUT")]
    for spot in range(len(order) - 2):
        lower, cut, upper = order[spot:spot + 3]
        if (lower["type"], cut["type"], upper["type"]) == ("ROUTING", "CUT", "ROUTING"):
            break
    else:
        raise LefError(f"{path}: no cut layer between two routing layers")
    tracks, across = {}, {}
    for layer in (lower, upper):
        if layer["direction"] not in ("HORIZONTAL", "VERTICAL") or not layer["pitch"]:
            raise LefError(f"{path}: LAYER {layer['name']} has no DIRECTION and PITCH")
        spot = 1 if layer["direction"] == "HORIZONTAL" else 0
        pitch = layer["pitch"][spot] if len(layer["pitch"]) == 2 else layer["pitch"][0]
        offset = layer["offset"] or (0,)
        offset = offset[spot] if len(offset) == 2 else offset[0]
        tracks["y" if spot else "x"] = (pitch, offset)
        across[layer["name"]] = "y" if spot else "x"
    if set(tracks) != {"x", "y"}:
        raise LefError(f"{path}: {lower['name']} and {upper['name']} run the same way")
    landings = {lower["name"]: set(), upper["name"]: set()}
    for shapes in tech["vias"].values():
        if len(shapes.get(cut["name"], [])) != 1 or set(shapes) != {lower["name"], cut["name"], upper["name"]}:
            continue
        for layer in (lower["name"], upper["name"]):
            for box in shapes[layer]:
                landings[layer].add((box.left, box.bottom, box.right, box.top))
    if not landings[lower["name"]]:
        raise LefError(f"{path}: no single-cut via on {cut['name']}")
    return {"lower": lower["name"], "upper": upper["name"], "cut": cut["name"], "tracks": tracks,
            "across": across, "landings": {layer: sorted(boxes) for layer, boxes in landings.items()}}


def nearest_landing(metal, landings, crossings):
    """How far, in nm, the nearest landing that fits in `metal` lies from a crossing; 0 on one.

    None when no landing fits anywhere. A fit is tested exactly. The places where a landing
    fits are found grown by 1 nm, so that an exact fit still leaves a region, and each of their
    pieces is shrunk back by that 1 nm before the distance is taken.
    """
    best = None
    for left, bottom, right, top in landings:
        centre_x, centre_y = (left + right) // 2, (bottom + top) // 2
        half_x, half_y = (right - left) // 2, (top - bottom) // 2
        places = metal.moved(-centre_x, -centre_y).sized(-(half_x - 1), -(half_y - 1), 2)
        boxes = []
        for polygon in places.decompose_trapezoids_to_region(0).each():
            box = polygon.bbox()
            low_x, high_x = sorted((box.left + 1, box.right - 1))
            low_y, high_y = sorted((box.bottom + 1, box.top - 1))
            boxes.append((low_x, low_y, high_x, high_y))
        for x, y in crossings:
            gaps = []
            for low_x, low_y, high_x, high_y in boxes:
                dx = max(low_x - x, 0, x - high_x)
                dy = max(low_y - y, 0, y - high_y)
                gaps.append((dx * dx + dy * dy) ** 0.5)
            if not gaps:
                break
            gap = min(gaps)
            if gap == 0 and (db.Region(db.Box(x + left, y + bottom, x + right, y + top)) - metal).is_empty():
                return 0
            gap = max(gap, 1)
            best = gap if best is None or gap < best else best
    return best


def grid_points(width, height, tracks):
    """Crossings of the tracks inside a macro of this size, from its lower left."""
    (x_pitch, x_offset), (y_pitch, y_offset) = tracks["x"], tracks["y"]
    xs = [x for x in range(x_offset % x_pitch, width + 1, x_pitch)]
    ys = [y for y in range(y_offset % y_pitch, height + 1, y_pitch)]
    return [(x, y) for x in xs for y in ys]


def signal_pins(macro):
    return [pin for pin, entry in macro.pins.items() if (entry["use"] or "SIGNAL") not in POWER_USES]


def _um(value):
    return round(value / 1000, 6)


def _commonest(values):
    """For each key off the value that more keys hold than any other: (key, limit, count, tie).

    The limit is the commonest other value, the lower where two tie; tie says that no value is
    held by more keys than any other.
    """
    counts = Counter(values.values())
    most = max(counts.values())
    leaders = [value for value, count in counts.items() if count == most]
    odd = []
    for key, value in sorted(values.items()):
        if leaders == [value]:
            continue
        others = {other: count for other, count in counts.items() if other != value}
        best = max(others.values())
        limit = min(other for other, count in others.items() if count == best)
        odd.append((key, limit, counts[value], len(leaders) > 1))
    return odd


def lef_findings(macros, sites, grid):
    """lef.site and lef.pin_track."""
    findings = []
    named = {name: macro.site for name, macro in macros.items() if macro.site}
    for name, macro in sorted(macros.items()):
        box = (0, 0, _um(macro.size[0]), _um(macro.size[1])) if macro.size else ()
        if macro.size is None:
            findings.append(Finding("lef.site", name, 0, 1, box, f"{name}: MACRO has no SIZE"))
        if not macro.site:
            findings.append(Finding("lef.site", name, 0, 1, box, f"{name}: MACRO names no SITE"))
        elif macro.site not in sites or not sites[macro.site]["size"]:
            findings.append(Finding("lef.site", name, 0, 1, box,
                                    f"{name}: SITE {macro.site} is defined in no LEF that QA read"))
        elif macro.size:
            for axis, label in ((0, "wide"), (1, "high")):
                size, step = macro.size[axis], sites[macro.site]["size"][axis]
                if size % step or not size:
                    whole = max(round(size / step), 1) * step
                    findings.append(Finding("lef.site", name, _um(size), _um(whole), box,
                                            f"{name}: SIZE is {_um(size)} um {label}, not whole "
                                            f"{_um(step)} um sites of {macro.site}"))
    if named:
        for name, limit, count, tie in _commonest(named):
            macro = macros[name]
            box = (0, 0, _um(macro.size[0]), _um(macro.size[1])) if macro.size else ()
            held = sum(1 for site in named.values() if site == limit)
            common = "no site is named by more macros than any other, and the commonest other is" if tie \
                else "the library's is"
            findings.append(Finding("lef.site", name, count, held, box,
                                    f"{name}: SITE {macro.site}, as in {count} of {len(named)} macros; "
                                    f"{common} {limit}, named by {held}"))

    for site in sorted(set(named.values()) & set(sites)):
        size = sites[site]["size"]
        if not size:
            continue
        for axis, (pitch, offset), label in ((0, grid["tracks"]["x"], "wide"), (1, grid["tracks"]["y"], "high")):
            if size[axis] % pitch or (2 * offset) % pitch:
                findings.append(Finding("lef.pin_track", site, _um(size[axis]), _um(pitch), (),
                                        f"{site}: SITE is {_um(size[axis])} um {label} with tracks every "
                                        f"{_um(pitch)} um from {_um(offset)} um, so pins leave the tracks "
                                        f"in other rows or when flipped"))

    for name, macro in sorted(macros.items()):
        if not macro.size:
            continue
        crossings = grid_points(macro.size[0], macro.size[1], grid["tracks"])
        for pin in signal_pins(macro):
            findings += _pin_access(name, pin, macro, grid["landings"], crossings, "lef.pin_track",
                                    "a track crossing", grid["cut"])
    return findings


def _pin_access(name, pin, macro, landings, crossings, rule, target, cut):
    """A pin's nearest landing from `landings` (layer -> boxes) to a crossing, as a finding."""
    shapes = macro.shapes.get(pin, {})
    layers = [layer for layer in landings if layer in shapes]
    if not layers:
        return [Finding(rule, name, 0, 0, (), f"{name}: pin {pin} has no shape on {' or '.join(landings)}")]
    best = None
    for layer in layers:
        gap = nearest_landing(shapes[layer], landings[layer], crossings)
        if gap is not None and (best is None or gap < best):
            best = gap
    bbox = shapes[layers[0]].bbox()
    for layer in layers[1:]:
        bbox += shapes[layer].bbox()
    where = (_um(bbox.left), _um(bbox.bottom), _um(bbox.right), _um(bbox.top))
    if best is None:
        return [Finding(rule, name, 0, 0, where, f"{name}: pin {pin} holds no {cut} landing anywhere")]
    if best > 0:
        return [Finding(rule, name, _um(best), 0, where,
                        f"{name}: pin {pin} holds its nearest {cut} landing {_um(best)} um from {target}")]
    return []


# Liberty and Verilog

def _text(value):
    return str(value).strip().strip('"') if value is not None else None


def _array(group, key):
    """A Liberty array of numbers, None where the group has none, or "garbled"."""
    if group[key] is None:
        return None
    try:
        return group.get_array(key).astype(float)
    except (TypeError, ValueError):
        return "garbled"


def _table(group, templates, path, where):
    """A delay table as (slews or None, loads or None, values[slew][load])."""
    name = _text(group.args[0]) if group.args else None
    values = _array(group, "values")
    if values is None or isinstance(values, str):
        raise DeckError(f"{path}: {where}: {'garbled' if values else 'no'} values")
    if name == "scalar":
        if values.size != 1:
            raise DeckError(f"{path}: {where}: a scalar table with {values.size} values")
        return None, None, [[float(values.reshape(-1)[0])]]
    if name not in templates:
        raise DeckError(f"{path}: {where}: no lu_table_template {name}")
    template = templates[name]
    axes = []
    for number in (1, 2):
        variable = template.get(f"variable_{number}")
        if variable is None:
            continue
        index = _array(group, f"index_{number}")
        index = template.get(f"index_{number}") if index is None else index
        if index is None or isinstance(index, str):
            raise DeckError(f"{path}: {where}: {'garbled' if index else 'no'} index_{number} for {variable}")
        index = [float(value) for value in index.reshape(-1)]
        if any(high <= low for low, high in zip(index, index[1:])):
            raise DeckError(f"{path}: {where}: index_{number} does not rise")
        kind = "slew" if variable in SLEW_VARIABLES else "load" if variable in LOAD_VARIABLES else None
        if kind is None:
            raise DeckError(f"{path}: {where}: QA reads no table over {variable}")
        axes.append((kind, index))
    shape = tuple(len(index) for _, index in axes)
    if not axes or len({kind for kind, _ in axes}) != len(axes) or values.size != prod(shape):
        raise DeckError(f"{path}: {where}: {values.size} values over "
                        f"{' x '.join(f'{kind} {len(index)}' for kind, index in axes) or 'no variable'}")
    values = values.reshape(shape)
    if len(axes) == 1:
        kind, index = axes[0]
        if kind == "slew":
            return index, None, [[value] for value in values.tolist()]
        return None, index, [values.tolist()]
    if axes[0][0] == "load":
        values, axes = values.T, axes[::-1]
    return axes[0][1], axes[1][1], values.tolist()


def _units(library, path):
    time = _text(library["time_unit"])
    scale = {"1ns": 1000.0, "1ps": 1.0, "10ps": 10.0, "100ps": 100.0}.get(time)
    if scale is None:
        raise DeckError(f"{path}: time_unit {time!r} is not one QA reads")
    load = library["capacitive_load_unit"]
    try:
        amount, unit = float(load[0]), _text(load[1]).lower()
        farads = amount * {"pf": 1000.0, "ff": 1.0}[unit]
    except (TypeError, ValueError, KeyError, IndexError):
        raise DeckError(f"{path}: capacitive_load_unit {load!r} is not one QA reads") from None
    return scale, farads


def read_liberty(path):
    """Cells of one Liberty file: input capacitances in fF and delay tables in ps over ps and fF."""
    from liberty.parser import parse_liberty
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"{path}: unreadable ({getattr(error, 'strerror', None) or error})") from None
    except Exception as error:          # the parser raises its own kinds
        raise DeckError(f"{path}: not Liberty ({str(error).splitlines()[0] if str(error) else type(error).__name__})") from None
    if library.group_name != "library":
        raise DeckError(f"{path}: not a Liberty library")
    ps, ff = _units(library, path)
    templates = {}
    for group in library.get_groups("lu_table_template"):
        entry = {key: _text(group[key]) for key in ("variable_1", "variable_2") if group[key] is not None}
        for number in (1, 2):
            index = _array(group, f"index_{number}")
            if index is not None:
                entry[f"index_{number}"] = index
        templates[_text(group.args[0])] = entry
    cells = {}
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0])
        if name in cells:
            raise DeckError(f"{path}: cell {name} twice")
        inputs, arcs = {}, {}
        grouped = [group.group_name for group in cell.groups if group.group_name in ("bus", "bundle")]
        if grouped:
            raise DeckError(f"{path}: {name} has a {grouped[0]}, whose pins QA does not read")
        for pin in cell.get_groups("pin"):
            for pin_name in (_text(argument) for argument in pin.args):
                _pin(pin, pin_name, name, inputs, arcs, templates, path, ps, ff)
        cells[name] = {"inputs": inputs, "arcs": arcs}
    return cells


def _pin(pin, pin_name, name, inputs, arcs, templates, path, ps, ff):
    """One pin's capacitance (inputs and inouts) and its delay tables, keyed by output pin, related
    pin and edge, each with its timing type and when condition."""
    if _text(pin["direction"]) in ("input", "inout"):
        capacitance = pin["capacitance"]
        if capacitance is None:
            sides = [pin[key] for key in ("rise_capacitance", "fall_capacitance") if pin[key] is not None]
            capacitance = max(sides) if sides else None
        try:
            inputs[pin_name] = None if capacitance is None else float(capacitance) * ff
        except (TypeError, ValueError):
            raise DeckError(f"{path}: {name} pin {pin_name}: capacitance {capacitance!r} is not a number") from None
    for timing in pin.get_groups("timing"):
        kind = _text(timing["timing_type"]) or "combinational"
        if kind in NOT_DRIVING or kind.startswith(CONSTRAINTS):
            continue
        related = (_text(timing["related_pin"]) or "").split()
        if not related:
            raise DeckError(f"{path}: {name} pin {pin_name}: a timing group with no related_pin")
        condition = (kind, _text(timing["when"]) or "")
        tables = {edge: timing.get_groups(edge) for edge in ("cell_rise", "cell_fall")}
        if not any(tables.values()):
            raise DeckError(f"{path}: {name} pin {pin_name}: a {kind} timing group from {' '.join(related)} "
                            f"with no cell_rise or cell_fall table")
        for edge, groups in tables.items():
            for table in groups:
                slews, loads, values = _table(table, templates, path, f"{name} {pin_name} {edge}")
                scaled = (None if slews is None else [value * ps for value in slews],
                          None if loads is None else [value * ff for value in loads],
                          [[value * ps for value in row] for row in values])
                for source in related:
                    arcs.setdefault((pin_name, source, edge), []).append((condition, scaled))


def _interpolate(index, values, point):
    if index is None:
        return values[0]
    if len(index) == 1:
        return values[0]
    for spot in range(len(index) - 1):
        low, high = index[spot], index[spot + 1]
        if low <= point <= high:
            share = (point - low) / (high - low)
            return values[spot] + share * (values[spot + 1] - values[spot])
    raise ValueError(f"{point} lies outside {index[0]} to {index[-1]}")


def lookup(table, slew, load):
    """A delay table at one input slew (ps) and load (fF), linear between its points."""
    slews, loads, grid = table
    rows = [_interpolate(loads, row, load) for row in grid]
    return _interpolate(slews, rows, slew)


def read_verilog(path):
    """Module names of a Verilog file; a file with neither module nor primitive is refused."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"{path}: unreadable ({getattr(error, 'strerror', None) or error})") from None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+([A-Za-z_][\w$]*)", text)
    ends = len(re.findall(r"\bendmodule\b", text))
    primitives = len(re.findall(r"\bprimitive\s+[A-Za-z_]", text))
    if len(modules) != ends:
        raise DeckError(f"{path}: {len(modules)} modules but {ends} endmodule")
    if not modules and not primitives:
        raise DeckError(f"{path}: holds no module")
    return modules


# the rules on the views

def views_findings(layout_cells, macros, libraries, modules, corners=None):
    """views.present: every cell in every view; with corners, a Liberty file for each."""
    views = [("GDS", set(layout_cells)), ("LEF", set(macros))]
    views += [(f"Liberty {Path(path).name}", set(cells)) for path, cells in libraries.items()]
    views.append(("Verilog", set(modules)))
    everyone = set().union(*(names for _, names in views))
    findings = []
    for cell in sorted(everyone):
        for view, names in views:
            if cell not in names:
                findings.append(Finding("views.present", cell, 0, 1, (), f"{cell}: no {view} view"))
    for corner in corners or ():
        matching = [path for path in libraries if Path(path).name.endswith(f"_{corner}.lib")]
        if len(matching) != 1:
            findings.append(Finding("views.present", f"corner {corner}", len(matching), 1, (),
                                    f"corner {corner}: {len(matching)} Liberty files named *_{corner}.lib"))
    return findings


def families(names):
    """Cells named BASE_N, grouped by BASE, in rising N, where a base has two or more."""
    grouped = {}
    for name in names:
        match = re.fullmatch(r"(.+)_(\d+)", name)
        if match:
            grouped.setdefault(match.group(1), []).append((int(match.group(2)), name))
    return {base: [name for _, name in sorted(members)] for base, members in sorted(grouped.items())
            if len(members) > 1}


def _worst(entries, slew, load):
    return max(lookup(table, slew, load) for _, table in entries)


def _by_condition(entries):
    grouped = {}
    for condition, table in entries:
        grouped.setdefault(condition, []).append((condition, table))
    return grouped


def _common_point(tables):
    """The least slew and the greatest load inside every table, or None where they share none.

    An axis that no table has is None.
    """
    point = []
    for axis, pick in ((0, min), (1, max)):
        ranges = [table[axis] for table in tables if table[axis] is not None]
        if not ranges:
            point.append(None)
            continue
        low, high = max(index[0] for index in ranges), min(index[-1] for index in ranges)
        if low > high:
            return None
        point.append(pick(low, high))
    return tuple(point)


def ladder_findings(cells, corner):
    """drive.ladder at one corner: from each drive to the next, input capacitance rises and the
    delay into the family's common greatest load, at its common least slew, falls."""
    findings = []
    for base, members in families(cells).items():
        tables = [table for name in members for arc in cells[name]["arcs"].values() for _, table in arc]
        point = _common_point(tables)
        if point is None:
            findings.append(Finding("drive.ladder", members[-1], 0, 0, (),
                                    f"{members[-1]}: the {base} tables share no slew and load in {corner}"))
        for weaker, stronger in zip(members, members[1:]):
            first, second = cells[weaker], cells[stronger]
            for pin in sorted(set(first["inputs"]) ^ set(second["inputs"])):
                findings.append(Finding("drive.ladder", stronger, 0, 0, (),
                                        f"{stronger}: input {pin} is not on both {weaker} and {stronger}"))
            for pin in sorted(set(first["inputs"]) & set(second["inputs"])):
                low, high = first["inputs"][pin], second["inputs"][pin]
                if low is None or high is None:
                    lacking = weaker if low is None else stronger
                    findings.append(Finding("drive.ladder", lacking, 0, 0, (),
                                            f"{lacking}: input {pin} has no capacitance in {corner}"))
                elif not high > low:
                    findings.append(Finding("drive.ladder", stronger, round(high, 4), round(low, 4), (),
                                            f"{stronger}: input {pin} is {high:.4g} fF in {corner}, "
                                            f"not above {weaker}'s {low:.4g} fF"))
            for pin, related, edge in sorted(set(first["arcs"]) ^ set(second["arcs"])):
                findings.append(Finding("drive.ladder", stronger, 0, 0, (),
                                        f"{stronger}: {edge} from {related} to {pin} is not on both "
                                        f"{weaker} and {stronger}"))
            if point is None:
                continue
            for key in sorted(set(first["arcs"]) & set(second["arcs"])):
                findings += _arc_findings(key, weaker, stronger, first["arcs"][key], second["arcs"][key],
                                          point, corner)
    return findings


def _arc_findings(key, weaker, stronger, low_entries, high_entries, point, corner):
    """One arc of two drives, condition by condition where both have the same timing groups,
    else slowest against slowest."""
    pin, related, edge = key
    slew, load = point
    low_groups, high_groups = _by_condition(low_entries), _by_condition(high_entries)
    findings = []
    if set(low_groups) == set(high_groups):
        pairs = [(condition, low_groups[condition], high_groups[condition]) for condition in sorted(low_groups)]
    else:
        findings.append(Finding("drive.ladder", stronger, 0, 0, (),
                                f"{stronger}: {edge} from {related} to {pin} has other timing groups than "
                                f"{weaker}'s, so the slowest of each is compared"))
        pairs = [(None, low_entries, high_entries)]
    for condition, lows, highs in pairs:
        low, high = _worst(lows, slew, load), _worst(highs, slew, load)
        if high < low:
            continue
        into = "" if load is None else f" into {load:.4g} fF"
        at = "" if slew is None else f" at {slew:.4g} ps"
        when = f" when {condition[1]}" if condition and condition[1] else ""
        kind = f" ({condition[0]})" if condition and condition[0] != "combinational" else ""
        findings.append(Finding("drive.ladder", stronger, round(high, 3), round(low, 3), (),
                                f"{stronger}: {edge} from {related} to {pin}{when}{kind} is {high:.4g} ps{into}"
                                f"{at} in {corner}, not below {weaker}'s {low:.4g} ps"))
    return findings


def template_findings(template, macros, sites, grid, tech_path):
    """template.match on the LEF: the site, each macro's site, height, rails and pins, and the tracks."""
    findings = []
    name = template["site.name"]
    nm = {key: round(template[key] * 1000) for key in ("site.width", "site.height", "rail.width",
                                                       "tracks.pitch", "columns.pitch", "columns.offset",
                                                       "landing.long", "landing.short")}
    site = sites.get(name)
    if site is None:
        findings.append(Finding("template.match", name, 0, 1, (), f"{name}: no LEF defines the template's site"))
    else:
        size = site["size"] or (0, 0)
        if size != (nm["site.width"], nm["site.height"]):
            findings.append(Finding("template.match", name, _um(size[0]), template["site.width"], (),
                                    f"{name}: SITE is {_um(size[0])} by {_um(size[1])} um, the template's "
                                    f"{template['site.width']} by {template['site.height']} um"))
        if site["symmetry"] != tuple(template["site.symmetry"].split()):
            findings.append(Finding("template.match", name, 0, 0, (),
                                    f"{name}: SYMMETRY {' '.join(site['symmetry']) or 'none'}, the template's "
                                    f"{template['site.symmetry']}"))

    tech_name = Path(tech_path).name
    for axis, key, offset in (("y", "tracks", 0), ("x", "columns", nm["columns.offset"])):
        pitch, start = grid["tracks"][axis]
        want = nm[f"{key}.pitch"]
        if (pitch, start % pitch) != (want, offset % want):
            layer = grid["lower"] if grid["across"][grid["lower"]] == axis else grid["upper"]
            findings.append(Finding("template.match", tech_name, _um(pitch), _um(want), (),
                                    f"{tech_name}: {layer} tracks every {_um(pitch)} um from {_um(start)} um, "
                                    f"the template's {key} every {_um(want)} um from {_um(offset)} um"))

    long, short = nm["landing.long"], nm["landing.short"]
    pads = {grid["lower"]: [(-(long // 2), -(short // 2), long - long // 2, short - short // 2),
                            (-(short // 2), -(long // 2), short - short // 2, long - long // 2)]}
    tracks = [nm["tracks.pitch"] * track for track in range(template["tracks.pin_first"],
                                                             template["tracks.pin_last"] + 1)]
    for macro_name, macro in sorted(macros.items()):
        box = (0, 0, _um(macro.size[0]), _um(macro.size[1])) if macro.size else ()
        if macro.site != name:
            findings.append(Finding("template.match", macro_name, 0, 0, box,
                                    f"{macro_name}: SITE {macro.site or 'none'}, the template's {name}"))
        if not macro.size:
            continue
        width, height = macro.size
        if height != nm["site.height"]:
            findings.append(Finding("template.match", macro_name, _um(height), template["site.height"], box,
                                    f"{macro_name}: {_um(height)} um high, the site {template['site.height']} um"))
        for use, edge in (("POWER", height), ("GROUND", 0)):
            pins = sorted(pin for pin, entry in macro.pins.items() if entry["use"] == use)
            if len(pins) != 1:
                findings.append(Finding("template.match", macro_name, len(pins), 1, box,
                                        f"{macro_name}: {len(pins)} pins of USE {use}, not one"))
            for pin in pins:
                findings += _lef_rail(macro_name, pin, macro, edge, nm["rail.width"], grid["lower"])
        columns = [x for x in range(nm["columns.offset"], width, nm["columns.pitch"]) if 0 < x < width]
        crossings = [(x, y) for x in columns for y in tracks]
        for pin in signal_pins(macro):
            findings += _pin_access(macro_name, pin, macro, pads, crossings, "template.match",
                                    "a pin track and column", grid["cut"])
    return findings


def _lef_rail(name, pin, macro, edge, rail, layer):
    """A power pin's rail: its band over the full width that holds the edge, against the template's."""
    width, height = macro.size
    metal = macro.shapes.get(pin, {}).get(layer, db.Region())
    low, high = edge - height // 2, edge + height // 2
    window = db.Region(db.Box(0, low, width, high))
    gaps = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in (window - (metal & window)).each())
    bands, start = [], low
    for bottom, top in gaps:
        if bottom > start:
            bands.append((start, bottom))
        start = max(start, top)
    if high > start:
        bands.append((start, high))
    for lo, hi in bands:
        if lo <= edge <= hi:
            where = (0, _um(lo), _um(width), _um(hi))
            found = []
            if hi - lo != rail:
                found.append(Finding("template.match", name, _um(hi - lo), _um(rail), where,
                                     f"{name}: {pin} rail is {_um(hi - lo)} um wide"))
            if lo + hi != 2 * edge:
                found.append(Finding("template.match", name, _um((lo + hi) / 2 - edge), 0, where,
                                     f"{name}: {pin} rail centre lies {_um((lo + hi) / 2 - edge)} um from its edge"))
            return found
    return [Finding("template.match", name, 0, _um(rail), (0, _um(edge), _um(width), _um(edge)),
                    f"{name}: {pin} has no {layer} rail over the full width on its edge")]


# the deck

def _cell_names(gds):
    layout, library = decks.cells_of(gds)
    return [cell.name for cell in library]


def runs_command(listing, arguments, klayout="klayout"):
    """The KLayout command line of decks/qa.drc on a list of GDS files and report databases."""
    return [klayout, "-b", "-r", str(decks.DECKS / "qa.drc"), "-rd", f"runs={Path(listing).resolve()}"] + arguments


def run_decks(runs, template, run_dir, klayout="klayout"):
    """decks/qa.drc on each (GDS, report database) of `runs` in one KLayout start, each as a
    library of its own; with a template, its template.match rules too. Returns (cells, findings)
    for each."""
    generic = template is None
    arguments = ["-rd", f"generic={1 if generic else 0}"]
    if not generic:
        arguments += decks.deck_arguments(template, DECK_KEYS)
    libraries = [_cell_names(gds) for gds, _ in runs]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    listing = run_dir / "qa.runs"
    listing.write_text("".join(f"{Path(gds).resolve()}\t{Path(report).resolve()}\n" for gds, report in runs))
    for _, report in runs:
        if Path(report).exists():
            Path(report).unlink()
    decks.launch(runs_command(listing, arguments, klayout), run_dir / "qa.log", "decks/qa.drc",
                 ", ".join(str(gds) for gds, _ in runs))
    rules = DECK_RULES if generic else DECK_TEMPLATE_RULES
    return [(cells, decks.read_report(report, rules, cells)) for cells, (_, report) in zip(libraries, runs)]


def run_deck(gds, template, run_dir, klayout="klayout"):
    """decks/qa.drc on one GDS; (cells, findings)."""
    return run_decks([(gds, Path(run_dir) / "qa.lyrdb")], template, run_dir, klayout)[0]


def _read_all(paths, reader, jobs):
    if jobs <= 1 or len(paths) <= 1:
        return [reader(path) for path in paths]
    with ProcessPoolExecutor(max_workers=min(jobs, len(paths))) as pool:
        return list(pool.map(reader, paths))


@dataclass(frozen=True)
class Result:
    views: Views
    tech: Path            # the technology LEF that was read
    cells: tuple          # the GDS's library cells
    findings: list
    families: dict = None  # drive families that drive.ladder judged, by base, from the Liberty files


def run(path, template="tmpl/dense.toml", generic=False, lef=None, liberty=None, verilog=None,
        tech_lef=None, limits="signoff/cleat.limits.toml", corners=None, run_dir=None, klayout="klayout",
        jobs=None):
    """Every QA rule on a library; generic leaves out the template and the corners.

    The corners that need a Liberty file are `corners`, else those of the limits file.
    """
    if not generic:
        if not isinstance(template, dense.Template):
            try:
                template = dense.load(template)
            except dense.TemplateError as error:
                raise DeckError(str(error)) from None
        decks.deck_arguments(template, TEMPLATE_KEYS)
        if corners is None:
            try:
                corners = [corner.name for corner in char.load_corners(limits)]
            except char.CharError as error:
                raise DeckError(str(error)) from None
    views = find_views(path, lef, liberty, verilog, tech_lef)
    tech_path, tech, sites, macros = read_macros(views)
    grid = routing_grid(tech, tech_path)
    libraries = dict(zip(views.liberty, _read_all(views.liberty, read_liberty, jobs or len(os.sched_getaffinity(0)))))
    modules = [name for file in views.verilog for name in read_verilog(file)]

    run_dir = decks.run_folder(run_dir, "qa", views.gds)
    cells, findings = run_deck(views.gds, None if generic else template, run_dir, klayout)
    findings += views_findings(cells, macros, libraries, modules, None if generic else corners)
    findings += lef_findings(macros, sites, grid)
    for file, library in libraries.items():
        findings += ladder_findings(library, Path(file).stem)
    if not generic:
        findings += template_findings(template, macros, sites, grid, tech_path)
    judged = families(set().union(*libraries.values()))
    return Result(views, tech_path, tuple(cells), findings, judged)


def table(findings):
    return decks.table(findings, RULES)


def summary(findings, rules):
    lines = []
    for rule in rules:
        hits = [f for f in findings if f.rule == rule]
        lines.append(f"{rule}: {len(hits)} findings on {len({f.cell for f in hits})} cells")
    return lines


def shown(path):
    """A path as a report prints it, with the kit's root as $PDK_ROOT."""
    text = Path(path).as_posix()
    root = os.environ.get("PDK_ROOT")
    if root and (text == root or text.startswith(root.rstrip("/") + "/")):
        return "$PDK_ROOT" + text[len(root.rstrip("/")):]
    return text


def study(result, command):
    """A study's report: generator line, the files read, the findings and their count per rule."""
    views = result.views
    lines = [f"# generated by {command}; do not edit",
             f"# GDS {shown(views.gds)}, {len(result.cells)} cells",
             f"# LEF {', '.join(shown(path) for path in views.lef)}; technology LEF {shown(result.tech)}",
             f"# Liberty {', '.join(shown(path) for path in views.liberty)}",
             f"# Verilog {', '.join(shown(path) for path in views.verilog)}",
             ""]
    lines += table(result.findings) or ["no finding"]
    lines += [""] + summary(result.findings, GENERIC_RULES)
    return "\n".join(lines) + "\n"
