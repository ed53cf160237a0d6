import shutil
import subprocess
import tomllib

import klayout.db as db
import pytest

from cleat import cli, decks

from conftest import TEMPLATE


def config_of(path):
    return tomllib.loads(path.read_text())


def validate(path):
    done = subprocess.run(["signoff", "validate", str(path)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# a file of one cell and no tap: the library's tap stands in (A5)

def test_one_cell_takes_the_library_tap(tmp_path, library, template):
    folder, config, cells = decks.prepare(library / "gds" / "cleat_inv_1.gds", template,
                                          tmp_path / "drc", library / "gds")
    assert cells == ["cleat_inv_1"]
    assert folder == tmp_path / "drc" / "cleat_inv_1"
    assert sorted(path.name for path in folder.iterdir()) == [
        ".cleat-drc", "cleat_dense_site.lef", "cleat_inv_1.gds", "cleat_inv_1.lef", "cleat_inv_1.toml",
        "cleat_tap.lef"]
    text = config_of(config)
    assert text["library"]["cells"] == ["cleat_inv_1", "cleat_tap"]
    assert text["library"]["layout"] == f"{folder.as_posix()}/{{cell}}.gds"
    assert text["library"]["lef"] == [f"{folder.as_posix()}/{{cell}}.lef",
                                      f"{folder.as_posix()}/cleat_dense_site.lef"]
    assert text["library"]["tap"] == "cleat_tap"
    assert text["library"]["joined"] == ["VDD", "VSS"]
    assert text["cell"] == [{"name": "cleat_tap",
                             "layout": (library / "gds" / "cleat_tap.gds").as_posix()}]
    assert text["name"] == "drc-cleat_inv_1"
    assert validate(config)[0] == 0


def test_split_files_are_the_cells(tmp_path, library, template):
    folder, _, cells = decks.prepare(library / "lib.gds", template, tmp_path / "drc",
                                     tmp_path / "no_tap_here")
    original = db.Layout()
    original.read(str(library / "lib.gds"))
    for name in cells:
        single = db.Layout()
        single.read(str(folder / f"{name}.gds"))
        assert [cell.name for cell in single.top_cells()] == [name]
        alone = db.Layout()
        alone.dbu = original.dbu
        alone.create_cell(name).copy_tree(original.cell(name))
        alone.write(str(tmp_path / "alone.gds"))
        expected = db.Layout()
        expected.read(str(tmp_path / "alone.gds"))
        assert db.LayoutDiff().compare(single, expected), name


def test_library_file_keeps_its_own_tap(tmp_path, library, template):
    _, config, cells = decks.prepare(library / "lib.gds", template, tmp_path / "drc",
                                     tmp_path / "no_tap_here")
    text = config_of(config)
    assert "cleat_tap" in cells
    assert sorted(text["library"]["cells"]) == sorted(cells)
    assert "cell" not in text
    assert validate(config)[0] == 0


def test_no_tap_anywhere_stops_and_names_it(tmp_path, library, template):
    with pytest.raises(decks.DeckError, match=r"holds no cleat_tap.*no_tap_here/cleat_tap.gds"):
        decks.prepare(library / "gds" / "cleat_inv_1.gds", template, tmp_path / "drc",
                      tmp_path / "no_tap_here")


def test_tap_file_without_the_tap_stops(tmp_path, library, template):
    (tmp_path / "taps").mkdir()
    layout = db.Layout()
    layout.read(str(library / "gds" / "cleat_fill_1.gds"))
    layout.write(str(tmp_path / "taps" / "cleat_tap.gds"))
    with pytest.raises(decks.DeckError, match="holds no cell cleat_tap"):
        decks.prepare(library / "gds" / "cleat_inv_1.gds", template, tmp_path / "drc",
                      tmp_path / "taps")


# files that cannot be judged: an error, and no verdict

def test_missing_file(tmp_path, template):
    with pytest.raises(decks.DeckError, match="no such file"):
        decks.prepare(tmp_path / "none.gds", template, tmp_path / "drc")


def test_file_without_cell(tmp_path, template):
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(decks.DeckError, match="holds no cell"):
        decks.prepare(tmp_path / "empty.gds", template, tmp_path / "drc")


def test_garbled_file(tmp_path, template):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(decks.DeckError, match="cannot read"):
        decks.prepare(tmp_path / "garbled.gds", template, tmp_path / "drc")


def test_cell_without_boundary(tmp_path, library, template):
    layout = db.Layout()
    layout.read(str(library / "lib.gds"))
    layout.cell("cleat_tie").clear(layout.find_layer(db.LayerInfo(189, 4)))
    layout.write(str(tmp_path / "lib.gds"))
    with pytest.raises(decks.DeckError, match="cell cleat_tie has no prBoundary"):
        decks.prepare(tmp_path / "lib.gds", template, tmp_path / "drc")


def test_cell_off_the_origin_is_moved(tmp_path, library, template):
    layout = db.Layout()
    layout.read(str(library / "gds" / "cleat_inv_1.gds"))
    layout.top_cell().transform(db.Trans(-720, -1470))
    layout.write(str(tmp_path / "centred.gds"))
    folder, _, _ = decks.prepare(tmp_path / "centred.gds", template, tmp_path / "drc",
                                 library / "gds")
    split = db.Layout()
    split.read(str(folder / "cleat_inv_1.gds"))
    original = db.Layout()
    original.read(str(library / "gds" / "cleat_inv_1.gds"))
    assert db.LayoutDiff().compare(split, original)
    assert "RECT 0.195 1.155 0.625 1.365 ;" in (folder / "cleat_inv_1.lef").read_text()


def test_row_of_cells_without_boundary(tmp_path, library, template):
    layout = db.Layout()
    for name in ("cleat_fill_2", "cleat_inv_1"):
        layout.read(str(library / "gds" / f"{name}.gds"))
    row = layout.create_cell("row_demo")
    row.insert(db.CellInstArray(layout.cell("cleat_fill_2").cell_index(), db.Trans(0, 0)))
    row.insert(db.CellInstArray(layout.cell("cleat_inv_1").cell_index(), db.Trans(960, 0)))
    layout.write(str(tmp_path / "row_demo.gds"))
    with pytest.raises(decks.DeckError, match="cell row_demo has no prBoundary"):
        decks.prepare(tmp_path / "row_demo.gds", template, tmp_path / "drc")


def test_placed_library_cell_is_split_too(tmp_path, library, template):
    layout = db.Layout()
    layout.read(str(library / "gds" / "cleat_fill_1.gds"))
    pair = layout.create_cell("cleat_fill_2x")
    pair.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 960, 2940))
    for x in (0, 480):
        pair.insert(db.CellInstArray(layout.cell("cleat_fill_1").cell_index(), db.Trans(x, 0)))
    layout.write(str(tmp_path / "fills.gds"))
    _, _, cells = decks.prepare(tmp_path / "fills.gds", template, tmp_path / "drc",
                                library / "gds")
    assert cells == ["cleat_fill_1", "cleat_fill_2x"]


