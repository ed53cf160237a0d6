# cleat.pairing: what the pairing deck is given and what is read back from it

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from cleat import decks, pairing

from conftest import CASES, ROOT, TEMPLATE, require

LIMITS = ROOT / "signoff" / "cleat.limits.toml"
FILTER = ROOT / "build" / "gds" / "cleat_clkfilt_2.gds"
NETLISTS = ROOT / "build" / "netlists"
PDK_ROOT = os.environ["PDK_ROOT"]


def limits(tmp_path, old, new, count=1):
    text = LIMITS.read_text()
    assert text.count(old) >= count
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, count))
    return path


# the stated window

def test_window_is_the_specifications():
    width, corner = pairing.window(LIMITS)
    assert width == 500.0
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("ff", "ff", 1.32, -40.0)


def test_missing_limits(tmp_path):
    with pytest.raises(decks.DeckError, match="cannot read the limits"):
        pairing.window(tmp_path / "absent.toml")


def test_garbled_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(decks.DeckError, match="garbled limits"):
        pairing.window(path)


@pytest.mark.parametrize("new, message", [
    ('min = "five hundred"', "not a window in ps"),
    ("min = -500", "not a window in ps"),
    ("min = 0", "not a window in ps"),
    ("min = true", "not a window in ps"),
    ("max = 500", "not a window in ps"),
])
def test_garbled_window_value(tmp_path, new, message):
    path = limits(tmp_path, 'figure = "glitch.window_ps"\nmin = 500', f'figure = "glitch.window_ps"\n{new}')
    with pytest.raises(decks.DeckError, match=message):
        pairing.window(path)


def test_window_in_other_units(tmp_path):
    path = limits(tmp_path, 'min = 500\nunit = "ps"', 'min = 0.5\nunit = "ns"')
    with pytest.raises(decks.DeckError, match="in 'ns'"):
        pairing.window(path)


def test_no_window_row(tmp_path):
    path = limits(tmp_path, 'name = "filter_window"', 'name = "filter_width"')
    with pytest.raises(decks.DeckError, match="0 \\[\\[spec\\]\\] rows named filter_window"):
        pairing.window(path)


def test_no_fast_corner(tmp_path):
    path = limits(tmp_path, 'name = "ff"', 'name = "fs"')
    with pytest.raises(decks.DeckError, match="no corner ff"):
        pairing.window(path)


# the kit's unit capacitances

def test_capacitances_from_the_kit():
    values = pairing.capacitances(PDK_ROOT)
    assert values["cap_metal1_area"] == 35.015
    assert values["cap_metal1_side"] == 28.735 and values["cap_metal1_offset"] == -0.057
    assert values["cap_metal2_over_metal1"] == 67.225
    assert values["side_halo"] == 8.0
    assert len(values) == 18


def kit_copy(tmp_path, edit):
    source = Path(PDK_ROOT) / "ihp-sg13g2" / pairing.MAGIC_TECH
    target = tmp_path / "ihp-sg13g2" / pairing.MAGIC_TECH
    target.parent.mkdir(parents=True)
    assert "\nvariants ()\n" in source.read_text()
    target.write_text(edit(source.read_text()))
    return tmp_path


def test_capacitances_missing_tech(tmp_path):
    with pytest.raises(decks.DeckError, match="cannot read the kit's extraction rules"):
        pairing.capacitances(tmp_path)


def test_capacitance_missing(tmp_path):
    root = kit_copy(tmp_path, lambda text: text.replace(" defaultsidewall    allm1 metal1", " # gone"))
    with pytest.raises(decks.DeckError, match="no nominal cap_metal1_side, cap_metal1_offset"):
        pairing.capacitances(root)


def test_capacitance_garbled(tmp_path):
    root = kit_copy(tmp_path, lambda text: text.replace("allm1 metal1 35.015", "allm1 metal1 35,015", 1))
    with pytest.raises(decks.DeckError, match="cap_metal1_area is '35,015'"):
        pairing.capacitances(root)


def test_only_the_nominal_section_counts(tmp_path):
    # a value of another style ahead of the nominal section is not taken
    def other_first(text):
        return text.replace("\nvariants ()\n", "\nvariants (hrhc)\n defaultareacap     allm1 metal1 99.0\n"
                                                "variants ()\n", 1)
    root = kit_copy(tmp_path / "other_first", other_first)
    assert "99.0" in (root / "ihp-sg13g2" / pairing.MAGIC_TECH).read_text()
    assert pairing.capacitances(root)["cap_metal1_area"] == 35.015

    # and the nominal value itself is
    root = kit_copy(tmp_path / "nominal", lambda text: text.replace("allm1 metal1 35.015", "allm1 metal1 99.0", 1))
    assert pairing.capacitances(root)["cap_metal1_area"] == 99.0


# the list of judged cells

def test_judged_list(tmp_path):
    path = tmp_path / "judged.txt"
    path.write_text("judged cleat_clkfilt_2 A B\nnot-judged cleat_tap\n")
    judged, not_judged = pairing.read_judged(path, ["cleat_clkfilt_2", "cleat_tap"])
    assert judged == [("cleat_clkfilt_2", "A", "B")] and not_judged == ["cleat_tap"]


