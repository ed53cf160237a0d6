import importlib.util
import xml.etree.ElementTree as ElementTree

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("glitch_sweep", ROOT / "scripts" / "glitch_sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

POINTS = CASES / "glitch_sweep" / "points.csv"
SVG = "{http://www.w3.org/2000/svg}"
VDD = 1.2


def values(peak, rest, end):
    return {"width_pulse": 900e-12, "peak_pulse": peak, "rest_pulse": rest, "end_pulse": end}


# excursion

@pytest.mark.parametrize("polarity, peak, share", [
    ("high", 0.3 * VDD, 0.3),
    ("low", 0.3 * VDD, 0.7),
    ("high", 0.0, 0.0),
    ("low", VDD, 0.0),
    ("high", VDD, 1.0),
    ("low", 0.0, 1.0),
])
def test_excursion_from_rest_rail(polarity, peak, share):
    assert sweep.excursion(polarity, peak, VDD) == pytest.approx(share)


def test_point_of_a_partial_pulse_each_way():
    high = sweep.point_of("high", 850.0, values(0.3 * VDD, 0.0, 0.0), "pulse", VDD, "run")
    low = sweep.point_of("low", 850.0, values(0.3 * VDD, VDD, VDD), "pulse", VDD, "run")
    assert (high.excursion, high.verdict) == (pytest.approx(0.3), "partial")
    assert (low.excursion, low.verdict) == (pytest.approx(0.7), "partial")
    assert high.width_ps == pytest.approx(900.0)


def test_point_of_an_output_that_holds_names_the_run():
    with pytest.raises(sweep.glitch.GlitchError, match="high_930.0ps"):
        sweep.point_of("high", 930.0, values(VDD, 0.0, VDD), "pulse", VDD, "high_930.0ps")


# table

def test_made_up_table_is_read():
    points = sweep.read_csv(POINTS)
    assert len(points) == 9
    assert points[2] == sweep.Point("high", 860.0, 914.3, 0.22, "partial")


@pytest.mark.parametrize("name, message", [
    ("garbled.csv", r"garbled.csv:3: excursion '0.22.0' is not a number"),
    ("missing.csv", r"missing.csv:3: 5 values are needed"),
    ("short.csv", r"short.csv:3: 5 values are needed"),
])
def test_bad_row_fails(name, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_csv(CASES / "glitch_sweep" / name)


def test_table_round_trip(tmp_path):
    points = sweep.read_csv(POINTS)
    sweep.write_csv(points, tmp_path / "tt.csv")
    assert sweep.read_csv(tmp_path / "tt.csv") == points


# plot

def test_svg_is_well_formed_with_a_line_a_polarity():
    points = sweep.read_csv(POINTS)
    root = ElementTree.fromstring(sweep.svg(points, "cleat_clkfilt_2 at tt (1.2 V, 25 \u00b0C)"))
    assert root.tag == f"{SVG}svg"
    lines = root.findall(f"{SVG}polyline")
    assert len(lines) == 2
    assert [len(line.get("points").split()) for line in lines] == [5, 4]
    texts = [text.text for text in root.iter(f"{SVG}text")]
    assert "0.1" in texts and "0.9" in texts
    assert "CLK pulse width at VDD/2 (ps)" in texts
    assert sweep.NAMES["high"] in texts and sweep.NAMES["low"] in texts


def test_svg_keeps_overshoot_inside_the_frame():
    points = sweep.read_csv(POINTS)
    root = ElementTree.fromstring(sweep.svg(points, "overshoot"))
    for line in root.findall(f"{SVG}polyline"):
        for pair in line.get("points").split():
            x, y = (float(number) for number in pair.split(","))
            assert sweep.LEFT <= x <= sweep.RIGHT
            assert sweep.TOP <= y <= sweep.BOTTOM


# sweep plan and checks

def test_durations_span_floor_to_longest():
    found = sweep.durations(100.0, 2800.0, 40)
    assert len(found) == 40
    assert (found[0], found[-1]) == (100.0, 2800.0)
    assert found == sorted(set(found))


@pytest.mark.parametrize("floor, longest, count, message", [
    (100.0, 2800.0, 1, "at least two"),
    (100.0, 100.0, 40, "not above the search floor"),
])
def test_durations_refused(floor, longest, count, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.durations(floor, longest, count)


def test_both_sides_of_the_window_are_needed():
    points = sweep.read_csv(POINTS)
    sweep.both_sides(points, "tt")
    short = [point for point in points if point.verdict != "full" or point.polarity == "high"]
    with pytest.raises(sweep.SweepError, match="low pulses at tt: none gives a full swing"):
        sweep.both_sides(short, "tt")


def test_crossings_bracket_the_bands():
    points = sweep.read_csv(POINTS)
    assert sweep.crossings(points, 0.1) == {"high": (854.2, 914.3), "low": (979.8, 1049.9)}
    assert sweep.crossings(points, 0.9) == {"high": (914.3, 984.1), "low": (979.8, 1049.9)}
