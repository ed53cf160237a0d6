import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from cleat import cli, decks, qa, template as dense

from conftest import CASES, ROOT, TEMPLATE

QA = CASES / "qa"
# cells of the library as built from cells/
BUILT = sorted(path.stem for path in (ROOT / "cells").glob("*.stick"))
KIT_TECH = Path(os.environ.get("PDK_ROOT", "")) / qa.KIT_TECH_LEF


def notes(findings):
    return sorted((f.rule, f.cell, f.note.split(": ", 1)[-1]) for f in findings)


# drive.ladder on hand-made families (tests/cases/qa/ladder.lib)

@pytest.fixture(scope="module")
def ladder():
    return qa.ladder_findings(qa.read_liberty(QA / "ladder.lib"), "ladder")


LADDER = [
    # cell, value, limit, what the note says
    ("capdn_2", 2.5, 3.0, "input A is 2.5 fF"),
    ("capeq_2", 2.0, 2.0, "input A is 2 fF"),
    ("cond_2", 95.0, 50.0, "cell_rise from A to Y when !B is 95 ps"),
    ("condr_2", 95.0, 50.0, "cell_rise from A to Y when !B is 95 ps"),
    ("deq_2", 80.0, 80.0, "cell_fall from A to Y is 80 ps into 10 fF at 10 ps"),
    ("flip_2", 110.0, 100.0, "cell_rise from A to Y is 110 ps"),
    ("io_2", 2.0, 4.0, "input A is 2 fF"),
    ("multi_2", 1.0, 2.0, "input B is 1 fF"),
    ("nar_2", 110.0, 100.0, "cell_rise from A to Y is 110 ps into 10 fF"),
    ("nocap_1", 0, 0, "input A has no capacitance"),
    ("one_2", 110.0, 100.0, "cell_rise from A to Y is 110 ps into 10 fF in ladder"),
    ("pins_2", 0, 0, "input B is not on both pins_1 and pins_2"),
    ("slow_2", 130.0, 102.222, "cell_rise from A to Y is 130 ps into 10 fF at 20 ps"),
    # when_1 has one unconditional group, when_2 two conditional ones, so the slowest are compared
    ("when_2", 0, 0, "cell_fall from A to Y has other timing groups than when_1's"),
    ("when_2", 0, 0, "cell_rise from A to Y has other timing groups than when_1's"),
    ("when_2", 110.0, 100.0, "cell_rise from A to Y is 110 ps"),
    ("whenr_2", 0, 0, "cell_fall from A to Y has other timing groups than whenr_1's"),
    ("whenr_2", 0, 0, "cell_rise from A to Y has other timing groups than whenr_1's"),
    ("whenr_2", 110.0, 100.0, "cell_rise from A to Y is 110 ps"),
    ("wide_2", 110.0, 48.421, "cell_rise from A to Y is 110 ps into 10 fF"),
]


def test_ladder_cases(ladder):
    found = sorted(ladder, key=lambda f: (f.cell, f.note))
    assert [f.cell for f in found] == [case[0] for case in LADDER]
    for finding, (cell, value, limit, text) in zip(found, LADDER):
        assert finding.value == pytest.approx(value, abs=1e-3), cell
        assert finding.limit == pytest.approx(limit, abs=1e-3), cell
        assert text in finding.note, finding.note


def test_passing_families_leave_nothing(ladder):
    cells = {f.cell.rsplit("_", 1)[0] for f in ladder}
    assert not cells & {"lad", "capup", "dup", "tri", "lone"}


def test_hand_worked_delay(ladder):
    # slow_1 at slew 0.02 ns: 1/9 of the way from 0.10 to 0.12 ns along its slew axis, at its
    # 0.01 pF column; slow_2 at its 0.02 ns row, (0.01 - 0.002) / 0.018 = 4/9 of the way from
    # 0.05 to 0.23 ns. Rise swapped for fall would give 0.03 ns and no finding.
    [finding] = [f for f in ladder if f.cell == "slow_2"]
    assert finding.limit == pytest.approx(1000 * (0.10 + (0.02 - 0.01) / 0.09 * 0.02), abs=1e-3)
    assert finding.value == pytest.approx(1000 * (0.05 + 4 / 9 * (0.23 - 0.05)), abs=1e-3)
    assert "cell_rise" in finding.note


