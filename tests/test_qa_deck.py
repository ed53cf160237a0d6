import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import klayout.rdb as rdb
import pytest

from cleat import decks, qa, template as dense

from conftest import CASES, ROOT, TEMPLATE, deck_direct, run_all

EDITS = CASES / "qa" / "gds"
EDIT_HELPER = CASES / "library"

LIBRARY = ("cleat_buf_4", "cleat_clkbuf_2", "cleat_clkfilt_2", "cleat_fill_1", "cleat_fill_2",
           "cleat_fill_4", "cleat_inv_1", "cleat_tap", "cleat_tie")
PAIR = ("cleat_inv_1", "cleat_tap")
TALL_AND_WIDE = {"cleat_inv_1": "height_tall", "cleat_buf_4": "width_over"}

# case, cells merged into its GDS (None for lib.gds as built), the edit script of each edited
# cell, whether the template is given, then every (rule, cell, value, limit) that must fire
RUNS = [
    ("clean", None, {}, False, []),
    ("clean_template", None, {}, True, []),
    ("vss_narrow", LIBRARY, {"cleat_inv_1": "rail_vss_027"}, True,
     [("rail.uniform", "cleat_inv_1", 0.27, 0.28), ("template.match", "cleat_inv_1", 0.27, 0.28)]),
    ("vdd_up", LIBRARY, {"cleat_buf_4": "rail_vdd_up"}, False,
     [("rail.uniform", "cleat_buf_4", 0.005, 0.0)]),
    ("first_narrow", LIBRARY, {"cleat_buf_4": "rail_vss_027"}, False,
     [("rail.uniform", "cleat_buf_4", 0.27, 0.28)]),
    ("last_narrow", LIBRARY, {"cleat_tie": "rail_vss_027"}, False,
     [("rail.uniform", "cleat_tie", 0.27, 0.28)]),
    ("tie_inv_narrow", PAIR, {"cleat_inv_1": "rail_vss_027"}, False,
     [("rail.uniform", "cleat_inv_1", 0.27, 0.28), ("rail.uniform", "cleat_tap", 0.28, 0.27)]),
    ("tie_tap_narrow", PAIR, {"cleat_tap": "rail_vss_027"}, False,
     [("rail.uniform", "cleat_inv_1", 0.28, 0.27), ("rail.uniform", "cleat_tap", 0.27, 0.28)]),
    # three widths, one cell each: every cell is a finding, and the limit is the lower of the
    # two values that tie among the others
    ("three_ways", ("cleat_inv_1", "cleat_tap", "cleat_tie"),
     {"cleat_tap": "rail_vss_027", "cleat_tie": "rail_vss_026"}, False,
     [("rail.uniform", "cleat_inv_1", 0.28, 0.26), ("rail.uniform", "cleat_tap", 0.27, 0.26),
      ("rail.uniform", "cleat_tie", 0.26, 0.27)]),
    ("nwell_low", LIBRARY, {"cleat_inv_1": "nwell_low"}, True,
     [("template.match", "cleat_inv_1", 1.315, 1.32)] * 2
     + [("well.uniform", "cleat_inv_1", 1.315, 1.32)] * 2),
    ("nwell_right_high", LIBRARY, {"cleat_inv_1": "nwell_right_high"}, False,
     [("well.uniform", "cleat_inv_1", 1.325, 1.32)]),
    ("vss_gap", LIBRARY, {"cleat_fill_2": "rail_vss_gap"}, False,
     [("rail.uniform", "cleat_fill_2", 0.0, 0.0)]),
    ("nwell_none", LIBRARY, {"cleat_fill_1": "nwell_none"}, False,
     [("well.uniform", "cleat_fill_1", 0.0, 0.0)] * 2),
    # The tall cell keeps its VDD rail at 2.94 um, so the rail centre lies 5 nm under the new
    # top edge and fires rail.uniform and template.match as well as the height. The wide cell
    # runs its rails and NWell on to the new side and only misses the site grid.
    ("tall_and_wide", LIBRARY, TALL_AND_WIDE, True,
     [("rail.uniform", "cleat_inv_1", -0.005, 0.0),
      ("template.match", "cleat_buf_4", 3.845, 3.84),
      ("template.match", "cleat_inv_1", -0.005, 0.0),
      ("template.match", "cleat_inv_1", 2.945, 2.94)]),
    ("tall_and_wide_generic", LIBRARY, TALL_AND_WIDE, False,
     [("rail.uniform", "cleat_inv_1", -0.005, 0.0)]),
]


