# cleat pulse-check: Liberty's min_pulse_width against signoff's glitch bench

import json
import re
import shutil

import pytest

from cleat import cli, pulse_check
from cleat.glitch import GlitchError

from conftest import CASES, ROOT, require

CASE = CASES / "pulse_check"
CORNERS = ("tt", "ss")
# the glitch search of cleat char, and the Liberty it wrote
CHAR_RUNS = ROOT / "build" / "char"
BUILT_LIBERTY = ROOT / "build" / "liberty"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def libraries(folder):
    return {corner: folder / f"case_{corner}.lib" for corner in CORNERS}


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


def compare(folder):
    return pulse_check.compare(folder / "report", libraries(folder), "cleat_clkfilt_2", "CLK")


def test_matching_liberty_passes(case):
    comparisons = compare(case)
    assert [(item.corner, item.polarity) for item in comparisons] == [
        ("tt", "high"), ("tt", "low"), ("ss", "high"), ("ss", "low")]
    assert all(item.passed for item in comparisons)


# one bisection step (1 ps) each way passes, just past it fails

@pytest.mark.parametrize("value, passed", [
    ("0.95527", True), ("0.95327", True), ("0.95528", False), ("0.95326", False)])
def test_at_and_past_one_step(case, value, passed):
    edit(case / "case_tt.lib", "min_pulse_width_high : 0.95427", f"min_pulse_width_high : {value}")
    found = {(item.corner, item.polarity): item.passed for item in compare(case)}
    assert found[("tt", "high")] is passed
    assert all(verdict for key, verdict in found.items() if key != ("tt", "high"))


def swap(path):
    text = path.read_text()
    text = text.replace("min_pulse_width_high", "min_pulse_width_swap")
    text = text.replace("min_pulse_width_low", "min_pulse_width_high")
    path.write_text(text.replace("min_pulse_width_swap", "min_pulse_width_low"))


def double(path):
    path.write_text(re.sub(r"(min_pulse_width_\w+ : )([0-9.]+)",
                           lambda match: f"{match.group(1)}{2 * float(match.group(2)):g}", path.read_text()))


@pytest.mark.parametrize("plant", [swap, double])
def test_swapped_or_doubled_liberty_fails(case, plant):
    for path in libraries(case).values():
        plant(path)
    assert not any(item.passed for item in compare(case))


def test_liberty_in_ps_is_read_in_ps(case):
    text = (case / "case_tt.lib").read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    text = text.replace("min_pulse_width_high : 0.95427", "min_pulse_width_high : 954.27")
    (case / "case_tt.lib").write_text(text.replace("min_pulse_width_low : 1.03592", "min_pulse_width_low : 1035.92"))
    assert all(item.passed for item in compare(case))


def test_command_fails_on_a_swapped_liberty(case, tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                      '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n')
    arguments = ["pulse-check", str(case / "report"), "--liberty", str(case), "--prefix", "case",
                 "--limits", str(limits)]
    assert cli.main(arguments) == 0
    swap(case / "case_ss.lib")
    assert cli.main(arguments) == 1
    assert "2 of 4 min_pulse_width figures" in capsys.readouterr().out


# missing and garbled inputs

def own_load_only(case):
    """The tt log as a bench that added no load would print it."""
    path = case / "report" / "spec" / "glitch" / "tt" / "command.log"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("load")]
    text = "\n".join(lines) + "\n"
    path.write_text(text.replace("high_min_pulse_ps = 954.27", "high_min_pulse_ps = 920.27")
                    .replace("low_min_pulse_ps = 1035.92", "low_min_pulse_ps = 1000.92"))