def test_units_are_read(ladder):
    [ours] = qa.ladder_findings(qa.read_liberty(QA / "units.lib"), "units")
    [theirs] = [f for f in ladder if f.cell == "slow_2"]
    assert (ours.value, ours.limit) == (theirs.value, theirs.limit)


def test_lookup_between_points():
    table = ([10.0, 30.0], [1.0, 3.0], [[100.0, 200.0], [140.0, 260.0]])
    # along load: 150 and 200; along slew, a quarter of the way
    assert qa.lookup(table, 15.0, 2.0) == pytest.approx(150 + 0.25 * (200 - 150))
    assert qa.lookup(table, 10.0, 1.0) == 100.0


def test_family_needs_two_drives():
    assert qa.families(["x_1", "x_2", "y_4", "z", "x_16"]) == {"x": ["x_1", "x_2", "x_16"]}


GARBLED_LIBERTY = [
    ('values ("0.02, 0.10", "0.04, 0.12"); }\n        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }\n  cell (lad_2)',
     'values ("0.02, 0.10", "0.04"); }\n        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }\n  cell (lad_2)',
     "garbled values"),
    ('values ("0.02, 0.10", "0.04, 0.12"); }\n        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }\n  cell (lad_2)',
     'values ("0.02, 0.10, 0.2", "0.04, 0.12, 0.2"); }\n        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }\n  cell (lad_2)',
     "6 values over slew 2 x load 2"),
    ("cell_rise (delay) { index_2", "cell_rise (nodelay) { index_2", "no lu_table_template nodelay"),
    ('index_2 ("0.001, 0.01");\n  }\n  lu_table_template (delay_by_load)',
     'index_2 ("0.01, 0.001");\n  }\n  lu_table_template (delay_by_load)', "does not rise"),
    ('time_unit : "1ns"', 'time_unit : "1us"', "time_unit"),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,nf)", "capacitive_load_unit"),
    ("capacitance : 0.004; }", "capacitance : 0,004; }", "not Liberty"),
    ("variable_1 : total_output_net_capacitance;\n    index_1 (\"0.001, 0.01\");\n  }\n\n",
     "variable_1 : output_voltage;\n    index_1 (\"0.001, 0.01\");\n  }\n\n", "no table over output_voltage"),
    ('timing () { related_pin : "A";\n        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }',
     'timing () {\n        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }', "no related_pin"),
    ("library (ladder) {", "library (ladder)", "not Liberty"),
    ("cell (lone_4) {\n", "cell (lone_4) {\n    bus (D) { bus_type : d2; direction : input; }\n",
     "lone_4 has a bus"),
    ('timing () { related_pin : "A";\n        cell_rise (delay) { values ("0.2, 1.0", "0.4, 1.2"); }\n'
     '        cell_fall (delay) { values ("0.2, 1.0", "0.4, 1.2"); } } } }',
     'timing () { related_pin : "A";\n        rise_transition (delay) { values ("0.2, 1.0", "0.4, 1.2"); } } } }',
     "with no cell_rise or cell_fall table"),
]


