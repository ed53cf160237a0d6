"""Peak excursion of cleat_clkfilt_2's X against the pulse width on CLK, at one corner, into build/."""

import argparse
import csv
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from xml.sax.saxutils import escape

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cleat import char, glitch  # noqa: E402

# ss gives a full swing near 1700 ps on CLK, so this keeps every corner's window inside the sweep
LONGEST_PS = 2800.0
FIELDS = ("polarity", "duration_ps", "width_ps", "excursion", "verdict")
VERDICTS = ("swallowed", "partial", "full")
BANDS = (glitch.RAIL_SHARE, 1 - glitch.RAIL_SHARE)
COLOURS = {"high": "#1f5fa8", "low": "#c0392b"}
NAMES = {"high": "high pulse on a low CLK", "low": "low pulse on a high CLK"}


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    polarity: str
    duration_ps: float
    width_ps: float
    excursion: float
    verdict: str


# runs

def durations(floor_ps, longest_ps, count):
    if count < 2:
        raise SweepError(f"--points {count}: at least two durations are needed")
    if not floor_ps < longest_ps:
        raise SweepError(f"--longest-ps {longest_ps:g} is not above the search floor ({floor_ps:g} ps)")
    return [round(floor_ps + (longest_ps - floor_ps) * index / (count - 1), 1) for index in range(count)]


def excursion(polarity, peak, vdd):
    """How far X went from its rest rail towards the other one, as a share of the swing."""
    rest = glitch.rest_level(polarity, vdd)
    return (peak - rest) / (vdd - 2 * rest)


def point_of(polarity, duration_ps, values, label, vdd, where):
    verdict = glitch.judge(polarity, values, label, vdd, where)
    return Point(polarity, duration_ps, values[f"width_{label}"] * 1e12,
                 excursion(polarity, values[f"peak_{label}"], vdd), verdict)


def measure(setup, settings, polarity, duration_ps, folder, simulate):
    text, expected = glitch.deck(setup, settings, [(polarity, polarity, duration_ps)])
    run = simulate(char.Run(folder, text, expected))
    return point_of(polarity, duration_ps, run.values, polarity, setup.corner.vdd, folder)


def both_sides(points, corner):
    """Every polarity needs a swallowed pulse and a full swing, or the window is not in the plot."""
    for polarity in glitch.POLARITIES:
        found = {point.verdict for point in points if point.polarity == polarity}
        if "swallowed" not in found:
            raise SweepError(f"{polarity} pulses at {corner}: none is swallowed, not even the shortest")
        if "full" not in found:
            raise SweepError(f"{polarity} pulses at {corner}: none gives a full swing, raise --longest-ps")


def crossings(points, level):
    """For each polarity, the CLK widths of the last point below level and the first at or above it."""
    found = {}
    for polarity in glitch.POLARITIES:
        below = None
        for point in sorted((p for p in points if p.polarity == polarity), key=lambda p: p.width_ps):
            if point.excursion >= level:
                found[polarity] = (below, point.width_ps)
                break
            below = point.width_ps
        else:
            found[polarity] = (below, None)
    return found


# table

