import pytest

from cleat import char, liberty
from cleat.char import CellResult, CellSpec, CharError, Corner, Grid, Run
from cleat.function import Function

from conftest import CASES, ROOT, THRESHOLDS

CHAR = CASES / "char"
TT = Corner("tt", "tt", 1.2, 25.0)
SMALL_GRID = Grid((0.1, 0.4), (0.01, 0.05), THRESHOLDS)
ONE_POINT = Grid((0.1,), (0.01,), THRESHOLDS)


def logic(name, inputs, **outputs):
    functions = {pin: Function(text) for pin, text in outputs.items()}
    return CellSpec(name, [*inputs, *functions, "VDD", "VSS"], functions)


INVERTER = logic("inv", ["A"], Y="!A")
BUFFER = logic("buf", ["A"], X="A")
NAND2 = logic("nand2", ["A", "B"], Y="!(A&B)")
XOR2 = logic("xor2", ["A", "B"], Y="A^B")
DUAL = logic("dual", ["A"], X="A", XN="!A")


def finished_runs(cell, grid, corner=TT):
    """The runs that plan() makes for one cell, filled as if every output settled at its rail."""
    runs = char.plan([cell], [corner], grid, "/pdk", "extracted", "runs")
    for key, run in runs.items():
        if key[2] == "leakage":
            run.values = {name: 20e-12 for name in run.expected}
            continue
        for name in run.expected:
            kind, tag = name[0], name[1]
            output_rises = char.output_edge(run.high, tag) == "rise"
            run.values[name] = {
                "d": 50e-12,
                "t": 40e-12,
                "e": -20e-15,
                "q": -2e-15 if tag == "r" else 2e-15,
                "s": corner.vdd if output_rises else 0.0,
                "v": corner.vdd if output_rises else 0.0,
            }[kind]
    return runs


def collect_one(cell, grid, runs):
    return char.collect([cell], TT, grid, runs, {cell.name: 1.0})[0]


# corners

def test_corners_of_the_specification():
    corners = char.load_corners(ROOT / "signoff" / "cleat.limits.toml")
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == [
        ("tt", "tt", 1.2, 25.0),
        ("ss", "ss", 1.08, 125.0),
        ("ff", "ff", 1.32, -40.0),
    ]


def test_garbled_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]\nname = "tt"\n')
    with pytest.raises(CharError, match="limits.toml"):
        char.load_corners(path)


def test_limits_without_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(CharError, match=r"no \[\[corner\]\]"):
        char.load_corners(path)


def test_corner_without_vdd(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CharError, match="corner tt: 'vdd'"):
        char.load_corners(path)


def test_missing_limits(tmp_path):
    with pytest.raises(CharError, match="absent.toml"):
        char.load_corners(tmp_path / "absent.toml")


# cells

def test_cells_from_spec_and_netlist():
    nand2, tie = char.load_cells(CHAR / "cells.toml", CHAR)
    assert (nand2.name, nand2.drive, nand2.role) == ("char_nand2", 2, "logic")
    assert nand2.ports == ["A", "B", "Y", "VDD", "VSS"]
    assert nand2.inputs == ["A", "B"]
    assert nand2.outputs["Y"].text == "!(A&B)"
    assert (tie.name, tie.role, tie.inputs) == ("char_tie", "tie", [])


def test_function_reads_a_non_port():
    with pytest.raises(CharError, match="char_nand2: Y reads C, not an input port"):
        char.load_cells(CHAR / "cells_unknown_input.toml", CHAR)


def test_output_not_a_port(tmp_path):
    spec = tmp_path / "cells.toml"
    spec.write_text('[char_nand2]\noutputs = { Z = "!(A&B)" }\n')
    with pytest.raises(CharError, match="char_nand2: output Z is not a port"):
        char.load_cells(spec, CHAR)


def test_garbled_function_in_spec(tmp_path):
    spec = tmp_path / "cells.toml"
    spec.write_text('[char_nand2]\noutputs = { Y = "A &" }\n')
    with pytest.raises(CharError, match="char_nand2: function 'A &'"):
        char.load_cells(spec, CHAR)


