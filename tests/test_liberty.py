import os
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from cleat import liberty as writer
from cleat.char import ArcResult, CellResult, CellSpec, CharError, Corner, Grid
from cleat.function import Function

from conftest import THRESHOLDS

TT = Corner("tt", "tt", 1.2, 25.0)
SS = Corner("ss", "ss", 1.08, 125.0)
FF = Corner("ff", "ff", 1.32, -40.0)
SMALL_GRID = Grid((0.1, 0.5), (0.01, 0.04), THRESHOLDS)
CAPACITANCE = {"rise": 0.002, "fall": 0.0018, "rise_low": 0.0019, "rise_high": 0.0021,
               "fall_low": 0.0017, "fall_high": 0.0019}


def table(grid, base):
    return [[base + slew / 10 + load / 100 for load in range(len(grid.loads))] for slew in range(len(grid.slews))]


def inverter(grid, leakage=(("!A", 30.0), ("A", 70.0)), drive=1):
    cell = CellSpec("lib_inv", ["A", "Y", "VDD", "VSS"], {"Y": Function("!A")}, drive)
    tables = {key: table(grid, number) for number, key in enumerate(writer.TABLES + writer.ENERGIES, 1)}
    arc = ArcResult("A", "Y", "negative_unate", tables, {})
    return CellResult(cell, 1.44, list(leakage), [arc], {"A": dict(CAPACITANCE)})


def read_cell(text, name):
    return parse_liberty(text).get_group("cell", name)


def pdk_root():
    return Path(os.environ["PDK_ROOT"])


# the kit's axes and thresholds

def test_kit_grid():
    grid = writer.kit_grid(pdk_root())
    assert grid.slews == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert grid.loads == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert grid.thresholds["slew_lower_threshold_pct_rise"] == grid.thresholds["slew_lower_threshold_pct_fall"] == 20
    assert grid.thresholds["slew_upper_threshold_pct_rise"] == grid.thresholds["slew_upper_threshold_pct_fall"] == 80
    assert grid.thresholds["input_threshold_pct_rise"] == grid.thresholds["output_threshold_pct_fall"] == 50
    assert grid.slew_share == pytest.approx(0.6)


@pytest.mark.parametrize("key", writer.THRESHOLDS)
def test_kit_grid_missing_threshold(tmp_path, key):
    lines = (pdk_root() / writer.KIT_LIBERTY).read_text().splitlines(keepends=True)
    kept = [line for line in lines if not re.match(rf"\s*{key}\s*:", line)]
    assert len(kept) == len(lines) - 1
    copy = tmp_path / writer.KIT_LIBERTY
    copy.parent.mkdir(parents=True)
    copy.write_text("".join(kept))
    with pytest.raises(CharError, match=f"no {key} in the header"):
        writer.kit_grid(tmp_path)


def test_kit_liberty_missing(tmp_path):
    with pytest.raises(CharError, match="the kit's Liberty is missing"):
        writer.kit_grid(tmp_path)


# writing corners

def test_every_corner_written(tmp_path):
    results = {corner.name: [inverter(SMALL_GRID)] for corner in (TT, SS, FF)}
    written = writer.write_corners(results, [TT, SS, FF], SMALL_GRID, tmp_path, "lib", "test")
    assert [path.name for path in written] == ["lib_tt.lib", "lib_ss.lib", "lib_ff.lib"]
    for path, corner in zip(written, (TT, SS, FF)):
        library = parse_liberty(path.read_text())
        assert library["nom_voltage"] == corner.vdd
        assert library["nom_temperature"] == corner.temp
        assert library.get_group("cell", "lib_inv") is not None


def test_missing_corner(tmp_path):
    results = {"tt": [inverter(SMALL_GRID)], "ff": [inverter(SMALL_GRID)]}
    with pytest.raises(CharError, match="corner ss: not characterised"):
        writer.write_corners(results, [TT, SS, FF], SMALL_GRID, tmp_path, "lib", "test")

    # the whole corners are not written either
    assert list(tmp_path.iterdir()) == []


def test_corner_without_cells():
    with pytest.raises(CharError, match="no characterised cell"):
        writer.library("lib_tt", TT, SMALL_GRID, [], "test")


