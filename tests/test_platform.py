import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cleat import cli, platform, template as dense

from conftest import ROOT, TEMPLATE

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "FLOW_HOME is not set"))
GRID_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


@pytest.fixture
def views(tmp_path):
    """The committed LEF and stand-ins for the Liberty and GDS, so build/ is not needed."""
    lef = tmp_path / "lef"
    shutil.copytree(ROOT / "lef", lef)
    liberty = tmp_path / "cleat_dense_tt.lib"
    liberty.write_text("library (cleat_dense_tt) { }\n")
    gds = tmp_path / "lib.gds"
    gds.write_bytes(b"\0\0")
    return {"lef_dir": lef, "liberty": liberty, "gds": gds}


def make(tmp_path, views, template, **changes):
    arguments = {"out": tmp_path / "platform", "template": template, "flow_home": FLOW_HOME,
                 "fills": [], **views, **changes}
    return platform.write(**arguments)


def changed(tmp_path, old, new):
    """The dense template with one value changed, written into tmp_path."""
    text = TEMPLATE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "changed.toml"
    path.write_text(text.replace(old, new))
    return dense.load(path)


def commands(text):
    return [line for line in text.splitlines() if line and not line.startswith("#")]


# template numbers

def test_tap_distance_is_half_the_pitch(tmp_path, views, template):
    out = make(tmp_path, views, template)
    assert commands((out / "tapcell.tcl").read_text()) == [
        "tapcell -distance 14 -tapcell_master cleat_tap -endcap_master cleat_tap"]

    narrower = changed(tmp_path, "max_pitch = 28.0", "max_pitch = 27.0")
    assert commands(platform.tapcell(narrower)) == [
        "tapcell -distance 13.5 -tapcell_master cleat_tap -endcap_master cleat_tap"]


def test_tracks_follow_the_cells(tmp_path, views, template):
    out = make(tmp_path, views, template)
    tracks = {}
    for line in commands((out / "make_tracks.tcl").read_text()):
        words = line.split()
        assert words[0] == "make_tracks"
        tracks[words[1]] = {option: float(value) for option, value in zip(words[2::2], words[3::2])}
    grid = {"-x_offset": 0.0, "-x_pitch": 0.48, "-y_offset": 0.0, "-y_pitch": 0.42}
    for layer in GRID_LAYERS:
        assert tracks[layer] == grid


def followpins(text):
    lines = [line for line in text.splitlines() if "-followpins" in line]
    assert len(lines) == 1 and "-layer {Metal1}" in lines[0]
    return float(re.search(r"-width \{([^}]*)\}", lines[0]).group(1))


def test_followpins_take_the_rail_width(tmp_path, views, template):
    out = make(tmp_path, views, template)
    assert followpins((out / "pdn.tcl").read_text()) == 0.28

    wider = changed(tmp_path, "[rail]\nwidth = 0.28", "[rail]\nwidth = 0.3")
    assert followpins(platform.pdn(wider)) == 0.3


# merged LEF

def test_merged_lef(tmp_path, views, template):
    out = make(tmp_path, views, template)
    path = out / "lef" / "cleat_dense.lef"
    text = path.read_text()
    site = template["site.name"]
    cells = sorted(lef.stem for lef in views["lef_dir"].glob("*.lef") if lef.stem != site)
    assert re.findall(r"^SITE (\S+)$", text, re.M) == [site]
    assert re.findall(r"^MACRO (\S+)$", text, re.M) == cells

    lines = text.splitlines()
    assert lines[-1] == "END LIBRARY"
    assert not any("END LIBRARY" in line for line in lines[:-1])
    assert f"export SC_LEF = {path}" in (out / "config.mk").read_text().splitlines()


# refused inputs

def refused(tmp_path, views, template, fragment, **changes):
    with pytest.raises(platform.PlatformError, match=re.escape(fragment)):
        make(tmp_path, views, template, **changes)
    assert not (tmp_path / "platform").exists()


def test_missing_site_lef(tmp_path, views, template):
    (views["lef_dir"] / "cleat_dense_site.lef").unlink()
    refused(tmp_path, views, template, "cleat_dense_site.lef: the site LEF is missing")


def test_no_cell_lef(tmp_path, views, template):
    for path in views["lef_dir"].glob("*.lef"):
        if path.stem != "cleat_dense_site":
            path.unlink()
    refused(tmp_path, views, template, "no cell LEF")


@pytest.mark.parametrize("view", ["liberty", "gds"])
def test_missing_view(tmp_path, views, template, view):
    views[view].unlink()
    refused(tmp_path, views, template, f"{views[view]}: missing")


def test_missing_kit_platform(tmp_path, views, template):
    refused(tmp_path, views, template, "the kit's ORFS platform is missing",
            flow_home=tmp_path / "flow")


def test_fill_not_in_lef(tmp_path, views, template):
    refused(tmp_path, views, template, "cleat_fill_3: no such cell", fills=["cleat_fill_3"])


MARKED = """library (cleat_dense_tt) {
  cell (cleat_inv_1) { area : 4.23; }
  cell (cleat_clkfilt_2) { area : 29.6; dont_touch : true; dont_use : true; }
  cell (cleat_fill_1) { area : 1.41; dont_touch : true; dont_use : true; }
}
"""