def test_folder_not_made_by_cleat_drc_is_kept(tmp_path, library, template):
    (tmp_path / "drc" / "cleat_inv_1").mkdir(parents=True)
    (tmp_path / "drc" / "cleat_inv_1" / "notes.txt").write_text("mine\n")
    with pytest.raises(decks.DeckError, match="was not made by cleat drc"):
        decks.prepare(library / "gds" / "cleat_inv_1.gds", template, tmp_path / "drc",
                      library / "gds")
    assert (tmp_path / "drc" / "cleat_inv_1" / "notes.txt").exists()


def test_own_folder_is_emptied(tmp_path, library, template):
    folder, _, _ = decks.prepare(library / "gds" / "cleat_inv_1.gds", template, tmp_path / "drc",
                                 library / "gds")
    (folder / "stale.gds").write_text("")
    decks.prepare(library / "gds" / "cleat_inv_1.gds", template, tmp_path / "drc", library / "gds")
    assert not (folder / "stale.gds").exists()


def test_input_inside_the_folder_is_refused(tmp_path, library, template):
    inside = tmp_path / "drc" / "mylib"
    inside.mkdir(parents=True)
    shutil.copy(library / "lib.gds", inside / "mylib.gds")
    with pytest.raises(decks.DeckError, match="lies inside"):
        decks.prepare(inside / "mylib.gds", template, tmp_path / "drc")
    assert (inside / "mylib.gds").exists()


def test_command_prints_no_verdict_on_an_error(tmp_path, capsys):
    status = cli.main(["drc", str(tmp_path / "none.gds"), "--template", str(TEMPLATE),
                       "--out", str(tmp_path / "drc")])
    out, err = capsys.readouterr()
    assert status == 1
    assert "no such file" in err
    assert "signoff" not in out and "SIGNOFF" not in out


def test_command_stops_without_a_tap(tmp_path, library, capsys):
    status = cli.main(["drc", str(library / "gds" / "cleat_inv_1.gds"), "--template", str(TEMPLATE),
                       "--out", str(tmp_path / "drc"), "--tap-from", str(tmp_path / "none")])
    out, err = capsys.readouterr()
    assert status == 1
    assert "cleat_tap" in err and "signoff run" not in out


# LEF written from a GDS by our own writer

def test_lef_of_a_gds_cell(library, template):
    layout = db.Layout()
    layout.read(str(library / "lib.gds"))
    inverter = decks.lef_of(layout.cell("cleat_inv_1"), layout, template, library / "lib.gds")
    assert "MACRO cleat_inv_1\n  CLASS CORE ;" in inverter
    assert "SIZE 1.44 BY 2.94 ;" in inverter and "SITE cleat_dense_site ;" in inverter
    assert "PIN A\n" in inverter and "PIN Y\n" in inverter
    assert "PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;" in inverter
    assert "RECT 0.195 1.155 0.625 1.365 ;" in inverter
    tap = decks.lef_of(layout.cell("cleat_tap"), layout, template, library / "lib.gds")
    assert "CLASS CORE WELLTAP ;" in tap
    fill = decks.lef_of(layout.cell("cleat_fill_1"), layout, template, library / "lib.gds")
    assert "CLASS CORE SPACER ;" in fill


def test_lef_keeps_unlabelled_metal_as_obstruction(library, template):
    layout = db.Layout()
    layout.read(str(library / "gds" / "cleat_buf_4.gds"))
    text = decks.lef_of(layout.top_cell(), layout, template, "buf_4.gds")
    obstruction = text.split("  OBS\n", 1)[1]
    assert "RECT 0.805 1.155 1.565 1.365 ;" in obstruction
    assert "PIN" not in obstruction
