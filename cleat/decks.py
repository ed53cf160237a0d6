"""Drivers for the library's KLayout decks, and the files that `cleat drc` and `cleat lvs` hand to signoff."""

import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from . import lef, rules as kit_rules, template as dense

DECKS = Path(__file__).resolve().parent.parent / "decks"

# categories of decks/library.drc, in the order the deck writes them
LIBRARY_RULES = (
    "cell.height",
    "cell.width",
    "rail.width",
    "rail.centre",
    "well.edge",
    "implant.edge",
    "pin.track",
    "edge.keepout",
    "flip.keepout",
    "tap.reach",
)

# template keys that decks/library.drc reads with Float(), Integer() or as a name
LIBRARY_KEYS = (
    "site.width",
    "site.height",
    "tracks.pitch",
    "tracks.pin_first",
    "tracks.pin_last",
    "columns.pitch",
    "columns.offset",
    "landing.long",
    "landing.short",
    "rail.width",
    "well.line",
    "well.nwell_overhang",
    "well.psd_overhang",
    "keepout.activ",
    "keepout.pactiv",
    "keepout.gatpoly",
    "keepout.cont",
    "keepout.metal1",
    "keepout.psd",
    "keepout.via1",
    "keepout.metal2",
    "tap.cell",
    "tap.max_cell_sites",
    "tap.hole_margin",
)

BOUNDARY = (189, 4)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
ACTIV = (1, 0)
# each command marks the folders it made, and empties no other
MARKS = {"drc": ".cleat-drc", "lvs": ".cleat-lvs", "qa": ".cleat-qa"}


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    rule: str
    cell: str
    value: float
    limit: float
    where: tuple          # (x0, y0, x1, y1) in um, the bounding box of the markers
    note: str = ""


def deck_arguments(template, keys=LIBRARY_KEYS):
    """-rd pairs for a deck, after checking each key that the deck reads."""
    values = getattr(template, "values", None)
    if not isinstance(values, dict):
        raise DeckError("the decks need a loaded template (cleat.template.load)")
    arguments = []
    for key in keys:
        if key not in values:
            raise DeckError(f"{template.path}: the template has no {key}, which the deck reads")
        try:
            value = dense.convert(key, values[key], dense.SCHEMA[key], template.path)
        except dense.TemplateError as error:
            raise DeckError(str(error)) from None
        arguments += ["-rd", f"{key.replace('.', '_')}={value}"]
    return arguments


def command(gds, report, arguments, klayout="klayout", deck="library.drc"):
    """The KLayout command line of a deck that reads gds and writes report (decks/library.drc)."""
    return [klayout, "-b", "-r", str(DECKS / deck),
            "-rd", f"gds={Path(gds).resolve()}", "-rd", f"report={Path(report).resolve()}"] + arguments


def batch(deck, gds, run_dir, arguments, klayout="klayout"):
    """Run a deck in KLayout's batch mode in run_dir; its report database, or DeckError."""
    stem = Path(deck).stem
    report = run_dir / f"{stem}.lyrdb"
    if report.exists():
        report.unlink()
    launch(command(gds, report, arguments, klayout, deck), run_dir / f"{stem}.log", f"decks/{deck}", gds)
    return report