def test_tap_fill_and_liberty_dont_use(tmp_path, views, template):
    views["liberty"].write_text(MARKED)
    out = make(tmp_path, views, template, fills=["cleat_fill_2", "cleat_fill_1"])
    assert "export DONT_USE_CELLS = cleat_tap cleat_fill_2 cleat_fill_1 cleat_clkfilt_2" in \
        (out / "config.mk").read_text().splitlines()


def test_liberty_without_dont_use_adds_nothing(tmp_path, views, template):
    out = make(tmp_path, views, template, fills=["cleat_fill_1"])
    assert "export DONT_USE_CELLS = cleat_tap cleat_fill_1" in (out / "config.mk").read_text().splitlines()


def test_dont_use_cell_not_in_lef(tmp_path, views, template):
    views["liberty"].write_text(MARKED)
    (views["lef_dir"] / "cleat_clkfilt_2.lef").unlink()
    refused(tmp_path, views, template, "cleat_clkfilt_2: no such cell")


def test_garbled_liberty(tmp_path, views, template):
    views["liberty"].write_text("library (cleat_dense_tt) {")
    refused(tmp_path, views, template, "not Liberty")


def test_tap_not_in_lef(tmp_path, views, template):
    (views["lef_dir"] / "cleat_tap.lef").unlink()
    refused(tmp_path, views, template, "cleat_tap: no such cell")


# outside the repository

@pytest.mark.parametrize("path, expected", [
    ("main", False),
    ("main/block/platform", False),
    ("main2", True),
    ("platform", True),
])
def test_outside(tmp_path, path, expected):
    (tmp_path / "main").mkdir()
    assert platform.outside(tmp_path / path, tmp_path / "main") is expected


# The flow home has no kit platform in the CLI cases, so nothing is written even if the
# repository check lets the output through.

@pytest.mark.parametrize("output", [".", "tests/platform_probe", str(ROOT / "tests" / "platform_probe")])
def test_cli_refuses_output_in_repository(tmp_path, monkeypatch, capsys, output):
    monkeypatch.chdir(ROOT)
    assert cli.main(["platform", "-o", output, "--flow-home", str(tmp_path / "flow")]) != 0
    assert "the platform belongs outside the repository" in capsys.readouterr().err
    assert not (ROOT / "tests" / "platform_probe").exists()


def test_cli_refuses_output_in_repository_from_subfolder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT / "block")
    assert cli.main(["platform", "-o", "../tests/platform_probe", "--template", str(TEMPLATE),
                     "--flow-home", str(tmp_path / "flow")]) != 0
    assert "the platform belongs outside the repository" in capsys.readouterr().err


# the block's floorplan on the track grid

def block_areas(path):
    values = {}
    for line in path.read_text().splitlines():
        for key in ("DIE_AREA", "CORE_AREA"):
            if line.startswith(f"export {key} = "):
                values[key] = [round(float(word) * 1000) for word in line.split("=", 1)[1].split()]
    return values["DIE_AREA"], values["CORE_AREA"]


def on_grid(core, die, template):
    """Faults of a floorplan, in nm, against the template's columns, tracks, site and row."""
    column = round(template["columns.pitch"] * 1000)
    track = round(template["tracks.pitch"] * 1000)
    site = round(template["site.width"] * 1000)
    row = round(template["site.height"] * 1000)
    x0, y0, x1, y1 = core
    faults = []
    if x0 % column or y0 % track:
        faults.append("corner off the tracks")
    if (x1 - x0) % site or (y1 - y0) % row:
        faults.append("not whole sites and rows")
    if not (die[0] <= x0 < x1 <= die[2] and die[1] <= y0 < y1 <= die[3]):
        faults.append("core outside the die")
    return faults


def test_block_core_on_the_grid(template):
    die, core = block_areas(ROOT / "block" / "config.mk")
    assert on_grid(core, die, template) == []


@pytest.mark.parametrize("core, fault", [
    ((17765, 17640, 78245, 41160), "corner off the tracks"),
    ((17760, 17645, 78240, 41165), "corner off the tracks"),
    ((17760, 17640, 78245, 41160), "not whole sites and rows"),
    ((17760, 17640, 78240, 41165), "not whole sites and rows"),
])
def test_grid_check_refuses_one_step_off(template, core, fault):
    assert on_grid(core, (0, 0, 96000, 58800), template) == [fault]


def make_block_dry(flow_home, work):
    # make runs recursive make lines even under -n, so the block's folder is moved out of build/
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    if flow_home is not None:
        environment["FLOW_HOME"] = flow_home
    return subprocess.run(["make", "-n", "--no-print-directory", "block", f"BLOCK_WORK={work}"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_make_block_needs_flow_home(tmp_path):
    result = make_block_dry(None, tmp_path / "block")
    assert result.returncode != 0
    assert "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" in result.stderr
    assert " platform -o " not in result.stdout


def test_make_block_passes_flow_home(tmp_path):
    # make runs the flow's own make even under -n, and that fails on the empty folder
    result = make_block_dry(str(tmp_path / "flow"), tmp_path / "block")
    line = next(line for line in result.stdout.splitlines() if " platform -o " in line)
    assert f"--flow-home {tmp_path / 'flow'}" in line
