# the glitch search's own code, on a stand-in filter that needs no ngspice

import dataclasses
import os
import re
import stat
import threading

import pytest

from cleat import char, glitch
from cleat.char import Corner
from cleat.glitch import GlitchError, Settings

from conftest import CASES, THRESHOLDS

GLITCH = CASES / "glitch"
TT = Corner("tt", "tt", 1.2, 25.0)
SMALL = Settings(floor_ps=100.0, span_ps=1024.0, steps=10)


def stand_in_bench(corner=TT):
    return glitch.bench(corner, glitch.model_header(corner, os.environ["PDK_ROOT"]),
                        GLITCH / "filter.spice", GLITCH / "buffer.spice")


class StandIn:
    """A filter that swallows pulses up to `swallows` ps of source duration and passes them in
    full from `passes` ps, per polarity; CLK is `offset` ps wider than the source's duration."""

    def __init__(self, swallows, passes, offset=10.0, rest=None, end=None, drop=None, vdd=1.2):
        self.swallows, self.passes, self.offset = swallows, passes, offset
        self.rest, self.end, self.drop, self.vdd = rest, end, drop, vdd
        self.runs = 0
        self.pulses = set()
        self.stops = []
        self.lock = threading.Lock()

    def thresholds(self, deck, label):
        """(swallows, passes) of one instance of a deck."""
        return self.swallows, self.passes

    def __call__(self, run):
        with self.lock:
            self.runs += 1
            self.stops.append(float(re.search(r"^\.tran 1p ([0-9.e+-]+)p", run.deck, re.M).group(1)))
        durations = dict(re.findall(r"^vsrc_(\w+) \S+ 0 exp\(\S+ \S+ \S+ \S+ ([0-9.e+-]+)p", run.deck, re.M))
        start = float(re.search(r"exp\(\S+ \S+ ([0-9.e+-]+)p", run.deck).group(1))
        values = {}
        for label, stop in durations.items():
            polarity = label.split("_")[0] if label.split("_")[0] in glitch.POLARITIES else \
                ("high" if label.endswith("high") else "low")
            duration = float(stop) - start
            with self.lock:
                self.pulses.add((label, duration))
            rest = glitch.rest_level(polarity, self.vdd)
            other = self.vdd - rest
            swallows, passes = self.thresholds(run.deck, label)
            if duration <= swallows[polarity]:
                peak = rest
            elif duration >= passes[polarity]:
                peak = other
            else:
                peak = (rest + other) / 2
            values[f"width_{label}"] = (duration + self.offset) * 1e-12
            values[f"peak_{label}"] = peak
            values[f"rest_{label}"] = rest if self.rest is None else self.rest
            values[f"end_{label}"] = rest if self.end is None else self.end
        values["delay_rise"] = 700e-12
        values["delay_fall"] = 750e-12
        for name in run.expected:
            if name == self.drop:
                raise GlitchError(f"{run.folder}: {name} missing")
        run.values = {name: values[name] for name in run.expected}
        return run


# summary: the window takes the weaker polarity and gray the larger share

@pytest.mark.parametrize("high, low, window", [
    ((500.0, 550.0), (600.0, 620.0), 500.0),
    ((600.0, 620.0), (500.0, 550.0), 500.0),
])
def test_window_is_the_smaller_polarity(high, low, window):
    figures = {"high": dict(zip(("swallowed", "full"), high)), "low": dict(zip(("swallowed", "full"), low))}
    assert glitch.summary(figures)["window_ps"] == window


@pytest.mark.parametrize("high, low, gray", [
    ((500.0, 600.0), (600.0, 630.0), 20.0),
    ((600.0, 630.0), (500.0, 600.0), 20.0),
])
def test_gray_is_the_larger_share(high, low, gray):
    figures = {"high": dict(zip(("swallowed", "full"), high)), "low": dict(zip(("swallowed", "full"), low))}
    assert glitch.summary(figures)["gray_pct"] == pytest.approx(gray)


def test_gray_of_each_polarity_is_its_own_share():
    # the low polarity has the wider band in ps but the smaller share of its own window
    figures = {"high": {"swallowed": 500.0, "full": 560.0}, "low": {"swallowed": 1000.0, "full": 1100.0}}
    lines = glitch.summary(figures)
    assert lines["high_gray_pct"] == pytest.approx(12.0)
    assert lines["low_gray_pct"] == pytest.approx(10.0)
    assert lines["gray_pct"] == pytest.approx(12.0)


