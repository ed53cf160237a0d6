"""Driver of decks/pairing.lvs, the SET filter's pairing rules."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from . import char, decks, stick as sticks_module, template as dense

RULES = ("pair.distinct", "pair.window", "pair.apart")
DECK = decks.DECKS / "pairing.lvs"

# the pulse test's bench: 30 ps edges as in the second simulation of the glitch search, and X loaded
# with four cleat_clkbuf_2 inputs (2.83 fF each in liberty/cleat_dense_ff.lib)
EDGE_PS = 30.0
LOAD_FF = 11.3
SETTLE_NS = 10.0
BAND = 0.1
CORNER = "ff"
WINDOW_SPEC = "filter_window"

# the kit's Magic extraction rules: the nominal style's unit capacitances of field poly, Metal1 and Metal2
MAGIC_TECH = "libs.tech/magic/ihp-sg13g2-extract.tech"
LAYERS = {"allpoly active": "poly", "allm1 metal1": "metal1", "allm2 metal2": "metal2",
          "alldifflvnonfet active": "diff"}
OVERLAPS = (("metal1", "poly"), ("metal1", "diff"), ("metal2", "metal1"), ("metal2", "poly"), ("metal2", "diff"))


class Report(list):
    """Findings, with the cells that the deck judged and those it did not."""

    def __init__(self, findings, judged, not_judged):
        super().__init__(findings)
        self.judged = judged
        self.not_judged = not_judged


def window(limits):
    """The specification's filter_window minimum in ps, and its fast corner."""
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise decks.DeckError(f"{path}: cannot read the limits ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise decks.DeckError(f"{path}: garbled limits: {error}") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == WINDOW_SPEC]
    if len(rows) != 1:
        raise decks.DeckError(f"{path}: {len(rows)} [[spec]] rows named {WINDOW_SPEC}, where the deck needs one")
    value = rows[0].get("min")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise decks.DeckError(f"{path}: {WINDOW_SPEC} min is {value!r}, not a window in ps")
    if rows[0].get("unit") != "ps":
        raise decks.DeckError(f"{path}: {WINDOW_SPEC} is in {rows[0].get('unit')!r}, where the deck reads ps")
    try:
        corners = {corner.name: corner for corner in char.load_corners(path)}
    except char.CharError as error:
        raise decks.DeckError(str(error)) from None
    if CORNER not in corners:
        raise decks.DeckError(f"{path}: no corner {CORNER}")
    return float(value), corners[CORNER]


def capacitances(pdk_root):
    """The deck's -rd values of unit capacitance, from the nominal section (variants ()) of the kit's
    Magic extraction rules, and the side halo of its style."""
    path = Path(pdk_root) / "ihp-sg13g2" / MAGIC_TECH
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise decks.DeckError(f"{path}: cannot read the kit's extraction rules ({error.strerror})") from None
    found = {}
    section = None
    for line in lines:
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "variants":
            section = " ".join(words[1:])
            continue
        if words[0] == "sidehalo" and len(words) == 2 and "side_halo" not in found:
            found["side_halo"] = words[1]
            continue
        if section != "()":
            continue
        first = LAYERS.get(" ".join(words[1:3]))
        second = LAYERS.get(" ".join(words[3:5]))
        if words[0] == "defaultareacap" and len(words) == 4 and first:
            found.setdefault(f"cap_{first}_area", words[3])
        elif words[0] == "defaultperimeter" and len(words) == 4 and first:
            found.setdefault(f"cap_{first}_perimeter", words[3])
        elif words[0] == "defaultsidewall" and len(words) == 5 and first:
            found.setdefault(f"cap_{first}_side", words[3])
            found.setdefault(f"cap_{first}_offset", words[4])
        elif words[0] == "defaultoverlap" and len(words) == 6 and (first, second) in OVERLAPS:
            found.setdefault(f"cap_{first}_over_{second}", words[5])
    wanted = ["side_halo"] + [f"cap_{layer}_{kind}" for layer in ("poly", "metal1", "metal2")
                              for kind in ("area", "perimeter", "side", "offset")]
    wanted += [f"cap_{upper}_over_{lower}" for upper, lower in OVERLAPS]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise decks.DeckError(f"{path}: no nominal {', '.join(missing)}")
    values = {}
    for key in wanted:
        try:
            values[key] = float(found[key])
        except ValueError:
            raise decks.DeckError(f"{path}: {key} is {found[key]!r}, not a number") from None
    return values


def declared_pairs(cells, sticks):
    """CELL:FIRST:SECOND for each cell whose stick in `sticks` declares a pair."""
    if sticks is None:
        return []
    entries = []
    for cell in cells:
        path = Path(sticks) / f"{cell}.stick"
        if not path.is_file():
            continue
        try:
            parsed = sticks_module.parse(path)
        except sticks_module.StickError as error:
            raise decks.DeckError(str(error)) from None
        for pair in parsed.pairs:
            entries.append(f"{cell}:{pair.first}:{pair.second}")
    return entries


def read_judged(path, cells):
    """judged CELL A B / not-judged CELL lines; every cell must be named."""
    path = Path(path)
    if not path.is_file():
        raise decks.DeckError(f"{path}: the deck wrote no list of judged cells")
    judged, not_judged, named = [], [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) == 4 and words[0] == "judged":
            judged.append(tuple(words[1:]))
            named.add(words[1])
        elif len(words) == 2 and words[0] == "not-judged":
            not_judged.append(words[1])
            named.add(words[1])
        else:
            raise decks.DeckError(f"{path}:{number}: garbled line {line!r}")
    if named != set(cells):
        raise decks.DeckError(f"{path}: names {', '.join(sorted(named)) or 'no cell'}, "
                              f"not {', '.join(sorted(cells))}")
    return judged, not_judged


def command(gds, report, judged, runs, arguments, klayout="klayout"):
    return [klayout, "-b", "-r", str(DECK),
            "-rd", f"gds={Path(gds).resolve()}", "-rd", f"report={Path(report).resolve()}",
            "-rd", f"judged={Path(judged).resolve()}", "-rd", f"runs={Path(runs).resolve()}"] + arguments


def deck_arguments(template, schem, limits, declared=(), ngspice="ngspice", pdk_root=None):
    """The -rd pairs of decks/pairing.lvs, after checking each value it reads."""
    if not isinstance(template, dense.Template):
        try:
            template = dense.load(template)
        except dense.TemplateError as error:
            raise decks.DeckError(str(error)) from None
    try:
        spacing = dense.convert("redundant.spacing", template.values.get("redundant.spacing"),
                                dense.SCHEMA["redundant.spacing"], template.path)
    except dense.TemplateError as error:
        raise decks.DeckError(str(error)) from None
    stated, corner = window(limits)
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise decks.DeckError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    models = char.mos_models(pdk_root)
    if not models.is_file():
        raise decks.DeckError(f"{models}: the kit's models are missing")
    init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise decks.DeckError(f"{init}: the kit's .spiceinit is missing")
    if shutil.which(ngspice) is None:
        raise decks.DeckError(f"cannot find {ngspice}")

    values = {
        "schem": Path(schem).resolve(), "redundant_spacing": spacing, "window_ps": stated,
        "vdd": corner.vdd, "temp": corner.temp, "process": corner.process, "models": models,
        "spiceinit": init, "ngspice": shutil.which(ngspice), "load_ff": LOAD_FF, "edge_ps": EDGE_PS,
        "settle_ns": SETTLE_NS, "band": BAND, "declared": ",".join(declared), **capacitances(pdk_root),
    }
    arguments = []
    for key, value in values.items():
        arguments += ["-rd", f"{key}={value}"]
    return arguments


def run(gds, template="tmpl/dense.toml", schem=None, sticks="cells", limits="signoff/cleat.limits.toml",
        run_dir=None, klayout="klayout", ngspice="ngspice", pdk_root=None):
    """decks/pairing.lvs on every cell of a GDS; a Report of findings."""
    if schem is None:
        raise decks.DeckError("the pairing deck needs the schematic netlists (schem=DIR)")
    gds = Path(gds)
    _, library = decks.cells_of(gds)
    cells = [cell.name for cell in library]
    schem = Path(schem)
    missing = decks.missing_schematics(schem, cells)
    if missing:
        raise decks.DeckError(f"no netlist in {schem} for {', '.join(missing)}")
    arguments = deck_arguments(template, schem, limits, declared_pairs(cells, sticks), ngspice, pdk_root)

    run_dir = decks.run_folder(run_dir, "lvs", gds)
    report = run_dir / "pairing.lyrdb"
    judged_path = run_dir / "judged.txt"
    log = run_dir / "pairing.log"
    for old in (report, judged_path):
        if old.exists():
            old.unlink()
    runs = run_dir / "runs"
    if runs.exists():
        shutil.rmtree(runs)

    try:
        done = subprocess.run(command(gds, report, judged_path, runs, arguments, klayout),
                              capture_output=True, text=True)
    except OSError as error:
        raise decks.DeckError(f"cannot start {klayout}: {error.strerror}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        # KLayout prints the script's own message on the first ERROR line, then a backtrace
        errors = [line for line in lines if line.startswith("ERROR:")][:1] or lines[-6:]
        raise decks.DeckError(f"decks/pairing.lvs stopped with exit {done.returncode} on {gds}; "
                              f"see {log}\n" + "\n".join(errors))
    findings = decks.read_report(report, RULES, cells)
    judged, not_judged = read_judged(judged_path, cells)
    return Report(findings, judged, not_judged)


def table(findings):
    """The findings as text lines, per rule and cell."""
    if not findings:
        return []
    rows = sorted(findings, key=lambda f: (RULES.index(f.rule) if f.rule in RULES else 99, f.cell, f.where))
    lines = [f"{'rule':<14} {'cell':<20} {'value':>9} {'limit':>9}  note"]
    for f in rows:
        note = re.sub(r" \([^()]*\)$", "", re.sub(r"^[^:]*: ", "", f.note))
        lines.append(f"{f.rule:<14} {f.cell:<20} {f.value:>9.4g} {f.limit:>9.4g}  {note}")
    return lines
