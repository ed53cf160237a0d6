# cleat_clkfilt_2's min_pulse_width at every load that its Liberty allows on X

import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

from cleat import char, glitch, pulse_check
from cleat.char import Corner
from cleat.glitch import GlitchError, Settings

from conftest import CASES, ROOT, require

CORNERS = {corner.name: corner for corner in char.load_corners(ROOT / "signoff" / "cleat.limits.toml")}
EXTRACTED = ROOT / "build" / "extracted"
# the share of the Liberty's figure that the re-simulation tolerance of the specification allows
MARGIN = 1.05
# added to the four loads: none, a third, two thirds and all of X's max_capacitance
SHARES = (0.0, 1 / 3, 2 / 3, 1.0)


def liberty_of(corner):
    return ROOT / "build" / "liberty" / f"cleat_dense_{corner}.lib"


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """Every corner's points, the corners side by side on one pool of workers."""
    for path in (EXTRACTED / "cleat_clkfilt_2.spice", EXTRACTED / "cleat_clkbuf_2.spice"):
        require(path, "make extracted")
    pdk_root = os.environ["PDK_ROOT"]
    simulate = glitch.simulator(pdk_root, char.Gate(len(os.sched_getaffinity(0))))
    folder = tmp_path_factory.mktemp("loads")

    def one(corner):
        require(liberty_of(corner.name), "make liberty")
        stated = pulse_check.liberty_widths(liberty_of(corner.name), "cleat_clkfilt_2", "CLK")
        limit = pulse_check.liberty_max_capacitance(liberty_of(corner.name), "cleat_clkfilt_2", "X")
        setup = glitch.bench(corner, glitch.model_header(corner, pdk_root), EXTRACTED / "cleat_clkfilt_2.spice",
                             EXTRACTED / "cleat_clkbuf_2.spice")
        widths = {polarity: MARGIN * stated[polarity] for polarity in glitch.POLARITIES}
        return limit, glitch.load_check(setup, widths, [share * limit for share in SHARES], folder / corner.name,
                                        simulate)

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        futures = {name: pool.submit(one, corner) for name, corner in CORNERS.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_min_pulse_width_holds_up_to_max_capacitance(checked, corner):
    limit, points = checked[corner]
    print(f"{corner}: {MARGIN:g} x min_pulse_width, X on four cleat_clkbuf_2 inputs and up to"
          f" max_capacitance {limit:g} pF")
    print("\n".join(glitch.load_lines(points)))
    # the plain buffer must swing fully somewhere in each polarity, or nothing is judged
    for polarity in glitch.POLARITIES:
        assert any(item.judged for item in points if item.polarity == polarity)
    failed = [item for item in points if not item.passed]
    assert not failed, "\n".join(glitch.load_lines(failed))


# the check on a stand-in: a filter whose shortest full-swing pulse grows with the added load

class LoadedStandIn:
    """The input's pulse is `offset` ps wider than the source's duration; the filter (cell
    stand_filter) swings fully from passes + slope x added pF and not at all below it less 50 ps,
    the buffer (cell stand_buffer) from buffer_passes; offset_per_pf widens the input's pulse
    with the added load, which no real bench does."""

    def __init__(self, passes, slope, buffer_passes=100.0, offset=10.0, offset_per_pf=0.0, back=True, vdd=1.2):
        self.passes, self.slope, self.buffer_passes = passes, slope, buffer_passes
        self.offset, self.offset_per_pf, self.back, self.vdd = offset, offset_per_pf, back, vdd
        self.lock = threading.Lock()
        self.stops = []

    def __call__(self, run):
        start = float(re.search(r"exp\(\S+ \S+ ([0-9.e+-]+)p", run.deck).group(1))
        label, stop = re.search(r"^vsrc_(\w+) \S+ 0 exp\(\S+ \S+ \S+ \S+ ([0-9.e+-]+)p", run.deck, re.M).groups()
        added = re.search(rf"^cadded_{label} \S+ 0 ([0-9.e+-]+)p", run.deck, re.M)
        added = float(added.group(1)) if added else 0.0
        with self.lock:
            self.stops.append((added, float(re.search(r"^\.tran 1p ([0-9.e+-]+)p", run.deck, re.M).group(1))))
        duration = float(stop) - start
        width = duration + self.offset + self.offset_per_pf * added
        is_filter = " stand_filter\n" in run.deck
        passes = self.passes[label] + self.slope * added if is_filter else self.buffer_passes
        rest = glitch.rest_level(label, self.vdd)
        other = self.vdd - rest
        if width >= passes:
            peak = other
        elif width <= passes - 50.0:
            peak = rest
        else:
            peak = (rest + other) / 2
        values = {f"width_{label}": width * 1e-12, f"peak_{label}": peak, f"rest_{label}": rest,
                  f"end_{label}": rest if self.back else other}
        run.values = {name: values[name] for name in run.expected}
        return run


def stand_in_bench(tmp_path):
    """A filter and a buffer of made-up cells: only their names and ports reach the decks."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt stand_filter CLK X VDD VSS\n.ends\n.subckt stand_buffer A X VDD VSS\n.ends\n")
    tt = Corner("tt", "tt", 1.2, 25.0)
    return glitch.bench(tt, ("* no models",), netlist, netlist, cell="stand_filter", buffer="stand_buffer")


SMALL = Settings(settle_ps=1000.0)


def test_points_pass_where_the_filter_swings_fully(tmp_path):
    stand_in = LoadedStandIn({"high": 600.0, "low": 700.0}, slope=1000.0)
    # 0.1 pF adds 100 ps: high passes from 700 ps there, low from 800 ps
    points = glitch.load_check(stand_in_bench(tmp_path), {"high": 701.0, "low": 801.0}, [0.0, 0.1], tmp_path,
                               stand_in, SMALL)
    assert [(item.polarity, item.added_pf, item.found, item.passed) for item in points] == [
        ("high", 0.0, "full", True), ("high", 0.1, "full", True),
        ("low", 0.0, "full", True), ("low", 0.1, "full", True)]
    assert all(item.width_ps == pytest.approx(target) for item, target in zip(points, (701, 701, 801, 801)))
    assert points[0].swing_pct == pytest.approx(100.0)


@pytest.mark.parametrize("high, low, failing", [
    # just short of the loaded figure in one polarity, then in the other
    (699.0, 801.0, [("high", 0.1)]),
    (701.0, 799.0, [("low", 0.1)]),
])
def test_a_pulse_just_short_of_the_loaded_figure_fails(tmp_path, high, low, failing):
    stand_in = LoadedStandIn({"high": 600.0, "low": 700.0}, slope=1000.0)
    points = glitch.load_check(stand_in_bench(tmp_path), {"high": high, "low": low}, [0.0, 0.1], tmp_path,
                               stand_in, SMALL)
    assert [(item.polarity, item.added_pf) for item in points if not item.passed] == failing
    [item] = [item for item in points if not item.passed]
    assert item.found == "partial" and item.swing_pct == pytest.approx(50.0)


def test_where_the_buffer_fails_the_point_is_not_judged(tmp_path):
    stand_in = LoadedStandIn({"high": 600.0, "low": 600.0}, slope=1000.0, buffer_passes=750.0)
    points = glitch.load_check(stand_in_bench(tmp_path), {"high": 720.0, "low": 800.0}, [0.1], tmp_path,
                               stand_in, SMALL)
    high, low = points
    assert (high.reference, high.judged, high.passed) == ("partial", False, True)
    assert (low.reference, low.judged, low.found, low.passed) == ("full", True, "full", True)
    assert "not judged" in glitch.load_lines(points)[1]


def test_settle_grows_with_the_added_load(tmp_path):
    stand_in = LoadedStandIn({"high": 600.0, "low": 600.0}, slope=0.0)
    glitch.load_check(stand_in_bench(tmp_path), {"high": 700.0, "low": 700.0}, [0.0, 0.2], tmp_path,
                      stand_in, SMALL)
    settles = {added: stop - SMALL.start_ps for added, stop in stand_in.stops}
    # 700 ps less the 10 ps offset, then the settle time
    assert settles[0.0] == pytest.approx(690.0 + 1000.0)
    assert settles[0.2] == pytest.approx(690.0 + 1000.0 + char.SETTLE_NS_PER_PF * 1000 * 0.2)


def test_a_pulse_off_its_width_fails(tmp_path):
    stand_in = LoadedStandIn({"high": 600.0, "low": 600.0}, slope=0.0, offset_per_pf=20.0)
    with pytest.raises(GlitchError, match="is 702.00 ps wide, not 700.00 ps"):
        glitch.load_check(stand_in_bench(tmp_path), {"high": 700.0, "low": 700.0}, [0.1], tmp_path, stand_in, SMALL)


def test_an_output_that_stays_fails(tmp_path):
    stand_in = LoadedStandIn({"high": 600.0, "low": 600.0}, slope=0.0, back=False)
    with pytest.raises(GlitchError, match="the filter holds the pulse"):
        glitch.load_check(stand_in_bench(tmp_path), {"high": 700.0, "low": 700.0}, [0.0], tmp_path, stand_in, SMALL)


@pytest.mark.parametrize("widths, loads, words", [
    ({"high": 700.0}, [0.0], "one for each of high, low"),
    ({"high": 700.0, "low": "x"}, [0.0], "low width 'x' is not a width"),
    ({"high": 700.0, "low": float("nan")}, [0.0], "is not a width"),
    ({"high": 700.0, "low": 700.0}, [], "no load to check"),
    ({"high": 700.0, "low": 700.0}, [-0.01], "a capacitance of 0 pF or more"),
    ({"high": 700.0, "low": 700.0}, [None], "a capacitance of 0 pF or more"),
])
def test_missing_or_garbled_request_fails(tmp_path, widths, loads, words):
    stand_in = LoadedStandIn({"high": 600.0, "low": 600.0}, slope=0.0)
    with pytest.raises(GlitchError, match=re.escape(words)):
        glitch.load_check(stand_in_bench(tmp_path), widths, loads, tmp_path, stand_in, SMALL)