@pytest.mark.parametrize("figures", [
    {"high": {"swallowed": 500.0, "full": 560.0}},
    {"high": {"swallowed": 500.0}, "low": {"swallowed": 500.0, "full": 560.0}},
    {"high": {"swallowed": "500", "full": 560.0}, "low": {"swallowed": 500.0, "full": 560.0}},
    {"high": {"swallowed": float("nan"), "full": 560.0}, "low": {"swallowed": 500.0, "full": 560.0}},
    {"high": {"swallowed": 0.0, "full": 560.0}, "low": {"swallowed": 500.0, "full": 560.0}},
    {"high": {"swallowed": 600.0, "full": 560.0}, "low": {"swallowed": 500.0, "full": 560.0}},
])
def test_summary_refuses_missing_or_garbled_figures(figures):
    with pytest.raises(GlitchError):
        glitch.summary(figures)


# judging one instance of a run, at and past the 10% bands

VDD = 1.2


def one(polarity, peak, rest=None, end=None):
    resting = glitch.rest_level(polarity, VDD)
    return {"peak_x": peak, "rest_x": resting if rest is None else rest, "end_x": resting if end is None else end}


@pytest.mark.parametrize("polarity, peak, found", [
    ("high", 0.12, "swallowed"),
    ("high", 0.1201, "partial"),
    ("high", 1.08, "full"),
    ("high", 1.0799, "partial"),
    ("low", 1.08, "swallowed"),
    ("low", 1.0799, "partial"),
    ("low", 0.12, "full"),
    ("low", 0.1201, "partial"),
])
def test_judge_at_and_past_the_bands(polarity, peak, found):
    assert glitch.judge(polarity, one(polarity, peak), "x", VDD, "here") == found


@pytest.mark.parametrize("polarity, rest, end, words", [
    ("high", 0.1201, None, "rests at"),
    ("low", 1.0799, None, "rests at"),
    ("high", None, 0.1201, "holds the pulse"),
    ("low", None, 1.0799, "holds the pulse"),
])
def test_output_off_its_rail_is_an_error(polarity, rest, end, words):
    with pytest.raises(GlitchError, match=words):
        glitch.judge(polarity, one(polarity, glitch.rest_level(polarity, VDD), rest, end), "x", VDD, "here")


# the search on the stand-in filter

def test_search_finds_both_edges_of_each_polarity(tmp_path):
    stand_in = StandIn({"high": 500.3, "low": 640.7}, {"high": 560.2, "low": 700.9})
    figures = glitch.search(stand_in_bench(), tmp_path, stand_in, SMALL)
    step = SMALL.resolution_ps
    assert 500.3 - step < figures["high_swallowed_ps"] - 10.0 <= 500.3
    assert 560.2 <= figures["high_full_ps"] - 10.0 < 560.2 + step
    assert 640.7 - step < figures["low_swallowed_ps"] - 10.0 <= 640.7
    assert 700.9 <= figures["low_full_ps"] - 10.0 < 700.9 + step
    assert figures["window_ps"] == figures["high_swallowed_ps"]
    assert figures["delay_rise_ps"] == pytest.approx(700.0)
    assert figures["delay_fall_ps"] == pytest.approx(750.0)
    # the ends, then one run per polarity and duration: the two searches of a polarity share
    # their first steps, until one of them meets a partly passed pulse
    assert stand_in.runs == len(stand_in.pulses) - 3
    assert stand_in.runs < 1 + 4 * SMALL.steps


def test_steps_settle_for_three_edge_delays(tmp_path):
    stand_in = StandIn({"high": 500.3, "low": 640.7}, {"high": 560.2, "low": 700.9})
    glitch.search(stand_in_bench(), tmp_path, stand_in, SMALL)
    ends, *steps = stand_in.stops
    assert ends == SMALL.start_ps + SMALL.ceiling_ps + SMALL.settle_ps
    # both polarities start in the middle of the span, once each, and 3 x 750 ps follow each pulse
    middle = SMALL.start_ps + SMALL.floor_ps + SMALL.span_ps / 2
    assert steps.count(middle + 3 * 750.0) == 2
    assert all(stop - 3 * 750.0 - SMALL.start_ps < SMALL.ceiling_ps for stop in steps)


