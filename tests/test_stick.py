from pathlib import Path

import pytest

from cleat import stick

from conftest import CASES, ROOT, cell_paths

# (case, line or None for a whole-file fault, text the message must hold)
FAULTS = [
    ("garbled_sites.stick", 3, "sites must be a whole number"),
    ("unknown_statement.stick", 6, "unknown statement 'pins'"),
    ("strip_no_width.stick", 4, "w=WIDTH"),
    ("strip_garbled_width.stick", 3, "'1,04'"),
    ("bad_token.stick", 3, "bad strip token '[A'"),
    ("pin_backwards.stick", 6, "runs backwards"),
    ("second_strip.stick", 4, "second p strip"),
    ("strip_columns.stick", None, "different column counts"),
    ("no_cell.stick", None, "no 'cell' line"),
    ("no_sites.stick", None, "no 'sites' line"),
    ("gate_length_garbled.stick", 4, "bad strip token '[A:0,5]'"),
    ("contact_count_zero.stick", 5, "'VSS:0' asks for no contact"),
    ("spacer_garbled.stick", 4, "bad strip token '~1,2'"),
    ("widths_count.stick", 4, "w='1.04,0.5' gives 2 widths for 1 diffusion segments"),
    ("wire_diagonal.stick", 6, "must change exactly one of column and track"),
    ("wire_path_garbled.stick", 6, "path must be COLUMN@TRACK points"),
    ("wire_both_forms.stick", 6, "path= or track= and cols=, not both"),
    ("jumper_one_column.stick", 6, "two columns or more"),
    ("jumper_backwards.stick", 6, "must rise from left to right"),
    ("split_twice.stick", 7, "column 2 is split twice"),
    ("split_no_column.stick", 6, "split needs col="),
    ("pair_one_net.stick", 6, "expected 'pair NET NET'"),
    ("pair_second.stick", 7, "second pair"),
    ("poly_pad_garbled.stick", 6, "pad must be 'tall', got 'wide'"),
    ("pin_on_garbled.stick", 6, "on must be a column or a half step"),
]


@pytest.mark.parametrize("case, line, fragment", FAULTS, ids=[case for case, _, _ in FAULTS])
def test_parse_fault(monkeypatch, case, line, fragment):
    # parse by a path relative to the repository root, so the message is the one a user sees
    monkeypatch.chdir(ROOT)
    path = (CASES / case).relative_to(ROOT)
    with pytest.raises(stick.StickError) as error:
        stick.parse(path)
    message = str(error.value)
    where = f"{path}:{line}:" if line else f"{path}:"
    assert message.startswith(where), message
    assert fragment in message[len(where):]


def test_garbled_line_named(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(stick.StickError, match=r"^tests/cases/garbled_sites\.stick:3: "):
        stick.parse(Path("tests/cases/garbled_sites.stick"))


def test_missing_file(tmp_path):
    with pytest.raises(stick.StickError, match="cannot read"):
        stick.parse(tmp_path / "absent.stick")


def test_strip_tokens():
    parsed = stick.parse_text("cell t\nsites 3\np VDD [A] | . Y  w=1.04  # tail\n", "t.stick")
    kinds = [token.kind for token in parsed.strips["p"].tokens]
    assert kinds == ["contact", "gate", "break", "empty", "contact"]
    assert parsed.strips["p"].tokens[1].net == "A"
    assert parsed.strips["p"].width == pytest.approx(1.04)


def test_new_strip_tokens():
    parsed = stick.parse_text("cell t\nsites 9\np VDD:1 [A:1.2] Y ~0.5 Y [B] VDD  w=0.5,1.04\n",
                              "t.stick")
    tokens = parsed.strips["p"].tokens
    assert [token.kind for token in tokens] == ["contact", "gate", "contact", "spacer",
                                                "contact", "gate", "contact"]
    assert tokens[0].count == 1 and tokens[2].count is None
    assert tokens[1].length == pytest.approx(1.2) and tokens[5].length is None
    assert tokens[3].length == pytest.approx(0.5)
    assert parsed.strips["p"].widths == [pytest.approx(0.5), pytest.approx(1.04)]


def test_one_width_serves_every_segment():
    parsed = stick.parse_text("cell t\nsites 9\nn VSS [A] Y | VSS [B] Z  w=0.74\n", "t.stick")
    assert parsed.strips["n"].widths == [pytest.approx(0.74)] * 2


def test_wire_forms():
    parsed = stick.parse_text("cell t\nsites 9\nwire Y track=3 cols=1..4\n"
                              "wire Y path=0@2,2.5@2,2.5@3 w=0.16\njumper A track=3 cols=1,5,8\n"
                              "pair A B\npoly A col=2 pad=tall\n", "t.stick")
    straight, turning = parsed.wires
    assert straight.points == [(1, 3), (4, 3)] and straight.width is None
    assert turning.points == [(0, 2), (2.5, 2), (2.5, 3)]
    assert turning.width == pytest.approx(0.16)
    assert parsed.jumpers[0].columns == [1, 5, 8]
    assert (parsed.pairs[0].first, parsed.pairs[0].second) == ("A", "B")
    assert parsed.polys[0].tall


@pytest.mark.parametrize("path", cell_paths(), ids=lambda path: path.stem)
def test_real_cells_parse(path):
    parsed = stick.parse(path)
    assert parsed.name == path.stem
    assert parsed.sites >= 1
    if path.stem.startswith("cleat_fill_"):
        assert not (parsed.strips or parsed.ties or parsed.pins or parsed.polys or parsed.wires)
    else:
        assert parsed.strips or parsed.ties


def test_width_finer_than_nm(tmp_path):
    path = tmp_path / "fine.stick"
    path.write_text("cell fine\nsites 3\np VDD [A] Y w=1.04\nn VSS [A] Y w=0.7401\n")
    with pytest.raises(stick.StickError, match=r"fine.stick:4: .*to the nm"):
        stick.parse(path)
