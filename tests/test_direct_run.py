# cleat_inv_1 at tt, a hand-written ngspice deck against the Liberty table

import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT

DECK = CASES / "inv_1_direct_tt.sp"
NETLIST = ROOT / "build" / "extracted" / "cleat_inv_1.spice"
LIBERTY = ROOT / "build" / "liberty" / "cleat_dense_tt.lib"
CELL = "cleat_inv_1"
SLEW_NS = 0.174
LOAD_PF = 0.039
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def tolerance(value):
    """3% or 2 ps, whichever is larger, in ns."""
    return max(0.03 * abs(value), 0.002)


def require(*needed):
    """Fail, naming the make target, when a build product is missing."""
    targets = {NETLIST: "make extracted", LIBERTY: "make liberty"}
    missing = [f"{path} is missing, run {targets[path]}" for path in needed if not path.is_file()]
    if missing:
        pytest.fail("\n".join(missing))


def position(axis, value, name):
    for index, point in enumerate(axis):
        if abs(point - value) < 1e-6:
            return index
    pytest.fail(f"{LIBERTY}: {CELL} {name} has no {value} in {list(axis)}")


def table_entries():
    """The four A to Y figures of the Liberty at SLEW_NS and LOAD_PF, in ns."""
    require(LIBERTY)
    library = parse_liberty(LIBERTY.read_text())
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == CELL]
    if not cells:
        pytest.fail(f"{LIBERTY}: no cell {CELL}, run make liberty")
    timings = [timing for pin in cells[0].get_groups("pin") if str(pin.args[0]).strip('"') == "Y"
               for timing in pin.get_groups("timing") if str(timing["related_pin"]).strip('"') == "A"]
    if len(timings) != 1:
        pytest.fail(f"{LIBERTY}: {CELL} has {len(timings)} A to Y timing groups, expected one")

    entries = {}
    for name in FIGURES:
        table = timings[0].get_group(name)
        if table is None:
            pytest.fail(f"{LIBERTY}: {CELL} A to Y has no {name}")
        row = position(table.get_array("index_1")[0], SLEW_NS, name)
        column = position(table.get_array("index_2")[0], LOAD_PF, name)
        entries[name] = float(table.get_array("values")[row][column])
    return entries


def direct_run(folder):
    """ngspice on the hand-written deck in `folder`; the four measurements in ns."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT must name the folder that holds ihp-sg13g2")
    kit_init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.is_file():
        pytest.fail(f"{kit_init} is missing")

    text = DECK.read_text()
    assert "@NETLIST@" in text, f"{DECK} has no @NETLIST@ to fill in"
    (folder / "deck.sp").write_text(text.replace("@NETLIST@", str(NETLIST)))
    (folder / ".spiceinit").write_text(kit_init.read_text().rstrip() + "\n\nset num_threads=1\n")

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited {done.returncode}:\n{log[-2000:]}"

    # ngspice exits 0 when the osdi models fail to load, and the measurements are then missing
    measured = {}
    for name in FIGURES:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            pytest.fail(f"ngspice gave no {name} (log in {folder}):\n{log[-2000:]}")
        measured[name] = float(match.group(1)) * 1e9
    return measured


def test_rise_and_fall_differ_beyond_tolerance():
    entries = table_entries()
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        apart = abs(entries[rise] - entries[fall])
        assert apart > max(tolerance(entries[rise]), tolerance(entries[fall])), \
            f"{rise} {entries[rise]:.4f} ns and {fall} {entries[fall]:.4f} ns are too close to tell apart"


def test_direct_run_matches_liberty(tmp_path):
    require(NETLIST, LIBERTY)
    entries = table_entries()
    measured = direct_run(tmp_path)
    for name in FIGURES:
        print(f"{name}: direct run {measured[name] * 1000:.2f} ps, Liberty {entries[name] * 1000:.2f} ps")
    for name in FIGURES:
        assert measured[name] == pytest.approx(entries[name], abs=tolerance(entries[name])), \
            f"{name}: direct run {measured[name] * 1000:.2f} ps, Liberty {entries[name] * 1000:.2f} ps"
