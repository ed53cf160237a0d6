# decks/pairing.lvs on the cases of tests/cases/pairing (see its README)

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from cleat import compiler, decks, pairing, rules as kit_rules, stick, template as dense

from conftest import CASES, CELLS, ROOT, TEMPLATE

PAIRING = CASES / "pairing"
FILTER = "cleat_clkfilt_2"

# case: (folder of the stick and netlist, cell, sticks judged with it, spacing it is compiled at)
BUILT = {
    "clean": (CELLS, FILTER, CELLS, None),
    "apart_at_right": (PAIRING / "apart_right", "clkfilt_apart_right", "same", None),
    "apart_inside_right": (PAIRING / "apart_right", "clkfilt_apart_right", "same", 1.995),
    "apart_at_left": (PAIRING / "apart_left", "clkfilt_apart_left", "same", None),
    "apart_inside_left": (PAIRING / "apart_left", "clkfilt_apart_left", "same", 1.995),
    "stage_above": (PAIRING / "stage_above", "clkfilt_stage_above", "same", None),
    "stage_below": (PAIRING / "stage_below", "clkfilt_stage_below", "same", None),
    "stage_odd": (PAIRING / "stage_odd", "clkfilt_stage_odd", "same", None),
    "no_stage": (PAIRING / "no_stage", "clkfilt_no_stage", "same", None),
    "tied_metal2": (PAIRING / "tied_metal2", "clkfilt_tied", "same", None),
    "tied_nostick": (PAIRING / "tied_metal2", "clkfilt_tied", None, None),
    "pair_no_celement": (PAIRING / "pair_no_celement", "clkfilt_no_celement", "same", None),
    "mirrored": (CELLS, FILTER, CELLS, None),
    "declared_other": (CELLS, FILTER, PAIRING / "declared_other", None),
    "keeper_series_tied": (PAIRING / "keeper_series_tied", "clkfilt_tiedk", "same", None),
    "no_buffer": (PAIRING / "no_buffer", "clkfilt_nobuf", "same", None),
    "stage_between": (PAIRING / "stage_between", "clkfilt_stage_between", "same", None),
}


def netlists_of(folder):
    return ROOT / "netlists" if folder == CELLS else folder