@pytest.mark.parametrize("hold", ["16.0", "8"])
def test_hold_is_retired(tmp_path, hold):
    spec = tmp_path / "cells.toml"
    spec.write_text(f'[char_nand2]\noutputs = {{ Y = "!(A&B)" }}\nhold_ns = {hold}\n')
    with pytest.raises(CharError, match="char_nand2: hold_ns is retired"):
        char.load_cells(spec, CHAR)


def test_filter_keys(tmp_path):
    spec = tmp_path / "cells.toml"
    spec.write_text('[char_nand2]\noutputs = { Y = "!(A&B)" }\ndont_use = true\ndont_touch = true\n'
                    'pulse_pin = "B"\n')
    [nand2] = char.load_cells(spec, CHAR)
    assert (nand2.dont_use, nand2.dont_touch, nand2.pulse_pin) == (True, True, "B")


def test_filter_keys_default_off():
    nand2, _ = char.load_cells(CHAR / "cells.toml", CHAR)
    assert (nand2.dont_use, nand2.dont_touch, nand2.pulse_pin, nand2.max_capacitance) == (False, False, None, None)


def test_max_capacitance_is_read(tmp_path):
    spec = tmp_path / "cells.toml"
    spec.write_text('[char_nand2]\ndrive = 2\noutputs = { Y = "!(A&B)" }\nmax_capacitance = 0.0468\n')
    [nand2] = char.load_cells(spec, CHAR)
    assert nand2.max_capacitance == 0.0468
    assert char.pulse_setting(spec, "char_nand2") == (2, 0.0468)


def test_pulse_setting_of_a_cell_without_limit_or_entry(tmp_path):
    spec = tmp_path / "cells.toml"
    spec.write_text('[char_nand2]\noutputs = { Y = "!(A&B)" }\n')
    assert char.pulse_setting(spec, "char_nand2") == (1, None)
    with pytest.raises(CharError, match="no cell char_nor2"):
        char.pulse_setting(spec, "char_nor2")
    spec.write_text('[char_nand2]\ndrive = 0\n')
    with pytest.raises(CharError, match="drive must be a whole number from 1"):
        char.pulse_setting(spec, "char_nand2")


# an output's max_capacitance: the axis's last load, or a limit within the axis

GRID = char.Grid((0.1,), (0.001, 0.012, 0.0234, 0.039), {})


@pytest.mark.parametrize("drive, limit, greatest, loads", [
    (1, None, 0.039, (0.039,)),
    (2, None, 0.078, (0.078,)),
    (2, 0.0468, 0.0468, (0.0468,)),
    (2, 0.03, 0.03, (0.03,)),
    (2, 0.0011, 0.0011, (0.0011,)),
])
def test_max_capacitance_and_pulse_loads(drive, limit, greatest, loads):
    assert GRID.max_capacitance(drive, limit) == greatest
    assert GRID.pulse_loads(drive, limit) == loads


# just outside the axis at either end
@pytest.mark.parametrize("limit", [0.001, 0.0781])
def test_max_capacitance_off_the_axis_fails(limit):
    with pytest.raises(CharError, match="lies outside the drive-2 load axis"):
        GRID.max_capacitance(2, limit)


@pytest.mark.parametrize("line, words", [
    ('dont_use = "yes"', "dont_use must be true or false"),
    ("dont_touch = 1", "dont_touch must be true or false"),
    ("pulse_pin = 1", "pulse_pin must name an input"),
    ('pulse_pin = "Y"', "pulse_pin Y is not an input port"),
    ('pulse_pin = "C"', "pulse_pin C is not an input port"),
    ("max_capacitance = 0", "max_capacitance must be a capacitance in pF above 0"),
    ("max_capacitance = -0.01", "max_capacitance must be a capacitance in pF above 0"),
    ('max_capacitance = "0.05"', "max_capacitance must be a capacitance in pF above 0"),
    ("max_capacitance = true", "max_capacitance must be a capacitance in pF above 0"),
    ('role = "tie"\nmax_capacitance = 0.05', "max_capacitance belongs to a logic cell's outputs"),
])
def test_filter_keys_garbled(tmp_path, line, words):
    spec = tmp_path / "cells.toml"
    spec.write_text(f'[char_nand2]\noutputs = {{ Y = "!(A&B)" }}\n{line}\n')
    with pytest.raises(CharError, match=f"char_nand2: {words}"):
        char.load_cells(spec, CHAR)


