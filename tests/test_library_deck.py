import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from cleat import build as builder, decks, template as dense

from conftest import CASES, CELLS, ROOT, TEMPLATE, attempt, deck_direct, run_all

LIBRARY = CASES / "library"

# case, cell it edits, then the one rule that must fire with its least value and limit in um
# (and how often, where it fires on both sides), or None where the case must pass
EDITS = [
    ("height_short", "cleat_inv_1", "cell.height", 2.935, 2.94),
    ("height_tall", "cleat_inv_1", "cell.height", 2.945, 2.94),
    # the prBoundary alone 5 nm off: the other rules judge the nearest whole-site width
    ("frame_narrow", "cleat_inv_1", "cell.width", 1.435, 1.44),
    ("frame_wide", "cleat_inv_1", "cell.width", 1.445, 1.44),
    # the cell drawn 5 nm wider throughout laps onto its neighbour's edge, as rails may
    ("width_over", "cleat_inv_1", "cell.width", 1.445, 1.44),
    ("rail_vss_027", "cleat_inv_1", "rail.width", 0.27, 0.28),
    ("rail_vss_029", "cleat_inv_1", "rail.width", 0.29, 0.28),
    ("rail_vdd_029", "cleat_inv_1", "rail.width", 0.29, 0.28),
    ("rail_vss_down", "cleat_inv_1", "rail.centre", -0.005, 0.0),
    ("rail_vss_up", "cleat_inv_1", "rail.centre", 0.005, 0.0),
    ("nwell_low", "cleat_inv_1", "well.edge", 1.315, 1.32),
    ("nwell_high", "cleat_inv_1", "well.edge", 1.325, 1.32),
    ("nwell_overhang_short", "cleat_inv_1", "well.edge", 0.305, 0.31),
    ("psd_low", "cleat_inv_1", "implant.edge", 1.315, 1.32),
    ("psd_high", "cleat_inv_1", "implant.edge", 1.325, 1.32),
    ("psd_top_low", "cleat_inv_1", "implant.edge", 0.045, 0.05),
    ("psd_top_high", "cleat_inv_1", "implant.edge", 0.055, 0.05),
    ("psd_island_no_tie", "cleat_tap", "implant.edge", 0.93, 1.32),
    ("hole_below_short", "cleat_tap", "implant.edge", 0.025, 0.03),
    ("hole_below_long", "cleat_tap", "implant.edge", 0.035, 0.03),
    ("hole_above_short", "cleat_tap", "implant.edge", 0.025, 0.03),
    ("hole_above_long", "cleat_tap", "implant.edge", 0.035, 0.03),
    ("pin_y_left", "cleat_inv_1", "pin.track", 0.005, 0.0),
    ("pin_y_right", "cleat_inv_1", "pin.track", 0.005, 0.0),
    ("pin_a_left", "cleat_inv_1", "pin.track", 0.005, 0.0),
    ("pin_a_right", "cleat_inv_1", None, None, None),
    ("pin_track6", "cleat_fill_4", "pin.track", 0.42, 0.0),
    ("activ_left_at", "cleat_inv_1", None, None, None),
    ("activ_left_past", "cleat_inv_1", "edge.keepout", 0.10, 0.105),
    ("activ_right_at", "cleat_inv_1", None, None, None),
    ("activ_right_past", "cleat_inv_1", "edge.keepout", 0.10, 0.105),
    ("pactiv_at", "cleat_inv_1", None, None, None),
    ("pactiv_past", "cleat_inv_1", "edge.keepout", 0.175, 0.18),
    ("poly_left_at", "cleat_inv_1", None, None, None),
    ("poly_left_past", "cleat_inv_1", "edge.keepout", 0.085, 0.09),
    ("cont_left_at", "cleat_inv_1", None, None, None),
    ("cont_left_past", "cleat_inv_1", "edge.keepout", 0.085, 0.09),
    ("metal_left_at", "cleat_inv_1", None, None, None),
    ("metal_left_past", "cleat_inv_1", "edge.keepout", 0.085, 0.09),
    ("metal_two_nearer_first", "cleat_fill_4", "edge.keepout", 0.08, 0.09),
    ("metal_two_nearer_second", "cleat_fill_4", "edge.keepout", 0.08, 0.09),
    ("island_left_past", "cleat_tap", "edge.keepout", 0.15, 0.155),
    ("island_right_past", "cleat_tap", "edge.keepout", 0.15, 0.155),
    ("activ_bottom_at", "cleat_inv_1", None, None, None),
    ("activ_bottom_past", "cleat_inv_1", "flip.keepout", 0.10, 0.105),
    ("activ_top_at", "cleat_inv_1", None, None, None),
    ("activ_top_past", "cleat_inv_1", "flip.keepout", 0.10, 0.105),
    ("poly_bottom_past", "cleat_inv_1", "flip.keepout", 0.085, 0.09),
    ("poly_top_past", "cleat_inv_1", "flip.keepout", 0.085, 0.09),
    ("cont_bottom_at", "cleat_inv_1", None, None, None),
    ("cont_bottom_past", "cleat_inv_1", "flip.keepout", 0.085, 0.09),
    ("island_bottom_past", "cleat_tap", "flip.keepout", 0.15, 0.155),
    ("tap_no_ntie", "cleat_tap", "tap.reach", 1.0, 2.0),
    ("tap_no_ptie", "cleat_tap", "tap.reach", 1.0, 2.0),
    # found in the review of the deck (D rows of doc/design_review.rst)
    ("nwell_ear_outside", "cleat_inv_1", "well.edge", 0.50, 1.32),
    ("psd_blob_outside", "cleat_inv_1", "implant.edge", 0.30, 1.32),
    ("island_to_line", "cleat_tap", "edge.keepout", 0.0, 0.155),
    ("island_full_width", "cleat_tap", "edge.keepout", 0.0, 0.155, 2),
    ("island_to_bottom", "cleat_tap", "flip.keepout", 0.0, 0.155),
    ("pin_label_only", "cleat_inv_1", "pin.track", 0.005, 0.0),
    ("pin_shape_inset", "cleat_inv_1", None, None, None),
    ("vdd_pin_inside_rail", "cleat_inv_1", None, None, None),
    ("pin_pad_short", "cleat_inv_1", "pin.track", 0.25, 0.29),
    ("rails_past_sides", "cleat_inv_1", None, None, None),
    ("rails_as_paths", "cleat_inv_1", None, None, None),
    ("metal2_left_at", "cleat_buf_4", None, None, None),
    ("metal2_left_past", "cleat_buf_4", "edge.keepout", 0.0, 0.105),
    ("via1_left_past", "cleat_buf_4", "edge.keepout", 0.105, 0.11),
    ("origin_centred", "cleat_inv_1", None, None, None),
    ("origin_centred_pin_left", "cleat_inv_1", "pin.track", 0.005, 0.0),
]