@pytest.mark.parametrize("text, message", [
    ("judged cleat_clkfilt_2 A\nnot-judged cleat_tap\n", "garbled line"),
    ("judged cleat_clkfilt_2 A B\n", "names cleat_clkfilt_2, not cleat_clkfilt_2, cleat_tap"),
    ("judged cleat_clkfilt_2 A B\nnot-judged cleat_tap\nnot-judged cleat_inv_1\n", "names cleat_clkfilt_2"),
    ("", "names no cell"),
])
def test_garbled_judged_list(tmp_path, text, message):
    path = tmp_path / "judged.txt"
    path.write_text(text)
    with pytest.raises(decks.DeckError, match=message):
        pairing.read_judged(path, ["cleat_clkfilt_2", "cleat_tap"])


def test_missing_judged_list(tmp_path):
    with pytest.raises(decks.DeckError, match="no list of judged cells"):
        pairing.read_judged(tmp_path / "judged.txt", ["cleat_tap"])


# declared pairs

def test_declared_pair_of_the_filter():
    assert pairing.declared_pairs(["cleat_clkfilt_2", "cleat_tap"], ROOT / "cells") == ["cleat_clkfilt_2:A:B"]


def test_no_stick_folder_declares_nothing():
    assert pairing.declared_pairs(["cleat_clkfilt_2"], None) == []


def test_garbled_stick_is_an_error(tmp_path):
    (tmp_path / "cleat_clkfilt_2.stick").write_text("cell cleat_clkfilt_2\nsites x\n")
    with pytest.raises(decks.DeckError, match="cleat_clkfilt_2.stick"):
        pairing.declared_pairs(["cleat_clkfilt_2"], tmp_path)


# what stops a run before KLayout starts

def test_cell_without_netlist_is_named(tmp_path):
    require(FILTER, "make cells")
    with pytest.raises(decks.DeckError, match=f"no netlist in {tmp_path} for cleat_clkfilt_2"):
        decks.run("lvs", FILTER, TEMPLATE, run_dir=tmp_path / "deck", schem=tmp_path)


def test_no_schematic_folder():
    with pytest.raises(decks.DeckError, match="needs the schematic netlists"):
        decks.run("lvs", FILTER, TEMPLATE)


def test_no_kit(tmp_path, monkeypatch):
    require(FILTER, "make cells")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(decks.DeckError, match="PDK_ROOT must name"):
        decks.run("lvs", FILTER, TEMPLATE, run_dir=tmp_path, schem=NETLISTS)


def test_no_ngspice(tmp_path):
    require(FILTER, "make cells")
    with pytest.raises(decks.DeckError, match="cannot find no-such-ngspice"):
        pairing.run(FILTER, TEMPLATE, schem=NETLISTS, run_dir=tmp_path, ngspice="no-such-ngspice")


def test_library_deck_takes_no_schematics(tmp_path):
    with pytest.raises(decks.DeckError, match="takes no schem"):
        decks.run("drc", FILTER, TEMPLATE, run_dir=tmp_path, schem=NETLISTS)


def test_unknown_deck():
    with pytest.raises(decks.DeckError, match="no deck for 'pex'"):
        decks.run("pex", FILTER, TEMPLATE)


# the deck's own refusals, as the driver reports them

def test_deck_refuses_a_garbled_value(tmp_path):
    require(FILTER, "make cells")
    arguments = ["-rd", f"schem={NETLISTS}", "-rd", "redundant_spacing=two"]
    command = pairing.command(FILTER, tmp_path / "r.lyrdb", tmp_path / "j.txt", tmp_path / "runs", arguments)
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode != 0
    assert 'invalid value for Float(): "two"' in done.stdout + done.stderr
    assert not (tmp_path / "r.lyrdb").exists()


def test_deck_refuses_a_missing_value(tmp_path):
    require(FILTER, "make cells")
    command = pairing.command(FILTER, tmp_path / "r.lyrdb", tmp_path / "j.txt", tmp_path / "runs",
                              ["-rd", f"schem={NETLISTS}"])
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode != 0
    assert "-rd redundant_spacing is missing" in done.stdout + done.stderr


def test_klayout_failure_is_an_error(tmp_path):
    require(FILTER, "make cells")
    with pytest.raises(decks.DeckError, match="cannot start no-such-klayout"):
        decks.run("lvs", FILTER, TEMPLATE, run_dir=tmp_path, schem=NETLISTS, klayout="no-such-klayout")


@pytest.mark.parametrize("script, message", [
    ("echo 'ngspice stand-in: no licence for this'\nexit 3", "ngspice exited 3 on cleat_clkfilt_2"),
    ("echo 'high_h = 0.01'\nexit 0", "no rest_h, low_h"),
    ("echo 'high_h = failed'\nexit 0", "garbled high_h"),
])
def test_ngspice_that_cannot_serve(tmp_path, script, message):
    require(FILTER, "make cells")
    stand_in = tmp_path / "ngspice"
    stand_in.write_text(f"#!/bin/sh\n{script}\n")
    stand_in.chmod(0o755)
    with pytest.raises(decks.DeckError, match=message):
        pairing.run(FILTER, TEMPLATE, schem=NETLISTS, run_dir=tmp_path / "deck", ngspice=str(stand_in))


def test_table_lines():
    finding = decks.Finding("pair.apart", "cleat_clkfilt_2", 1.995, 2.0, (0, 0, 1, 1),
                            "cleat_clkfilt_2: a diffusion of A's driver is 1.995 um from the delay stage "
                            "(1.995 um, limit 2.0 um)")
    lines = pairing.table([finding])
    assert lines[1].split()[:4] == ["pair.apart", "cleat_clkfilt_2", "1.995", "2"]
    assert lines[1].endswith("a diffusion of A's driver is 1.995 um from the delay stage")
    assert pairing.table([]) == []