@pytest.mark.parametrize("old, new, message", GARBLED_LIBERTY, ids=[case[2] for case in GARBLED_LIBERTY])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    text = (QA / "ladder.lib").read_text()
    assert old in text
    (tmp_path / "garbled.lib").write_text(text.replace(old, new, 1))
    with pytest.raises(decks.DeckError, match=message):
        qa.read_liberty(tmp_path / "garbled.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="unreadable"):
        qa.read_liberty(tmp_path / "none.lib")


# Verilog

def test_verilog_modules(tmp_path):
    assert qa.read_verilog(ROOT / "verilog" / "cleat_tap.v") == ["cleat_tap"]
    (tmp_path / "kit_style.v").write_text(
        "//****\n//   module name : a_1\n/* module b_1 */\nmodule a_1 (Y, A);\nendmodule\n")
    assert qa.read_verilog(tmp_path / "kit_style.v") == ["a_1"]


@pytest.mark.parametrize("text, message", [
    ("module a_1 (Y, A);\n", "1 modules but 0 endmodule"),
    ("// nothing here\n", "holds no module"),
    (b"\xff\xfe\x00module", "unreadable"),
])
def test_garbled_verilog_fails(tmp_path, text, message):
    path = tmp_path / "garbled.v"
    path.write_bytes(text) if isinstance(text, bytes) else path.write_text(text)
    with pytest.raises(decks.DeckError, match=message):
        qa.read_verilog(path)


# LEF: the statements that KLayout's reader leaves out

def test_kit_routing_grid():
    grid = qa.routing_grid(qa.read_lef(KIT_TECH), KIT_TECH)
    assert (grid["lower"], grid["cut"], grid["upper"]) == ("Metal1", "Via1", "Metal2")
    assert grid["tracks"] == {"y": (420, 0), "x": (480, 0)}
    assert grid["landings"]["Metal1"] == [(-145, -145, 145, 145), (-145, -105, 145, 105),
                                          (-105, -145, 105, 145)]


GARBLED_LEF = [
    ("hello world\n", "unknown statement 'hello'"),
    ("MACRO x\n  CLASS CORE ;\n  SIZE 1 BY ;\nEND x\n", "SIZE must be"),
    ("MACRO x\n  CLASS CORE ;\n  SIZE 1 BY 2 ;\n", "ends before END x"),
    ("MACRO x\n  SIZE 1 BY 2 ;\nEND x\nMACRO x\n  SIZE 1 BY 2 ;\nEND x\n", "MACRO x twice"),
    ("SITE s\n  SIZE 0.48 BY two ;\nEND s\n", "'two' is not a number"),
    ("END LIBRARY\nMACRO x\nEND x\n", "more after END LIBRARY"),
]


@pytest.mark.parametrize("text, message", GARBLED_LEF, ids=[case[1] for case in GARBLED_LEF])
def test_garbled_lef_fails(tmp_path, text, message):
    (tmp_path / "garbled.lef").write_text(text)
    with pytest.raises(decks.DeckError, match=message):
        qa.read_lef(tmp_path / "garbled.lef")


def test_keywords_in_any_case(tmp_path):
    (tmp_path / "mixed.lef").write_text("Site s\n  Size 0.48 by 2.94 ;\n  Symmetry y ;\nEnd s\n"
                                        "Via v Default\n  Layer M1 ;\n  Rect -1 -1 1 1 ;\nEnd v\n")
    found = qa.read_lef(tmp_path / "mixed.lef")
    assert found["sites"]["s"] == {"class": None, "symmetry": ("Y",), "size": (480, 2940)}
    assert found["vias"]["v"] == {"M1": [db.Box(-1000, -1000, 1000, 1000)]}


# LEF: the rules, on copies of the built LEF edited as text

@pytest.fixture
def lef_copy(library, tmp_path):
    folder = tmp_path / "lef"
    shutil.copytree(library / "lef", folder)

    def edit(cell, old, new):
        path = folder / f"{cell}.lef"
        text = path.read_text()
        assert old in text, (cell, old)
        path.write_text(text.replace(old, new))
    return folder, edit


def lef_rules(folder, tech=KIT_TECH, template=True):
    views = qa.Views(None, tuple(sorted(folder.glob("*.lef"))), tech, (), ())
    tech_path, tech_lef, sites, macros = qa.read_macros(views)
    grid = qa.routing_grid(tech_lef, tech_path)
    found = qa.lef_findings(macros, sites, grid)
    if template:
        found += qa.template_findings(dense.load(TEMPLATE), macros, sites, grid, tech_path)
    return found


def test_built_lef_is_clean(lef_copy):
    assert lef_rules(lef_copy[0]) == []


PIN_A = "RECT 0.195 1.155 0.625 1.365 ;"
LEF_CASES = [
    # name, cell, old, new, then the (rule, cell, value, limit) that must fire
    # the rails stop at 1.44 um, short of the wider SIZE
    ("size_wide", "cleat_inv_1", "SIZE 1.44 BY", "SIZE 1.445 BY",
     [("lef.site", "cleat_inv_1", 1.445, 1.44), ("template.match", "cleat_inv_1", 0, 0.28),
      ("template.match", "cleat_inv_1", 0, 0.28)]),
    ("size_narrow", "cleat_inv_1", "SIZE 1.44 BY", "SIZE 1.435 BY", [("lef.site", "cleat_inv_1", 1.435, 1.44)]),
    ("size_tall", "cleat_inv_1", "BY 2.94 ;", "BY 2.945 ;",
     [("lef.site", "cleat_inv_1", 2.945, 2.94), ("template.match", "cleat_inv_1", 2.945, 2.94),
      ("template.match", "cleat_inv_1", -0.005, 0)]),
    ("no_site", "cleat_inv_1", "  SITE cleat_dense_site ;\n", "",
     [("lef.site", "cleat_inv_1", 0, 1), ("template.match", "cleat_inv_1", 0, 0)]),
    ("pin_a_left", "cleat_inv_1", PIN_A, "RECT 0.19 1.155 0.62 1.365 ;",
     [("lef.pin_track", "cleat_inv_1", 0.005, 0), ("template.match", "cleat_inv_1", 0.005, 0)]),
    ("pin_a_right", "cleat_inv_1", PIN_A, "RECT 0.2 1.155 0.63 1.365 ;", []),
    ("pin_a_track6", "cleat_inv_1", PIN_A, "RECT 0.195 2.415 0.625 2.625 ;",
     [("template.match", "cleat_inv_1", 0.42, 0)]),
    ("pin_a_thin", "cleat_inv_1", PIN_A, "RECT 0.195 1.16 0.625 1.365 ;",
     [("lef.pin_track", "cleat_inv_1", 0, 0), ("template.match", "cleat_inv_1", 0, 0)]),
    ("pin_a_metal2", "cleat_inv_1", "LAYER Metal1 ;\n        " + PIN_A,
     "LAYER Metal2 ;\n        RECT 0.38 1.535 0.58 1.825 ;", [("template.match", "cleat_inv_1", 0, 0)]),
    ("pin_a_metal2_off", "cleat_inv_1", "LAYER Metal1 ;\n        " + PIN_A,
     "LAYER Metal2 ;\n        RECT 0.375 1.535 0.575 1.825 ;",
     [("lef.pin_track", "cleat_inv_1", 0.005, 0), ("template.match", "cleat_inv_1", 0, 0)]),
    ("rail_narrow", "cleat_inv_1", "RECT 0 -0.14 1.44 0.14 ;", "RECT 0 -0.135 1.44 0.135 ;",
     [("template.match", "cleat_inv_1", 0.27, 0.28)]),
    ("rail_up", "cleat_buf_4", "RECT 0 2.8 3.84 3.08 ;", "RECT 0 2.805 3.84 3.085 ;",
     [("template.match", "cleat_buf_4", 0.005, 0)]),
    ("site_symmetry", "cleat_dense_site", "SYMMETRY Y ;", "SYMMETRY X Y ;",
     [("template.match", "cleat_dense_site", 0, 0)]),
]


@pytest.mark.parametrize("name, cell, old, new, expected", LEF_CASES, ids=[case[0] for case in LEF_CASES])
def test_lef_case(lef_copy, name, cell, old, new, expected):
    folder, edit = lef_copy
    edit(cell, old, new)
    found = sorted((f.rule, f.cell, f.value, f.limit) for f in lef_rules(folder))
    assert found == sorted(expected), notes(lef_rules(folder))


def test_metal2_only_pin_needs_no_metal1_for_the_generic_rule(lef_copy):
    folder, edit = lef_copy
    edit("cleat_inv_1", "LAYER Metal1 ;\n        " + PIN_A, "LAYER Metal2 ;\n        RECT 0.38 1.535 0.58 1.825 ;")
    [finding] = lef_rules(folder)
    assert finding.note.endswith("pin A has no shape on Metal1")


OTHER_SITE = "SITE cleat_other_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 2.94 ;\nEND cleat_other_site\n"


@pytest.mark.parametrize("odd", ["cleat_buf_4", "cleat_tie"])
def test_odd_site_in_either_order(lef_copy, odd):
    folder, edit = lef_copy
    (folder / "other_site.lef").write_text(OTHER_SITE)
    edit(odd, "SITE cleat_dense_site ;", "SITE cleat_other_site ;")
    found = [f for f in lef_rules(folder, template=False)]
    assert [(f.rule, f.cell, f.value, f.limit) for f in found] == [("lef.site", odd, 1, len(BUILT) - 1)]
    assert "the library's is cleat_dense_site" in found[0].note


@pytest.mark.parametrize("odd", ["cleat_inv_1", "cleat_tap"])
def test_tied_sites_flag_both(lef_copy, odd):
    folder, edit = lef_copy
    for path in folder.glob("*.lef"):
        if path.stem not in ("cleat_inv_1", "cleat_tap", "cleat_dense_site"):
            path.unlink()
    (folder / "other_site.lef").write_text(OTHER_SITE)
    edit(odd, "SITE cleat_dense_site ;", "SITE cleat_other_site ;")
    found = sorted((f.cell, re.search(r"commonest other is (\S+), named by", f.note).group(1))
                   for f in lef_rules(folder, template=False))
    other = {"cleat_inv_1": "cleat_tap", "cleat_tap": "cleat_inv_1"}[odd]
    assert found == sorted([(odd, "cleat_dense_site"), (other, "cleat_other_site")])


def test_site_defined_nowhere(lef_copy):
    folder, edit = lef_copy
    edit("cleat_tie", "SITE cleat_dense_site ;", "SITE cleat_lost_site ;")
    rules = sorted((f.rule, f.cell) for f in lef_rules(folder))
    assert rules == [("lef.site", "cleat_tie"), ("lef.site", "cleat_tie"), ("template.match", "cleat_tie")]


def test_tech_tracks_against_the_template(lef_copy, tmp_path):
    text = KIT_TECH.read_text()
    old = "DIRECTION\tVERTICAL ;\n  PITCH\t\t0.48 ;"
    assert text.count(old) >= 1
    (tmp_path / "tech.lef").write_text(text.replace(old, "DIRECTION\tVERTICAL ;\n  PITCH\t\t0.46 ;", 1))
    found = [f for f in lef_rules(lef_copy[0], tmp_path / "tech.lef") if f.cell == "tech.lef"]
    assert [(f.rule, f.value, f.limit) for f in found] == [("template.match", 0.46, 0.48)]
    assert "Metal2 tracks every 0.46 um" in found[0].note


def test_technology_lef_is_found_or_refused(lef_copy, tmp_path):
    folder, _ = lef_copy
    shutil.copy(KIT_TECH, folder / "tech.lef")
    views = qa.Views(None, tuple(sorted(folder.glob("*.lef"))), None, (), ())
    assert qa.read_macros(views)[0] == folder / "tech.lef"
    with pytest.raises(decks.DeckError, match="beside --tech-lef"):
        qa.read_macros(qa.Views(None, views.lef, KIT_TECH, (), ()))
    shutil.copy(KIT_TECH, folder / "tech2.lef")
    views = qa.Views(None, tuple(sorted(folder.glob("*.lef"))), None, (), ())
    with pytest.raises(decks.DeckError, match="2 technology LEF files"):
        qa.read_macros(views)


def test_macro_twice_across_files_fails(lef_copy):
    folder, _ = lef_copy
    shutil.copy(folder / "cleat_inv_1.lef", folder / "copy.lef")
    with pytest.raises(decks.DeckError, match="MACRO cleat_inv_1 is also defined"):
        lef_rules(folder)


# the nearest landing, with its choices in both orders

def test_nearest_landing_in_either_order():
    metal = db.Region(db.Box(195, 1155, 620, 1365))       # pin A of cleat_inv_1, 5 nm left
    landings = [(-145, -105, 145, 105), (-105, -145, 105, 145)]
    crossings = [(480, 1260), (960, 1260)]
    assert qa.nearest_landing(metal, landings, crossings) == 5
    assert qa.nearest_landing(metal, landings[::-1], crossings[::-1]) == 5
    assert qa.nearest_landing(metal, landings[1:], crossings) is None
    assert qa.nearest_landing(db.Region(db.Box(195, 1155, 625, 1365)), landings, crossings) == 0


def test_commonest_in_either_order():
    assert qa._commonest({"a": 1, "b": 2, "c": 2}) == [("a", 2, 1, False)]
    assert qa._commonest({"a": 2, "b": 2, "c": 1}) == [("c", 2, 1, False)]
    assert qa._commonest({"a": 1, "b": 2}) == [("a", 2, 1, True), ("b", 1, 1, True)]
    assert qa._commonest({"a": 2, "b": 1}) == [("a", 1, 1, True), ("b", 2, 1, True)]
    assert qa._commonest({"a": 3, "b": 2, "c": 1}) == [("a", 1, 1, True), ("b", 1, 1, True), ("c", 2, 1, True)]


# views.present

def test_views_every_cell_in_every_view():
    found = qa.views_findings(["a", "b"], {"a": None, "b": None, "c": None},
                              {"x_tt.lib": {"a": 0, "b": 0}, "x_ss.lib": {"a": 0}}, ["a", "b"], ["tt", "ss", "ff"])
    assert notes(found) == [
        ("views.present", "b", "no Liberty x_ss.lib view"),
        ("views.present", "c", "no GDS view"),
        ("views.present", "c", "no Liberty x_ss.lib view"),
        ("views.present", "c", "no Liberty x_tt.lib view"),
        ("views.present", "c", "no Verilog view"),
        ("views.present", "corner ff", "0 Liberty files named *_ff.lib"),
    ]


# the whole command

@pytest.fixture(scope="module")
def views_of(library, tmp_path_factory):
    """A library folder: the built GDS and LEF with the committed Liberty and Verilog."""
    root = tmp_path_factory.mktemp("qa_library")
    shutil.copytree(library / "lef", root / "lef")
    shutil.copytree(ROOT / "liberty", root / "lib")
    shutil.copytree(ROOT / "verilog", root / "verilog")
    (root / "gds").mkdir()
    shutil.copy(library / "lib.gds", root / "gds" / "lib.gds")
    return root


def qa_command(root, *extra, out):
    return ["qa", str(root / "gds" / "lib.gds"), "--lef", str(root / "lef"), "--lib", str(root / "lib"),
            "--verilog", str(root / "verilog"), "--out", str(out), *extra]


def test_clean_library_passes_every_rule(views_of, tmp_path, capsys):
    assert cli.main(qa_command(views_of, out=tmp_path)) == 0
    out = capsys.readouterr().out
    assert f"cleat qa: 0 findings on {len(BUILT)} cells" in out
    assert all(f"cleat qa: {rule}: 0 findings" in out for rule in qa.RULES)


def test_missing_verilog_is_a_finding(views_of, tmp_path, capsys):
    root = tmp_path / "library"
    shutil.copytree(views_of, root)
    (root / "verilog" / "cleat_tie.v").unlink()
    assert cli.main(qa_command(root, out=tmp_path / "qa")) == 1
    out = capsys.readouterr().out
    assert "views.present  cleat_tie" in out and "no Verilog view" in out
    assert f"cleat qa: 1 findings on {len(BUILT)} cells" in out


def test_study_writes_its_report_and_passes(views_of, tmp_path, capsys, monkeypatch):
    root = tmp_path / "library"
    shutil.copytree(views_of, root)
    (root / "verilog" / "cleat_tie.v").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    report = tmp_path / "study" / "findings.txt"
    with pytest.raises(decks.DeckError, match="holds no technology LEF, and the kit's"):
        qa.read_macros(qa.Views(None, tuple(sorted((root / "lef").glob("*.lef"))), None, (), ()))
    shutil.copy(KIT_TECH, root / "lef" / "tech.lef")
    assert cli.main(["qa", str(root), "--generic-only", "--study", str(report), "--out", str(tmp_path / "qa")]) == 0
    text = report.read_text()
    assert text.startswith("# generated by cleat qa $PDK_ROOT/library --generic-only --study $PDK_ROOT/study/")
    assert "views.present  cleat_tie" in text and "template.match" not in text
    assert text.rstrip().endswith("drive.ladder: 0 findings on 0 cells")


def test_unreadable_view_fails_and_writes_no_study(views_of, tmp_path, capsys):
    root = tmp_path / "library"
    shutil.copytree(views_of, root)
    (root / "lib" / "cleat_dense_ss.lib").write_text("library (broken\n")
    report = tmp_path / "findings.txt"
    assert cli.main(qa_command(root, "--study", str(report), out=tmp_path / "qa")) == 1
    assert "not Liberty" in capsys.readouterr().err
    assert not report.exists()


def test_missing_folder_fails(views_of, tmp_path):
    with pytest.raises(decks.DeckError, match="no such Verilog folder"):
        qa.run(views_of / "gds" / "lib.gds", TEMPLATE, lef=views_of / "lef", liberty=views_of / "lib",
               verilog=tmp_path / "none", run_dir=tmp_path / "qa")


def test_template_missing_a_key_fails(views_of, tmp_path, template):
    values = dict(template.values)
    del values["landing.long"]
    with pytest.raises(decks.DeckError, match="landing.long"):
        qa.run(views_of / "gds" / "lib.gds", dense.Template(template.path, values), lef=views_of / "lef",
               liberty=views_of / "lib", verilog=views_of / "verilog", run_dir=tmp_path / "qa")
    assert not (tmp_path / "qa").exists()


def test_decks_run_gives_the_findings(views_of, tmp_path):
    found = decks.run("qa", views_of / "gds" / "lib.gds", TEMPLATE, run_dir=tmp_path / "qa",
                      lef=views_of / "lef", liberty=views_of / "lib", verilog=views_of / "verilog",
                      corners=["tt", "ss", "ff", "fs"])
    assert notes(found) == [("views.present", "corner fs", "0 Liberty files named *_fs.lib")]


def test_corners_come_from_the_limits(views_of, tmp_path):
    root = tmp_path / "library"
    shutil.copytree(views_of, root)
    (root / "lib" / "cleat_dense_ff.lib").unlink()
    found = decks.run("qa", root / "gds" / "lib.gds", TEMPLATE, run_dir=tmp_path / "qa",
                      lef=root / "lef", liberty=root / "lib", verilog=root / "verilog")
    assert notes(found) == [("views.present", "corner ff", "0 Liberty files named *_ff.lib")]


# found in the review of QA (Q rows of doc/design_review.rst)

def test_run_folder_is_never_a_stranger(views_of, tmp_path, monkeypatch):
    out = tmp_path / "out"
    (out / "keep").mkdir(parents=True)
    (out / "keep" / "precious.txt").write_text("not ours\n")
    monkeypatch.chdir(views_of / "gds")
    with pytest.raises(decks.DeckError, match="was not made by cleat qa"):
        decks.own_folder(out / "keep", "qa", views_of)
    assert (out / "keep" / "precious.txt").is_file()
    assert cli.main(["qa", "..", "--generic-only", "--out", str(tmp_path / "qa")]) == 0
    assert (tmp_path / "qa" / "qa_library0" / ".cleat-qa").is_file()
    with pytest.raises(decks.DeckError, match="lies inside"):
        decks.own_folder(views_of, "qa", views_of / "gds")


def test_one_lef_with_technology_and_cells(lef_copy, tmp_path):
    folder, _ = lef_copy
    text = KIT_TECH.read_text().replace("END LIBRARY", "")
    for path in sorted(folder.glob("*.lef")):
        body = path.read_text()
        text += body[body.index("UNITS"):].split("END UNITS", 1)[1].replace("END LIBRARY", "")
    text += "END LIBRARY\n"
    single = tmp_path / "single"
    single.mkdir()
    (single / "all.lef").write_text(text)
    views = qa.Views(None, (single / "all.lef",), None, (), ())
    tech_path, tech, sites, macros = qa.read_macros(views)
    assert tech_path == single / "all.lef" and len(macros) == len(BUILT)
    assert qa.lef_findings(macros, sites, qa.routing_grid(tech, tech_path)) == []


@pytest.mark.parametrize("stub, fits", [("RECT 0.195 1.155 0.3 1.365 ;", True), ("", True),
                                        ("RECT 0.195 1.155 0.3 1.365 ;", False)])
def test_via_in_a_port_is_pin_metal(lef_copy, stub, fits):
    folder, edit = lef_copy
    where = "0.48 1.26" if fits else "0.485 1.26"
    edit("cleat_inv_1", "LAYER Metal1 ;\n        " + PIN_A,
         ("LAYER Metal1 ;\n        " + stub + "\n        " if stub else "") + f"VIA {where} Via1_XX ;")
    found = [f for f in lef_rules(folder, template=False)]
    if fits:
        assert found == []
    else:
        assert [(f.rule, f.value) for f in found] == [("lef.pin_track", 0.005)]


def test_via_defined_nowhere_fails(lef_copy):
    folder, edit = lef_copy
    edit("cleat_inv_1", "LAYER Metal1 ;\n        " + PIN_A, "VIA 0.48 1.26 Via1_none ;")
    with pytest.raises(decks.DeckError, match="VIA Via1_none, which no LEF defines"):
        lef_rules(folder)


def test_diagonal_distance_is_measured_from_the_fit():
    # a 0.29 x 0.29 um pad whose centre is 0.1 um right of and 0.1 um above the crossing
    metal = db.Region(db.Box(435, 1215, 725, 1505))
    assert qa.nearest_landing(metal, [(-145, -145, 145, 145)], [(480, 1260)]) == pytest.approx(100 * 2 ** 0.5)


@pytest.mark.parametrize("pins", [["VDD"], ["VSS"], ["VDD", "VSS"]])
def test_macro_without_its_supplies(lef_copy, pins):
    folder, _ = lef_copy
    path = folder / "cleat_inv_1.lef"
    text = path.read_text()
    for pin in pins:
        start = text.index(f"  PIN {pin}\n")
        end = text.index(f"  END {pin}\n") + len(f"  END {pin}\n")
        text = text[:start] + text[end:]
    path.write_text(text)
    found = [f.note.split(": ", 1)[1] for f in lef_rules(folder)]
    uses = {"VDD": "POWER", "VSS": "GROUND"}
    assert sorted(found) == sorted(f"0 pins of USE {uses[pin]}, not one" for pin in pins)


def test_site_of_no_whole_tracks(lef_copy):
    folder, edit = lef_copy
    (folder / "cleat_dense_site.lef").write_text(
        (folder / "cleat_dense_site.lef").read_text().replace("SIZE 0.48 BY 2.94", "SIZE 0.48 BY 3.6"))
    for path in folder.glob("cleat_*.lef"):
        path.write_text(path.read_text().replace("BY 2.94 ;", "BY 3.6 ;"))
    found = [f for f in lef_rules(folder, template=False) if f.cell == "cleat_dense_site"]
    assert [(f.rule, f.value, f.limit) for f in found] == [("lef.pin_track", 3.6, 0.42)]


def test_table_keeps_a_note_in_parentheses():
    found = [decks.Finding("drive.ladder", "x_2", 95.0, 50.0, (),
                           "x_2: cell_rise from CLK to Q (rising_edge) is 95 ps in tt, not below x_1's 50 ps")]
    assert qa.table(found)[1].endswith("cell_rise from CLK to Q (rising_edge) is 95 ps in tt, not below x_1's 50 ps")
    found = [decks.Finding("rail.width", "a", 0.27, 0.28, (0, -0.135, 1.44, 0.135),
                           "a: VSS rail is 0.27 um wide (0.27 um, limit 0.28 um)")]
    assert decks.table(found)[1].endswith("VSS rail is 0.27 um wide")


# the built library's drive families

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_built_families_judged_and_clean(corner):
    path = ROOT / "build" / "liberty" / f"cleat_dense_{corner}.lib"
    assert path.is_file(), f"{path} is missing; make liberty first"
    cells = qa.read_liberty(path)
    found = qa.families(cells)
    assert found["cleat_inv"] == ["cleat_inv_1", "cleat_inv_2", "cleat_inv_4", "cleat_inv_8"]
    assert found["cleat_buf"] == ["cleat_buf_2", "cleat_buf_4"]
    assert qa.ladder_findings(cells, corner) == []