def launch(line, log, deck, what):
    """One KLayout batch run, its output kept in log; a start that fails or a non-zero exit is a DeckError."""
    try:
        done = subprocess.run(line, capture_output=True, text=True)
    except OSError as error:
        raise DeckError(f"cannot start {line[0]}: {error.strerror}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-6:])
        raise DeckError(f"{deck} stopped with exit {done.returncode} on {what}; see {log}\n{tail}")


def signoff_name(gds, command="drc"):
    """The name of the signoff configuration that cleat drc or lvs writes for a GDS, and of its reports."""
    return f"{command}-{Path(gds).stem}"


def run(kind, gds, template="tmpl/dense.toml", run_dir=None, klayout="klayout", **options):
    """Run one deck on a GDS in a KLayout process of its own; return its findings.

    'drc' is decks/library.drc; 'lvs' is decks/pairing.lvs, which also takes schem (the folder of
    CELL.spice), sticks and limits (see cleat.pairing.run); 'qa' is decks/qa.drc with the rules
    on the views, which takes lef, liberty, verilog, tech_lef, corners and generic (see cleat.qa.run).
    """
    if kind == "lvs":
        from . import pairing
        return pairing.run(gds, template, run_dir=run_dir, klayout=klayout, **options)
    if kind == "qa":
        from . import qa
        return qa.run(gds, template, run_dir=run_dir, klayout=klayout, **options).findings
    if kind != "drc":
        raise DeckError(f"no deck for {kind!r}; there are 'drc' (decks/library.drc), 'lvs' "
                        f"(decks/pairing.lvs) and 'qa' (decks/qa.drc)")
    if options:
        raise DeckError(f"decks/library.drc takes no {', '.join(sorted(options))}")
    if not isinstance(template, dense.Template):
        try:
            template = dense.load(template)
        except dense.TemplateError as error:
            raise DeckError(str(error)) from None
    arguments = deck_arguments(template)
    gds = Path(gds)
    if not gds.is_file():
        raise DeckError(f"{gds}: no such layout")
    _, library = cells_of(gds)

    report = batch("library.drc", gds, run_folder(run_dir, kind, gds), arguments, klayout)
    return read_report(report, LIBRARY_RULES, [cell.name for cell in library])


def run_folder(run_dir, kind, gds):
    """The deck's run folder, made; without one, a new folder under build/decks."""
    if run_dir is None:
        root = Path("build/decks")
        root.mkdir(parents=True, exist_ok=True)
        run_dir = tempfile.mkdtemp(prefix=f"{kind}-{Path(gds).stem}-", dir=root)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir


def read_report(path, known, cells=None):
    """Findings from a report database; anything unexpected in it is an error.

    With `cells`, the database must list exactly those cells as judged.
    """
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: the deck wrote no report database")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except Exception as error:      # KLayout raises its own RuntimeError text
        raise DeckError(f"{path}: unreadable report database: {error}") from None

    names = {category.rdb_id(): category.name() for category in database.each_category()}
    unknown = sorted(set(names.values()) - set(known))
    if unknown:
        raise DeckError(f"{path}: unknown categories {', '.join(unknown)}")
    absent = [name for name in known if name not in names.values()]
    if absent:
        raise DeckError(f"{path}: the deck wrote no category for {', '.join(absent)}")

    if cells is not None:
        judged = sorted(cell.name() for cell in database.each_cell())
        if judged != sorted(cells):
            raise DeckError(f"{path}: the deck judged {', '.join(judged) or 'no cell'}, "
                            f"not {', '.join(sorted(cells))}")

    findings = []
    for item in database.each_item():
        rule = names.get(item.category_id())
        cell = database.cell_by_id(item.cell_id())
        if rule is None or cell is None:
            raise DeckError(f"{path}: an item without a known category or cell")
        value = limit = None
        note = ""
        boxes = []
        for entry in item.each_value():
            tag = database.tag_name(entry.tag_id) if entry.tag_id else ""
            if entry.is_float() and tag == "value" and value is None:
                value = entry.float()
            elif entry.is_float() and tag == "limit" and limit is None:
                limit = entry.float()
            elif entry.is_string() and not note:
                note = entry.string()
            elif entry.is_box():
                boxes.append(entry.box())
            elif entry.is_polygon():
                boxes.append(entry.polygon().bbox())
            else:
                raise DeckError(f"{path}: {rule} on {cell.name()}: unexpected value "
                                f"{entry.to_s()}")
        if value is None or limit is None or not boxes:
            raise DeckError(f"{path}: {rule} on {cell.name()}: an item without its value, "
                            f"limit and place")
        where = boxes[0]
        for box in boxes[1:]:
            where = where + box
        findings.append(Finding(rule, cell.name(), value, limit,
                                (where.left, where.bottom, where.right, where.top), note))
    return findings


def pairing_table(findings):
    """The pairing deck's findings as text lines."""
    from . import pairing
    return pairing.table(findings)


def table(findings, rules=LIBRARY_RULES):
    """The findings as text lines, per rule and cell."""
    if not findings:
        return []
    rows = sorted(findings, key=lambda f: (rules.index(f.rule) if f.rule in rules else 99,
                                           f.cell, f.where, f.note))
    lines = [f"{'rule':<14} {'cell':<24} {'value':>9} {'limit':>9}  where (um)  note"]
    for f in rows:
        where = ",".join(f"{v:g}" for v in f.where) or "-"
        # the library deck ends each note with its value and limit, which the table shows already
        note = re.sub(r" \([^()]*, limit [^()]*\)$", "", f.note.split(": ", 1)[-1])
        lines.append(f"{f.rule:<14} {f.cell:<24} {f.value:>9.4g} {f.limit:>9.4g}  {where}  {note}")
    return lines


# cleat drc and lvs: the named file, split for signoff

def _layer(layout, pair):
    return layout.find_layer(db.LayerInfo(*pair))


def _region(cell, layout, pair):
    index = _layer(layout, pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def cells_of(gds):
    """The library cells of a GDS: every cell with a prBoundary of its own.

    A top cell without one (a row, say) is an error, because it would hide the cells it
    places from the split and from the deck.
    """
    gds = Path(gds)
    if not gds.is_file():
        raise DeckError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DeckError(f"{gds}: cannot read it as a layout: {error}") from None
    tops = list(layout.top_cells())
    if not tops or all(cell.is_empty() for cell in tops):
        raise DeckError(f"{gds}: the file holds no cell")
    index = _layer(layout, BOUNDARY)

    def owns_boundary(cell):
        return index is not None and not cell.shapes(index).is_empty()

    for cell in tops:
        if not owns_boundary(cell):
            raise DeckError(f"{gds}: cell {cell.name} has no prBoundary "
                            f"({BOUNDARY[0]}/{BOUNDARY[1]}) of its own")
    library = sorted((cell for cell in layout.each_cell() if owns_boundary(cell)),
                     key=lambda cell: cell.name)
    return layout, library


def _alone(cell, layout):
    """A layout of one cell and what it places, moved so that its prBoundary starts at 0,0."""
    frame = db.Region(cell.shapes(_layer(layout, BOUNDARY))).bbox()
    single = db.Layout()
    single.dbu = layout.dbu
    top = single.create_cell(cell.name)
    top.copy_tree(cell)
    top.transform(db.Trans(-frame.left, -frame.bottom))
    return single, top


def lef_of(cell, layout, template, source, command="drc"):
    """A LEF macro of a GDS cell: labelled Metal1 pieces as pins, the rest as OBS."""
    if abs(layout.dbu - 0.001) > 1e-12:
        raise DeckError(f"{source}: database unit {layout.dbu} um; our LEF writer needs 0.001 um")
    box = _region(cell, layout, BOUNDARY).bbox()
    if box.left != 0 or box.bottom != 0:
        raise DeckError(f"{source}: {cell.name} must be moved to the origin before its LEF is written")
    metal = _region(cell, layout, METAL1)
    labels = []
    for pair in (METAL1_TEXT, METAL1_PIN):
        index = _layer(layout, pair)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                labels.append((shape.text.string, shapes.trans() * shape.text.trans.disp))
            shapes.next()

    nets = {}
    used = set()
    for name, point in labels:
        for number, piece in enumerate(metal.each()):
            if piece.inside(point):
                nets.setdefault(name, db.Region()).insert(piece)
                used.add(number)
    hidden = db.Region()
    for number, piece in enumerate(metal.each()):
        if number not in used:
            hidden.insert(piece)
    if not hidden.is_empty():
        nets[""] = hidden

    signals = sorted(name for name in nets if name and name not in lef.POWER)
    pins = [(name, "INOUT") for name in signals] + \
        [(name, "INOUT") for name in ("VDD", "VSS") if name in nets]
    if cell.name == template["tap.cell"]:
        cell_class = "CORE WELLTAP"
    elif _region(cell, layout, ACTIV).is_empty():
        cell_class = "CORE SPACER"
    else:
        cell_class = "CORE"
    metal_by_net = {(name or "_obs"): region for name, region in nets.items()}
    header = f"# generated by cleat {command} from {Path(source).as_posix()}; do not edit\n"
    above = [("Via1", _region(cell, layout, VIA1)), ("Metal2", _region(cell, layout, METAL2))]
    return header + lef.preamble() + lef.macro_text(
        cell.name, box.width(), box.height(), template["site.name"], pins, metal_by_net,
        cell_class, above) + "END LIBRARY\n"


def missing_schematics(folder, cells):
    """The cells of `cells` that have no CELL.spice in `folder`."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DeckError(f"{folder}: no such folder of schematics")
    return [cell for cell in cells if not (folder / f"{cell}.spice").is_file()]


def own_folder(folder, command, source):
    """A command's folder for `source`, emptied and marked; one that it did not make is refused."""
    folder, source = Path(folder), Path(source)
    mark = MARKS[command]
    if folder.resolve() == source.resolve() or folder.resolve() in source.resolve().parents:
        raise DeckError(f"{source} lies inside {folder}, which cleat {command} empties; move it or give --out")
    if folder.exists():
        if not (folder / mark).is_file():
            raise DeckError(f"{folder} exists and was not made by cleat {command}; remove it or give --out")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / mark).write_text(f"made by cleat {command} from {source.as_posix()}\n")
    return folder


def prepare(gds, template, out_root="build/drc", tap_fallback="build/gds", command="drc", schem=None):
    """Split GDS into one file per cell with LEF, and write signoff's configuration for it.

    For `cleat lvs`, `schem` is the folder of CELL.spice, one for every cell that signoff compares.
    Returns (folder, configuration path, the file's cell names).
    """
    if command not in MARKS:
        raise ValueError(f"prepare: unknown command {command!r}")
    if command == "lvs" and schem is None:
        raise ValueError("prepare: cleat lvs needs the folder of schematics")
    gds = Path(gds)
    layout, library = cells_of(gds)
    name = gds.stem
    names = [cell.name for cell in library]
    tap = template["tap.cell"]

    # every schematic first, so that nothing is emptied or run for a file that cannot pass
    if schem is not None:
        compared = names + ([] if tap in names else [tap])
        missing = missing_schematics(schem, compared)
        if missing:
            raise DeckError(f"{Path(schem).as_posix()} holds no schematic for {', '.join(missing)} "
                            f"(CELL.spice for every cell that signoff compares)")

    folder = own_folder(Path(out_root) / name, command, gds)

    for cell in library:
        single, top = _alone(cell, layout)
        single.write(str(folder / f"{cell.name}.gds"))
        (folder / f"{cell.name}.lef").write_text(lef_of(top, single, template, gds, command))

    site = template["site.name"]
    (folder / f"{site}.lef").write_text(lef.site(template))

    tap_cell = []
    if tap not in names:
        fallback = Path(tap_fallback) / f"{tap}.gds"
        if not fallback.is_file():
            raise DeckError(f"{gds} holds no {tap}, and the library's {fallback} is missing too; "
                            f"build it with `make cells` or add {tap} to the file")
        tap_layout, tap_cells = cells_of(fallback)
        match = [cell for cell in tap_cells if cell.name == tap]
        if not match:
            raise DeckError(f"{fallback} holds no cell {tap}")
        single, top = _alone(match[0], tap_layout)
        (folder / f"{tap}.lef").write_text(lef_of(top, single, template, fallback, command))
        tap_cell = ["", "[[cell]]", f'name = "{tap}"', f'layout = "{fallback.as_posix()}"']

    where = folder.as_posix()
    cells = ", ".join(f'"{cell}"' for cell in names + ([tap] if tap_cell else []))
    schematic = [f'schematic = "{Path(schem).as_posix()}/{{cell}}.spice"'] if schem is not None else []
    text = "\n".join([
        f"# generated by cleat {command} from {gds.as_posix()}; do not edit",
        'kind = "cells"',
        f'kit = "{kit_rules.KIT}"',
        f'name = "{signoff_name(gds, command)}"',
        "",
        "[library]",
        f"cells = [{cells}]",
        f'layout = "{where}/{{cell}}.gds"',
    ] + schematic + [
        f'lef = ["{where}/{{cell}}.lef", "{where}/{site}.lef"]',
        f'tap = "{tap}"',
        'joined = ["VDD", "VSS"]',
    ] + tap_cell) + "\n"
    config = folder / f"{name}.toml"
    config.write_text(text)
    return folder, config, names
