"""Time decks/pairing.lvs against signoff's lvs (Magic and netgen) on the cells of one GDS.

A benchmark, not a test: it prints the times and fails only when a run fails.
"""

import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cleat import decks, template as dense  # noqa: E402


def kit_lvs(report):
    """signoff's lvs seconds from its report.json; anything but a pass is an error."""
    try:
        lvs = json.loads(Path(report).read_text())["checks"]["lvs"]
        seconds = float(lvs["seconds"])
        status = lvs["status"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"signoff left no lvs result in {report} ({error})") from None
    if status != "pass":
        raise ValueError(f"signoff's lvs did not pass ({status})")
    return seconds


def deck_split(log):
    """Seconds after loading and seconds in ngspice, from the deck's last line."""
    match = re.search(r"findings, ([0-9.]+) s after loading, ([0-9.]+) s of it in ngspice", Path(log).read_text())
    if not match:
        raise ValueError(f"{log}: no timing line from decks/pairing.lvs")
    return float(match.group(1)), float(match.group(2))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+", help="GDS files, judged as one (e.g. the filter's and the tap's)")
    parser.add_argument("--schem", default="build/netlists")
    parser.add_argument("--template", default="tmpl/dense.toml")
    parser.add_argument("--out", default="build/bench-pairing")
    parser.add_argument("--repeat", type=int, default=3)
    args = parser.parse_args()
    template = dense.load(args.template)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if len(args.gds) > 1:
        layout = db.Layout()
        for path in args.gds:
            layout.read(path)
        args.gds = out / "cells.gds"
        layout.write(str(args.gds))
    else:
        args.gds = Path(args.gds[0])

    try:
        folder, config, cells = decks.prepare(args.gds, template, out / "split", command="lvs", schem=args.schem)
    except decks.DeckError as error:
        sys.exit(f"bench-pairing: {error}")
    report = Path("build/signoff") / decks.signoff_name(args.gds, "lvs") / "report.json"

    rows = []
    for number in range(args.repeat):
        start = time.monotonic()
        done = subprocess.run(["signoff", "run", str(config), "--only", "lvs"], capture_output=True, text=True)
        kit_wall = time.monotonic() - start
        try:
            kit_seconds = kit_lvs(report)
        except ValueError as error:
            sys.exit(f"bench-pairing: {error}\n{done.stdout}")
        start = time.monotonic()
        try:
            findings = decks.run("lvs", args.gds, template, run_dir=out / f"deck{number}", schem=args.schem)
        except decks.DeckError as error:
            sys.exit(f"bench-pairing: {error}")
        deck_wall = time.monotonic() - start
        inside, ngspice = deck_split(out / f"deck{number}" / "pairing.log")
        rows.append((kit_seconds, kit_wall, deck_wall, inside, ngspice, len(findings)))

    print(f"bench-pairing: {len(cells)} cells of {args.gds} ({', '.join(cells)}), {args.repeat} runs each")
    print(f"{'run':>3} {'signoff lvs s':>13} {'with start s':>12} {'deck s':>8} {'after load s':>12} "
          f"{'ngspice s':>9} {'findings':>8}")
    for number, (kit, kit_wall, deck, inside, ngspice, count) in enumerate(rows):
        print(f"{number:>3} {kit:>13.2f} {kit_wall:>12.2f} {deck:>8.2f} {inside:>12.2f} {ngspice:>9.2f} {count:>8}")
    best = min(rows, key=lambda row: row[2])
    print(f"bench-pairing: fastest deck run {best[2]:.2f} s ({best[4]:.2f} s of it in ngspice) against "
          f"signoff's lvs {min(row[0] for row in rows):.2f} s ({min(row[1] for row in rows):.2f} s with its start)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