def test_missing_netlist(tmp_path):
    spec = tmp_path / "cells.toml"
    spec.write_text('[char_nor2]\noutputs = { Y = "!(A|B)" }\n')
    with pytest.raises(CharError, match="char_nor2.spice: no extracted netlist"):
        char.load_cells(spec, CHAR)


# logic

@pytest.mark.parametrize("cell, pin, output, found, sense", [
    (INVERTER, "A", "Y", [({}, 0)], "negative_unate"),
    (BUFFER, "A", "X", [({}, 1)], "positive_unate"),
    (NAND2, "A", "Y", [({"B": 1}, 0)], "negative_unate"),
    (NAND2, "B", "Y", [({"A": 1}, 0)], "negative_unate"),
    (XOR2, "A", "Y", [({"B": 0}, 1), ({"B": 1}, 0)], "non_unate"),
], ids=["inverter", "buffer", "nand2_A", "nand2_B", "xor2"])
def test_sensitising_and_sense(cell, pin, output, found, sense):
    assert char.sensitising(cell, pin, output) == found
    assert char.timing_sense(found) == sense


def test_when():
    assert char.when({"A": 1, "B": 0}) == "A&!B"
    assert char.when({}) == ""


# decks

def test_leakage_deck_sums_vdd_and_high_inputs():
    deck, expected = char.leakage_deck(NAND2, TT, "/pdk", "nand2.spice")
    lines = deck.splitlines()
    assert lines[0] == "* nand2 leakage at tt"
    assert expected == [f"{kind}_{index}" for index in range(4) for kind in ("leak", "rail")]

    # states run A B = 00, 01, 10, 11
    assert [line for line in lines if line.startswith("vin_")] == [
        "vin_a_0 a_0 0 0", "vin_b_0 b_0 0 0",
        "vin_a_1 a_1 0 0", "vin_b_1 b_1 0 1.2",
        "vin_a_2 a_2 0 1.2", "vin_b_2 b_2 0 0",
        "vin_a_3 a_3 0 1.2", "vin_b_3 b_3 0 1.2",
    ]
    assert [line for line in lines if line.startswith("let leak_")] == [
        "let leak_0 = -(i(vdd_0)) * 1.2",
        "let leak_1 = -(i(vdd_1) + i(vin_b_1)) * 1.2",
        "let leak_2 = -(i(vdd_2) + i(vin_a_2)) * 1.2",
        "let leak_3 = -(i(vdd_3) + i(vin_a_3) + i(vin_b_3)) * 1.2",
    ]
    assert "let rail_2 = -i(vdd_2) * 1.2" in lines
    assert [line for line in lines if line.startswith("print ")] == [f"print {name}" for name in expected]


def test_arc_deck_measures_every_expected_name_once():
    deck, expected = char.arc_deck(NAND2, TT, SMALL_GRID, "A", "Y", {"B": 1}, 0.1, [1], 2.0, "/pdk",
                                   "nand2.spice")
    measured = [line.split()[2] for line in deck.splitlines() if line.startswith(".meas ")]
    assert sorted(measured) == sorted(expected)
    assert sorted(expected) == sorted(f"{kind}{tag}_1" for kind in char.MEASURES for tag in "rf")
    assert "vside_b_1 b_1 0 1.2" in deck.splitlines()
    assert "cload_1 y_1 0 0.05p" in deck.splitlines()