def _rows(found):
    return sorted((f.rule, f.cell, round(f.value, 6), round(f.limit, 6)) for f in found)


@pytest.fixture(scope="session")
def outcomes(library, tmp_path_factory):
    """Every case that starts KLayout, run at once on the cores this process may use."""
    root = tmp_path_factory.mktemp("qa_cases")
    template = dense.load(TEMPLATE)
    arguments = ["-rd", "generic=0"] + decks.deck_arguments(template, qa.DECK_KEYS)
    # the edit scripts import Cell from the library deck's cases
    helper = dict(os.environ, PYTHONPATH=os.pathsep.join(
        filter(None, [str(EDIT_HELPER), os.environ.get("PYTHONPATH")])))

    def case(name, cells, edits):
        folder = root / name
        (folder / "deck").mkdir(parents=True)
        if cells is None:
            return library / "lib.gds"
        layout = db.Layout()
        for cell in cells:
            gds = folder / f"{cell}.gds"
            shutil.copy(library / "gds" / f"{cell}.gds", gds)
            if cell in edits:
                subprocess.run([sys.executable, str(EDITS / f"{edits[cell]}.py"), str(gds)],
                               env=helper, check=True)
            layout.read(str(gds))
        merged = folder / f"{name}.gds"
        layout.write(str(merged))
        return merged

    # the cases share one KLayout start for each mode, since a start costs more than the rules
    def judged(with_template):
        chosen = [run for run in RUNS if run[3] == with_template]
        with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
            layouts = list(pool.map(lambda run: case(*run[:3]), chosen))
        runs = [(gds, root / run[0] / "deck" / "qa.lyrdb") for gds, run in zip(layouts, chosen)]
        folder = root / ("template" if with_template else "generic")
        results = qa.run_decks(runs, template if with_template else None, folder)
        return {run[0]: result for run, result in zip(chosen, results)}

    def direct(name, changed):
        folder = root / name
        folder.mkdir()
        return deck_direct("qa.drc", library / "lib.gds", changed, folder)

    def without_rail_width():
        keys = [key for key in qa.DECK_KEYS if key != "rail.width"]
        return direct("without_rail_width",
                      ["-rd", "generic=0"] + decks.deck_arguments(template, keys))

    def garbled_rail_width():
        return direct("garbled_rail_width",
                      ["rail_width=0,30" if a.startswith("rail_width=") else a for a in arguments])

    def garbled_runs():
        folder = root / "garbled_runs"
        folder.mkdir()
        (folder / "qa.runs").write_text(f"{library / 'lib.gds'} {folder / 'qa.lyrdb'}\n")
        done = subprocess.run(qa.runs_command(folder / "qa.runs", ["-rd", "generic=1"]),
                              capture_output=True, text=True)
        return done.returncode, (folder / "qa.lyrdb").exists(), done.stdout + done.stderr

    def generic_two():
        return direct("generic_two",
                      ["generic=2" if a.startswith("generic=") else a for a in arguments])

    def row_on_top():
        # a row placing cleat_inv_1 twice, with no prBoundary of its own
        folder = root / "row_on_top"
        folder.mkdir()
        layout = db.Layout()
        layout.read(str(library / "gds" / "cleat_inv_1.gds"))
        inverter = layout.cell("cleat_inv_1")
        row = layout.create_cell("row")
        for x in (0, 1440):
            row.insert(db.CellInstArray(inverter.cell_index(), db.Trans(x, 0)))
        layout.write(str(folder / "row.gds"))
        (folder / "deck").mkdir()
        try:
            qa.run_deck(folder / "row.gds", None, folder / "deck")
            error = None
        except decks.DeckError as caught:
            error = caught
        return error, deck_direct("qa.drc", folder / "row.gds", ["-rd", "generic=1"], folder)

    def garbled_gds():
        folder = root / "garbled_gds"
        folder.mkdir()
        (folder / "garbled.gds").write_text("not a layout\n")
        return qa.run_deck(folder / "garbled.gds", template, folder)

    tasks = {"generic": (judged, False), "template": (judged, True)}
    tasks.update({"without_rail_width": (without_rail_width,),
                  "garbled_rail_width": (garbled_rail_width,), "generic_two": (generic_two,),
                  "garbled_runs": (garbled_runs,),
                  "row_on_top": (row_on_top,), "garbled_gds": (garbled_gds,)})

    results = run_all(tasks)
    for mode in ("generic", "template"):
        batch = results.pop(mode)
        names = [run[0] for run in RUNS if run[3] == (mode == "template")]
        results.update(batch if isinstance(batch, dict) else {name: batch for name in names})
    results["root"] = root
    return results


