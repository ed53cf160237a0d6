"""cleat pulse-check: Liberty's min_pulse_width against what signoff's glitch bench printed.

signoff's arcs check does not simulate a pulse width on a cell whose function copies its input,
so this compares each corner's min_pulse_width_high and _low on the filter's input with the
shortest full-swing pulse of that polarity from the glitch bench's run in the same signoff
report. report.json keeps only each row's worst figure, so the per-corner, per-polarity widths
are read from the bench's own logs in that report folder. The window in each log must equal
what signoff judged at that corner (spec/values.csv), which ties the logs to the report.
"""

import csv
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .glitch import POLARITIES, SETTINGS, GlitchError

_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


@dataclass
class Comparison:
    corner: str
    polarity: str
    liberty_ps: float
    bench_ps: float
    limit_ps: float

    @property
    def passed(self):
        # rounded to 1e-6 ps, so a difference of exactly one step is not lost to binary fractions
        return round(abs(self.liberty_ps - self.bench_ps), 6) <= self.limit_ps


def read_log(path):
    """name = number lines; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise GlitchError(f"{path}: no log of the glitch bench")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = _LINE.match(line.strip())
        if not match:
            raise GlitchError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise GlitchError(f"{path}:{number}: {match.group(1)} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise GlitchError(f"{path}:{number}: {match.group(1)} = {match.group(2)}")
        if match.group(1) in values:
            raise GlitchError(f"{path}:{number}: {match.group(1)} is printed twice")
        values[match.group(1)] = value
    return values


def judged_windows(report_dir, row):
    """The row's value at each corner, as signoff judged it; the spec check must have run."""
    report_dir = Path(report_dir)
    report = report_dir / "report.json"
    try:
        data = json.loads(report.read_text())
        checks = data["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GlitchError(f"{report}: unreadable ({error})") from None
    if "spec" not in checks:
        raise GlitchError(f"{report}: signoff did not run its spec check")
    items = {item.get("name"): item for item in checks["spec"].get("items", [])}
    if row not in items:
        raise GlitchError(f"{report}: the spec check has no row {row}")
    table = report_dir / "spec" / "values.csv"
    try:
        with table.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise GlitchError(f"{table}: unreadable ({error.strerror})") from None
    found = {}
    for entry in rows:
        if entry.get("row") != row:
            continue
        try:
            found[entry["where"]] = float(entry["value"])
        except (KeyError, TypeError, ValueError):
            raise GlitchError(f"{table}: garbled {row} line {entry}") from None
    return found


def liberty_widths(path, cell, pin):
    """min_pulse_width_high and _low of the pin, in ps."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise GlitchError(f"{path}: unreadable ({error.strerror})") from None
    except Exception as error:
        raise GlitchError(f"{path}: not Liberty ({error})") from None
    unit = library["time_unit"]
    scale = {"1ns": 1000.0, "1ps": 1.0}.get(str(unit).strip('"') if unit is not None else None)
    if scale is None:
        raise GlitchError(f"{path}: time_unit {unit!r} is not 1ns or 1ps")
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise GlitchError(f"{path}: {len(groups)} cells {cell}, not one" if groups else f"{path}: no cell {cell}")
    pins = groups[0].get_groups("pin", pin)
    if len(pins) != 1:
        raise GlitchError(f"{path}: {cell} has {len(pins)} pins {pin}" if pins else f"{path}: {cell} has no pin {pin}")
    pin_group = pins[0]
    widths = {}
    for polarity in POLARITIES:
        value = pin_group[f"min_pulse_width_{polarity}"]
        if value is None:
            raise GlitchError(f"{path}: {cell} pin {pin} has no min_pulse_width_{polarity}")
        try:
            widths[polarity] = float(value) * scale
        except (TypeError, ValueError):
            raise GlitchError(f"{path}: {cell} min_pulse_width_{polarity} {value!r} is not a number") from None
    return widths


def compare(report_dir, liberty_paths, cell, pin, bench="glitch", row="filter_window",
            limit_ps=SETTINGS.resolution_ps):
    """A Comparison for each corner and polarity; liberty_paths maps corner -> Liberty file."""
    report_dir = Path(report_dir)
    windows = judged_windows(report_dir, row)
    comparisons = []
    for corner, library in liberty_paths.items():
        log = read_log(report_dir / "spec" / bench / corner / "command.log")
        missing = [name for name in ("window_ps", *(f"{polarity}_full_ps" for polarity in POLARITIES))
                   if name not in log]
        if missing:
            raise GlitchError(f"{report_dir / 'spec' / bench / corner}: the bench printed no {', '.join(missing)}")
        if corner not in windows:
            raise GlitchError(f"{report_dir}: signoff judged {row} at no corner {corner}")
        if not math.isclose(windows[corner], log["window_ps"], rel_tol=1e-5):
            raise GlitchError(f"{report_dir}: at {corner} signoff judged a window of {windows[corner]:g} ps,"
                              f" but the bench's log says {log['window_ps']:g} ps")
        widths = liberty_widths(library, cell, pin)
        for polarity in POLARITIES:
            comparisons.append(Comparison(corner, polarity, widths[polarity], log[f"{polarity}_full_ps"],
                                          limit_ps))
    if not comparisons:
        raise GlitchError("no corner to compare")
    return comparisons


def table(comparisons):
    lines = [f"{'corner':<7}{'pulse':<6}{'Liberty (ps)':>14}{'bench (ps)':>12}{'difference':>12}  verdict"]
    for item in comparisons:
        verdict = "pass" if item.passed else f"FAIL (more than {item.limit_ps:g} ps)"
        lines.append(f"{item.corner:<7}{item.polarity:<6}{item.liberty_ps:>14.2f}{item.bench_ps:>12.2f}"
                     f"{item.liberty_ps - item.bench_ps:>12.2f}  {verdict}")
    return lines
