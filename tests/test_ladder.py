import re

import pytest

from cleat import ladder
from cleat.ladder import LadderError, Rung

from conftest import ROOT

TT = ROOT / "build" / "liberty" / "cleat_dense_tt.lib"
FAMILY = [("cleat_inv_1", 1), ("cleat_inv_2", 2), ("cleat_inv_4", 4), ("cleat_inv_8", 8)]


def cell_span(text, name):
    """Start and end of one cell group in Liberty text, by brace count."""
    start = re.search(rf"\bcell\s*\(\s*\"?{name}\"?\s*\)\s*\{{", text).start()
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return start, position + 1
    raise AssertionError(f"{name} never closes")


def output_pin(text, name):
    start, end = cell_span(text, name)
    body = text[start:end]
    pin = re.search(r"\bpin\s*\(\s*\"?Y\"?\s*\)\s*\{", body)
    return start + pin.start(), end - 1


# the built library

def test_built_inverters_form_a_ladder():
    assert TT.is_file(), f"{TT} is missing; make liberty first"
    rungs = ladder.read(TT, FAMILY)
    assert ladder.judge(rungs) == []


def test_swapped_drives_fail(tmp_path):
    text = TT.read_text()
    (a0, a1), (b0, b1) = output_pin(text, "cleat_inv_2"), output_pin(text, "cleat_inv_8")
    assert a1 < b0
    swapped = text[:a0] + text[b0:b1] + text[a1:b0] + text[a0:a1] + text[b1:]
    copy = tmp_path / "swapped.lib"
    copy.write_text(swapped)
    problems = ladder.judge(ladder.read(copy, FAMILY))
    assert any(problem.startswith("cleat_inv_2: cell_rise") for problem in problems), problems
    assert any(problem.startswith("cleat_inv_8: cell_fall") for problem in problems), problems


# limits, on rungs with known figures

def rungs(capacitance=2.0, rise=20.0, fall=20.0):
    base = Rung("inv_1", 1, 1.0, {"cell_rise": 10.0, "cell_fall": 10.0})
    return [base, Rung("inv_2", 2, capacitance, {"cell_rise": rise, "cell_fall": fall})]


@pytest.mark.parametrize("capacitance", [2.0 * 1.149, 2.0 * 0.851])
def test_capacitance_inside(capacitance):
    assert ladder.judge(rungs(capacitance, 10.0, 10.0)) == []


@pytest.mark.parametrize("capacitance", [2.0 * 1.151, 2.0 * 0.849])
def test_capacitance_just_outside(capacitance):
    problems = ladder.judge(rungs(capacitance, 10.0, 10.0))
    assert len(problems) == 1 and "input capacitance" in problems[0]


@pytest.mark.parametrize("rise, fall, edge", [(11.01, 10.0, "cell_rise"), (8.99, 10.0, "cell_rise"),
                                              (10.0, 11.01, "cell_fall"), (10.0, 8.99, "cell_fall")])
def test_delay_just_outside_each_edge(rise, fall, edge):
    problems = ladder.judge(rungs(2.0, rise, fall))
    assert len(problems) == 1 and problems[0].startswith(f"inv_2: {edge}"), problems


@pytest.mark.parametrize("rise, fall", [(11.01, 8.99), (8.99, 11.01)])
def test_both_edges_judged_in_either_order(rise, fall):
    problems = ladder.judge(rungs(2.0, rise, fall))
    assert [problem.split(":")[1].split()[0] for problem in problems] == ["cell_rise", "cell_fall"]


@pytest.mark.parametrize("rise, fall", [(10.99, 9.01), (9.01, 10.99)])
def test_delay_inside(rise, fall):
    assert ladder.judge(rungs(2.0, rise, fall)) == []


def test_ladder_must_start_at_drive_1():
    with pytest.raises(LadderError, match="starts at drive 2"):
        ladder.judge(rungs()[1:])


# inputs that cannot be read

def test_missing_cell(tmp_path):
    text = TT.read_text()
    start, end = cell_span(text, "cleat_inv_4")
    copy = tmp_path / "short.lib"
    copy.write_text(text[:start] + text[end:])
    with pytest.raises(LadderError, match="cleat_inv_4: not in the Liberty file"):
        ladder.read(copy, FAMILY)


def test_garbled_liberty(tmp_path):
    copy = tmp_path / "garbled.lib"
    copy.write_text(TT.read_text()[:5000])
    with pytest.raises(LadderError):
        ladder.read(copy, FAMILY)


