"""cleat pulse-check: Liberty's min_pulse_width against what signoff's glitch bench printed.

signoff's arcs check does not simulate a pulse width on a cell whose function copies its input,
so this compares each corner's min_pulse_width_high and _low on the filter's input with the
bench's {polarity}_min_pulse_ps: the widest of the shortest full-swing pulses of that polarity
over the bench's own load and each load it added on the output, which must reach the Liberty's
max_capacitance. report.json keeps only each row's worst figure, so the per-corner,
per-polarity widths are read from the bench's own logs in that report folder. The window in each
log must equal what signoff judged at that corner (spec/values.csv), which ties the logs to the
report.
"""

import csv
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .glitch import POLARITIES, SETTINGS, GlitchError, added_loads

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


def _pin(path, cell, pin):
    """The library group and the cell's pin group of a Liberty file."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise GlitchError(f"{path}: unreadable ({error.strerror})") from None
    except Exception as error:
        raise GlitchError(f"{path}: not Liberty ({error})") from None
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise GlitchError(f"{path}: {len(groups)} cells {cell}, not one" if groups else f"{path}: no cell {cell}")
    pins = groups[0].get_groups("pin", pin)
    if len(pins) != 1:
        raise GlitchError(f"{path}: {cell} has {len(pins)} pins {pin}" if pins else f"{path}: {cell} has no pin {pin}")
    return library, pins[0]


def liberty_widths(path, cell, pin):
    """min_pulse_width_high and _low of the pin, in ps."""
    library, pin_group = _pin(path, cell, pin)
    unit = library["time_unit"]
    scale = {"1ns": 1000.0, "1ps": 1.0}.get(str(unit).strip('"') if unit is not None else None)
    if scale is None:
        raise GlitchError(f"{path}: time_unit {unit!r} is not 1ns or 1ps")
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


def liberty_max_capacitance(path, cell, pin):
    """max_capacitance of an output pin, in pF."""
    library, pin_group = _pin(path, cell, pin)
    unit = library["capacitive_load_unit"]
    scales = {"pf": 1.0, "ff": 1e-3}
    try:
        scale = float(unit[0]) * scales[str(unit[1]).lower()]
    except (TypeError, ValueError, IndexError, KeyError):
        raise GlitchError(f"{path}: capacitive_load_unit {unit!r} is not a number of pf or ff") from None
    value = pin_group["max_capacitance"]
    if value is None:
        raise GlitchError(f"{path}: {cell} pin {pin} has no max_capacitance")
    try:
        limit = float(value) * scale
    except (TypeError, ValueError):
        raise GlitchError(f"{path}: {cell} max_capacitance {value!r} is not a number") from None
    if not math.isfinite(limit) or limit <= 0:
        raise GlitchError(f"{path}: {cell} max_capacitance {value!r} is not a capacitance")
    return limit


def widest_of(log, where):
    """Each polarity's {polarity}_min_pulse_ps, which must be the widest of the full-swing widths
    that the log prints for that polarity, and the greatest load added (0 pF with none)."""
    loads = added_loads(log)
    widths = {}
    for polarity in POLARITIES:
        names = [f"{polarity}_full_ps", *(f"load{number}_{polarity}_full_ps" for number in range(1, len(loads) + 1))]
        missing = [name for name in (*names, f"{polarity}_min_pulse_ps") if name not in log]
        if missing:
            raise GlitchError(f"{where}: the bench printed no {', '.join(missing)}")
        widest = max(log[name] for name in names)
        if not math.isclose(log[f"{polarity}_min_pulse_ps"], widest, rel_tol=1e-5):
            raise GlitchError(f"{where}: {polarity}_min_pulse_ps is {log[f'{polarity}_min_pulse_ps']:g} ps, but the"
                              f" widest full-swing {polarity} pulse it printed is {widest:g} ps")
        widths[polarity] = widest
    return widths, max(loads, default=0.0)


def compare(report_dir, liberty_paths, cell, pin, bench="glitch", row="filter_window",
            limit_ps=SETTINGS.resolution_ps, output="X"):
    """A Comparison for each corner and polarity; liberty_paths maps corner -> Liberty file. The
    bench must have searched with a load on the output up to the Liberty's max_capacitance."""
    report_dir = Path(report_dir)
    windows = judged_windows(report_dir, row)
    comparisons = []
    for corner, library in liberty_paths.items():
        where = report_dir / "spec" / bench / corner
        log = read_log(where / "command.log")
        if "window_ps" not in log:
            raise GlitchError(f"{where}: the bench printed no window_ps")
        widest, greatest = widest_of(log, where)
        if corner not in windows:
            raise GlitchError(f"{report_dir}: signoff judged {row} at no corner {corner}")
        if not math.isclose(windows[corner], log["window_ps"], rel_tol=1e-5):
            raise GlitchError(f"{report_dir}: at {corner} signoff judged a window of {windows[corner]:g} ps,"
                              f" but the bench's log says {log['window_ps']:g} ps")
        widths = liberty_widths(library, cell, pin)
        allowed = liberty_max_capacitance(library, cell, output)
        if greatest < allowed * (1 - 1e-6):
            raise GlitchError(f"{where}: the bench added at most {greatest:g} pF on {output}, but {library} allows"
                              f" {allowed:g} pF")
        for polarity in POLARITIES:
            comparisons.append(Comparison(corner, polarity, widths[polarity], widest[polarity], limit_ps))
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
