# benches/clkfilt_pulse.sp at tt: a second simulation of the glitch search's figures

import os

import pytest

from cleat import char, pulse_check
from cleat.char import Corner, Run

from conftest import ROOT

BENCH = ROOT / "benches" / "clkfilt_pulse.sp"
FILTER = ROOT / "build" / "extracted" / "cleat_clkfilt_2.spice"
BUFFER = ROOT / "build" / "extracted" / "cleat_clkbuf_2.spice"
TT = Corner("tt", "tt", 1.2, 25.0)
FIGURES = ROOT / "build" / "char" / "tt" / "cleat_clkfilt_2" / "glitch" / "figures.txt"
LIBERTY = ROOT / "build" / "liberty" / "cleat_dense_tt.lib"
LABELS = ("hs", "hp", "ls", "lp")


def require(path, target):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run {target}")


def widths(swapped=False):
    """0.9 times each polarity's longest swallowed pulse and 1.1 times its min_pulse_width, in ps;
    swapped takes each polarity's figures from the other one."""
    require(FIGURES, "make liberty")
    require(LIBERTY, "make liberty")
    figures = pulse_check.read_log(FIGURES)
    liberty = pulse_check.liberty_widths(LIBERTY, "cleat_clkfilt_2", "CLK")
    high, low = ("low", "high") if swapped else ("high", "low")
    return {"hs": 0.9 * figures[f"{high}_swallowed_ps"], "ls": 0.9 * figures[f"{low}_swallowed_ps"],
            "hp": 1.1 * liberty[high], "lp": 1.1 * liberty[low]}


def run_bench(folder, pulses):
    require(FILTER, "make extracted")
    require(BUFFER, "make extracted")
    pdk_root = os.environ["PDK_ROOT"]
    title, body = BENCH.read_text().split("\n", 1)
    lines = [title, *char.header(TT, pdk_root, FILTER), f".include {BUFFER}", f".param vdd={TT.vdd:g}"]
    lines += [f".param w_{label}={pulses[label]:.3f}p" for label in LABELS]
    names = [f"width_{label}" for label in LABELS] + [f"peak_{label}" for label in LABELS] + ["end_hp", "end_lp"]
    run = char.simulate(Run(folder, "\n".join(lines) + "\n" + body, names), char.spiceinit(pdk_root),
                        pdk_root=pdk_root)
    return run.values


def verdicts(values):
    """Whether each pulse did what its figure says: hs and ls swallowed, hp and lp in full swing and back."""
    vdd = TT.vdd
    band = 0.1 * vdd
    return {
        "hs": values["peak_hs"] <= band,
        "ls": values["peak_ls"] >= vdd - band,
        "hp": values["peak_hp"] >= vdd - band and values["end_hp"] <= band,
        "lp": values["peak_lp"] <= band and values["end_lp"] >= vdd - band,
    }


def test_second_simulation_agrees_at_tt(tmp_path):
    pulses = widths()
    values = run_bench(tmp_path, pulses)
    print(", ".join(f"{label} {pulses[label]:.1f} ps peak {values[f'peak_{label}']:.3f} V" for label in LABELS))
    for label in LABELS:
        assert values[f"width_{label}"] * 1e12 == pytest.approx(pulses[label], abs=0.5)
    assert verdicts(values) == dict.fromkeys(LABELS, True)


def test_swapped_polarities_fail_at_tt(tmp_path):
    # at tt the two polarities' longest swallowed pulses differ by more than a tenth, so taking
    # each from the other polarity must give at least one wrong verdict
    require(FIGURES, "make liberty")
    figures = pulse_check.read_log(FIGURES)
    high, low = figures["high_swallowed_ps"], figures["low_swallowed_ps"]
    assert abs(high - low) / min(high, low) > 0.1
    assert not all(verdicts(run_bench(tmp_path, widths(swapped=True))).values())