# stick patches: the patched cell is compiled, then judged
PATCHES = [
    ("sites_56", "cleat_inv_1", None, None, None),
    ("sites_57", "cleat_inv_1", "tap.reach", 27.36, 26.88),
]


@pytest.fixture(scope="session")
def outcomes(library, tmp_path_factory):
    """Every case that starts KLayout, run at once on the cores this process may use."""
    root = tmp_path_factory.mktemp("deck_cases")
    template = dense.load(TEMPLATE)

    def edit(name, cell):
        folder = root / name
        folder.mkdir()
        gds = folder / f"{cell}.gds"
        shutil.copy(library / "gds" / f"{cell}.gds", gds)
        subprocess.run([sys.executable, str(LIBRARY / f"{name}.py"), str(gds)], check=True)
        return decks.run("drc", gds, template, run_dir=folder / "deck")

    def patched(name, cell):
        tree = root / name
        tree.mkdir()
        for folder in ("cells", "tmpl"):
            shutil.copytree(ROOT / folder, tree / folder)
        subprocess.run(["patch", "-s", "-p1", "-i", str(LIBRARY / f"{name}.patch")], cwd=tree,
                       check=True)
        builder.build(tree / "cells", tree / "tmpl" / "dense.toml", tree / "lib.gds")
        return decks.run("drc", tree / "gds" / f"{cell}.gds", template, run_dir=tree / "deck")

    def clean():
        return decks.run("drc", library / "lib.gds", template, run_dir=root / "clean")

    arguments = decks.deck_arguments(template)

    def without_rail_width():
        folder = root / "without_rail_width"
        folder.mkdir()
        keys = [key for key in decks.LIBRARY_KEYS if key != "rail.width"]
        return deck_direct("library.drc", library / "lib.gds", decks.deck_arguments(template, keys), folder)

    def garbled_rail_width():
        folder = root / "garbled_rail_width"
        folder.mkdir()
        changed = ["rail_width=0,30" if a.startswith("rail_width=") else a for a in arguments]
        return deck_direct("library.drc", library / "lib.gds", changed, folder)

    def garbled_gds():
        folder = root / "garbled_gds"
        folder.mkdir()
        (folder / "garbled.gds").write_text("not a layout\n")
        return decks.run("drc", folder / "garbled.gds", template, run_dir=folder / "deck")

    def no_boundary():
        folder = root / "no_boundary"
        folder.mkdir()
        layout = db.Layout()
        layout.read(str(library / "gds" / "cleat_inv_1.gds"))
        layout.clear_layer(layout.find_layer(db.LayerInfo(189, 4)))
        layout.write(str(folder / "cleat_inv_1.gds"))
        return decks.run("drc", folder / "cleat_inv_1.gds", template, run_dir=folder / "deck")

    def browser():
        # the report attached to a layout view over its GDS, as the marker browser shows it
        case = root / "rail_vss_027"
        script = root / "browser.rb"
        script.write_text(
            "view = RBA::LayoutView.current\n"
            "db = view.rdb(0)\n"
            "layout = view.cellview(0).layout\n"
            "db.each_item { |item| name = db.cell_by_id(item.cell_id).name\n"
            "  puts \"#{db.category_by_id(item.category_id).name} #{name} #{layout.has_cell?(name)}\" }\n")
        done = subprocess.run(["klayout", "-z", str(case / "cleat_inv_1.gds"), "-m",
                               str(case / "deck" / "library.lyrdb"), "-r", str(script)],
                              capture_output=True, text=True,
                              env=dict(os.environ, QT_QPA_PLATFORM="offscreen"))
        return done.returncode, done.stdout

    def no_boundary_deck():
        return deck_direct("library.drc", root / "no_boundary" / "cleat_inv_1.gds", arguments,
                            root / "no_boundary")

    def empty_deck():
        folder = root / "empty"
        folder.mkdir()
        layout = db.Layout()
        layout.write(str(folder / "empty.gds"))
        return deck_direct("library.drc", folder / "empty.gds", arguments, folder)

    def narrow_columns():
        # columns every half site: the pins of cleat_inv_1 sit on columns 2 and 4
        values = dict(template.values, **{"columns.pitch": 0.24})
        return decks.run("drc", library / "gds" / "cleat_inv_1.gds",
                         dense.Template(template.path, values), run_dir=root / "narrow_columns")

    tasks = {name: (edit, name, cell) for name, cell, *_ in EDITS}
    tasks.update({name: (patched, name, cell) for name, cell, *_ in PATCHES})
    tasks["width_under"] = (edit, "width_under", "cleat_inv_1")
    tasks.update({"clean": (clean,), "without_rail_width": (without_rail_width,),
                  "garbled_rail_width": (garbled_rail_width,), "garbled_gds": (garbled_gds,),
                  "no_boundary": (no_boundary,), "empty_deck": (empty_deck,),
                  "narrow_columns": (narrow_columns,)})

    results = run_all(tasks)
    results["browser"] = attempt((browser,))
    results["no_boundary_deck"] = attempt((no_boundary_deck,))
    return results


