# decks/pairing_structure.rb, the pairing deck's recognition, on SPICE netlists of filters drawn other ways

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, ROOT

PROBE = ROOT / "tests" / "pairing_probe.rb"
NETLISTS = CASES / "pairing" / "structure"

# case: (first, second, problems) of its one keeper-held node, or None where none must be found
EXPECTED = {
    "filter": ("A", "B", "-"),
    "fingered_tied": ("-", "-", "tied:A"),
    "keeper_inverter_after": ("A", "B", "-"),
    "keeper_inverter_before": ("A", "B", "-"),
    "keeper_series": ("A", "B", "-"),
    "keeper_series_tied": ("-", "-", "tied:A"),
    "stage_transmission_gate": ("A", "B", "-"),
    "separate_paths": ("-", "-", "no_stage:A:B"),
    "bypass": ("A", "B", "around:CLK"),
    "no_buffer": ("CLK", "B", "undriven:CLK"),
    "loop": ("-", "-", "loop:A:B"),
    "one_side_tied": ("-", "-", "stacks_differ"),
    "unreached": ("A", "B", "unreached:A:CLK"),
    "latch": None,
}


def probe(case):
    done = subprocess.run(["klayout", "-b", "-r", str(PROBE), "-rd", f"netlist={NETLISTS / case}.sp"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout.strip().splitlines()


@pytest.fixture(scope="module")
def probed():
    with ThreadPoolExecutor(max_workers=min(4, len(os.sched_getaffinity(0)))) as pool:
        return dict(zip(EXPECTED, pool.map(probe, EXPECTED)))


def fields(line):
    return dict(part.split(" ", 1) for part in line.split(" | "))


def test_every_case_is_listed():
    assert sorted(path.stem for path in NETLISTS.glob("*.sp")) == sorted(EXPECTED)


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_recognition(probed, case):
    lines = probed[case]
    if EXPECTED[case] is None:
        assert lines == ["none"]
        return
    [line] = lines
    found = fields(line)
    assert found["node"] == "Y"
    assert (found["first"], found["second"], found["problems"]) == EXPECTED[case]


def test_stage_holds_the_transmission_gate(probed):
    found = fields(probed["stage_transmission_gate"][0])
    assert found["stage"] == "xnd1,xnd2,xpd1,xpd2,xtn,xtp"
    assert found["driver"] == "xn2,xp2"


def test_fingers_are_one_device(probed):
    assert fields(probed["fingered_tied"][0])["keeper"] == "xnk,xpk"


def test_series_keeper(probed):
    assert fields(probed["keeper_series"][0])["keeper"] == "xnk1,xnk2,xpk1,xpk2"


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt f CLK X VDD VSS\nxn1 Ab CLK VSS\n.ends\n")
    done = subprocess.run(["klayout", "-b", "-r", str(PROBE), "-rd", f"netlist={bad}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "not D G S B MODEL" in done.stdout + done.stderr