# each case: exactly these findings, with value and limit

@pytest.mark.parametrize("name, expected", [(run[0], run[4]) for run in RUNS],
                         ids=[run[0] for run in RUNS])
def test_case(outcomes, name, expected):
    result = outcomes[name]
    if isinstance(result, Exception):
        raise result
    _, found = result
    assert _rows(found) == sorted(expected), found


def test_every_cell_is_judged(outcomes):
    assert outcomes["clean"][0] == sorted(path.stem for path in (ROOT / "cells").glob("*.stick"))
    assert outcomes["tie_inv_narrow"][0] == list(PAIR)


def test_every_case_file_is_used():
    used = {script for run in RUNS for script in run[2].values()}
    assert {path.stem for path in EDITS.glob("*.py")} == used


def test_case_files_say_what_they_plant():
    for path in EDITS.glob("*.py"):
        first = path.read_text().lstrip('"').splitlines()[0]
        assert first.startswith(("Plants", "Moves", "Redraws")), path.name


# where each finding lies

def _side(finding):
    return "left" if "left side" in finding.note else "right"


def test_well_findings_name_their_side(outcomes):
    found = sorted((f for f in outcomes["nwell_low"][1] if f.rule == "well.uniform"), key=_side)
    assert [_side(f) for f in found] == ["left", "right"]
    assert [f.where[0] for f in found] == pytest.approx([0.0, 1.439])
    [step] = outcomes["nwell_right_high"][1]
    assert _side(step) == "right"
    assert step.where[0] == pytest.approx(1.439) and step.where[1] == pytest.approx(1.325)
    found = outcomes["nwell_none"][1]
    assert sorted(_side(f) for f in found) == ["left", "right"]
    assert all("no NWell meets" in f.note for f in found)


def test_tie_names_no_library_value(outcomes):
    found = outcomes["tie_inv_narrow"][1]
    assert all("no value is held by more cells than any other" in f.note for f in found)
    assert all("the library's is" in f.note for f in outcomes["first_narrow"][1])


def test_gap_leaves_no_vss_rail(outcomes):
    [finding] = outcomes["vss_gap"][1]
    assert "no Metal1 rail spans the cell on the VSS edge" in finding.note


# hand-worked values

def test_rail_width_is_the_drawn_span(outcomes):
    finding = next(f for f in outcomes["vss_narrow"][1] if f.rule == "rail.uniform")
    assert finding.where[1] == pytest.approx(-0.135) and finding.where[3] == pytest.approx(0.135)
    assert finding.value == pytest.approx(0.135 - (-0.135))


def test_rail_centre_is_from_the_top_edge(outcomes):
    [finding] = outcomes["vdd_up"][1]
    assert finding.where[1] == pytest.approx(2.805) and finding.where[3] == pytest.approx(3.085)
    assert finding.value == pytest.approx((2.805 + 3.085) / 2 - 2.94)


# a generic run knows nothing of the template

def test_generic_report_has_no_template_rule(outcomes):
    database = rdb.ReportDatabase("")
    database.load(str(outcomes["root"] / "tall_and_wide_generic" / "deck" / "qa.lyrdb"))
    assert sorted(c.name() for c in database.each_category()) == sorted(qa.DECK_RULES)
    assert all(f.rule != "template.match" for f in outcomes["tall_and_wide_generic"][1])


# arguments and inputs that stop the deck

@pytest.mark.parametrize("name, text", [("without_rail_width", "Float"),
                                        ("garbled_rail_width", "0,30"),
                                        ("generic_two", "generic must be 0 or 1"),
                                        ("garbled_runs", "is not a GDS and a report database")])
def test_deck_stops(outcomes, name, text):
    status, wrote, log = outcomes[name]
    assert status != 0 and not wrote
    assert text in log


def test_every_key_the_deck_reads_is_passed():
    read = set(re.findall(r"Float\(\$(\w+)\)", (decks.DECKS / "qa.drc").read_text()))
    assert read == {key.replace(".", "_") for key in qa.DECK_KEYS}


def test_top_cell_without_boundary_fails(outcomes):
    error, (status, wrote, log) = outcomes["row_on_top"]
    assert isinstance(error, decks.DeckError) and "prBoundary" in str(error)
    assert status != 0 and not wrote and "prBoundary" in log


def test_garbled_gds_fails(outcomes):
    error = outcomes["garbled_gds"]
    assert isinstance(error, decks.DeckError) and "cannot read it as a layout" in str(error)