def test_search_window_from_the_low_polarity(tmp_path):
    stand_in = StandIn({"high": 640.7, "low": 500.3}, {"high": 700.9, "low": 560.2})
    figures = glitch.search(stand_in_bench(), tmp_path, stand_in, SMALL)
    assert figures["window_ps"] == figures["low_swallowed_ps"]
    assert figures["gray_pct"] == figures["low_gray_pct"]


@pytest.mark.parametrize("swallows, passes, words", [
    ({"high": 50.0, "low": 500.0}, {"high": 80.0, "low": 560.0}, "every high pulse at tt passes"),
    ({"high": 500.0, "low": 50.0}, {"high": 560.0, "low": 80.0}, "every low pulse at tt passes"),
    ({"high": 500.0, "low": 2000.0}, {"high": 560.0, "low": 2100.0}, "no low pulse at tt passes"),
    ({"high": 500.0, "low": 500.0}, {"high": 1500.0, "low": 560.0}, "no high pulse at tt passes"),
])
def test_search_that_does_not_bracket_is_an_error(tmp_path, swallows, passes, words):
    with pytest.raises(GlitchError, match=words):
        glitch.search(stand_in_bench(), tmp_path, StandIn(swallows, passes), SMALL)


def test_a_missing_measurement_fails_the_search(tmp_path):
    stand_in = StandIn({"high": 500.0, "low": 500.0}, {"high": 560.0, "low": 560.0}, drop="delay_fall")
    # the edge delays are measured in the ends run
    with pytest.raises(GlitchError, match="delay_fall missing"):
        glitch.search(stand_in_bench(), tmp_path, stand_in, SMALL)


def stand_in_ngspice(folder, text):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "EOF\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


@pytest.mark.parametrize("log, words", [
    ("width_high_floor = 1e-10\n", "missing"),
    ("width_high_floor = failed\n", "failed"),
])
def test_missing_or_garbled_line_from_ngspice_fails(tmp_path, log, words):
    ngspice = stand_in_ngspice(tmp_path, log)
    simulate = glitch.simulator(os.environ["PDK_ROOT"], char.Gate(1), ngspice=ngspice)
    with pytest.raises(GlitchError, match=words):
        glitch.search(stand_in_bench(), tmp_path / "runs", simulate, SMALL)


# decks and inputs

def test_deck_measures_every_expected_name_once():
    text, expected = glitch.deck(stand_in_bench(), SMALL, [("high_a", "high", 300.0), ("low_b", "low", 400.0)])
    measured = re.findall(r"^\.meas tran (\w+)", text, re.M)
    assert sorted(measured) == sorted(expected)
    assert "vsrc_high_a in_high_a 0 exp(0 1.2 500p 20p 800p 60p)" in text
    assert "vsrc_low_b in_low_b 0 exp(1.2 0 500p 20p 900p 60p)" in text
    # four loads on each output, driven through one buffer
    assert len(re.findall(r"^xload\d_high_a x_high_a ", text, re.M)) == 4
    assert re.search(r"^xdrive_high_a in_high_a clk_high_a VDD 0 cleat_clkbuf_2$", text, re.M)
    assert re.search(r"^xdut_high_a clk_high_a x_high_a VDD 0 cleat_clkfilt_2$", text, re.M)


def test_buffer_taken_from_the_filter_file_when_it_is_there():
    setup = glitch.bench(TT, ("* header",), GLITCH / "both.spice", GLITCH / "no_such_buffer.spice")
    assert len(setup.includes) == 1


@pytest.mark.parametrize("netlist, buffer, words", [
    ("no_such.spice", "buffer.spice", "no extracted netlist"),
    ("filter.spice", "no_such.spice", "no extracted netlist"),
    ("filter_no_clk.spice", "buffer.spice", "has no port CLK"),
])
def test_bench_refuses_bad_netlists(netlist, buffer, words):
    with pytest.raises(GlitchError, match=words):
        glitch.bench(TT, ("* header",), GLITCH / netlist, GLITCH / buffer)


def test_header_of_the_corner_is_read():
    lines = glitch.read_header(GLITCH / "header_tt.spice", TT)
    assert any(".temp 25" in line for line in lines)


@pytest.mark.parametrize("corner, words", [
    (Corner("ss", "ss", 1.08, 125.0), "models mos_tt"),
    (Corner("tt", "tt", 1.2, 27.0), ".temp 25"),
    (Corner("tt", "tt", 1.3, 25.0), "vdd 1.2"),
])
def test_header_of_another_corner_is_refused(corner, words):
    with pytest.raises(GlitchError, match=re.escape(words)):
        glitch.read_header(GLITCH / "header_tt.spice", corner)