# the built library is clean, the tap included (R7)

def test_clean_library_has_no_finding(outcomes):
    assert outcomes["clean"] == []


# each case: the rule that fires, on the cell, with the measured value; nothing else fires

@pytest.mark.parametrize("name, cell, rule, value, limit, count",
                         [case + (1,) * (6 - len(case)) for case in EDITS + PATCHES],
                         ids=[case[0] for case in EDITS + PATCHES])
def test_case(outcomes, name, cell, rule, value, limit, count):
    found = outcomes[name]
    if isinstance(found, Exception):
        raise found
    if rule is None:
        assert found == []
        return
    assert [(f.rule, f.cell) for f in found] == [(rule, cell)] * count, found
    assert min(f.value for f in found) == pytest.approx(value, abs=1e-9)
    assert all(f.limit == pytest.approx(limit, abs=1e-9) for f in found)


def test_cell_narrower_throughout_leaves_gaps_at_its_placed_edge(outcomes):
    # placed on three sites, its rails, NWell and pSD stop 5 nm short of the right neighbour;
    # the rail metal that stops short is still the rail for the keep-outs and pins
    found = outcomes["width_under"]
    if isinstance(found, Exception):
        raise found
    assert [(f.rule, f.value, f.limit) for f in found] == [
        ("cell.width", pytest.approx(1.435), pytest.approx(1.44)),
        ("rail.width", 0.0, pytest.approx(0.28)),
        ("rail.width", 0.0, pytest.approx(0.28)),
        ("well.edge", 0.0, pytest.approx(1.32)),
        ("implant.edge", 0.0, pytest.approx(1.32)),
    ]
    assert all(f.cell == "cleat_inv_1" for f in found)


