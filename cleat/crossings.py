"""Function of every cell at each crossing of the corners' supplies and temperatures with their transistors."""

import itertools
from dataclasses import dataclass
from pathlib import Path

from . import char
from .char import CharError, Corner, Run
from .glitch import instance

BUFFER = "cleat_clkbuf_2"
LOADS = 2
# a 20 ns high, 20 ns low clock with 100 ps edges, one period
START_NS = 1.0
EDGE_NS = 0.1
HALF_PERIOD_NS = 20.0
# each output is read this long after the source's edge, and must be within RAIL_SHARE of its rail
READ_NS = 14.0
RAIL_SHARE = 0.1
MAX_STEP_NS = 0.05


class CrossingError(CharError):
    pass


@dataclass(frozen=True)
class Read:
    """One level that a run measures: a cell's output at a time, and the rail it must be at."""
    name: str
    cell: str
    output: str
    edge: str
    time_ns: float
    level: int


def crossings(corners):
    """Every transistor corner at every supply and temperature of the corners, as Corners named
    like ss_1.08V_-40C, in the corners' order of transistors and rising supply and temperature."""
    if not corners:
        raise CrossingError("no corners to cross")
    processes = list(dict.fromkeys(corner.process for corner in corners))
    supplies = sorted({corner.vdd for corner in corners})
    temperatures = sorted({corner.temp for corner in corners})
    return [Corner(f"{process}_{vdd:g}V_{temp:g}C", process, vdd, temp)
            for process, vdd, temp in itertools.product(processes, supplies, temperatures)]


def _checked(cells):
    """The cells with a function: logic cells of one input and ties."""
    kept = []
    for cell in cells:
        if cell.role in char.PHYSICAL:
            continue
        if cell.role == "logic" and len(cell.inputs) != 1:
            raise CrossingError(f"{cell.name}: {len(cell.inputs)} inputs; only one-input cells and ties are"
                                f" clocked here")
        kept.append(cell)
    if not kept:
        raise CrossingError("no cell with a function")
    return kept


def reads(cells):
    """What one run measures: each output before the first edge and READ_NS after each edge."""
    edges = (("start", START_NS, 0), ("rise", START_NS + READ_NS, 1),
             ("fall", START_NS + HALF_PERIOD_NS + READ_NS, 0))
    found = []
    for cell in cells:
        for output, function in cell.outputs.items():
            for edge, time, level in edges:
                state = {pin: level for pin in cell.inputs}
                found.append(Read(f"{cell.name}_{output}_{edge}".lower(), cell.name, output, edge, time,
                                  function(state)))
    return found


def deck(crossing, cells, buffer_ports, pdk_root, netlists):
    """One run at one crossing: the clock, and for each cell a driver, the cell and two loads on each output."""
    vdd = crossing.vdd
    lines = [f"* function at {crossing.name}",
             f".lib {char.mos_models(pdk_root)} mos_{crossing.process}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [f".temp {crossing.temp:g}", ".option reltol=1e-4", f"vdd VDD 0 {vdd:g}",
              f"vclk clk 0 pulse(0 {vdd:g} {START_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n"
              f" {HALF_PERIOD_NS - EDGE_NS:g}n {2 * HALF_PERIOD_NS:g}n)"]
    for cell in cells:
        nodes = {"VDD": "VDD"}
        if cell.inputs:
            [pin] = cell.inputs
            nodes[pin] = f"in_{cell.name}"
            lines.append(instance(f"xdrive_{cell.name}", BUFFER, buffer_ports,
                                  {"VDD": "VDD", "A": "clk", "X": nodes[pin]}))
        for output in cell.outputs:
            nodes[output] = f"out_{cell.name}_{output}"
            for load in range(LOADS):
                lines.append(instance(f"xload{load}_{cell.name}_{output}", BUFFER, buffer_ports,
                                      {"VDD": "VDD", "A": nodes[output]}))
        lines.append(instance(f"xdut_{cell.name}", cell.name, cell.ports, nodes))
    stop = START_NS + 2 * HALF_PERIOD_NS
    lines.append(f".tran 10p {stop:g}n 0 {MAX_STEP_NS * 1000:g}p")
    measured = reads(cells)
    for read in measured:
        lines.append(f".meas tran {read.name} find v(out_{read.cell}_{read.output}) at={read.time_ns:g}n")
    lines.append(".end")
    return "\n".join(lines) + "\n", measured


def judge(crossing, measured, values):
    """A line for every output that is not within RAIL_SHARE of its rail when it is read."""
    vdd = crossing.vdd
    findings = []
    for read in measured:
        if read.name not in values:
            raise CrossingError(f"{crossing.name}: no {read.name}")
        level = values[read.name]
        if abs(level - read.level * vdd) > RAIL_SHARE * vdd:
            when = "before the first edge" if read.edge == "start" else \
                f"{READ_NS:g} ns after the clock's {read.edge}"
            findings.append(f"{crossing.name}: {read.cell} {read.output} at {level / vdd:.1%} of VDD {when},"
                            f" not within {RAIL_SHARE:.0%} of {'VDD' if read.level else 'VSS'}")
    return findings


def check(cells, corners, pdk_root, extracted_dir, run_dir, workers, gate=None):
    """Every crossing of the corners, one run each in RUN_DIR/CROSSING; returns the findings."""
    cells = _checked(cells)
    extracted_dir = Path(extracted_dir)
    buffer_ports = char.subckt_ports(extracted_dir / f"{BUFFER}.spice", BUFFER)
    missing = [port for port in ("A", "X", *char.SUPPLIES) if port not in buffer_ports]
    if missing:
        raise CrossingError(f"{BUFFER} has no port {', '.join(missing)}")
    netlists = [extracted_dir / f"{name}.spice" for name in dict.fromkeys([BUFFER, *(cell.name for cell in cells)])]
    for netlist in netlists:
        if not netlist.is_file():
            raise CrossingError(f"{netlist}: no extracted netlist")
    runs = []
    for crossing in crossings(corners):
        text, measured = deck(crossing, cells, buffer_ports, pdk_root, netlists)
        runs.append((crossing, measured, Run(Path(run_dir) / crossing.name, text,
                                             [read.name for read in measured])))
    char.run_all([run for _, _, run in runs], char.spiceinit(pdk_root), workers, pdk_root, gate=gate)
    return [line for crossing, measured, run in runs for line in judge(crossing, measured, run.values)]
