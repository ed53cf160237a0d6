# benches/balance.sp at tt on the extracted clock cells, against the tt Liberty

import os

import pytest
from liberty.parser import parse_liberty

from cleat import char
from cleat.char import Corner, Run

from conftest import ROOT, require

BENCH = ROOT / "benches" / "balance.sp"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "build" / "liberty" / "cleat_dense_tt.lib"
LOADS = 4
# cell, its input pin, and the suffix of its nets in the bench
CELLS = [("cleat_clkbuf_2", "A", "clkbuf_2"), ("cleat_clkfilt_2", "CLK", "clkfilt_2")]


def edge_measures(suffix):
    """The driver's output edge, so the Liberty can be read at the slew the cell under test sees."""
    return (f"\n.meas tran slew_rise_{suffix} trig v(a_{suffix}) val={{0.2*vdd}} rise=2"
            f" targ v(a_{suffix}) val={{0.8*vdd}} rise=2"
            f"\n.meas tran slew_fall_{suffix} trig v(a_{suffix}) val={{0.8*vdd}} fall=2"
            f" targ v(a_{suffix}) val={{0.2*vdd}} fall=2")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The bench as signoff runs it, once for every cell: models, temperature, vdd and the cells
    put in around it."""
    netlists = [EXTRACTED / f"{cell}.spice" for cell, _, _ in CELLS]
    for netlist in netlists:
        require(netlist, "make extracted")
    pdk_root = os.environ["PDK_ROOT"]
    title, body = BENCH.read_text().split("\n", 1)
    body = body.replace("\n.end", "".join(edge_measures(suffix) for _, _, suffix in CELLS) + "\n.end")
    tt = Corner("tt", "tt", 1.2, 25.0)
    header = char.header(tt, pdk_root, netlists[0]) + [f".include {path}" for path in netlists[1:]]
    deck = "\n".join([title, *header, ".param vdd=1.2", body])
    names = [f"{kind}_{suffix}" for _, _, suffix in CELLS
             for kind in ("rise", "fall", "slew_rise", "slew_fall")]
    names += [f"cleat_{suffix}_pct" for _, _, suffix in CELLS]
    run = char.simulate(Run(tmp_path_factory.mktemp("balance"), deck, names), char.spiceinit(pdk_root),
                        pdk_root=pdk_root)
    return run.values


def interpolate(table, slew, load):
    """Bilinear, and straight on past the first or last point, as STA reads a table."""
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]]
    values = table.get_array("values")

    def bracket(axis, point):
        index = 0
        while index < len(axis) - 2 and point > axis[index + 1]:
            index += 1
        return index, (point - axis[index]) / (axis[index + 1] - axis[index])

    row, across = bracket(slews, slew)
    column, down = bracket(loads, load)
    low = values[row][column] * (1 - down) + values[row][column + 1] * down
    high = values[row + 1][column] * (1 - down) + values[row + 1][column + 1] * down
    return float(low * (1 - across) + high * across)


def liberty_delays(name, pin, slew_rise, slew_fall):
    require(LIBERTY, "make liberty")
    cell = parse_liberty(LIBERTY.read_text()).get_group("cell", name)
    capacitance = float(cell.get_group("pin", pin)["capacitance"])
    timing = cell.get_group("pin", "X").get_groups("timing")[0]
    load = LOADS * capacitance
    return (interpolate(timing.get_group("cell_rise"), slew_rise, load),
            interpolate(timing.get_group("cell_fall"), slew_fall, load))


# each cell loads its own kind four times, and each output edge is paired with the input edge
# that causes it, so a pairing one period off or of the wrong sense would miss the table by far
@pytest.mark.parametrize("name, pin, suffix", CELLS)
def test_balance_bench_against_liberty(measured, name, pin, suffix):
    rise, fall = measured[f"rise_{suffix}"] * 1e9, measured[f"fall_{suffix}"] * 1e9
    table_rise, table_fall = liberty_delays(name, pin, measured[f"slew_rise_{suffix}"] * 1e9,
                                            measured[f"slew_fall_{suffix}"] * 1e9)
    print(f"bench rise {rise * 1000:.1f} ps, fall {fall * 1000:.1f} ps;"
          f" Liberty rise {table_rise * 1000:.1f} ps, fall {table_fall * 1000:.1f} ps")

    # the driver's edge is no ramp, so 5% is allowed; a factor of 2 still fails
    assert rise == pytest.approx(table_rise, rel=0.05)
    assert fall == pytest.approx(table_fall, rel=0.05)

    # the figure is the difference over the mean, in percent, and blind to a swap of rise and fall
    assert measured[f"cleat_{suffix}_pct"] == pytest.approx(abs(rise - fall) / ((rise + fall) / 2) * 100, rel=1e-4)