@pytest.mark.parametrize("name, words", [
    ("header_garbled_temp.spice", "garbled"),
    ("header_no_models.spice", "no .lib"),
    ("no_such_header.spice", "no header"),
])
def test_garbled_or_missing_header_is_refused(name, words):
    with pytest.raises(GlitchError, match=words):
        glitch.read_header(GLITCH / name, TT)


# cleat char's searches and what they put into Liberty

def filter_spec(**keys):
    from cleat.function import Function
    return char.CellSpec("cleat_clkfilt_2", ["CLK", "X", "VDD", "VSS"], {"X": Function("CLK")}, 2,
                         pulse_pin="CLK", **keys)


def extracted_folder(folder):
    """An extracted folder as signoff extract leaves it, from the stand-in netlists."""
    extracted = folder / "extracted"
    extracted.mkdir()
    (extracted / "cleat_clkfilt_2.spice").write_text((GLITCH / "filter.spice").read_text())
    (extracted / "cleat_clkbuf_2.spice").write_text((GLITCH / "buffer.spice").read_text())
    return extracted


GRID = char.Grid((0.1, 0.5), (0.001, 0.012, 0.0234, 0.039), THRESHOLDS)


def test_char_searches_one_per_corner_and_filter(tmp_path):
    corners = [TT, Corner("ss", "ss", 1.08, 125.0)]
    plain = char.CellSpec("cleat_inv_1", ["A", "Y", "VDD", "VSS"], {}, 1)
    found = glitch.char_searches([plain, filter_spec()], corners, GRID, os.environ["PDK_ROOT"],
                                 extracted_folder(tmp_path), tmp_path / "runs")
    assert sorted(found) == [("ss", "cleat_clkfilt_2"), ("tt", "cleat_clkfilt_2")]
    # drive 2 and no max_capacitance: the last point of the axis
    assert found[("tt", "cleat_clkfilt_2")].keywords["loads_pf"] == (0.078,)


@pytest.mark.parametrize("limit, loads", [
    (0.0468, (0.0468,)),
    (0.03, (0.03,)),
])
def test_char_searches_stop_at_max_capacitance(tmp_path, limit, loads):
    found = glitch.char_searches([filter_spec(max_capacitance=limit)], [TT], GRID, os.environ["PDK_ROOT"],
                                 extracted_folder(tmp_path), tmp_path / "runs")
    assert found[("tt", "cleat_clkfilt_2")].keywords["loads_pf"] == loads


def test_char_searches_refuse_a_limit_off_the_axis(tmp_path):
    with pytest.raises(GlitchError, match="lies outside the drive-2 load axis"):
        glitch.char_searches([filter_spec(max_capacitance=0.1)], [TT], GRID, os.environ["PDK_ROOT"],
                             extracted_folder(tmp_path), tmp_path / "runs")


def test_char_search_needs_one_output(tmp_path):
    from cleat.function import Function
    spec = char.CellSpec("cleat_clkfilt_2", ["CLK", "X", "XN", "VDD", "VSS"],
                         {"X": Function("CLK"), "XN": Function("!CLK")}, 2, pulse_pin="CLK")
    with pytest.raises(GlitchError, match="needs one output, not 2"):
        glitch.char_searches([spec], [TT], GRID, os.environ["PDK_ROOT"], extracted_folder(tmp_path), tmp_path / "runs")


FIGURES = {"window_ps": 871.299, "gray_pct": 9.52, "high_swallowed_ps": 871.299, "high_full_ps": 920.27,
           "high_gray_pct": 9.52, "low_swallowed_ps": 982.9, "low_full_ps": 1000.92, "low_gray_pct": 5.39,
           "delay_rise_ps": 1071.8, "delay_fall_ps": 1130.7,
           "load1_pf": 0.024, "load1_high_full_ps": 940.27, "load1_low_full_ps": 1020.92,
           "load2_pf": 0.0468, "load2_high_full_ps": 954.27, "load2_low_full_ps": 1035.92,
           "high_min_pulse_ps": 954.27, "low_min_pulse_ps": 1035.92}