# the output starts high and falls first, whichever way the input has to move for it
@pytest.mark.parametrize("cell, output, source", [
    (INVERTER, "Y", "vin_0 a_0 0 pwl(0 0 0.1n 0 0.266667n 1.2 2.26667n 1.2 2.43333n 0)"),
    (BUFFER, "X", "vin_0 a_0 0 pwl(0 1.2 0.1n 1.2 0.266667n 0 2.26667n 0 2.43333n 1.2)"),
], ids=["inverter", "buffer"])
def test_arc_deck_output_falls_first(cell, output, source):
    deck, _ = char.arc_deck(cell, TT, SMALL_GRID, "A", output, {}, 0.1, [0], 2.0, "/pdk", "cell.spice")
    lines = deck.splitlines()
    assert source in lines
    first = "r" if cell is INVERTER else "f"
    edge = "rise" if cell is INVERTER else "fall"
    assert f".meas tran d{first}_0 trig v(a_0) val=0.6 {edge}=1 targ v({output.lower()}_0) val=0.6 fall=1" in lines


# a window is the input ramp and the settling estimate of its load; the transient runs 10 ps past two
@pytest.mark.parametrize("slew, load_index, hold", [(0.1, 0, 1.2), (0.4, 1, 2.0)])
def test_window_follows_slew_and_load(slew, load_index, hold):
    cell = logic("inv_2", ["A"], Y="!A")
    cell.drive = 2
    loads = SMALL_GRID.loads_for(2)
    assert char.first_hold(cell, loads, loads[load_index]) == pytest.approx(
        char.SETTLE_FLOOR_NS + char.SETTLE_NS_PER_PF * loads[load_index] / 2)
    window = slew / 0.6 + hold
    assert char.edge_window(SMALL_GRID, slew, hold) == pytest.approx(window)
    deck, _ = char.arc_deck(cell, TT, SMALL_GRID, "A", "Y", {}, slew, [load_index], hold, "/pdk", "inv_2.spice")
    assert deck.splitlines()[-2] == f".tran 0.001n {char.START_NS + 2 * window + 0.01:.6g}n 0 0.005n"


def test_side_output_waits_for_its_load():
    loads = SMALL_GRID.loads_for(1)
    assert char.first_hold(DUAL, loads, loads[0]) == char.first_hold(DUAL, loads, loads[1])
    assert char.first_hold(INVERTER, loads, loads[0]) < char.first_hold(INVERTER, loads, loads[1])


# ngspice output

def test_values_from_real_logs():
    leakage = char.parse_output((CHAR / "leakage_ngspice.txt").read_text(), ["leak_0", "leak_1"], "leakage")
    assert leakage == {"leak_0": 3.604116e-11, "leak_1": 7.535738e-11}

    names = [f"{kind}{tag}_0" for tag in "rf" for kind in "dteqs"]
    arc = char.parse_output((CHAR / "arc_ngspice.txt").read_text(), names, "arc")
    assert arc["dr_0"] == 3.817795e-11
    assert arc["qr_0"] == -3.54917e-15
    assert arc["sf_0"] == 1.2


def test_missing_measurement():
    with pytest.raises(CharError, match="^leakage: leak_2 missing$"):
        char.parse_output((CHAR / "leakage_ngspice.txt").read_text(), ["leak_0", "leak_1", "leak_2"], "leakage")


@pytest.mark.parametrize("garbled", ["failed", "nan", "1.2.3", "inf"])
def test_garbled_measurement(garbled):
    text = (CHAR / "leakage_ngspice.txt").read_text().replace("7.535738e-11", garbled)
    assert garbled in text
    with pytest.raises(CharError, match=f"^leakage: leak_1 = '{garbled}'$"):
        char.parse_output(text, ["leak_0", "leak_1"], "leakage")


# runs, with stand-ins for ngspice

def leakage_run(tmp_path):
    return Run(tmp_path / "leakage", "* stand-in deck\n.end\n", ["leak_0", "leak_1"])