@pytest.mark.parametrize("plant, words", [
    (lambda case: (case / "report" / "spec" / "glitch" / "ss" / "command.log").unlink(), "no log"),
    (lambda case: edit(case / "report" / "spec" / "glitch" / "tt" / "command.log",
                       "low_min_pulse_ps = 1035.92", "low_min_pulse_ps = 1035,92"), "not a number"),
    (lambda case: edit(case / "report" / "spec" / "glitch" / "tt" / "command.log",
                       "low_min_pulse_ps = 1035.92", "low min pulse = 1035.92"), "not a 'name = number' line"),
    (lambda case: edit(case / "report" / "spec" / "glitch" / "tt" / "command.log",
                       "low_min_pulse_ps = 1035.92\n", ""), "printed no low_min_pulse_ps"),
    (lambda case: edit(case / "report" / "spec" / "glitch" / "tt" / "command.log",
                       "load2_low_full_ps = 1020.92\n", ""), "printed no load2_low_full_ps"),
    (lambda case: edit(case / "report" / "spec" / "glitch" / "tt" / "command.log",
                       "window_ps = 871.299\n", ""), "printed no window_ps"),
    # the widest is at the last load at tt and at the middle one for low pulses at ss
    (lambda case: edit(case / "report" / "spec" / "glitch" / "tt" / "command.log",
                       "high_min_pulse_ps = 954.27", "high_min_pulse_ps = 940.27"),
     "high_min_pulse_ps is 940.27 ps, but the widest full-swing high pulse it printed is 954.27 ps"),
    (lambda case: edit(case / "report" / "spec" / "glitch" / "ss" / "command.log",
                       "low_min_pulse_ps = 1650.68", "low_min_pulse_ps = 1649.68"),
     "low_min_pulse_ps is 1649.68 ps, but the widest full-swing low pulse it printed is 1650.68 ps"),
    # the bench stopped short of max_capacitance, or added nothing
    (lambda case: edit(case / "case_tt.lib", "max_capacitance : 0.0468", "max_capacitance : 0.04681"),
     "added at most 0.0468 pF on X, but"),
    (lambda case: edit(case / "case_tt.lib", "capacitive_load_unit (1, pf)", "capacitive_load_unit (2, pf)"),
     "added at most 0.0468 pF on X, but"),
    (own_load_only, "added at most 0 pF on X"),
    (lambda case: edit(case / "case_tt.lib", "      max_capacitance : 0.0468;\n", ""), "has no max_capacitance"),
    (lambda case: edit(case / "case_tt.lib", "max_capacitance : 0.0468", "max_capacitance : x"), "is not a number"),
    (lambda case: edit(case / "case_tt.lib", "capacitive_load_unit (1, pf)", "capacitive_load_unit (1, nf)"),
     "is not a number of pf or ff"),
    (lambda case: edit(case / "report" / "spec" / "glitch" / "tt" / "command.log",
                       "gray_pct = 9.52275\n", "gray_pct = 9.52275\nwindow_ps = 871.299\n"), "printed twice"),
    (lambda case: edit(case / "report" / "spec" / "glitch" / "ss" / "command.log",
                       "window_ps = 1533.67", "window_ps = 1534.67"), "judged a window of 1533.67"),
    (lambda case: edit(case / "report" / "spec" / "values.csv", "filter_window,ss,", "filter_window,ff,"),
     "at no corner ss"),
    (lambda case: edit(case / "report" / "spec" / "values.csv", "filter_window,tt,871.299", "filter_window,tt,n/a"),
     "garbled filter_window"),
    (lambda case: (case / "report" / "spec" / "values.csv").unlink(), "values.csv: unreadable"),
    (lambda case: (case / "report" / "report.json").write_text("{"), "report.json: unreadable"),
    (lambda case: (case / "report" / "report.json").write_text(json.dumps({"checks": {}})),
     "did not run its spec check"),
    (lambda case: edit(case / "report" / "report.json", '"name": "filter_window"', '"name": "other"'),
     "has no row filter_window"),
    (lambda case: edit(case / "case_tt.lib", "      min_pulse_width_low : 1.03592;\n", ""),
     "has no min_pulse_width_low"),
    (lambda case: edit(case / "case_tt.lib", "min_pulse_width_low : 1.03592", "min_pulse_width_low : x1.0"),
     "not a number"),
    (lambda case: edit(case / "case_tt.lib", "pin (CLK)", "pin (IN)"), "has no pin CLK"),
    (lambda case: edit(case / "case_tt.lib", "cell (cleat_clkfilt_2)", "cell (other)"), "no cell cleat_clkfilt_2"),
    (lambda case: (case / "case_ss.lib").write_text("library (x) {"), "not Liberty"),
    (lambda case: edit(case / "case_tt.lib", 'time_unit : "1ns"', 'time_unit : "1us"'), "is not 1ns or 1ps"),
    (lambda case: edit(case / "case_tt.lib", '  time_unit : "1ns";\n', ""), "is not 1ns or 1ps"),
    (lambda case: (case / "case_ss.lib").unlink(), "unreadable"),
])
def test_missing_or_garbled_input_fails(case, plant, words):
    plant(case)
    with pytest.raises(GlitchError, match=re.escape(words)):
        compare(case)


# the Liberty that cleat char wrote, against its own glitch search

def built(corner):
    figures = CHAR_RUNS / corner / "cleat_clkfilt_2" / "glitch" / "figures.txt"
    library = BUILT_LIBERTY / f"cleat_dense_{corner}.lib"
    for path in (figures, library):
        require(path, "make liberty")
    return figures, library


@pytest.fixture
def built_report(tmp_path):
    """A report folder laid out as signoff's, holding what cleat char's searches printed."""
    report = tmp_path / "report"
    rows = ["row,where,value,unit,netlist"]
    copies = {}
    for corner in ("tt", "ss", "ff"):
        figures, library = built(corner)
        folder = report / "spec" / "glitch" / corner
        folder.mkdir(parents=True)
        shutil.copy(figures, folder / "command.log")
        window = pulse_check.read_log(figures)["window_ps"]
        rows.append(f"filter_window,{corner},{window:g},ps,layout")
        copies[corner] = tmp_path / library.name
        shutil.copy(library, copies[corner])
    (report / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    (report / "report.json").write_text(json.dumps(
        {"checks": {"spec": {"items": [{"name": "filter_window", "status": "pass"}]}}}))
    return report, copies


def test_built_liberty_matches_its_search(built_report):
    report, copies = built_report
    assert all(item.passed for item in pulse_check.compare(report, copies, "cleat_clkfilt_2", "CLK"))


@pytest.mark.parametrize("plant", [swap, double])
def test_built_liberty_swapped_or_doubled_fails(built_report, plant):
    report, copies = built_report
    for path in copies.values():
        plant(path)
    comparisons = pulse_check.compare(report, copies, "cleat_clkfilt_2", "CLK")
    assert not any(item.passed for item in comparisons)
