"""Time decks/library.drc against signoff's drc (the kit's KLayout deck) on the cells of one GDS.

A benchmark, not a test: it prints the times and their ratio and fails only when a run fails.
"""

import argparse
import json
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cleat import decks, template as dense  # noqa: E402

GOAL = 0.1


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(action):
    wall, cpu = time.monotonic(), children_cpu()
    result = action()
    return result, time.monotonic() - wall, children_cpu() - cpu


def kit_drc(report):
    """signoff's drc result from its report.json: the check's seconds, or an error."""
    try:
        drc = json.loads(Path(report).read_text())["checks"]["drc"]
        seconds = float(drc["seconds"])
        status = drc["status"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"signoff left no drc result in {report} ({error})") from None
    if status != "pass":
        raise ValueError(f"signoff's drc did not pass ({status})")
    if seconds <= 0:
        raise ValueError(f"signoff's drc took {seconds} s")
    return seconds


def summary(kit_seconds, deck_seconds, alone):
    """Lines of the per-cell table; alone maps each cell to the deck's time on it by itself."""
    count = len(alone)
    share = kit_seconds / count
    lines = [f"{'cell':<16} {'deck alone s':>12} {'kit share s':>12} {'ratio':>7}"]
    for cell, seconds in alone.items():
        lines.append(f"{cell:<16} {seconds:>12.2f} {share:>12.2f} {seconds / share:>7.3f}")
    whole = deck_seconds / kit_seconds
    lines.append(f"{'whole file':<16} {deck_seconds / count:>12.2f} {share:>12.2f} {whole:>7.3f}")
    lines.append(f"bench-deck: per cell over the whole file the deck takes {whole:.3f} of the kit's "
                 f"time (goal under {GOAL}); a cell judged alone takes "
                 f"{min(alone.values()) / share:.2f} to {max(alone.values()) / share:.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", help="e.g. build/lib.gds")
    parser.add_argument("--template", default="tmpl/dense.toml")
    parser.add_argument("--out", default="build/bench-deck")
    args = parser.parse_args()
    template = dense.load(args.template)
    out = Path(args.out)

    # the kit's deck, through signoff, on the file's cells
    try:
        folder, config, cells = decks.prepare(args.gds, template, out / "split")
    except decks.DeckError as error:
        sys.exit(f"bench-deck: {error}")
    done, kit_wall, kit_cpu = timed(lambda: subprocess.run(
        ["signoff", "run", str(config), "--only", "drc"], capture_output=True, text=True))
    report = Path("build/signoff") / decks.signoff_name(args.gds) / "report.json"
    try:
        kit_seconds = kit_drc(report)
    except ValueError as error:
        sys.exit(f"bench-deck: {error}\n{done.stdout}")

    # our deck on the whole file, then on each cell alone
    _, deck_wall, deck_cpu = timed(lambda: decks.run("drc", args.gds, template, run_dir=out / "all"))
    alone = {}
    for cell in cells:
        _, wall, _ = timed(lambda: decks.run("drc", folder / f"{cell}.gds", template,
                                             run_dir=out / cell))
        alone[cell] = wall

    print(f"bench-deck: {len(cells)} cells of {args.gds}; signoff's drc took {kit_seconds:.1f} s "
          f"({kit_wall:.1f} s wall, {kit_cpu:.1f} s CPU with its start)")
    print(f"bench-deck: decks/library.drc on the whole file took {deck_wall:.2f} s wall, "
          f"{deck_cpu:.2f} s CPU")
    for line in summary(kit_seconds, deck_wall, alone):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