def test_run_reads_values(tmp_path):
    run = char.simulate(leakage_run(tmp_path), "set num_threads=1\n", ngspice=str(CHAR / "ngspice_ok"))
    assert run.values == {"leak_0": 3.604116e-11, "leak_1": 7.535738e-11}
    assert (run.folder / "deck.sp").read_text() == "* stand-in deck\n.end\n"
    assert (run.folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (run.folder / "ngspice.log").read_text() == (CHAR / "leakage_ngspice.txt").read_text()


# every stand-in prints all expected values, so only the exit status or the fatal line can fail it
@pytest.mark.parametrize("stand_in, fragment", [
    ("ngspice_exit1", "ngspice exited 1"),
    ("ngspice_library_error", "Error: Library psp103_nqs.osdi couldn't be loaded!"),
    ("ngspice_unknown_model", "Unknown model type sg13_lv_nmos"),
])
def test_failed_run(tmp_path, stand_in, fragment):
    run = leakage_run(tmp_path)
    with pytest.raises(CharError) as error:
        char.simulate(run, "", ngspice=str(CHAR / stand_in))
    assert fragment in str(error.value)
    assert str(run.folder) in str(error.value)
    assert run.values == {}
    assert (run.folder / "ngspice.log").is_file()


def test_ngspice_not_on_path(tmp_path):
    with pytest.raises(CharError, match="cannot start cleat-no-ngspice"):
        char.simulate(leakage_run(tmp_path), "", ngspice="cleat-no-ngspice")


def test_ngspice_not_executable(tmp_path):
    script = tmp_path / "ngspice_plain"
    script.write_text("#!/bin/sh\nexit 0\n")
    with pytest.raises(CharError, match="cannot start"):
        char.simulate(leakage_run(tmp_path / "run"), "", ngspice=str(script))


def test_empty_table_refused():
    with pytest.raises(CharError, match="no table"):
        char.worst_table([[]])


# worst and greatest, with the larger value in either place

FIRST = [[1.0, 5.0], [3.0, 4.0]]
SECOND = [[2.0, 1.0], [3.0, 6.0]]


@pytest.mark.parametrize("tables", [[FIRST, SECOND], [SECOND, FIRST]], ids=["first_second", "second_first"])
def test_worst_table_entry_by_entry(tables):
    assert char.worst_table(tables) == [[2.0, 5.0], [3.0, 6.0]]


@pytest.mark.parametrize("other", [
    [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]],
    [[1.0, 2.0]],
    [[1.0, 2.0], [3.0]],
], ids=["extra_column", "missing_row", "short_row"])
def test_worst_table_of_wrong_shape(other):
    with pytest.raises(CharError, match="different shapes"):
        char.worst_table([FIRST, other])
    with pytest.raises(CharError, match="different shapes"):
        char.worst_table([other, FIRST])


def test_worst_table_of_nothing():
    with pytest.raises(CharError):
        char.worst_table([])


@pytest.mark.parametrize("leakage", [
    [("!A", 36.0), ("A", 75.0)],
    [("A", 75.0), ("!A", 36.0)],
], ids=["worst_last", "worst_first"])
def test_worst_leakage(leakage):
    assert CellResult(INVERTER, 1.0, leakage).worst_leakage == 75.0


GRID_LOW = {"rise": [[1.0, 2.0]], "fall": [[4.0, 3.0]]}
GRID_HIGH = {"rise": [[6.0, 3.0]], "fall": [[0.5, 2.5]]}


@pytest.mark.parametrize("grids", [[GRID_LOW, GRID_HIGH], [GRID_HIGH, GRID_LOW]], ids=["low_high", "high_low"])
def test_capacitance_summary(grids):
    assert char.capacitance_summary(grids) == {
        "rise": 3.0, "rise_low": 1.0, "rise_high": 6.0,
        "fall": 2.5, "fall_low": 0.5, "fall_high": 4.0,
    }


def test_capacitance_summary_of_nothing():
    with pytest.raises(CharError, match="no capacitance"):
        char.capacitance_summary([{"rise": [], "fall": []}])


# collecting finished runs