@pytest.mark.parametrize("shape", ["missing_row", "short_row", "extra_column"])
def test_table_of_wrong_shape(shape):
    result = inverter(SMALL_GRID)
    values = result.arcs[0].tables["cell_fall"]
    if shape == "missing_row":
        values.pop()
    elif shape == "short_row":
        values[1].pop()
    else:
        values[0].append(9.0)
    with pytest.raises(CharError, match="lib_inv: A to Y cell_fall is not 2 x 2"):
        writer.library("lib_tt", TT, SMALL_GRID, [result], "test")


def test_missing_table():
    result = inverter(SMALL_GRID)
    del result.arcs[0].tables["fall_power"]
    with pytest.raises(CharError, match="A to Y has no fall_power"):
        writer.library("lib_tt", TT, SMALL_GRID, [result], "test")


def test_tables_written_as_given():
    text = writer.library("lib_tt", TT, SMALL_GRID, [inverter(SMALL_GRID)], "test")
    [timing] = read_cell(text, "lib_inv").get_group("pin", "Y").get_groups("timing")
    assert timing.get_group("cell_rise").get_array("values").tolist() == table(SMALL_GRID, 1)
    assert timing.get_group("cell_fall").get_array("values").tolist() == table(SMALL_GRID, 3)


# worst and greatest, with the larger value in either place

@pytest.mark.parametrize("leakage", [
    (("!A", 30.0), ("A", 70.0)),
    (("A", 70.0), ("!A", 30.0)),
], ids=["worst_last", "worst_first"])
def test_cell_leakage_is_worst_state(leakage):
    text = writer.library("lib_tt", TT, SMALL_GRID, [inverter(SMALL_GRID, leakage)], "test")
    cell = read_cell(text, "lib_inv")
    assert cell["cell_leakage_power"] == 70.0
    assert sorted(group["value"] for group in cell.get_groups("leakage_power")) == [30.0, 70.0]


# at drive 2 the first load stays put and the others double
@pytest.mark.parametrize("slews, loads, greatest, least", [
    ((2.5, 0.1, 0.4), (0.3, 0.001, 0.02), 0.3, 0.002),
    ((0.1, 0.4, 2.5), (0.001, 0.02, 0.3), 0.6, 0.001),
], ids=["greatest_first", "greatest_last"])
def test_max_capacitance_and_transition(slews, loads, greatest, least):
    grid = Grid(slews, loads, THRESHOLDS)
    text = writer.library("lib_tt", TT, grid, [inverter(grid, drive=2)], "test")
    library = parse_liberty(text)
    cell = library.get_group("cell", "lib_inv")
    assert library["default_max_transition"] == 2.5
    assert cell.get_group("pin", "A")["max_transition"] == 2.5
    assert cell.get_group("pin", "Y")["max_capacitance"] == greatest
    assert cell.get_group("pin", "Y")["min_capacitance"] == least


# a cell's own max_capacitance, within its axis, replaces the last load
@pytest.mark.parametrize("limit, written", [(None, 0.6), (0.02, 0.02)])
def test_cell_max_capacitance(limit, written):
    grid = Grid((0.1, 0.4, 2.5), (0.001, 0.02, 0.3), THRESHOLDS)
    result = inverter(grid, drive=2)
    result.cell.max_capacitance = limit
    text = writer.library("lib_tt", TT, grid, [result], "test")
    assert read_cell(text, "lib_inv").get_group("pin", "Y")["max_capacitance"] == written


def test_cell_max_capacitance_off_its_axis_fails():
    grid = Grid((0.1, 0.4, 2.5), (0.001, 0.02, 0.3), THRESHOLDS)
    result = inverter(grid, drive=2)
    result.cell.max_capacitance = 0.61
    with pytest.raises(CharError, match="lies outside the drive-2 load axis"):
        writer.library("lib_tt", TT, grid, [result], "test")


# A drive-4 buffer driving one drive-1 inverter (about 3 fF) must not break min_capacitance,
# so the first load stays at the kit's 1 fF whatever the drive, as in the kit's own tables.
@pytest.mark.parametrize("drive", [1, 2, 4, 8])
def test_first_load_not_scaled(drive):
    grid = writer.kit_grid(os.environ["PDK_ROOT"])
    loads = grid.loads_for(drive)
    assert loads[0] == 0.001
    assert loads[1:] == pytest.approx([load * drive for load in grid.loads[1:]])
    text = writer.library("lib_tt", TT, grid, [inverter(grid, drive=drive)], "test")
    assert read_cell(text, "lib_inv").get_group("pin", "Y")["min_capacitance"] == 0.001