def test_every_case_file_is_listed():
    listed = {case[0] for case in EDITS + PATCHES} | {"drop_rail_width", "garbled_rail_width",
                                                       "width_under"}
    files = {path.stem for path in LIBRARY.iterdir() if path.suffix in (".py", ".patch")}
    assert files - {"edit", "s1_metal1_space"} == listed


def test_every_rule_has_a_failing_case():
    assert {case[2] for case in EDITS + PATCHES} - {None} == set(decks.LIBRARY_RULES)


def test_case_files_say_what_they_plant():
    for path in LIBRARY.iterdir():
        if path.suffix in (".py", ".patch") and path.stem != "edit":
            first = path.read_text().lstrip('"').splitlines()[0]
            assert first.startswith(("Plants", "Moves", "Extends", "Adds", "Redraws")), path.name


def test_report_opens_over_its_layout(outcomes):
    status, out = outcomes["browser"]
    assert status == 0
    assert out.split() == ["rail.width", "cleat_inv_1", "true"]


# hand-worked values of doc/library_rules.rst

def test_rail_width_is_the_drawn_span(outcomes):
    finding = outcomes["rail_vss_027"][0]
    assert finding.where[1] == pytest.approx(-0.135) and finding.where[3] == pytest.approx(0.135)
    assert finding.value == pytest.approx(0.135 - (-0.135))


def test_edge_distance_is_from_the_left_edge(outcomes):
    finding = outcomes["pactiv_past"][0]
    assert finding.value == pytest.approx(0.175 - 0.0)
    assert finding.where[0] == pytest.approx(0.175)


def test_tap_reach_is_the_cell_width(outcomes):
    finding = outcomes["sites_57"][0]
    assert finding.value == pytest.approx(57 * 0.48)
    assert finding.where[2] == pytest.approx(57 * 0.48)


# a value missing or garbled stops the deck, and the driver refuses the template first

def test_deck_stops_without_a_value(outcomes):
    status, wrote, log = outcomes["without_rail_width"]
    assert status != 0 and not wrote
    assert "Float" in log


def test_deck_stops_on_a_garbled_value(outcomes):
    status, wrote, log = outcomes["garbled_rail_width"]
    assert status != 0 and not wrote
    assert "0,30" in log


@pytest.mark.parametrize("patch", ["drop_rail_width", "garbled_rail_width"])
def test_driver_refuses_the_template(tmp_path, library, patch):
    shutil.copytree(ROOT / "tmpl", tmp_path / "tmpl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(LIBRARY / f"{patch}.patch")], cwd=tmp_path,
                   check=True)
    with pytest.raises(decks.DeckError, match="rail.width"):
        decks.run("drc", library / "lib.gds", tmp_path / "tmpl" / "dense.toml",
                  run_dir=tmp_path / "deck")
    assert not (tmp_path / "deck").exists()


def test_driver_checks_each_key_it_passes(template):
    values = dict(template.values)
    del values["keepout.psd"]
    with pytest.raises(decks.DeckError, match="keepout.psd"):
        decks.deck_arguments(dense.Template(template.path, values))
    values = dict(template.values, **{"keepout.psd": "0,155"})
    with pytest.raises(decks.DeckError, match="keepout.psd"):
        decks.deck_arguments(dense.Template(template.path, values))


def test_every_key_the_deck_reads_is_passed():
    text = (decks.DECKS / "library.drc").read_text()
    read = set(re.findall(r"(?:Float|Integer)\(\$(\w+)\)", text)) | {"tap_cell"}
    assert read == {key.replace(".", "_") for key in decks.LIBRARY_KEYS}


# inputs that cannot be judged

def test_missing_gds_fails(tmp_path, template):
    with pytest.raises(decks.DeckError, match="no such layout"):
        decks.run("drc", tmp_path / "none.gds", template)


def test_garbled_gds_fails(outcomes):
    assert isinstance(outcomes["garbled_gds"], decks.DeckError)


def test_cell_without_boundary_fails(outcomes):
    error = outcomes["no_boundary"]
    assert isinstance(error, decks.DeckError) and "prBoundary" in str(error)
    status, wrote, log = outcomes["no_boundary_deck"]
    assert status != 0 and not wrote and "prBoundary" in log


