import os
import shutil

import klayout.db as db

from cleat import cli

from conftest import CASES, CELLS, ROOT, TEMPLATE, cell_paths


def tree(root):
    """Every file under root but .git, with its size and modification time."""
    files = {}
    for folder, folders, names in os.walk(root):
        if ".git" in folders:
            folders.remove(".git")
        for name in names:
            path = os.path.join(folder, name)
            status = os.lstat(path)
            files[os.path.relpath(path, root)] = (status.st_size, status.st_mtime_ns)
    return files


def listing(root):
    return sorted(str(path.relative_to(root)) for path in root.rglob("*") if path.is_file())


def build(*arguments, cells=CELLS, template=TEMPLATE):
    return cli.main(["build", str(cells), "--template", str(template), *arguments])


def test_build_writes_only_its_output(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    before = tree(ROOT)
    assert cli.main(["build", "cells", "--template", "tmpl/dense.toml",
                     "-o", str(tmp_path / "out" / "lib.gds")]) == 0
    assert tree(ROOT) == before

    names = [path.stem for path in cell_paths()]
    expected = ["lib.gds"] + [f"gds/{name}.gds" for name in names]
    expected += [f"lef/{name}.lef" for name in names] + ["lef/cleat_dense_site.lef"]
    assert listing(tmp_path) == sorted(f"out/{path}" for path in expected)


def test_library_holds_every_cell(tmp_path):
    assert build("-o", str(tmp_path / "lib.gds")) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "lib.gds"))
    assert sorted(cell.name for cell in layout.each_cell()) == \
        sorted(path.stem for path in cell_paths())


def test_missing_template(tmp_path, capsys):
    template = tmp_path / "absent.toml"
    assert build("-o", str(tmp_path / "out" / "lib.gds"), template=template) != 0
    assert str(template) in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_template(tmp_path):
    template = tmp_path / "dense.toml"
    template.write_text(TEMPLATE.read_text().replace("[rail]", "[rail", 1))
    assert build("-o", str(tmp_path / "out" / "lib.gds"), template=template) != 0
    assert not (tmp_path / "out").exists()


def test_garbled_stick(tmp_path, capsys):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(CASES / "garbled_sites.stick", cells)
    assert build("-o", str(tmp_path / "out" / "lib.gds"), cells=cells) != 0
    assert "garbled_sites.stick:3" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_stick_named_for_another_cell(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(CELLS / "cleat_inv_1.stick", cells / "cleat_inv_2.stick")
    assert build("-o", str(tmp_path / "out" / "lib.gds"), cells=cells) != 0


def test_no_sticks(tmp_path):
    (tmp_path / "cells").mkdir()
    assert build("-o", str(tmp_path / "out" / "lib.gds"), cells=tmp_path / "cells") != 0


def test_kit_not_installed(tmp_path, capsys):
    assert build("-o", str(tmp_path / "out" / "lib.gds"), "--kit", "nokit") != 0
    assert "nokit" in capsys.readouterr().err


def test_views_of_removed_cells_are_cleared(tmp_path):
    for folder, name in (("gds", "cleat_gone.gds"), ("lef", "cleat_gone.lef")):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / name).write_text("stale\n")
    (tmp_path / "lef" / "notes.txt").write_text("kept\n")
    assert build("-o", str(tmp_path / "lib.gds")) == 0
    assert not (tmp_path / "gds" / "cleat_gone.gds").exists()
    assert not (tmp_path / "lef" / "cleat_gone.lef").exists()
    assert (tmp_path / "lef" / "notes.txt").exists()
    assert sorted(path.stem for path in (tmp_path / "gds").glob("*.gds")) == \
        [path.stem for path in cell_paths()]


def test_only_named_cells_are_built(tmp_path):
    assert build("--only", "cleat_inv_1", "cleat_tap", "-o", str(tmp_path / "lib.gds")) == 0
    assert listing(tmp_path) == ["gds/cleat_inv_1.gds", "gds/cleat_tap.gds", "lef/cleat_dense_site.lef",
                                 "lef/cleat_inv_1.lef", "lef/cleat_tap.lef", "lib.gds"]


def test_only_a_cell_without_stick_fails(tmp_path, capsys):
    assert build("--only", "cleat_inv_1", "cleat_nand2_1", "-o", str(tmp_path / "lib.gds")) == 1
    assert "no stick for cleat_nand2_1" in capsys.readouterr().err
    assert not (tmp_path / "lib.gds").exists()
