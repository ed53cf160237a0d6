# the sizing study's keeper check: its crossings, margins and least margin

import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("clkfilt_sizing", ROOT / "scripts" / "clkfilt_sizing.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)


def levels(fall, rise, trip=0.5):
    return {"fall": fall, "rise": rise, "trip": trip}


def test_keeper_check_runs_slow_and_cold():
    assert sizing.CORNERS["ss_1.08V_-40C"] == ("mos_ss", 1.08, -40)
    assert len(sizing.KEEPER_CORNERS) == 5 * 3 * 3
    assert {corner.split("_")[0] for corner in sizing.KEEPER_CORNERS} == {"tt", "ss", "ff", "sf", "fs"}


def test_margin_signs():
    # Y short of the trip point on either flip is the keeper winning
    assert sizing.keeper_margins(levels(0.6, 0.4)) == pytest.approx({"fall": -0.1, "rise": -0.1})
    assert sizing.keeper_margins(levels(0.4, 0.6)) == pytest.approx({"fall": 0.1, "rise": 0.1})


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    fights = {"ss_1.08V_-40C": levels(0.55, 0.80), "tt_1.20V_25C": levels(0.35, 0.62),
              "sf_1.08V_-40C": levels(0.52, 0.90), "fs_1.08V_-40C": levels(0.30, 0.58)}
    fights = dict(list(fights.items())[::order])
    found = {(label, flip): (round(margin, 6), corner) for label, flip, margin, corner in sizing.keeper_worst(fights)}
    assert found == {("spec", "fall"): (-0.05, "ss_1.08V_-40C"), ("spec", "rise"): (0.12, "tt_1.20V_25C"),
                     ("sf/fs", "fall"): (-0.02, "sf_1.08V_-40C"), ("sf/fs", "rise"): (0.08, "fs_1.08V_-40C")}
