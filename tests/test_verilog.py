import os
import re

import pytest

from cleat import liberty, verilog
from cleat.char import CharError

from conftest import CASES

CHAR = CASES / "char"
SPECIFY = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);$", re.MULTILINE)


def delays(text):
    return {(related, output): (float(rise), float(fall)) for related, output, rise, fall in SPECIFY.findall(text)}


@pytest.fixture
def models(tmp_path):
    verilog.write(CHAR / "specify.lib", tmp_path)
    return tmp_path


# specify.lib codes entry (i, j) of each table as its base plus i/10 plus j/100
def test_specify_delay_is_table_entry(models):
    code = verilog.SLEW_INDEX / 10 + verilog.LOAD_INDEX / 100
    assert delays((models / "spec_nand2.v").read_text()) == {
        ("A", "Y"): (pytest.approx(1 + code), pytest.approx(2 + code)),
        ("B", "Y"): (pytest.approx(3 + code), pytest.approx(4 + code)),
    }


# the chosen entry has equal indices, so unequal ones in both orders show a swapped axis
@pytest.mark.parametrize("slew_index, load_index", [(1, 2), (2, 1)])
def test_specify_axes_not_swapped(tmp_path, monkeypatch, slew_index, load_index):
    monkeypatch.setattr(verilog, "SLEW_INDEX", slew_index)
    monkeypatch.setattr(verilog, "LOAD_INDEX", load_index)
    verilog.write(CHAR / "specify.lib", tmp_path)
    code = slew_index / 10 + load_index / 100
    assert delays((tmp_path / "spec_nand2.v").read_text())[("A", "Y")] == (
        pytest.approx(1 + code), pytest.approx(2 + code))


def test_ports_and_function(models):
    text = (models / "spec_nand2.v").read_text()
    assert "module spec_nand2 (A, B, Y);" in text
    assert "  input A;\n  input B;\n  output Y;\n" in text
    assert "  assign Y = ~(A & B);" in text


def test_tie_outputs_are_constants(models):
    text = (models / "spec_tie.v").read_text()
    assert "  assign HI = 1'b1;" in text
    assert "  assign LO = 1'b0;" in text
    assert "\n  specify\n" not in text


def test_output_without_function(tmp_path):
    with pytest.raises(CharError, match="spec_buf: output Y has no function"):
        verilog.write(CHAR / "no_function.lib", tmp_path)


def test_garbled_function(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text((CHAR / "specify.lib").read_text().replace('"!(A&B)"', '"!(A&B"'))
    with pytest.raises(CharError, match="spec_nand2: Y: .*unclosed parenthesis"):
        verilog.write(path, tmp_path / "out")


def test_cell_missing_from_liberty(tmp_path):
    with pytest.raises(CharError, match="no spec_inv"):
        verilog.write(CHAR / "specify.lib", tmp_path, cells=["spec_nand2", "spec_inv"])


def test_missing_liberty(tmp_path):
    with pytest.raises(CharError, match="no Liberty"):
        verilog.write(tmp_path / "absent.lib", tmp_path)


def test_specify_point_on_kit_axes():
    grid = liberty.kit_grid(os.environ["PDK_ROOT"])
    assert grid.slews[verilog.SLEW_INDEX] == 0.0966
    assert grid.loads[verilog.LOAD_INDEX] == 0.0234