def test_collect_inverter():
    runs = finished_runs(INVERTER, SMALL_GRID)
    for (_, _, kind, *arc), run in runs.items():
        if kind != "arc":
            continue
        slew_index, load_index = arc[-2:]
        code = slew_index / 10 + load_index / 100
        run.values[f"dr_{load_index}"] = (1 + code) * 1e-10
        run.values[f"df_{load_index}"] = (2 + code) * 1e-10
        run.values[f"tr_{load_index}"] = (3 + code) * 1e-10
        run.values[f"tf_{load_index}"] = (4 + code) * 1e-10
    result = collect_one(INVERTER, SMALL_GRID, runs)

    # a rising A gives the falling Y
    [arc] = result.arcs
    assert (arc.pin, arc.output, arc.sense) == ("A", "Y", "negative_unate")
    expected = {"cell_fall": 1, "cell_rise": 2, "fall_transition": 3, "rise_transition": 4}
    for key, base in expected.items():
        assert len(arc.tables[key]) == len(SMALL_GRID.slews), key
        for slew, row in enumerate(arc.tables[key]):
            assert row == pytest.approx([(base + slew / 10 + load / 100) * 0.1 for load in range(2)]), key
    assert result.leakage == [("!A", pytest.approx(20.0)), ("A", pytest.approx(20.0))]
    assert result.capacitance["A"]["rise"] == pytest.approx(2e-15 / 1.2 * 1e12)
    assert result.capacitance["A"]["fall"] == pytest.approx(2e-15 / 1.2 * 1e12)


# ngspice prints seven significant digits, so one step past the limit is one in the last digit
@pytest.mark.parametrize("name, settled", [
    ("sr_0", "1.200000e-02"),
    ("sf_0", "1.188000e+00"),
], ids=["falling_output", "rising_output"])
def test_settle_at_limit_passes(name, settled):
    runs = finished_runs(INVERTER, ONE_POINT)
    runs[("tt", "inv", "arc", "A", "Y", 0, 0, 0)].values[name] = float(settled)
    assert collect_one(INVERTER, ONE_POINT, runs).arcs


@pytest.mark.parametrize("name, settled", [
    ("sr_0", "1.200001e-02"),
    ("sf_0", "1.187999e+00"),
], ids=["falling_output", "rising_output"])
def test_settle_past_limit_fails(name, settled):
    runs = finished_runs(INVERTER, ONE_POINT)
    runs[("tt", "inv", "arc", "A", "Y", 0, 0, 0)].values[name] = float(settled)
    with pytest.raises(CharError, match="Y did not settle"):
        collect_one(INVERTER, ONE_POINT, runs)


# the rising output's load charge is what the output gained over its window, so a window that
# closes 1% short of the rail takes no load charge for the cell's own energy
def test_rising_energy_from_the_output_levels():
    runs = finished_runs(INVERTER, ONE_POINT)
    run = runs[("tt", "inv", "arc", "A", "Y", 0, 0, 0)]
    run.values.update({"sf_0": 1.188, "vf_0": 1.188, "sr_0": 0.01, "vr_0": 0.01})
    [arc] = collect_one(INVERTER, ONE_POINT, runs).arcs
    leaked = 20e-12 * run.window_of(0) * 1e-9
    expected = (20e-15 * 1.2 - leaked - 0.01e-12 * 1.2 * (1.188 - 0.01)) * 1e12
    assert arc.tables["rise_power"] == [[pytest.approx(expected)]]
    assert arc.tables["fall_power"] == [[pytest.approx((20e-15 * 1.2 - leaked) * 1e12)]]


def stand_in(levels, measured=True):
    """A simulator for ArcRun.execute that answers the inverter's runs with the next of `levels`
    (output at the close of the falling and of the rising window)."""
    answers = iter(levels)

    def run_one(run):
        falling, rising = next(answers)
        lines = [f"sr_0 = {falling}", f"sf_0 = {rising}", f"vr_0 = {falling}", f"vf_0 = {rising}"]
        if measured:
            lines += [f"{kind}{tag}_0 = 1e-11" for kind in "dteq" for tag in "rf"]
        run.log = "\n".join(lines) + "\n"
        run.values = char.parse_output(run.log, run.expected, run.folder)
        return run
    return run_one


def inverter_run(tmp_path):
    return char.ArcRun(INVERTER, TT, ONE_POINT, "A", "Y", {}, 0.1, (0,), tmp_path / "A_Y_side0_slew0_load0",
                       "/pdk", "inv.spice")


