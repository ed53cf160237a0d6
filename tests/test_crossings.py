# every cell's function at each crossing of the corners' supplies and temperatures with their transistors

import os

import pytest

from cleat import char, crossings
from cleat.char import CellSpec, Corner
from cleat.crossings import CrossingError
from cleat.function import Function

from conftest import ROOT, require

LIMITS = ROOT / "signoff" / "cleat.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
TT = Corner("tt_1.2V_25C", "tt", 1.2, 25.0)


def logic(name, inputs, **outputs):
    functions = {pin: Function(text) for pin, text in outputs.items()}
    return CellSpec(name, [*inputs, *functions, "VDD", "VSS"], functions)


INVERTER = logic("inv", ["A"], Y="!A")
FILTER = logic("filt", ["CLK"], X="CLK")
TIE = CellSpec("tie", ["HI", "LO", "VDD", "VSS"], {"HI": Function("1"), "LO": Function("0")}, role="tie")


# the library's extracted cells, driven and loaded as the block's filter is

def test_every_cell_at_every_crossing(tmp_path):
    require(EXTRACTED / "cleat_clkfilt_2.spice", "make extracted")
    cells = char.load_cells(ROOT / "char" / "cells.toml", EXTRACTED)
    workers = len(os.sched_getaffinity(0))
    findings = crossings.check(cells, char.load_corners(LIMITS), os.environ["PDK_ROOT"], EXTRACTED,
                               tmp_path, workers)
    assert findings == []


# crossings

def test_crossings_of_the_specification():
    found = crossings.crossings(char.load_corners(LIMITS))
    assert len(found) == 27
    assert Corner("ss_1.08V_-40C", "ss", 1.08, -40.0) in found
    assert Corner("ff_1.32V_125C", "ff", 1.32, 125.0) in found
    assert {corner.process for corner in found} == {"tt", "ss", "ff"}


def test_crossings_take_every_supply_and_temperature_in_any_order():
    corners = [Corner("slow", "ss", 1.08, 125.0), Corner("fast", "ff", 1.32, -40.0)]
    forward = crossings.crossings(corners)
    backward = crossings.crossings(corners[::-1])
    assert sorted(forward, key=lambda corner: corner.name) == sorted(backward, key=lambda corner: corner.name)
    assert {(corner.vdd, corner.temp) for corner in forward} == {
        (1.08, -40.0), (1.08, 125.0), (1.32, -40.0), (1.32, 125.0)}


def test_no_corners():
    with pytest.raises(CrossingError, match="no corners"):
        crossings.crossings([])


# what a run reads

def test_reads_follow_each_function():
    levels = {(read.cell, read.output, read.edge): read.level for read in crossings.reads([INVERTER, FILTER, TIE])}
    assert levels == {
        ("inv", "Y", "start"): 1, ("inv", "Y", "rise"): 0, ("inv", "Y", "fall"): 1,
        ("filt", "X", "start"): 0, ("filt", "X", "rise"): 1, ("filt", "X", "fall"): 0,
        ("tie", "HI", "start"): 1, ("tie", "HI", "rise"): 1, ("tie", "HI", "fall"): 1,
        ("tie", "LO", "start"): 0, ("tie", "LO", "rise"): 0, ("tie", "LO", "fall"): 0,
    }


def test_deck_measures_every_read_once():
    buffer_ports = ["A", "X", "VDD", "VSS"]
    text, measured = crossings.deck(TT, [INVERTER, TIE], buffer_ports, "/pdk", ["buffer.spice"])
    for read in measured:
        assert text.count(f".meas tran {read.name} ") == 1
    assert "xdut_inv in_inv out_inv_Y VDD 0 inv" in text
    assert "xdrive_inv clk in_inv VDD 0 cleat_clkbuf_2" in text
    assert sum(line.startswith("xload") for line in text.splitlines()) == 2 * 3
    assert "mos_tt" in text and ".temp 25" in text and "vdd VDD 0 1.2" in text


def test_two_input_cell_refused():
    nand = logic("nand2", ["A", "B"], Y="!(A&B)")
    with pytest.raises(CrossingError, match="nand2: 2 inputs"):
        crossings.check([nand], [TT], "/pdk", "extracted", "runs", 1)


def test_missing_netlist(tmp_path):
    (tmp_path / "cleat_clkbuf_2.spice").write_text(".subckt cleat_clkbuf_2 A X VDD VSS\n.ends\n")
    with pytest.raises(CrossingError, match="inv.spice: no extracted netlist"):
        crossings.check([INVERTER], [TT], "/pdk", tmp_path, tmp_path / "runs", 1)


# judging, just inside and just past the 10% bands

@pytest.mark.parametrize("high, low, failing", [
    (0.901, 0.099, []),
    (0.899, 0.099, ["filt_x_rise"]),
    (0.901, 0.101, ["filt_x_start", "filt_x_fall"]),
])
def test_levels_at_the_band(high, low, failing):
    measured = crossings.reads([FILTER])
    found = {read.name: (high if read.level else low) * TT.vdd for read in measured}
    findings = crossings.judge(TT, measured, found)
    assert len(findings) == len(failing)
    for name, line in zip(failing, findings):
        edge = name.rsplit("_", 1)[1]
        assert "filt X" in line and (edge == "start" or edge in line)


def test_missing_level():
    measured = crossings.reads([FILTER])
    found = {read.name: 0.0 for read in measured[1:]}
    with pytest.raises(CrossingError, match="no filt_x_start"):
        crossings.judge(TT, measured, found)
