# benches/clkfilt_pulse.sp at each corner: a second simulation of the glitch search's figures,
# min_pulse_width at the load where the search found it

import os

import pytest

from cleat import char, glitch, pulse_check
from cleat.char import Corner, Run

from conftest import ROOT, require

BENCH = ROOT / "benches" / "clkfilt_pulse.sp"
FILTER = ROOT / "build" / "extracted" / "cleat_clkfilt_2.spice"
BUFFER = ROOT / "build" / "extracted" / "cleat_clkbuf_2.spice"
CORNERS = {corner.name: corner for corner in char.load_corners(ROOT / "signoff" / "cleat.limits.toml")}
LABELS = ("hs", "hb", "hp", "ls", "lb", "lp")


def figures_of(corner):
    return ROOT / "build" / "char" / corner / "cleat_clkfilt_2" / "glitch" / "figures.txt"


def liberty_of(corner):
    return ROOT / "build" / "liberty" / f"cleat_dense_{corner}.lib"


def widest_load(figures, polarity):
    """The capacitor (pF) that the search added where it found the polarity's min_pulse_width,
    0 at the bench's own load."""
    found = 0.0 if figures[f"{polarity}_full_ps"] == figures[f"{polarity}_min_pulse_ps"] else None
    for number, load in enumerate(glitch.added_loads(figures), 1):
        if figures[f"load{number}_{polarity}_full_ps"] == figures[f"{polarity}_min_pulse_ps"]:
            found = load
    assert found is not None, f"no {polarity} width of the search is its min_pulse_ps"
    return found


def widths(corner, swapped=False):
    """0.9 times each polarity's longest swallowed pulse, 0.97 and 1.1 times its
    min_pulse_width, in ps; swapped takes each polarity's figures from the other one."""
    require(figures_of(corner), "make liberty")
    require(liberty_of(corner), "make liberty")
    figures = pulse_check.read_log(figures_of(corner))
    liberty = pulse_check.liberty_widths(liberty_of(corner), "cleat_clkfilt_2", "CLK")
    high, low = ("low", "high") if swapped else ("high", "low")
    return {"hs": 0.9 * figures[f"{high}_swallowed_ps"], "ls": 0.9 * figures[f"{low}_swallowed_ps"],
            "hb": 0.97 * liberty[high], "lb": 0.97 * liberty[low],
            "hp": 1.1 * liberty[high], "lp": 1.1 * liberty[low]}


def bench_run(folder, corner, pulses, swapped=False):
    require(FILTER, "make extracted")
    require(BUFFER, "make extracted")
    pdk_root = os.environ["PDK_ROOT"]
    title, body = BENCH.read_text().split("\n", 1)
    corner = CORNERS[corner]
    lines = [title, *char.header(corner, pdk_root, FILTER), f".include {BUFFER}", f".param vdd={corner.vdd:g}"]
    lines += [f".param w_{label}={pulses[label]:.3f}p" for label in LABELS]
    figures = pulse_check.read_log(figures_of(corner.name))
    # each min_pulse_width pulse with the load of its figure; swapped, with the other polarity's
    high, low = ("low", "high") if swapped else ("high", "low")
    lines.append(f".param cload_h={widest_load(figures, high):g}p cload_l={widest_load(figures, low):g}p")
    # three of the slower edge's delays after the longest pulse, as in the glitch search, and
    # 20 ns for each pF added
    added = max(widest_load(figures, polarity) for polarity in ("high", "low"))
    settle = 3 * max(figures["delay_rise_ps"], figures["delay_fall_ps"]) + char.SETTLE_NS_PER_PF * 1000 * added
    lines.append(f".param stop={500 + max(pulses.values()) + settle:.0f}p")
    names = [f"width_{label}" for label in LABELS] + [f"peak_{label}" for label in LABELS] + ["end_hp", "end_lp"]
    return Run(folder, "\n".join(lines) + "\n" + body, names)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every corner with its own figures and with the other polarity's, run side by side once."""
    folder = tmp_path_factory.mktemp("second")
    made = {}
    for corner in CORNERS:
        for swapped in (False, True):
            pulses = widths(corner, swapped)
            made[(corner, swapped)] = (pulses, bench_run(folder / f"{corner}_{'swapped' if swapped else 'own'}",
                                                         corner, pulses, swapped))
    pdk_root = os.environ["PDK_ROOT"]
    char.run_all([run for _, run in made.values()], char.spiceinit(pdk_root), len(os.sched_getaffinity(0)),
                 pdk_root=pdk_root)
    return {key: (pulses, run.values) for key, (pulses, run) in made.items()}


def verdicts(values, vdd):
    """Whether each pulse did what its figure says: hs and ls swallowed, hb and lb short of a full
    swing, hp and lp in full swing and back."""
    band = 0.1 * vdd
    return {
        "hs": values["peak_hs"] <= band,
        "ls": values["peak_ls"] >= vdd - band,
        "hb": values["peak_hb"] < vdd - band,
        "lb": values["peak_lb"] > band,
        "hp": values["peak_hp"] >= vdd - band and values["end_hp"] <= band,
        "lp": values["peak_lp"] <= band and values["end_lp"] >= vdd - band,
    }


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_second_simulation_agrees(runs, corner):
    pulses, values = runs[(corner, False)]
    print(f"{corner}: " + ", ".join(f"{label} {pulses[label]:.1f} ps peak {values[f'peak_{label}']:.3f} V"
                                    for label in LABELS))
    for label in LABELS:
        assert values[f"width_{label}"] * 1e12 == pytest.approx(pulses[label], abs=0.5)
    assert verdicts(values, CORNERS[corner].vdd) == dict.fromkeys(LABELS, True)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_swapped_polarities_fail(runs, corner):
    # each polarity's min_pulse_width lies within 3% below the pulse that must pass in full, and
    # the two polarities' widths differ by more than that at every corner, so figures taken
    # from the other polarity must give at least one wrong verdict
    liberty = pulse_check.liberty_widths(liberty_of(corner), "cleat_clkfilt_2", "CLK")
    assert abs(liberty["high"] - liberty["low"]) / min(liberty.values()) > 0.03
    _, values = runs[(corner, True)]
    assert not all(verdicts(values, CORNERS[corner].vdd).values())