def test_unsettled_run_goes_again_in_a_longer_window(tmp_path):
    run = inverter_run(tmp_path)
    first = run.hold
    run.execute(stand_in([(0.3, 1.2), (0.0, 1.2)]))
    assert run.hold == 2 * first
    assert [item.folder.name for item in run.runs] == ["A_Y_side0_slew0_load0", "A_Y_side0_slew0_load0_try2"]
    assert f"window {run.window:.6g} ns" in run.runs[1].deck.splitlines()[0]
    assert run.values["dr_0"] == 1e-11


def test_unsettled_run_needs_no_other_measure(tmp_path):
    run = inverter_run(tmp_path)
    unmeasured = stand_in([(0.0, 0.5)], measured=False)
    measured = stand_in([(0.0, 1.2)])
    answers = iter([unmeasured, measured])
    run.execute(lambda item: next(answers)(item))
    assert len(run.runs) == 2


def test_settled_run_with_a_missing_measure_fails(tmp_path):
    with pytest.raises(CharError, match="dr_0 missing"):
        inverter_run(tmp_path).execute(stand_in([(0.0, 1.2)], measured=False))


def test_run_that_never_settles_fails(tmp_path):
    run = inverter_run(tmp_path)
    first = run.hold
    with pytest.raises(CharError, match=r"inv A to Y at tt, slew 0.1 ns, load 0.01 pF: Y did not settle"
                                        r" \(1.1 V\) on its rise in a window of .* the longest of 4 runs"):
        run.execute(stand_in([(0.0, 1.1)] * char.SETTLE_TRIES))
    assert len(run.runs) == char.SETTLE_TRIES
    assert run.hold == first * 2 ** (char.SETTLE_TRIES - 1)


# loads of similar windows share a run; of a group, only the loads that missed their rail go again
def test_load_groups_within_their_spread():
    grid = Grid((0.0186, 2.5074), (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3), THRESHOLDS)
    loads = grid.loads_for(1)
    for slew in grid.slews:
        groups = char.load_groups(INVERTER, grid, slew)
        assert [index for group in groups for index in group] == list(range(len(loads)))
        for group in groups:
            holds = [char.first_hold(INVERTER, loads, loads[index]) for index in group]
            windows = [char.edge_window(grid, slew, hold) for hold in holds]
            assert max(windows) <= char.GROUP_SPREAD * min(windows)
    fast, slow = (char.load_groups(INVERTER, grid, slew) for slew in grid.slews)
    assert len(fast) > len(slow)


def test_group_runs_again_only_the_missed_load(tmp_path):
    run = char.ArcRun(INVERTER, TT, SMALL_GRID, "A", "Y", {}, 0.1, (0, 1), tmp_path / "A_Y_side0_slew0_load0-1",
                      "/pdk", "inv.spice")
    first = run.hold
    decks = []

    def run_one(item):
        decks.append(item.deck)
        rising = {"0": 1.2, "1": 1.0} if len(decks) == 1 else {"1": 1.2}
        lines = []
        for index, level in rising.items():
            lines += [f"sr_{index} = 0", f"sf_{index} = {level}", f"vr_{index} = 0", f"vf_{index} = {level}"]
            lines += [f"{kind}{tag}_{index} = 1e-11" for kind in "dteq" for tag in "rf"]
        item.log = "\n".join(lines) + "\n"
        item.values = char.parse_output(item.log, item.expected, item.folder)

    run.execute(run_one)
    assert "xdut0 " in decks[0] and "xdut1 " in decks[0]
    assert "xdut0 " not in decks[1] and "xdut1 " in decks[1]
    assert run.holds == {0: first, 1: 2 * first}
    assert run.window_of(1) - run.window_of(0) == pytest.approx(first)
    assert sorted(run.values) == sorted(run.expected)


@pytest.mark.parametrize("cell", [NAND2, XOR2], ids=["nand2", "xor2"])
def test_collect_two_input_cell(cell):
    result = collect_one(cell, ONE_POINT, finished_runs(cell, ONE_POINT))
    assert [arc.pin for arc in result.arcs] == ["A", "B"]


