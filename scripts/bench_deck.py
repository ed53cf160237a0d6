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
    report = Path("build/signoff") / f"drc-{Path(args.gds).stem}" / "report.json"
    try:
        drc = json.loads(report.read_text())["checks"]["drc"]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"bench-deck: signoff left no drc result in {report} ({error})\n{done.stdout}")
    if drc["status"] != "pass":
        sys.exit(f"bench-deck: signoff's drc did not pass on {args.gds}\n{done.stdout}")

    # our deck on the whole file, then on each cell alone
    _, deck_wall, deck_cpu = timed(lambda: decks.run("drc", args.gds, template, run_dir=out / "all"))
    alone = {}
    for cell in cells:
        _, wall, _ = timed(lambda: decks.run("drc", folder / f"{cell}.gds", template,
                                             run_dir=out / cell))
        alone[cell] = wall

    count = len(cells)
    kit_share = drc["seconds"] / count
    print(f"bench-deck: {count} cells of {args.gds}; signoff's drc took {drc['seconds']:.1f} s "
          f"({kit_wall:.1f} s wall, {kit_cpu:.1f} s CPU with its start)")
    print(f"bench-deck: decks/library.drc on the whole file took {deck_wall:.2f} s wall, "
          f"{deck_cpu:.2f} s CPU")
    print(f"{'cell':<16} {'deck alone s':>12} {'kit share s':>12} {'ratio':>7}")
    for cell in cells:
        print(f"{cell:<16} {alone[cell]:>12.2f} {kit_share:>12.2f} {alone[cell] / kit_share:>7.3f}")
    whole = deck_wall / drc["seconds"]
    print(f"{'whole file':<16} {deck_wall / count:>12.2f} {kit_share:>12.2f} {whole:>7.3f}")
    print(f"bench-deck: per cell over the whole file the deck takes {whole:.3f} of the kit's time "
          f"(goal under {GOAL}); a cell judged alone takes "
          f"{min(alone.values()) / kit_share:.2f} to {max(alone.values()) / kit_share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