def compiled(case, root):
    folder, cell, _, spacing = BUILT[case]
    template = dense.load(TEMPLATE)
    if spacing is not None:
        template = dense.Template(template.path, dict(template.values, **{"redundant.spacing": spacing}))
    layout, _, _ = compiler.compile_stick(stick.parse(folder / f"{cell}.stick"), template, kit_rules.load())
    gds = root / case / f"{cell}.gds"
    gds.parent.mkdir(parents=True)
    layout.write(str(gds))
    if case == "mirrored":
        subprocess.run([sys.executable, str(PAIRING / "mirrored" / "mirror.py"), str(gds)], check=True)
    return gds


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """Every case judged once, four decks at a time; a DeckError is kept as the outcome."""
    root = tmp_path_factory.mktemp("pairing_cases")
    files = {case: compiled(case, root) for case in BUILT}

    def judge(case):
        folder, _, sticks, _ = BUILT[case]
        sticks = folder if sticks == "same" else sticks
        try:
            return decks.run("lvs", files[case], TEMPLATE, run_dir=root / case / "deck",
                             schem=netlists_of(folder), sticks=sticks)
        except decks.DeckError as error:
            return error

    with ThreadPoolExecutor(max_workers=min(4, len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(BUILT, pool.map(judge, BUILT)))


def fired(report):
    assert not isinstance(report, Exception), f"the deck could not run: {report}"
    return sorted({finding.rule for finding in report})


def notes(report, rule):
    return [finding.note for finding in report if finding.rule == rule]


@pytest.mark.parametrize("case", ["clean", "apart_at_right", "apart_at_left", "stage_above", "mirrored"])
def test_clean_cases_pass(outcomes, case):
    report = outcomes[case]
    assert fired(report) == []
    cell = BUILT[case][1]
    assert report.judged == [(cell, "A", "B")]
    assert report.not_judged == []


@pytest.mark.parametrize("case", ["apart_inside_right", "apart_inside_left"])
def test_stage_inside_the_spacing(outcomes, case):
    report = outcomes[case]
    assert fired(report) == ["pair.apart"]
    [finding] = report
    assert (finding.value, finding.limit) == (1.995, 2.0)


def test_stage_below_the_window(outcomes):
    report = outcomes["stage_below"]
    assert fired(report) == ["pair.window"]
    [finding] = report
    # just past the band: the case is one 10 nm step of d2 from stage_above
    assert 0.1 < finding.value < 0.12 and finding.limit == 0.1


@pytest.mark.xfail(strict=True, reason="miss:pairing_stage_between: on Magic's extraction the 1.02 um stage "
                   "moves X 10.02% of VDD; on the deck's own, 9.59%, which passes")
def test_stage_below_the_window_on_signoffs_extraction(outcomes):
    assert fired(outcomes["stage_between"]) == ["pair.window"]


def test_odd_stage(outcomes):
    report = outcomes["stage_odd"]
    assert fired(report) == ["pair.distinct", "pair.window"]
    steps = notes(report, "pair.distinct")
    assert len(steps) == 2
    assert any("rising step" in note for note in steps) and any("falling step" in note for note in steps)


def test_no_stage_between_the_inputs(outcomes):
    report = outcomes["no_stage"]
    assert fired(report) == ["pair.distinct", "pair.window"]
    [note] = notes(report, "pair.distinct")
    assert "no delay stage lies between them" in note


def test_inputs_tied_through_metal2(outcomes):
    report = outcomes["tied_metal2"]
    assert fired(report) == ["pair.distinct", "pair.window"]
    found = notes(report, "pair.distinct")
    assert any("both C-element inputs into Y are net A" in note for note in found)
    assert any("the stick declares pair A B; the C-element's inputs are A and A" in note for note in found)
    assert report.judged == [("clkfilt_tied", "A", "-")]


def test_tied_inputs_without_a_stick(outcomes):
    report = outcomes["tied_nostick"]
    assert fired(report) == ["pair.distinct", "pair.window"]
    [note] = notes(report, "pair.distinct")
    assert "both C-element inputs into Y are net A" in note


def test_tied_inputs_with_a_series_keeper(outcomes):
    report = outcomes["keeper_series_tied"]
    assert fired(report) == ["pair.distinct", "pair.window"]
    assert any("both C-element inputs into Y are net A" in note for note in notes(report, "pair.distinct"))
    assert report.judged == [("clkfilt_tiedk", "A", "-")]


def test_input_on_the_c_element_without_a_buffer(outcomes):
    report = outcomes["no_buffer"]
    assert fired(report) == ["pair.distinct", "pair.window"]
    assert notes(report, "pair.distinct") == ["clkfilt_nobuf: no device of its own drives CLK (0.0 drivers, limit 1.0 drivers)"]
    [window] = notes(report, "pair.window")
    assert "0 inputs and 1 outputs among the ports" in window


def test_declared_pair_without_a_c_element(outcomes):
    report = outcomes["pair_no_celement"]
    assert fired(report) == ["pair.distinct"]
    [note] = notes(report, "pair.distinct")
    assert "declares pair A B but holds no keeper-held node" in note
    assert report.judged == [] and report.not_judged == ["clkfilt_no_celement"]


def test_declared_pair_other_than_found(outcomes):
    report = outcomes["declared_other"]
    assert fired(report) == ["pair.distinct"]
    [note] = notes(report, "pair.distinct")
    assert "the stick declares pair Ab d1; the C-element's inputs are A and B" in note


def test_cell_without_netlist(tmp_path):
    cell = "tap_renamed"
    layout, _, _ = compiler.compile_stick(stick.parse(PAIRING / "no_netlist" / f"{cell}.stick"),
                                          dense.load(TEMPLATE), kit_rules.load())
    gds = tmp_path / f"{cell}.gds"
    layout.write(str(gds))
    with pytest.raises(decks.DeckError, match=f"no netlist in .* for {cell}"):
        decks.run("lvs", gds, TEMPLATE, run_dir=tmp_path / "deck", schem=PAIRING / "no_netlist")


def test_deck_names_a_cell_without_netlist(tmp_path):
    # the deck's own check, behind the driver's
    cell = "tap_renamed"
    layout, _, _ = compiler.compile_stick(stick.parse(PAIRING / "no_netlist" / f"{cell}.stick"),
                                          dense.load(TEMPLATE), kit_rules.load())
    gds = tmp_path / f"{cell}.gds"
    layout.write(str(gds))
    arguments = pairing.deck_arguments(TEMPLATE, PAIRING / "no_netlist", ROOT / "signoff" / "cleat.limits.toml")
    command = pairing.command(gds, tmp_path / "r.lyrdb", tmp_path / "j.txt", tmp_path / "runs", arguments)
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode != 0
    assert f"cell {cell} has no netlist" in done.stdout + done.stderr


@pytest.mark.parametrize("edit, message", [
    (None, "cannot read the limits"),
    ('min = "500 ps"', "not a window in ps"),
])
def test_limits_that_cannot_serve(tmp_path, edit, message):
    gds = tmp_path / "filter.gds"
    layout, _, _ = compiler.compile_stick(stick.parse(CELLS / f"{FILTER}.stick"), dense.load(TEMPLATE),
                                          kit_rules.load())
    layout.write(str(gds))
    limits = tmp_path / "limits.toml"
    if edit:
        text = (ROOT / "signoff" / "cleat.limits.toml").read_text()
        limits.write_text(text.replace('figure = "glitch.window_ps"\nmin = 500', f'figure = "glitch.window_ps"\n{edit}'))
    with pytest.raises(decks.DeckError, match=message):
        decks.run("lvs", gds, TEMPLATE, run_dir=tmp_path / "deck", schem=ROOT / "netlists", limits=limits)