def test_missing_liberty(tmp_path):
    with pytest.raises(LadderError, match="unreadable"):
        ladder.read(tmp_path / "absent.lib", FAMILY)


def test_missing_table(tmp_path):
    text = TT.read_text()
    start, end = output_pin(text, "cleat_inv_2")
    body = re.sub(r"cell_fall\s*\(", "cell_fell (", text[start:end])
    copy = tmp_path / "no_fall.lib"
    copy.write_text(text[:start] + body + text[end:])
    with pytest.raises(LadderError, match="cleat_inv_2: no cell_fall table"):
        ladder.read(copy, FAMILY)


# the table's figures against a direct ngspice run of cleat_inv_8 at tt

def direct(tmp_path, load, corner_name="tt", slew=ladder.SLEW_PS):
    """Delays of cleat_inv_8 into `load` fF at `slew` ps, by edge of Y, in ps."""
    import os

    from cleat import char

    pdk_root = os.environ["PDK_ROOT"]
    netlist = ROOT / "build" / "extracted" / "cleat_inv_8.spice"
    # inputs are checked with pytest.fail, so that a missing one never reads as the listed miss
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make extracted first")
    if char.subckt_ports(netlist, "cleat_inv_8") != ["A", "Y", "VDD", "VSS"]:
        pytest.fail(f"{netlist}: the ports are not A Y VDD VSS")
    corner = next(c for c in char.load_corners(ROOT / "signoff" / "cleat.limits.toml") if c.name == corner_name)
    ramp = slew / 0.6 / 1000
    second = ramp + 12
    vdd, half = corner.vdd, corner.vdd / 2
    deck = [f"* cleat_inv_8 into {load:.4g} fF at {corner_name}", *char.header(corner, pdk_root, netlist),
            f"vdd vdd 0 {vdd}",
            f"vin a 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6g}n {vdd} {second:.6g}n {vdd} {second + ramp:.6g}n 0)",
            "xdut a y vdd 0 cleat_inv_8", f"cload y 0 {load:.6g}f",
            f".meas tran fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1",
            f".meas tran rise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1",
            f".tran 0.001n {2 * second + ramp:.6g}n 0 0.005n", ".end"]
    run = char.simulate(char.Run(tmp_path, "\n".join(deck) + "\n", ["rise", "fall"]),
                        char.spiceinit(pdk_root), pdk_root=pdk_root)
    return {"cell_rise": run.values["rise"] * 1e12, "cell_fall": run.values["fall"] * 1e12}


def table(load, corner_name="tt", slew=ladder.SLEW_PS):
    from cleat.qa import lookup, read_liberty

    path = ROOT / "build" / "liberty" / f"cleat_dense_{corner_name}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make liberty first")
    arcs = read_liberty(path)["cleat_inv_8"]["arcs"]
    return {edge: lookup(arcs[("Y", "A", edge)][0][1], slew, load) for edge in ladder.EDGES}


def agree(read, measured, share):
    for edge, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")):
        assert abs(read[edge] / measured[edge] - 1) < share, (edge, read, measured)
        # the other edge's figure would not pass, so a swap shows
        assert abs(read[other] / measured[edge] - 1) > share, (edge, read, measured)


def test_table_point_against_ngspice(tmp_path):
    # 0.1872 pF, the second point of the drive-8 load axis
    agree(table(187.2), direct(tmp_path, 187.2), 0.01)


def test_fo4_lookup_against_ngspice(tmp_path):
    # 12.8% (rise) and 14.7% (fall) under ngspice before the load index gained 0.012 pF
    load = ladder.FANOUT * ladder.read(TT, FAMILY)[-1].capacitance
    agree(table(load), direct(tmp_path, load), 0.05)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:first_load_interval in signoff/pending: at slow input slews the delay "
                          "bends between 1 fF and 0.012 pF times the drive, so the table reads 13% under")
def test_first_load_interval_at_a_slow_slew(tmp_path):
    # midway between the first two loads of cleat_inv_8 (1 and 96 fF), at the midpoint of the last
    # slew interval at ss, where the kit's own inverters failed between grid points
    slew, load = (1263.0 + 2507.4) / 2, (1.0 + 96.0) / 2
    read, measured = table(load, "ss", slew), direct(tmp_path, load, "ss", slew)
    for edge in ladder.EDGES:
        assert abs(read[edge] / measured[edge] - 1) < 0.05, (edge, read, measured)
