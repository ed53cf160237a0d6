# decks/pairing.lvs's verdicts on the pulse and step measurements, from a stand-in ngspice

import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from cleat import decks, pairing

from conftest import ROOT, TEMPLATE, require

FILTER = ROOT / "build" / "gds" / "cleat_clkfilt_2.gds"
NETLISTS = ROOT / "build" / "netlists"
VDD = 1.32
BAND = 0.1 * VDD

# a filter at rest: X low before the high pulse and high before the low one, B on A after each step
QUIET = {"rest_h": 0.0, "high_h": 0.01, "low_h": -0.01, "rest_l": VDD, "high_l": VDD + 0.01, "low_l": VDD - 0.01,
         "a_r": VDD, "b_r": VDD, "a_f": 0.0, "b_f": 0.0}

CASES = {
    "quiet": {},
    "high_at_band": {"high_h": BAND - 0.001},
    "high_past_band": {"high_h": BAND + 0.001},
    "low_past_band": {"low_l": VDD - BAND - 0.001},
    "high_worse": {"high_h": 0.35 * VDD, "low_l": 0.8 * VDD},
    "low_worse": {"high_h": 0.2 * VDD, "low_l": 0.7 * VDD},
    "rest_off_rail": {"rest_h": BAND + 0.001, "high_h": BAND + 0.001},
    "rise_at_band": {"b_r": VDD - BAND + 0.001},
    "rise_past_band": {"b_r": VDD - BAND - 0.001},
    "fall_past_band": {"b_f": BAND + 0.001},
    "twice": {"twice": True},
}


def stand_in(folder, values, twice=False):
    """An executable that prints the measurements as ngspice's batch mode does."""
    lines = [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    if twice:
        lines.append(lines[0])
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'END'\n" + "\n".join(lines) + "\nEND\n")
    script.chmod(0o755)
    return script


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    require(FILTER, "make cells")
    root = tmp_path_factory.mktemp("pairing_bench")

    def judge(case):
        folder = root / case
        folder.mkdir()
        edits = dict(CASES[case])
        twice = edits.pop("twice", False)
        ngspice = stand_in(folder, dict(QUIET, **edits), twice)
        try:
            return pairing.run(FILTER, TEMPLATE, schem=NETLISTS, sticks=None, run_dir=folder / "deck",
                               ngspice=str(ngspice))
        except decks.DeckError as error:
            return error

    with ThreadPoolExecutor(max_workers=min(4, len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(CASES, pool.map(judge, CASES)))


def only(report):
    assert not isinstance(report, Exception), f"the deck could not run: {report}"
    return [(finding.rule, pytest.approx(finding.value, abs=1e-9), finding.limit) for finding in report]


def test_quiet_filter_passes(outcomes):
    assert only(outcomes["quiet"]) == []


def test_pulse_at_the_band(outcomes):
    assert only(outcomes["high_at_band"]) == []


@pytest.mark.parametrize("case, value", [("high_past_band", 0.1008), ("low_past_band", 0.1008)])
def test_pulse_past_the_band(outcomes, case, value):
    assert only(outcomes[case]) == [("pair.window", value, 0.1)]


@pytest.mark.parametrize("case, value", [("high_worse", 0.35), ("low_worse", 0.3)])
def test_worse_polarity_is_reported(outcomes, case, value):
    assert only(outcomes[case]) == [("pair.window", value, 0.1)]


def test_output_off_its_rail_at_rest(outcomes):
    [finding] = outcomes["rest_off_rail"]
    assert (finding.rule, finding.value) == ("pair.window", 1.0)
    assert "rests off its rail before the high pulse" in finding.note


def test_step_at_the_band(outcomes):
    assert only(outcomes["rise_at_band"]) == []


@pytest.mark.parametrize("case, edge", [("rise_past_band", "rising"), ("fall_past_band", "falling")])
def test_step_past_the_band(outcomes, case, edge):
    [finding] = outcomes[case]
    assert (finding.rule, finding.value, finding.limit) == ("pair.distinct", 0.1008, 0.1)
    assert f"after a {edge} step B is" in finding.note


def test_measurement_printed_twice(outcomes):
    error = outcomes["twice"]
    assert isinstance(error, decks.DeckError)
    assert "rest_h measured twice" in str(error)