def write_csv(points, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(FIELDS)
        for point in points:
            writer.writerow([point.polarity, f"{point.duration_ps:.1f}", f"{point.width_ps:.2f}",
                             f"{point.excursion:.4f}", point.verdict])


def _number(text, name, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SweepError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: {name} {text!r} is not a number")
    return value


def read_csv(path):
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise SweepError(f"{path}: {error}") from None
    if not rows or tuple(rows[0]) != FIELDS:
        raise SweepError(f"{path}: the first line must be {','.join(FIELDS)}")
    points = []
    for number, row in enumerate(rows[1:], start=2):
        where = f"{path}:{number}"
        if len(row) != len(FIELDS) or any(not cell.strip() for cell in row):
            raise SweepError(f"{where}: {len(FIELDS)} values are needed, got {row}")
        polarity, duration, width, share, verdict = (cell.strip() for cell in row)
        if polarity not in glitch.POLARITIES:
            raise SweepError(f"{where}: polarity {polarity!r} is not one of {', '.join(glitch.POLARITIES)}")
        if verdict not in VERDICTS:
            raise SweepError(f"{where}: verdict {verdict!r} is not one of {', '.join(VERDICTS)}")
        duration_ps = _number(duration, "duration_ps", where)
        width_ps = _number(width, "width_ps", where)
        if duration_ps <= 0 or width_ps <= 0:
            raise SweepError(f"{where}: a pulse needs a positive duration and width")
        points.append(Point(polarity, duration_ps, width_ps, _number(share, "excursion", where), verdict))
    if not points:
        raise SweepError(f"{path}: no points")
    return points


# plot

WIDTH, HEIGHT = 760, 500
LEFT, RIGHT, TOP, BOTTOM = 80, 730, 60, 430
# a little room past both rails, because X overshoots its rail by a percent or two
Y_LOW, Y_HIGH = -0.05, 1.05


def tick_step(span, most=10):
    magnitude = 10 ** math.floor(math.log10(span / most))
    for multiple in (1, 2, 2.5, 5, 10):
        if span / (multiple * magnitude) <= most:
            return multiple * magnitude
    return 10 * magnitude


def svg(points, title):
    widest = max(point.width_ps for point in points)
    step = tick_step(widest)
    x_high = math.ceil(widest / step) * step

    def x_of(width):
        return LEFT + (RIGHT - LEFT) * width / x_high

    def y_of(share):
        share = min(max(share, Y_LOW), Y_HIGH)
        return BOTTOM - (BOTTOM - TOP) * (share - Y_LOW) / (Y_HIGH - Y_LOW)

    parts = [
        '<?xml version="1.0" encoding="UTF-8"?>',
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}"'
        f' viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="12">',
        f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
        f'<text x="{WIDTH / 2:g}" y="30" text-anchor="middle" font-size="15">{escape(title)}</text>',
    ]

    # grid and ticks
    for index in range(round(x_high / step) + 1):
        value = index * step
        x = x_of(value)
        parts.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{BOTTOM}" stroke="#e4e4e4"/>')
        parts.append(f'<line x1="{x:.1f}" y1="{BOTTOM}" x2="{x:.1f}" y2="{BOTTOM + 5}" stroke="black"/>')
        parts.append(f'<text x="{x:.1f}" y="{BOTTOM + 20}" text-anchor="middle">{value:g}</text>')
    for index in range(6):
        value = index / 5
        y = y_of(value)
        parts.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{RIGHT}" y2="{y:.1f}" stroke="#e4e4e4"/>')
        parts.append(f'<line x1="{LEFT - 5}" y1="{y:.1f}" x2="{LEFT}" y2="{y:.1f}" stroke="black"/>')
        parts.append(f'<text x="{LEFT - 9}" y="{y + 4:.1f}" text-anchor="end">{value:.1f}</text>')
    parts.append(f'<rect x="{LEFT}" y="{TOP}" width="{RIGHT - LEFT}" height="{BOTTOM - TOP}"'
                 ' fill="none" stroke="black"/>')

    # rail bands
    for share in BANDS:
        y = y_of(share)
        parts.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{RIGHT}" y2="{y:.1f}" stroke="#777"'
                     ' stroke-dasharray="6,4"/>')
        parts.append(f'<text x="{RIGHT - 4}" y="{y - 4:.1f}" text-anchor="end" fill="#555">{share:g}</text>')

    # curves
    for polarity in glitch.POLARITIES:
        ordered = sorted((p for p in points if p.polarity == polarity), key=lambda p: p.width_ps)
        if not ordered:
            continue
        colour = COLOURS[polarity]
        line = " ".join(f"{x_of(p.width_ps):.1f},{y_of(p.excursion):.1f}" for p in ordered)
        parts.append(f'<polyline points="{line}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        for point in ordered:
            parts.append(f'<circle cx="{x_of(point.width_ps):.1f}" cy="{y_of(point.excursion):.1f}" r="2.5"'
                         f' fill="{colour}"/>')

    # legend, in the top left where short pulses leave the plot empty
    legend_x, legend_y = LEFT + 14, y_of(0.8)
    parts.append(f'<rect x="{legend_x - 6}" y="{legend_y - 14:.1f}" width="190" height="44" fill="white"'
                 ' stroke="#999"/>')
    for index, polarity in enumerate(glitch.POLARITIES):
        y = legend_y + 20 * index
        colour = COLOURS[polarity]
        parts.append(f'<line x1="{legend_x}" y1="{y:.1f}" x2="{legend_x + 24}" y2="{y:.1f}" stroke="{colour}"'
                     ' stroke-width="1.5"/>')
        parts.append(f'<circle cx="{legend_x + 12}" cy="{y:.1f}" r="2.5" fill="{colour}"/>')
        parts.append(f'<text x="{legend_x + 32}" y="{y + 4:.1f}">{escape(NAMES[polarity])}</text>')

    # axis labels
    parts.append(f'<text x="{(LEFT + RIGHT) / 2:g}" y="{BOTTOM + 45}" text-anchor="middle">'
                 'CLK pulse width at VDD/2 (ps)</text>')
    middle = (TOP + BOTTOM) / 2
    parts.append(f'<text x="24" y="{middle:g}" text-anchor="middle" transform="rotate(-90 24 {middle:g})">'
                 'X peak excursion (share of VDD from rest)</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# the sweep

def sweep(args):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    corners = {corner.name: corner for corner in char.load_corners(args.limits)}
    if args.corner not in corners:
        raise SweepError(f"{args.limits}: no corner {args.corner} (there are {', '.join(corners)})")
    corner = corners[args.corner]
    if args.jobs < 1:
        raise SweepError(f"--jobs {args.jobs}: at least one worker is needed")
    settings = glitch.SETTINGS
    plan = [(polarity, duration) for polarity in glitch.POLARITIES
            for duration in durations(settings.floor_ps, args.longest_ps, args.points)]

    setup = glitch.bench(corner, glitch.model_header(corner, pdk_root), args.netlist, args.buffer)
    out = Path(args.out)
    runs = out / corner.name
    simulate = glitch.simulator(pdk_root, char.Gate(args.jobs))

    # one thread a run; the gate keeps the ngspice runs to --jobs
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(plan)) as pool:
        futures = [pool.submit(measure, setup, settings, polarity, duration,
                               runs / f"{polarity}_{duration:.1f}ps", simulate)
                   for polarity, duration in plan]
        points, errors = [], []
        for future in futures:
            try:
                points.append(future.result())
            except char.CharError as error:
                errors.append(str(error))
    seconds = time.monotonic() - started
    if errors:
        raise SweepError(errors[0] + (f" (and {len(errors) - 1} more failed runs)" if len(errors) > 1 else ""))
    if len(points) != len(plan):
        raise SweepError(f"{len(plan)} runs planned, {len(points)} came back")
    both_sides(points, corner.name)

    # the plot is drawn from the table as read back, so a table that cannot be read fails here
    out.mkdir(parents=True, exist_ok=True)
    table = out / f"{corner.name}.csv"
    picture = out / f"{corner.name}.svg"
    write_csv(points, table)
    points = read_csv(table)
    title = f"{setup.cell} at {corner.name} ({corner.vdd:g} V, {corner.temp:g} \u00b0C)"
    picture.write_text(svg(points, title), encoding="utf-8")

    for point in points:
        print(f"{corner.name} {point.polarity:<4} source {point.duration_ps:7.1f} ps  CLK {point.width_ps:7.1f} ps"
              f"  excursion {point.excursion:6.3f}  {point.verdict}")
    for level in BANDS:
        for polarity, (below, above) in crossings(points, level).items():
            span = f"between {below:.1f} and {above:.1f} ps" if below is not None and above is not None \
                else "outside the sweep"
            print(f"{corner.name} {polarity:<4} excursion reaches {level:g} {span} on CLK")
    print(f"glitch_sweep: {len(plan)} ngspice runs in {seconds:.1f} s on {args.jobs} workers")
    print(f"glitch_sweep: wrote {table}")
    print(f"glitch_sweep: wrote {picture}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="cleat_clkfilt_2's X excursion against CLK pulse width")
    parser.add_argument("--corner", default="tt", help="a corner of the limits file")
    parser.add_argument("--limits", default="signoff/cleat.limits.toml", help="the corners")
    parser.add_argument("--netlist", default="build/extracted/cleat_clkfilt_2.spice")
    parser.add_argument("--buffer", default="build/extracted/cleat_clkbuf_2.spice",
                        help="the clock buffer that drives and loads the filter")
    parser.add_argument("--points", type=int, default=40, help="source durations for each polarity")
    parser.add_argument("--longest-ps", type=float, default=LONGEST_PS,
                        help=f"longest source duration; the shortest is the search floor (default {LONGEST_PS:g})")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: the cores this process may use)")
    parser.add_argument("--out", default="build/glitch_sweep", help="CORNER.csv, CORNER.svg and CORNER/ runs")
    args = parser.parse_args(argv)
    try:
        return sweep(args)
    except (char.CharError, SweepError) as error:
        print(f"glitch_sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