def test_attach_gives_each_polarity_its_own_widest_width(tmp_path):
    result = char.CellResult(filter_spec(), 29.6)
    lines = glitch.attach({"tt": [result]}, {("tt", "cleat_clkfilt_2"): FIGURES}, tmp_path)
    assert result.min_pulse_width == {"high": pytest.approx(0.95427), "low": pytest.approx(1.03592)}
    assert "min_pulse_width high 0.9543 ns, low 1.0359 ns (widest over the loads up to 0.0468 pF added)" in lines[0]
    written = (tmp_path / "tt" / "cleat_clkfilt_2" / "glitch" / "figures.txt").read_text().splitlines()
    assert written[:2] == ["window_ps = 871.299", "gray_pct = 9.52"]
    assert written[10:] == ["load1_pf = 0.024", "load1_high_full_ps = 940.27", "load1_low_full_ps = 1020.92",
                            "load2_pf = 0.0468", "load2_high_full_ps = 954.27", "load2_low_full_ps = 1035.92",
                            "high_min_pulse_ps = 954.27", "low_min_pulse_ps = 1035.92"]


# the shortest full-swing pulse again with a load added on the output

class ByLoad(StandIn):
    """passes[polarity] grows by slopes[polarity] ps for each pF added on the output."""

    def __init__(self, swallows, passes, slopes, **keys):
        super().__init__(swallows, passes, **keys)
        self.slopes = slopes
        self.added = []

    def thresholds(self, deck, label):
        found = re.search(rf"^cadded_{label} \S+ 0 ([0-9.e+-]+)p", deck, re.M)
        added = float(found.group(1)) if found else 0.0
        with self.lock:
            self.added.append(added)
        return self.swallows, {polarity: self.passes[polarity] + self.slopes[polarity] * added
                               for polarity in glitch.POLARITIES}


def test_deck_adds_a_capacitor_on_the_output_only_when_asked():
    text, _ = glitch.deck(stand_in_bench(), SMALL, [("high", "high", 300.0)])
    assert "cadded" not in text
    text, _ = glitch.deck(stand_in_bench(), dataclasses.replace(SMALL, added_pf=0.0468), [("high", "high", 300.0)])
    assert "cadded_high x_high 0 0.0468p" in text.splitlines()


@pytest.mark.parametrize("added", [-0.001, float("nan"), float("inf")])
def test_deck_refuses_a_garbled_added_load(added):
    with pytest.raises(GlitchError, match="is not a load"):
        glitch.deck(stand_in_bench(), dataclasses.replace(SMALL, added_pf=added), [("high", "high", 300.0)])


def test_full_only_search_gives_the_full_widths_and_delays(tmp_path):
    stand_in = StandIn({"high": 500.3, "low": 640.7}, {"high": 560.2, "low": 700.9})
    figures = glitch.search(stand_in_bench(), tmp_path, stand_in, SMALL, ("full",))
    assert sorted(figures) == ["delay_fall_ps", "delay_rise_ps", "high_full_ps", "low_full_ps"]
    assert 560.2 <= figures["high_full_ps"] - 10.0 < 560.2 + SMALL.resolution_ps


@pytest.mark.parametrize("kinds", [(), ("full", "widest")])
def test_search_refuses_unknown_kinds(tmp_path, kinds):
    stand_in = StandIn({"high": 500.3, "low": 640.7}, {"high": 560.2, "low": 700.9})
    with pytest.raises(GlitchError, match="some of swallowed, full"):
        glitch.search(stand_in_bench(), tmp_path, stand_in, SMALL, kinds)


@pytest.mark.parametrize("slopes, widest", [
    # high grows with the load and low shrinks, then the other way round
    ({"high": 1000.0, "low": -1000.0}, {"high": "load2", "low": "own"}),
    ({"high": -1000.0, "low": 1000.0}, {"high": "own", "low": "load2"}),
])
def test_min_pulse_is_the_widest_over_the_loads(tmp_path, slopes, widest):
    stand_in = ByLoad({"high": 500.3, "low": 500.3}, {"high": 560.2, "low": 560.2}, slopes)
    figures = glitch.pulse_figures(stand_in_bench(), tmp_path, stand_in, (0.01, 0.1), SMALL)
    assert 0.1 in stand_in.added and 0.01 in stand_in.added
    assert figures["load1_pf"] == 0.01 and figures["load2_pf"] == 0.1
    for polarity in glitch.POLARITIES:
        name = f"{polarity}_full_ps" if widest[polarity] == "own" else f"load2_{polarity}_full_ps"
        assert figures[f"{polarity}_min_pulse_ps"] == figures[name]
        others = [figures[f"{polarity}_full_ps"], figures[f"load1_{polarity}_full_ps"],
                  figures[f"load2_{polarity}_full_ps"]]
        assert figures[f"{polarity}_min_pulse_ps"] == max(others) > min(others)
    # 0.1 pF adds 100 ps where the width grows
    grown = [polarity for polarity in glitch.POLARITIES if slopes[polarity] > 0][0]
    assert figures[f"load2_{grown}_full_ps"] - figures[f"{grown}_full_ps"] == pytest.approx(100.0, abs=2.0)
    # the window and gray come from the bench's own load alone
    assert figures["window_ps"] < 520.0