# two outputs: each input edge's energy is booked once, on the first output it drives,
# less the CV2 of the other output's nominal load where that one rises
def test_two_outputs_book_energy_once():
    deck, _ = char.arc_deck(DUAL, TT, SMALL_GRID, "A", "X", {}, 0.1, [0], 2.0, "/pdk", "dual.spice")
    assert "cside_xn_0 xn_0 0 0.05p" in deck.splitlines()

    result = collect_one(DUAL, SMALL_GRID, finished_runs(DUAL, SMALL_GRID))
    arcs = {arc.output: arc for arc in result.arcs}
    assert arcs["X"].books_energy and not arcs["XN"].books_energy
    assert "rise_power" not in arcs["XN"].tables

    supplied = 20e-15 * 1.2
    loads = SMALL_GRID.loads_for(1)
    for slew_index, slew in enumerate(SMALL_GRID.slews):
        for load_index, load in enumerate(SMALL_GRID.loads):
            hold = char.first_hold(DUAL, loads, load)
            leaked = 20e-12 * char.edge_window(SMALL_GRID, slew, hold) * 1e-9
            rise = (supplied - leaked - load * 1e-12 * 1.44) * 1e12
            fall = (supplied - leaked - 0.05e-12 * 1.44) * 1e12
            assert arcs["X"].tables["rise_power"][slew_index][load_index] == pytest.approx(rise)
            assert arcs["X"].tables["fall_power"][slew_index][load_index] == pytest.approx(fall)


def test_second_output_has_no_internal_power_group():
    result = collect_one(DUAL, SMALL_GRID, finished_runs(DUAL, SMALL_GRID))
    text = liberty.library("lib_tt", TT, SMALL_GRID, [result], "test")
    assert text.count("internal_power ()") == 1
    assert text.count("timing ()") == 2


def test_no_runs_for_cells_without_transistors(tmp_path):
    cells = [char.CellSpec("lib_tap", ["VDD", "VSS"], {}, 1, "tap"),
             char.CellSpec("lib_fill", ["VDD", "VSS"], {}, 1, "fill")]
    corner = char.Corner("tt", "tt", 1.2, 25.0)
    grid = char.Grid((0.1,), (0.01,), THRESHOLDS)
    assert char.plan(cells, [corner], grid, "/pdk", tmp_path, tmp_path / "runs") == {}


# the gate that bounds the ngspice runs going at once

def test_gate_holds_no_more_than_its_slots():
    import threading
    import time

    gate = char.Gate(2)
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def work():
        with gate.hold():
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            time.sleep(0.01)
            with lock:
                state["now"] -= 1

    threads = [threading.Thread(target=work) for _ in range(8)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert state["most"] == 2


@pytest.mark.parametrize("first, second", [(1, 0), (0, 1)])
def test_gate_serves_the_lower_priority_number_first(first, second):
    import threading
    import time

    gate = char.Gate(1)
    order = []
    started = []

    def waiter(name, priority):
        started.append(name)
        with gate.hold(priority):
            order.append(name)

    with gate.hold():
        threads = []
        for name, priority in (("early", first), ("late", second)):
            thread = threading.Thread(target=waiter, args=(name, priority))
            thread.start()
            threads.append(thread)
            while name not in started:
                time.sleep(0.001)
            time.sleep(0.02)
    for thread in threads:
        thread.join()
    assert order == (["late", "early"] if second < first else ["early", "late"])


def test_gate_counts_runs_and_seconds(tmp_path):
    gate = char.Gate(1)
    run_one = char.gated("", gate, ngspice=str(CHAR / "ngspice_ok"))
    for name in ("one", "two"):
        run_one(leakage_run(tmp_path / name))
    assert gate.runs == 2 and gate.seconds > 0


def test_gate_without_slots_is_refused():
    with pytest.raises(CharError):
        char.Gate(0)


def test_first_of_several_errors():
    assert char.first_of(["one"]) == "one"
    assert char.first_of(["one", "two", "three"]) == "one (and 2 more)"
