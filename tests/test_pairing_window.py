# pair.window's pulse test against the glitch search at ff, on the deck's own extraction

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cleat import decks, pulse_check

from conftest import ROOT, TEMPLATE, require

FILTER = ROOT / "build" / "gds" / "cleat_clkfilt_2.gds"
NETLISTS = ROOT / "build" / "netlists"
LIMITS = ROOT / "signoff" / "cleat.limits.toml"
# the search that cleat char runs on signoff's extraction (build/extracted)
SEARCH = ROOT / "build" / "char" / "ff" / "cleat_clkfilt_2" / "glitch" / "figures.txt"

# (polarity the pulse has, figure it is scaled from, scale, whether X must stay on its rail)
PULSES = {
    "high_short": ("high", "swallowed", 0.95, True),
    "low_short": ("low", "swallowed", 0.95, True),
    "high_long": ("high", "full", 1.05, False),
    "low_long": ("low", "full", 1.05, False),
}
OTHER = {"high": "low", "low": "high"}


def limits_with_window(folder, width_ps):
    """The specification with filter_window's minimum set to width_ps."""
    text, count = re.subn(r'(name = "filter_window"\n(?:[a-z_]+ = .*\n)*?min = )[0-9.]+',
                          rf"\g<1>{width_ps:.1f}", LIMITS.read_text())
    assert count == 1, "filter_window's min not found in the limits"
    path = folder / "limits.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """Each pulse with its own polarity's figure and with the other's, run side by side once."""
    require(FILTER, "make cells")
    require(SEARCH, "make liberty")
    search = pulse_check.read_log(SEARCH)
    root = tmp_path_factory.mktemp("pair_window")
    jobs = {}
    for swapped in (False, True):
        for name, (polarity, figure, scale, _) in PULSES.items():
            source = OTHER[polarity] if swapped else polarity
            width = scale * search[f"{source}_{figure}_ps"]
            folder = root / f"{name}_{'swapped' if swapped else 'own'}"
            folder.mkdir()
            jobs[(name, swapped)] = (folder, limits_with_window(folder, width), width)

    def judge(key):
        folder, limits, width = jobs[key]
        decks.run("lvs", FILTER, TEMPLATE, run_dir=folder / "deck", schem=NETLISTS, sticks=None, limits=limits)
        return width, pulse_check.read_log(folder / "deck" / "runs" / "cleat_clkfilt_2" / "figures.txt")

    with ThreadPoolExecutor(max_workers=min(4, len(os.sched_getaffinity(0)))) as pool:
        results = dict(zip(jobs, pool.map(judge, jobs)))
    return results


def held(name, figures):
    polarity, _, _, stays = PULSES[name]
    excursion = figures[f"{polarity}_excursion"]
    return excursion <= 0.1 if stays else excursion >= 0.9


@pytest.mark.parametrize("name", sorted(PULSES))
def test_pulse_agrees_with_the_search(outcomes, name):
    width, figures = outcomes[(name, False)]
    polarity = PULSES[name][0]
    assert held(name, figures), f"{name}: {width:.1f} ps moved X {figures[f'{polarity}_excursion']:.3f} of VDD"


def test_swapped_polarities_disagree(outcomes):
    verdicts = {name: held(name, outcomes[(name, True)][1]) for name in PULSES}
    assert not all(verdicts.values()), f"every pulse agreed with the other polarity's figures: {verdicts}"