def test_file_without_cell_fails(outcomes, tmp_path, template):
    status, wrote, log = outcomes["empty_deck"]
    assert status != 0 and not wrote and "holds no cell" in log
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(decks.DeckError, match="holds no cell"):
        decks.run("drc", tmp_path / "empty.gds", template)


def test_columns_follow_their_pitch(outcomes):
    assert outcomes["narrow_columns"] == []


def test_unknown_kind_fails(library, template):
    with pytest.raises(decks.DeckError, match="no deck for 'pex'"):
        decks.run("pex", library / "lib.gds", template)


# the report database

def _database(path, categories, values=((0.27, "value"), (0.28, "limit")), geometry=True):
    database = rdb.ReportDatabase("test")
    ids = {name: database.create_category(name).rdb_id() for name in categories}
    cell = database.create_cell("cleat_inv_1")
    if values is not None:
        item = database.create_item(cell.rdb_id(), ids[categories[0]])
        if geometry:
            item.add_value(db.DBox(0, -0.135, 1.44, 0.135))
        for number, tag in values:
            value = rdb.RdbItemValue(number)
            value.tag_id = database.user_tag_id(tag)
            item.add_value(value)
        item.add_value("cleat_inv_1: VSS rail is 0.27 um wide")
    database.save(str(path))
    return path


def test_report_is_read(tmp_path):
    path = _database(tmp_path / "r.lyrdb", list(decks.LIBRARY_RULES))
    [finding] = decks.read_report(path, decks.LIBRARY_RULES)
    assert finding == decks.Finding("cell.height", "cleat_inv_1", 0.27, 0.28,
                                    (0.0, -0.135, 1.44, 0.135),
                                    "cleat_inv_1: VSS rail is 0.27 um wide")


def test_missing_report_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="no report"):
        decks.read_report(tmp_path / "none.lyrdb", decks.LIBRARY_RULES)


def test_garbled_report_fails(tmp_path):
    (tmp_path / "r.lyrdb").write_text("<report-database><items><item>")
    with pytest.raises(decks.DeckError, match="unreadable"):
        decks.read_report(tmp_path / "r.lyrdb", decks.LIBRARY_RULES)


def test_unknown_category_fails(tmp_path):
    path = _database(tmp_path / "r.lyrdb", list(decks.LIBRARY_RULES) + ["rail.colour"], None)
    with pytest.raises(decks.DeckError, match="rail.colour"):
        decks.read_report(path, decks.LIBRARY_RULES)


def test_missing_category_fails(tmp_path):
    path = _database(tmp_path / "r.lyrdb", list(decks.LIBRARY_RULES[:-1]), None)
    with pytest.raises(decks.DeckError, match="tap.reach"):
        decks.read_report(path, decks.LIBRARY_RULES)


@pytest.mark.parametrize("values, geometry", [(((0.27, "value"),), True),
                                              (((0.28, "limit"),), True),
                                              (((0.27, "value"), (0.28, "limit")), False)])
def test_item_without_value_limit_or_place_fails(tmp_path, values, geometry):
    path = _database(tmp_path / "r.lyrdb", list(decks.LIBRARY_RULES), values, geometry)
    with pytest.raises(decks.DeckError, match="without its value"):
        decks.read_report(path, decks.LIBRARY_RULES)


def test_table_orders_by_rule_then_cell():
    found = [decks.Finding("tap.reach", "a", 27.36, 26.88, (0, 0, 27.36, 2.94), "a: wide"),
             decks.Finding("rail.width", "b", 0.27, 0.28, (0, -0.135, 1.44, 0.135), "b: narrow"),
             decks.Finding("rail.width", "a", 0.29, 0.28, (0, -0.145, 1.44, 0.145), "a: wide")]
    lines = decks.table(found)
    assert [line.split()[:2] for line in lines[1:]] == [["rail.width", "a"], ["rail.width", "b"],
                                                         ["tap.reach", "a"]]
    assert decks.table([]) == []


def test_report_must_list_the_judged_cells(tmp_path):
    path = _database(tmp_path / "r.lyrdb", list(decks.LIBRARY_RULES))
    assert len(decks.read_report(path, decks.LIBRARY_RULES, ["cleat_inv_1"])) == 1
    with pytest.raises(decks.DeckError, match="judged cleat_inv_1, not cleat_inv_1, cleat_tap"):
        decks.read_report(path, decks.LIBRARY_RULES, ["cleat_tap", "cleat_inv_1"])