def test_min_pulse_without_added_loads_is_the_own_width(tmp_path):
    stand_in = StandIn({"high": 500.3, "low": 640.7}, {"high": 560.2, "low": 700.9})
    figures = glitch.pulse_figures(stand_in_bench(), tmp_path, stand_in, (), SMALL)
    assert figures["high_min_pulse_ps"] == figures["high_full_ps"]
    assert "load1_pf" not in figures
    assert glitch.printed(figures)[-2:] == [f"high_min_pulse_ps = {figures['high_full_ps']:.6g}",
                                            f"low_min_pulse_ps = {figures['low_full_ps']:.6g}"]


@pytest.mark.parametrize("load", [0.0, -0.01, float("nan"), True, "0.1"])
def test_pulse_figures_refuse_a_garbled_load(tmp_path, load):
    stand_in = StandIn({"high": 500.3, "low": 640.7}, {"high": 560.2, "low": 700.9})
    with pytest.raises(GlitchError, match="a capacitance above 0 pF"):
        glitch.pulse_figures(stand_in_bench(), tmp_path, stand_in, (0.01, load), SMALL)


def test_a_loaded_search_that_fails_fails_the_figures(tmp_path):
    # with 0.5 pF the high pulse needs 5560 ps, past the span
    stand_in = ByLoad({"high": 500.3, "low": 500.3}, {"high": 560.2, "low": 560.2}, {"high": 10000.0, "low": 0.0})
    with pytest.raises(GlitchError, match="no high pulse at tt passes"):
        glitch.pulse_figures(stand_in_bench(), tmp_path, stand_in, (0.01, 0.5), SMALL)


def test_attach_without_the_cell_fails(tmp_path):
    with pytest.raises(GlitchError, match="no characterised cell"):
        glitch.attach({"tt": []}, {("tt", "cleat_clkfilt_2"): FIGURES}, tmp_path)


@pytest.mark.parametrize("label", [("high a", "high", 300.0), ("x.y", "low", 300.0), ("a", "middle", 300.0),
                                   ("a", "high", 0.0)])
def test_deck_refuses_a_bad_run(label):
    with pytest.raises(GlitchError, match="a label of letters"):
        glitch.deck(stand_in_bench(), SMALL, [label])


@pytest.mark.parametrize("arguments, words", [
    (["--corner", "tt", "--jobs", "0"], "--jobs 0: at least one worker"),
    (["--corner", "zz"], "no corner zz"),
    (["--corner", "tt", "--header", str(GLITCH / "header_no_models.spice")], "no .lib"),
    (["--corner", "tt", "--cells", str(GLITCH / "no_cells.toml")], "no_cells.toml"),
    (["--corner", "tt", "--cells", str(GLITCH / "cells_off_axis.toml")], "lies outside the drive-2 load axis"),
    (["--corner", "tt", "--cells", str(GLITCH / "cells_other.toml")], "no cell cleat_clkfilt_2"),
])
def test_command_refuses_bad_arguments(capsys, arguments, words):
    from cleat import cli
    assert cli.main(["glitch", str(GLITCH / "filter.spice"), "--buffer", str(GLITCH / "buffer.spice"),
                     *arguments]) == 1
    assert words in capsys.readouterr().err


def test_added_loads_in_their_order():
    assert glitch.added_loads({"window_ps": 1.0}) == []
    assert glitch.added_loads(FIGURES) == [0.024, 0.0468]
    # a gap ends the list: load3 without load2 is not read
    assert glitch.added_loads({"load1_pf": 0.05, "load3_pf": 0.01}) == [0.05]