# cells without transistors

@pytest.mark.parametrize("role", ["tap", "fill"])
def test_physical_cell_has_area_only(role):
    cell = CellSpec("lib_phys", ["VDD", "VSS"], {}, 1, role)
    text = writer.library("lib_tt", TT, SMALL_GRID, [inverter(SMALL_GRID), CellResult(cell, 0.48)],
                          "test")
    group = read_cell(text, "lib_phys")
    assert group["area"] == 0.48
    assert group["dont_use"] and group["dont_touch"]
    assert group["cell_leakage_power"] == 0
    assert group.get_groups("pin") == [] and group.get_groups("leakage_power") == []


# the SET filter: dont_use, dont_touch and min_pulse_width on its input

def pulse_filter(widths):
    cell = CellSpec("lib_filter", ["CLK", "X", "VDD", "VSS"], {"X": Function("CLK")}, 2,
                    dont_use=True, dont_touch=True, pulse_pin="CLK")
    tables = {key: table(SMALL_GRID, number) for number, key in enumerate(writer.TABLES + writer.ENERGIES, 1)}
    arc = ArcResult("CLK", "X", "positive_unate", tables, {})
    return CellResult(cell, 29.6, [("!CLK", 30.0), ("CLK", 70.0)], [arc], {"CLK": dict(CAPACITANCE)},
                      widths)


def test_filter_attributes():
    text = writer.library("lib_tt", TT, SMALL_GRID, [pulse_filter({"high": 0.95427, "low": 1.03592})], "test")
    cell = read_cell(text, "lib_filter")
    assert cell["dont_use"] == "true" and cell["dont_touch"] == "true"
    pin = cell.get_group("pin", "CLK")
    assert float(pin["min_pulse_width_high"]) == 0.95427
    assert float(pin["min_pulse_width_low"]) == 1.03592
    assert cell.get_group("pin", "X")["min_pulse_width_high"] is None


def test_plain_cell_has_no_filter_attributes():
    text = writer.library("lib_tt", TT, SMALL_GRID, [inverter(SMALL_GRID)], "test")
    assert "dont_use" not in text and "dont_touch" not in text and "min_pulse_width" not in text


@pytest.mark.parametrize("widths, words", [({}, "high or low"), ({"high": 0.9}, "low"), ({"low": 0.9}, "high")])
def test_filter_without_its_widths_is_refused(widths, words):
    with pytest.raises(CharError, match=f"lib_filter: no min_pulse_width {words} on CLK"):
        writer.library("lib_tt", TT, SMALL_GRID, [pulse_filter(widths)], "test")


# the templates are named by the index's length, which the slew sweep may have grown
@pytest.mark.parametrize("slews", [(0.1, 0.5), (0.1, 0.3, 0.5), (0.02, 0.06, 0.1, 0.3, 0.5, 0.95, 1.3, 1.9, 2.5)],
                         ids=["two", "three", "nine"])
def test_templates_follow_the_index(slews):
    grid = Grid(slews, (0.01, 0.04), THRESHOLDS)
    text = writer.library("lib_tt", TT, grid, [inverter(grid, drive=2)], "test")
    shape = f"{len(slews)}x2"
    library = parse_liberty(text)
    [delay] = library.get_groups("lu_table_template")
    [energy] = library.get_groups("power_lut_template")
    assert (str(delay.args[0]), str(energy.args[0])) == (f"delay_{shape}_x2", f"energy_{shape}_x2")
    assert [float(value) for value in delay.get_array("index_1").reshape(-1)] == list(slews)
    [timing] = read_cell(text, "lib_inv").get_group("pin", "Y").get_groups("timing")
    for key in writer.TABLES:
        table = timing.get_group(key)
        assert str(table.args[0]) == f"delay_{shape}_x2"
        assert len(table.get_array("values").tolist()) == len(slews)
    assert "7x7" not in text
