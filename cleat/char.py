"""cleat char: ngspice characterisation of the extracted cells at the specification's corners."""

import contextlib
import heapq
import itertools
import math
import os
import re
import shutil
import subprocess
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .function import Function, FunctionError

KIT = "ihp-sg13g2"
SUPPLIES = ("VDD", "VSS")
ROLES = ("logic", "tie", "tap", "fill")
# cells with no transistors: Liberty gives their area only
PHYSICAL = ("tap", "fill")

# A run's first window is its input ramp plus 1 ns and 20 ns a pF of load per unit of drive. In
# the fixed windows that this replaced, outputs came within 1% of the rail 0.2 to 5.2 ns after the
# ramp at ss (the filter 2.0 to 8.4 ns, for its delay stage). Loads that miss go again in a window
# twice as long, at most SETTLE_TRIES runs in all.
SETTLE_FLOOR_NS = 1.0
SETTLE_NS_PER_PF = 20.0
SETTLE_TRIES = 4
SETTLE_SHARE = 0.01
GROUP_SPREAD = 1.5

# Largest time step. ngspice's own step control let a 0.2 ns step through on a slow input
# ramp into a small load and read its delay 12% long; 5 ps kept every figure within
# 0.5 ps of a 1 ps step on cleat_inv_1 at tt.
MAX_STEP_NS = 0.005


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class CellSpec:
    name: str
    ports: list
    outputs: dict
    drive: int = 1
    role: str = "logic"
    dont_use: bool = False
    dont_touch: bool = False
    # the input whose min_pulse_width the glitch search gives (a SET filter's clock), or None
    pulse_pin: str = None
    # the outputs' max_capacitance in pF, where it lies below the last load of the cell's axis
    max_capacitance: float = None

    @property
    def inputs(self):
        return [port for port in self.ports if port not in self.outputs and port not in SUPPLIES]


@dataclass(frozen=True)
class Grid:
    """The kit's table axes (drive 1) and thresholds, in ns, pF and percent."""
    slews: tuple
    loads: tuple
    thresholds: dict

    def loads_for(self, drive):
        """The load axis of a cell of this drive; as in the kit, the first point stays put."""
        return (self.loads[0],) + tuple(round(load * drive, 6) for load in self.loads[1:])

    def max_capacitance(self, drive, limit=None):
        """An output's max_capacitance: the last load of its axis, or `limit` (pF) within the axis."""
        loads = self.loads_for(drive)
        if limit is None:
            return max(loads)
        if not min(loads) < limit <= max(loads):
            raise CharError(f"max_capacitance {limit:g} pF lies outside the drive-{drive} load axis"
                            f" ({min(loads):g} to {max(loads):g} pF)")
        return limit

    def pulse_loads(self, drive, limit=None):
        """The loads that a pulse filter's min_pulse_width search adds to its bench's own: the
        output's max_capacitance. The shortest pulse that passes grows with the load, so it is
        widest there; points of the axis below it would cost a search each and never set the
        figure (doc/glitch.rst, Loads on X)."""
        return (self.max_capacitance(drive, limit),)

    @property
    def slew_share(self):
        """Part of the swing that a table's slew spans (0.6 for 20/80)."""
        low = self.thresholds["slew_lower_threshold_pct_rise"]
        high = self.thresholds["slew_upper_threshold_pct_rise"]
        return (high - low) / 100.0 / self.thresholds["slew_derate_from_library"]


@dataclass
class Run:
    """One ngspice deck in a folder of its own; `values` holds its parsed measurements."""
    folder: Path
    deck: str
    expected: list
    values: dict = field(default_factory=dict)
    log: str = ""
    seconds: float = 0.0


# inputs

def _toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: {error}") from None


def load_corners(limits_path):
    path = Path(limits_path)
    data = _toml(path)
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]),
                                  float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CharError(f"{path}: corner {entry.get('name', '?')}: {error}") from None
    if not corners:
        raise CharError(f"{path}: no [[corner]]")
    return corners


def subckt_ports(netlist_path, cell):
    """Port order of the extracted netlist's .subckt line."""
    path = Path(netlist_path)
    if not path.is_file():
        raise CharError(f"{path}: no extracted netlist (run signoff extract)")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return ports
    raise CharError(f"{path}: no .subckt {cell}")


def _drive(path, name, entry):
    drive = entry.get("drive", 1)
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise CharError(f"{path}: {name}: drive must be a whole number from 1")
    return drive


def output_limit(path, name, entry):
    """A cell's max_capacitance in pF from its entry, or None."""
    limit = entry.get("max_capacitance")
    if limit is None:
        return None
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit) or limit <= 0:
        raise CharError(f"{path}: {name}: max_capacitance must be a capacitance in pF above 0")
    return float(limit)


def pulse_setting(spec_path, name):
    """(drive, max_capacitance or None) of one cell of the spec file, for the glitch bench,
    which runs without the other cells' netlists."""
    path = Path(spec_path)
    entry = _toml(path).get(name)
    if not isinstance(entry, dict):
        raise CharError(f"{path}: no cell {name}")
    return _drive(path, name, entry), output_limit(path, name, entry)


def load_cells(spec_path, extracted_dir):
    path = Path(spec_path)
    data = _toml(path)
    cells = []
    for name, entry in data.items():
        role = entry.get("role", "logic")
        if role not in ROLES:
            raise CharError(f"{path}: {name}: role {role!r} is not one of {', '.join(ROLES)}")
        drive = _drive(path, name, entry)
        if "hold_ns" in entry:
            raise CharError(f"{path}: {name}: hold_ns is retired, because each run's window now follows its"
                            f" load and slew; delete the line")
        try:
            outputs = {pin: Function(text) for pin, text in entry.get("outputs", {}).items()}
        except FunctionError as error:
            raise CharError(f"{path}: {name}: {error}") from None
        if role == "logic" and not outputs:
            raise CharError(f"{path}: {name}: a logic cell needs outputs")
        flags = {}
        for key in ("dont_use", "dont_touch"):
            flags[key] = entry.get(key, False)
            if not isinstance(flags[key], bool):
                raise CharError(f"{path}: {name}: {key} must be true or false")
        pulse_pin = entry.get("pulse_pin")
        if pulse_pin is not None and not isinstance(pulse_pin, str):
            raise CharError(f"{path}: {name}: pulse_pin must name an input")
        limit = output_limit(path, name, entry)
        if limit is not None and role != "logic":
            raise CharError(f"{path}: {name}: max_capacitance belongs to a logic cell's outputs")
        ports = subckt_ports(Path(extracted_dir) / f"{name}.spice", name)
        cell = CellSpec(name, ports, outputs, drive, role, flags["dont_use"], flags["dont_touch"], pulse_pin,
                        limit)
        if pulse_pin is not None and pulse_pin not in cell.inputs:
            raise CharError(f"{path}: {name}: pulse_pin {pulse_pin} is not an input port")
        for pin, function in outputs.items():
            if pin not in ports:
                raise CharError(f"{path}: {name}: output {pin} is not a port of the netlist")
            unknown = [read for read in function.inputs if read not in cell.inputs]
            if unknown:
                raise CharError(f"{path}: {name}: {pin} reads {', '.join(unknown)}, not an input port")
        missing = [supply for supply in SUPPLIES if supply not in ports]
        if missing:
            raise CharError(f"{path}: {name}: the netlist has no {', '.join(missing)}")
        cells.append(cell)
    if not cells:
        raise CharError(f"{path}: no cells")
    return cells


# logic

def states(names):
    """Every assignment of the names, lowest first."""
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))


def sensitising(cell, pin, output):
    """Side states (other inputs) under which `output` follows `pin`, with the output for pin = 1."""
    others = [name for name in cell.inputs if name != pin]
    function = cell.outputs[output]
    found = []
    for side in states(others):
        low = function({**side, pin: 0})
        high = function({**side, pin: 1})
        if low != high:
            found.append((side, high))
    return found


def timing_sense(found):
    highs = {high for _, high in found}
    if highs == {1}:
        return "positive_unate"
    if highs == {0}:
        return "negative_unate"
    return "non_unate"


def when(levels):
    """Liberty condition of a state, e.g. A&!B; empty for no inputs."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


# decks

def spiceinit(pdk_root):
    """The kit's .spiceinit with one ngspice thread; see the characterisation notes."""
    source = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise CharError(f"{source}: the kit's .spiceinit is missing")
    return source.read_text().rstrip() + "\n\n* one thread a run, many runs share the cores\nset num_threads=1\n"


def mos_models(pdk_root):
    """The kit's corner library of the low-voltage MOS devices."""
    return Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def header(corner, pdk_root, netlist):
    models = mos_models(pdk_root)
    return [
        f".lib {models} mos_{corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        ".option reltol=1e-4",
    ]


def _instance(cell, index, nodes):
    return f"xdut{index} " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}"


START_NS = 0.1


def side_load(loads):
    """The load on an output that a run does not measure: the axis' second point."""
    return loads[min(1, len(loads) - 1)]


def first_hold(cell, loads, load):
    """ns that a run's first window allows beyond its input ramp, from the load per unit of drive.
    A cell with other outputs waits for their side load too."""
    heaviest = max(load, side_load(loads)) if len(cell.outputs) > 1 else load
    return SETTLE_FLOOR_NS + SETTLE_NS_PER_PF * heaviest / cell.drive


def edge_window(grid, slew, hold):
    """ns from the start of one input edge to the start of the next."""
    return slew / grid.slew_share + hold


def start_level(cell, pin, output, side):
    """The input level (0 or 1) that a run starts from: the one at which `output` is high."""
    return 1 if cell.outputs[output]({**side, pin: 1}) else 0


def arc_deck(cell, corner, grid, pin, output, side, slew, load_indices, hold, pdk_root, netlist):
    """One instance for each of the loads; the input moves so that the output falls, then rises.

    Returns (deck, expected names), named by input edge (r, f) and load index. The output starts
    high at the operating point, so the falling edge meets no charge left from an earlier edge,
    and the rising edge's load charge is taken from the output's own levels (see arc_tables).
    """
    vdd = corner.vdd
    ramp = slew / grid.slew_share
    window = edge_window(grid, slew, hold)
    first, second = START_NS, START_NS + window
    stop = second + window
    level = start_level(cell, pin, output, side)
    begin_level, end_level = (vdd, 0) if level else (0, vdd)
    edges = [("f" if level else "r", "fall" if level else "rise", first, second, "fall"),
             ("r" if level else "f", "rise" if level else "fall", second, stop, "rise")]

    threshold = grid.thresholds
    in_rise = threshold["input_threshold_pct_rise"] / 100 * vdd
    in_fall = threshold["input_threshold_pct_fall"] / 100 * vdd
    out_rise = threshold["output_threshold_pct_rise"] / 100 * vdd
    out_fall = threshold["output_threshold_pct_fall"] / 100 * vdd
    low_rise = threshold["slew_lower_threshold_pct_rise"] / 100 * vdd
    up_rise = threshold["slew_upper_threshold_pct_rise"] / 100 * vdd
    low_fall = threshold["slew_lower_threshold_pct_fall"] / 100 * vdd
    up_fall = threshold["slew_upper_threshold_pct_fall"] / 100 * vdd

    loads = grid.loads_for(cell.drive)
    shown = ", ".join(f"{loads[index]:g}" for index in load_indices)
    lines = [f"* {cell.name} {pin} to {output} at {corner.name}, slew {slew:g} ns, loads {shown} pF,"
             f" side {when(side) or 'none'}, window {window:.6g} ns"]
    lines += header(corner, pdk_root, netlist)
    expected = []
    for index in load_indices:
        nodes = {port: f"{port.lower()}_{index}" for port in cell.ports}
        nodes["VSS"] = "0"
        lines.append(f"vdd_{index} {nodes['VDD']} 0 {vdd:g}")
        for other in cell.inputs:
            if other == pin:
                lines.append(f"vin_{index} {nodes[pin]} 0 pwl(0 {begin_level:g} {first:.6g}n {begin_level:g}"
                             f" {first + ramp:.6g}n {end_level:g} {second:.6g}n {end_level:g}"
                             f" {second + ramp:.6g}n {begin_level:g})")
            else:
                lines.append(f"vside_{other.lower()}_{index} {nodes[other]} 0 {vdd if side[other] else 0:g}")
        lines.append(f"cload_{index} {nodes[output]} 0 {loads[index]:g}p")
        for other in cell.outputs:
            if other != output:
                lines.append(f"cside_{other.lower()}_{index} {nodes[other]} 0 {side_load(loads):g}p")
        lines.append(_instance(cell, index, nodes))

        a, y = nodes[pin], nodes[output]
        for tag, in_edge, begin, end, out_edge in edges:
            trig = in_rise if in_edge == "rise" else in_fall
            targ = out_rise if out_edge == "rise" else out_fall
            names = {key: f"{key}{tag}_{index}" for key in MEASURES}
            lines.append(f".meas tran {names['d']} trig v({a}) val={trig:.6g} {in_edge}=1"
                         f" targ v({y}) val={targ:.6g} {out_edge}=1")
            if out_edge == "rise":
                lines.append(f".meas tran {names['t']} trig v({y}) val={low_rise:.6g} rise=1"
                             f" targ v({y}) val={up_rise:.6g} rise=1")
            else:
                lines.append(f".meas tran {names['t']} trig v({y}) val={up_fall:.6g} fall=1"
                             f" targ v({y}) val={low_fall:.6g} fall=1")
            lines.append(f".meas tran {names['e']} integ i(vdd_{index}) from={begin:.6g}n to={end:.6g}n")
            lines.append(f".meas tran {names['q']} integ i(vin_{index}) from={begin:.6g}n to={end:.6g}n")
            lines.append(f".meas tran {names['s']} find v({y}) at={end - 0.01:.6g}n")
            lines.append(f".meas tran {names['v']} find v({y}) at={end:.6g}n")
            expected += names.values()

    # 10 ps past the last window, so that its closing level lies inside the run
    lines.append(f".tran 0.001n {stop + 0.01:.6g}n 0 {MAX_STEP_NS:g}n")
    lines.append(".end")
    return "\n".join(lines) + "\n", expected


def load_groups(cell, grid, slew):
    """Load indices in runs of their own: consecutive loads share a run while the longest first
    window is at most GROUP_SPREAD times the shortest. Each ngspice run costs about 0.2 s to start."""
    loads = grid.loads_for(cell.drive)
    groups = []
    for index, load in enumerate(loads):
        window = edge_window(grid, slew, first_hold(cell, loads, load))
        if groups and window <= GROUP_SPREAD * groups[-1][1]:
            groups[-1][0].append(index)
        else:
            groups.append(([index], window))
    return [tuple(indices) for indices, _ in groups]


# delay, slew, supply charge, input charge, output 10 ps before the window closes, and at its close
MEASURES = ("d", "t", "e", "q", "s", "v")


def leakage_deck(cell, corner, pdk_root, netlist):
    """One instance per input state, operating point only."""
    lines = [f"* {cell.name} leakage at {corner.name}"]
    lines += header(corner, pdk_root, netlist)
    expected = []
    control = []
    for index, levels in enumerate(states(cell.inputs)):
        nodes = {port: f"{port.lower()}_{index}" for port in cell.ports}
        nodes["VSS"] = "0"
        lines.append(f"vdd_{index} {nodes['VDD']} 0 {corner.vdd:g}")
        sources = [f"vdd_{index}"]
        for name, level in levels.items():
            lines.append(f"vin_{name.lower()}_{index} {nodes[name]} 0 {corner.vdd if level else 0:g}")
            if level:
                sources.append(f"vin_{name.lower()}_{index}")
        lines.append(_instance(cell, index, nodes))

        # every source at VDD counts: a high input feeds the gates' tunnelling current
        drawn = " + ".join(f"i({source})" for source in sources)
        control.append(f"let leak_{index} = -({drawn}) * {corner.vdd:g}")
        control.append(f"let rail_{index} = -i(vdd_{index}) * {corner.vdd:g}")
        control.append(f"print leak_{index}")
        control.append(f"print rail_{index}")
        expected += [f"leak_{index}", f"rail_{index}"]
    lines += [".control", "op"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


# runs

_FATAL = re.compile(r"^\s*Error|Unknown model type|could not find a valid modelname|simulation interrupted|"
                    r"doAnalyses|Timestep too small", re.IGNORECASE)
_MEASURE_MISSED = re.compile(r"^\s*Error: measure\s")
_VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


def parse_output(text, expected, where):
    """name = value lines of an ngspice log; a missing or garbled expected value is an error."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), match.group(2))
    values = {}
    problems = []
    for name in expected:
        text_value = found.get(name.lower())
        if text_value is None:
            problems.append(f"{name} missing")
            continue
        try:
            value = float(text_value)
        except ValueError:
            problems.append(f"{name} = {text_value!r}")
            continue
        if not math.isfinite(value):
            problems.append(f"{name} = {text_value!r}")
            continue
        values[name] = value
    if problems:
        shown = ", ".join(problems[:6]) + (f" and {len(problems) - 6} more" if len(problems) > 6 else "")
        raise CharError(f"{where}: {shown}")
    return values


def simulate(run, init_text, ngspice="ngspice", pdk_root=None):
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / ".spiceinit").write_text(init_text)
    (run.folder / "deck.sp").write_text(run.deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if pdk_root:
        environment["PDK_ROOT"] = str(pdk_root)
    started = time.monotonic()
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run.folder, env=environment,
                              capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"{run.folder}: cannot start {ngspice}: {error}") from None
    finally:
        run.seconds = time.monotonic() - started
    log = done.stdout + done.stderr
    run.log = log
    (run.folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise CharError(f"{run.folder}: ngspice exited {done.returncode} (see ngspice.log)")

    # ngspice exits 0 after a model library fails to load, so its complaints are read too. A
    # measurement that found no crossing is left to parse_output, which fails it where it is expected.
    for line in log.splitlines():
        if _FATAL.search(line) and not _MEASURE_MISSED.match(line):
            raise CharError(f"{run.folder}: {line.strip()}")
    run.values = parse_output(log, run.expected, run.folder)
    return run


class Gate:
    """At most `slots` ngspice runs at once. Waiters go in order of priority (lower first), then
    of arrival, so a chain of runs that waits on each result is not starved by a queue of
    independent runs."""

    def __init__(self, slots):
        if slots < 1:
            raise CharError(f"{slots} slots: at least one is needed")
        self.slots = slots
        self._condition = threading.Condition()
        self._waiting = []
        self._tickets = itertools.count()
        # ngspice runs made through the gate and their seconds, whoever asked for them
        self.runs = 0
        self.seconds = 0.0

    def count(self, run):
        with self._condition:
            self.runs += 1
            self.seconds += run.seconds

    @contextlib.contextmanager
    def hold(self, priority=1):
        with self._condition:
            ticket = (priority, next(self._tickets))
            heapq.heappush(self._waiting, ticket)
            while self._waiting[0] != ticket or self.slots == 0:
                self._condition.wait()
            heapq.heappop(self._waiting)
            self.slots -= 1
            self._condition.notify_all()
        try:
            yield
        finally:
            with self._condition:
                self.slots += 1
                self._condition.notify_all()


def gated(init_text, gate, pdk_root=None, ngspice="ngspice", priority=1):
    """simulate() that holds a slot of `gate` while ngspice runs."""
    def run_one(run):
        with gate.hold(priority):
            try:
                return simulate(run, init_text, ngspice=ngspice, pdk_root=pdk_root)
            finally:
                gate.count(run)
    return run_one


def output_edge(high, tag):
    """The output's edge for an input edge (tag r or f), given the output at input 1."""
    return "rise" if (high if tag == "r" else 1 - high) else "fall"


def settled(value, edge, vdd):
    # nV rounding keeps a value printed exactly at the limit on the passing side
    target = vdd if edge == "rise" else 0.0
    return round(abs(value - target), 9) <= round(SETTLE_SHARE * vdd, 9)


@dataclass
class ArcRun:
    """One arc at one slew into a group of loads, both edges. The first window allows the
    heaviest load's first_hold() after the ramp; the loads whose output misses its rail go again
    in a window twice as long, up to SETTLE_TRIES runs."""
    cell: CellSpec
    corner: Corner
    grid: Grid
    pin: str
    output: str
    side: dict
    slew: float
    load_indices: tuple
    folder: Path
    pdk_root: object
    netlist: Path
    hold: float = None
    values: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)
    # load index -> the hold of the run in which it settled
    holds: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.hold is None:
            self.hold = max(first_hold(self.cell, self.loads, self.loads[index]) for index in self.load_indices)

    @property
    def loads(self):
        return self.grid.loads_for(self.cell.drive)

    @property
    def window(self):
        return edge_window(self.grid, self.slew, self.hold)

    def window_of(self, index):
        return edge_window(self.grid, self.slew, self.holds.get(index, self.hold))

    @property
    def high(self):
        return self.cell.outputs[self.output]({**self.side, self.pin: 1})

    @property
    def expected(self):
        return [name for index in self.load_indices for name in self.names(index)]

    @staticmethod
    def names(index):
        return [f"{kind}{tag}_{index}" for tag in "rf" for kind in MEASURES]

    def where(self, index):
        return (f"{self.cell.name} {self.pin} to {self.output} at {self.corner.name}, slew {self.slew:g} ns,"
                f" load {self.loads[index]:g} pF")

    def misses(self, values, index):
        """(output edge, level) of each edge whose output is not within SETTLE_SHARE of its rail."""
        found = []
        for tag in "rf":
            edge = output_edge(self.high, tag)
            level = values[f"s{tag}_{index}"]
            if not settled(level, edge, self.corner.vdd):
                found.append((edge, level))
        return found

    def execute(self, run_one):
        pending = list(self.load_indices)
        for attempt in range(1, SETTLE_TRIES + 1):
            deck, expected = arc_deck(self.cell, self.corner, self.grid, self.pin, self.output, self.side,
                                      self.slew, pending, self.hold, self.pdk_root, self.netlist)
            folder = self.folder if attempt == 1 else self.folder.with_name(f"{self.folder.name}_try{attempt}")
            # the levels first: the other measures of an edge that has not finished may be missing
            run = Run(folder, deck, [name for name in expected if name[0] == "s"])
            self.runs.append(run)
            run_one(run)
            missed = {index: self.misses(run.values, index) for index in pending}
            for index in pending:
                if not missed[index]:
                    self.values.update(parse_output(run.log, self.names(index), folder))
                    self.holds[index] = self.hold
            pending = [index for index in pending if missed[index]]
            if not pending:
                return self
            if attempt < SETTLE_TRIES:
                self.hold *= 2
        index = pending[0]
        edge, level = missed[index][0]
        raise CharError(f"{self.where(index)}: {self.output} did not settle ({level:.4g} V) on its {edge}"
                        f" in a window of {self.window:.4g} ns, the longest of {SETTLE_TRIES} runs")


def distinct(runs):
    """Each run once, in order (the loads of a group share their ArcRun)."""
    return list({id(run): run for run in runs}.values())


def run_all(runs, init_text, workers, pdk_root=None, ngspice="ngspice", gate=None):
    """Every run (Run or ArcRun) on a pool of workers; any failed run fails the lot. With a gate
    shared by other work, no more ngspice runs than the gate allows go at once."""
    run_one = gated(init_text, gate or Gate(workers), pdk_root, ngspice)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run.execute, run_one) if isinstance(run, ArcRun) else pool.submit(run_one, run)
                   for run in runs]
        errors = []
        for future in futures:
            try:
                future.result()
            except CharError as error:
                errors.append(str(error))
    if errors:
        raise CharError(errors[0] + (f" (and {len(errors) - 1} more failed runs)" if len(errors) > 1 else ""))


# results

@dataclass
class ArcResult:
    pin: str
    output: str
    sense: str
    tables: dict          # cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power
    capacitance: dict     # rise/fall -> grid of charge over swing, pF
    books_energy: bool = True


def energy_output(cell, pin):
    """The one output that carries a pin's internal energy, so no edge is counted twice."""
    for output in cell.outputs:
        if sensitising(cell, pin, output):
            return output
    return None


@dataclass
class CellResult:
    cell: CellSpec
    area: float
    leakage: list = field(default_factory=list)       # (when, pW)
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)   # pin -> {rise, fall, low, high}
    min_pulse_width: dict = field(default_factory=dict)   # "high", "low" -> ns, on cell.pulse_pin

    @property
    def worst_leakage(self):
        return max((value for _, value in self.leakage), default=0.0)


def worst_table(tables):
    """Entry by entry, the greatest of several tables of one shape."""
    if not tables or not tables[0] or not tables[0][0]:
        raise CharError("no table to take the worst of")
    shape = (len(tables[0]), len(tables[0][0]))
    for table in tables:
        if (len(table), len(table[0])) != shape or any(len(row) != shape[1] for row in table):
            raise CharError("tables of different shapes")
    return [[max(table[row][column] for table in tables) for column in range(shape[1])]
            for row in range(shape[0])]


def capacitance_summary(grids):
    """Mean, least and greatest charge over swing of each edge, over every run of a pin."""
    summary = {}
    for edge in ("rise", "fall"):
        values = [value for grid in grids for row in grid[edge] for value in row]
        if not values:
            raise CharError("no capacitance measured")
        summary[edge] = sum(values) / len(values)
        summary[f"{edge}_low"] = min(values)
        summary[f"{edge}_high"] = max(values)
    return summary


def lef_area(lef_path, cell):
    path = Path(lef_path)
    if not path.is_file():
        raise CharError(f"{path}: no LEF for {cell}")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def arc_runs(cell, corner, grid, pdk_root, netlist, base, pin, output, slews, load_indices, prefix):
    """ArcRuns for each side state and slew, over the given loads in groups (load_groups); keyed
    (side number, slew position, load index), so that the loads of a group share their ArcRun."""
    made = {}
    for number, (side, _) in enumerate(sensitising(cell, pin, output)):
        for position, slew in enumerate(slews):
            for group in load_groups(cell, grid, slew):
                chosen = tuple(index for index in group if index in load_indices)
                if not chosen:
                    continue
                span = f"{chosen[0]}" if len(chosen) == 1 else f"{chosen[0]}-{chosen[-1]}"
                folder = base / f"{pin}_{output}_side{number}_{prefix}{position}_load{span}"
                run = ArcRun(cell, corner, grid, pin, output, side, slew, chosen, folder, pdk_root, netlist)
                for index in chosen:
                    made[(number, position, index)] = run
    return made


def plan(cells, corners, grid, pdk_root, extracted_dir, run_dir):
    """Every run, keyed by what it measures."""
    plans = {}
    for corner in corners:
        for cell in cells:
            netlist = Path(extracted_dir) / f"{cell.name}.spice"
            base = Path(run_dir) / corner.name / cell.name
            if cell.role in PHYSICAL:
                continue
            deck, expected = leakage_deck(cell, corner, pdk_root, netlist)
            plans[(corner.name, cell.name, "leakage")] = Run(base / "leakage", deck, expected)
            every_load = range(len(grid.loads))
            for output in cell.outputs:
                for pin in cell.inputs:
                    made = arc_runs(cell, corner, grid, pdk_root, netlist, base, pin, output, grid.slews,
                                    every_load, "slew")
                    for (number, slew_index, load_index), run in made.items():
                        plans[(corner.name, cell.name, "arc", pin, output, number, slew_index, load_index)] = run
    return plans


def arc_tables(cell, corner, pin, output, slew_count, load_indices, run_at, leaking=None):
    """Tables of one arc over slew positions and the given loads, each the worst over the side
    states, from finished ArcRuns (run_at(side number, slew position, load index)). With leaking
    (VDD's leakage by input state) also the energy tables. Returns (tables, capacitance), where
    capacitance holds each side state's grid of charge over swing, per input edge."""
    vdd = corner.vdd
    found = sensitising(cell, pin, output)
    keys = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    if leaking is not None:
        keys += ["rise_power", "fall_power"]
    collected = {key: [] for key in keys}
    capacitance = {"rise": [], "fall": []}
    for number, (side, high) in enumerate(found):
        tables = {key: [] for key in keys}
        charge = {"rise": [], "fall": []}
        for position in range(slew_count):
            row = {key: [] for key in keys}
            row_charge = {"rise": [], "fall": []}
            for index in load_indices:
                run = run_at(number, position, index)
                values = run.values
                levels = {output_edge(high, tag): values[f"v{tag}_{index}"] for tag in "rf"}
                for tag, in_edge in (("r", "rise"), ("f", "fall")):
                    out_edge = output_edge(high, tag)
                    level = values[f"s{tag}_{index}"]
                    if not settled(level, out_edge, vdd):
                        raise CharError(f"{run.where(index)}: {output} did not settle ({level:.4g} V)")
                    row[f"cell_{out_edge}"].append(values[f"d{tag}_{index}"] * 1e9)
                    row[f"{out_edge}_transition"].append(values[f"t{tag}_{index}"] * 1e9)
                    pushed = -values[f"q{tag}_{index}"] if in_edge == "rise" else values[f"q{tag}_{index}"]
                    row_charge[in_edge].append(pushed / vdd * 1e12)
                    if leaking is None:
                        continue

                    # energy from VDD over the edge's window, less what VDD alone leaks in the state
                    # that the edge leaves behind and the charge it puts on the load, which is the
                    # load's CV2 once the output has settled; the output falls first, so its rising
                    # window starts where the falling one ended
                    after = {name: (1 if in_edge == "rise" else 0) if name == pin else side[name]
                             for name in cell.inputs}
                    before = {**after, pin: 1 - after[pin]}
                    supplied = -values[f"e{tag}_{index}"] * vdd
                    supplied -= leaking[when(after)] * run.window_of(index) * 1e-9
                    if out_edge == "rise":
                        supplied -= run.loads[index] * 1e-12 * vdd * (levels["rise"] - levels["fall"])
                    for other, function in cell.outputs.items():
                        if other != output and function(after) > function(before):
                            supplied -= side_load(run.loads) * 1e-12 * vdd * vdd
                    row[f"{out_edge}_power"].append(supplied * 1e12)
            for key in tables:
                tables[key].append(row[key])
            for edge in charge:
                charge[edge].append(row_charge[edge])
        for key in keys:
            collected[key].append(tables[key])
        capacitance["rise"].append(charge["rise"])
        capacitance["fall"].append(charge["fall"])
    return {key: worst_table(value) for key, value in collected.items()}, capacitance


def collect(cells, corner, grid, runs, areas):
    """Tables, capacitance and leakage of every cell at one corner, from finished runs."""
    results = []
    for cell in cells:
        result = CellResult(cell, areas[cell.name])
        if cell.role in PHYSICAL:
            results.append(result)
            continue
        leakage = runs[(corner.name, cell.name, "leakage")].values
        leaking = {}
        for index, levels in enumerate(states(cell.inputs)):
            result.leakage.append((when(levels), leakage[f"leak_{index}"] * 1e12))
            leaking[when(levels)] = leakage[f"rail_{index}"]

        pin_grids = {}
        for output in cell.outputs:
            for pin in cell.inputs:
                found = sensitising(cell, pin, output)
                if not found:
                    continue

                def run_at(number, slew_index, load_index, pin=pin, output=output):
                    return runs[(corner.name, cell.name, "arc", pin, output, number, slew_index, load_index)]

                merged, capacitance = arc_tables(cell, corner, pin, output, len(grid.slews),
                                                 range(len(grid.loads)), run_at, leaking)
                books = energy_output(cell, pin) == output
                if not books:
                    del merged["rise_power"], merged["fall_power"]
                result.arcs.append(ArcResult(pin, output, timing_sense(found), merged, capacitance, books))
                pin_grids.setdefault(pin, []).extend(
                    {"rise": rise, "fall": fall} for rise, fall in zip(capacitance["rise"], capacitance["fall"]))
        for pin in cell.inputs:
            if pin not in pin_grids:
                raise CharError(f"{cell.name}: input {pin} drives no output")
            result.capacitance[pin] = capacitance_summary(pin_grids[pin])
        results.append(result)
    return results


def first_of(errors):
    """The first of several error messages, and how many more there were."""
    return errors[0] + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else "")


@dataclass
class Tally:
    runs: int             # ngspice runs, the glitch searches' included
    retried: int          # ArcRuns that needed a longer window
    ngspice_seconds: float
    seconds: float        # wall time


def characterise(cells, corners, grid, pdk_root, extracted_dir, lef_dir, run_dir, workers, searches=None,
                 extra=()):
    """Run everything; returns ({corner: [CellResult]}, {key: search result}, Tally).

    searches maps a key to a function of a simulator (the glitch search of a filter at a corner,
    given its own folder under run_dir). They run beside the tables and share the workers: no more
    than `workers` ngspice runs go at once, whichever asked for them. `extra` runs (the slew sweep's
    ArcRuns) go into the same pool and are filled in place.
    """
    areas = {cell.name: lef_area(Path(lef_dir) / f"{cell.name}.lef", cell.name) for cell in cells}
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    runs = plan(cells, corners, grid, pdk_root, extracted_dir, run_dir)
    searches = searches or {}
    init = spiceinit(pdk_root)
    gate = Gate(workers)
    started = time.monotonic()
    found, errors = {}, []

    # the longest windows first, so that no long run is left alone at the end
    ordered = sorted(distinct([*runs.values(), *extra]), key=lambda run: -getattr(run, "window", 0.0))
    with ThreadPoolExecutor(max_workers=max(1, len(searches))) as side:
        # each search waits on one run before it starts the next, so its runs go first
        pending = {key: side.submit(function, gated(init, gate, pdk_root, priority=0))
                   for key, function in searches.items()}
        try:
            run_all(ordered, init, workers, pdk_root=pdk_root, gate=gate)
        except CharError as error:
            errors.append(str(error))
        for key, future in pending.items():
            try:
                found[key] = future.result()
            except CharError as error:
                errors.append(str(error))
    if errors:
        raise CharError(first_of(errors))
    retried = sum(1 for run in ordered if isinstance(run, ArcRun) and len(run.runs) > 1)
    tally = Tally(gate.runs, retried, gate.seconds, time.monotonic() - started)
    results = {corner.name: collect(cells, corner, grid, runs, areas) for corner in corners}
    return results, found, tally


# the table indices

def index_points(path, kit_points, key, unit):
    """Points of one table axis: the kit's, which the file must repeat, and those that it adds,
    each with the result that asked for it."""
    path = Path(path)
    data = _toml(path)
    kit = data.get("kit")
    if not isinstance(kit, list) or any(isinstance(value, bool) or not isinstance(value, (int, float))
                                        for value in kit):
        raise CharError(f"{path}: kit must list the kit's {key} points in {unit}")
    if tuple(float(value) for value in kit) != tuple(kit_points):
        raise CharError(f"{path}: kit = {kit} is not the kit's index {list(kit_points)}")
    points = [float(value) for value in kit]
    for number, entry in enumerate(data.get("added", []), 1):
        value = entry.get(key) if isinstance(entry, dict) else None
        asked = entry.get("asked_by") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value:
            raise CharError(f"{path}: added point {number} needs a {key} in {unit}")
        if not isinstance(asked, str) or not asked.strip():
            raise CharError(f"{path}: added point {number} ({value:g} {unit}) needs asked_by, the result "
                            "that asked for it")
        if float(value) in points:
            raise CharError(f"{path}: {value:g} {unit} is in the index twice")
        points.append(float(value))
    unknown = set(data) - {"kit", "added"}
    if unknown:
        raise CharError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    return tuple(sorted(points))


def slew_index(path, kit_slews):
    """The input-slew index of every table, in ns."""
    return index_points(path, kit_slews, "slew", "ns")


def load_index(path, kit_loads):
    """The load index of every table at drive 1, in pF. The first point stays put at every drive,
    so an added point must lie above it."""
    points = index_points(path, kit_loads, "load", "pF")
    if points[0] != kit_loads[0]:
        raise CharError(f"{path}: an added load lies below the kit's first point {kit_loads[0]:g} pF")
    return points


# the slew sweep: interpolation between slew points against ngspice at the interval's midpoint

SWEEP_CORNER = "ss"
SWEEP_SHARE = 0.05
SWEEP_FLOOR_NS = 0.002
SWEPT = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def swept_cells(cells):
    """The widest inverter and the widest buffer ({"inverter": [...], "buffer": [...]}): logic
    cells of one input and one output, not dont_use, of the greatest drive (every one at a tie)."""
    chosen = {}
    for name, levels in (("inverter", (1, 0)), ("buffer", (0, 1))):
        matching = []
        for cell in cells:
            if cell.role != "logic" or cell.dont_use or len(cell.inputs) != 1 or len(cell.outputs) != 1:
                continue
            function = next(iter(cell.outputs.values()))
            if tuple(function({cell.inputs[0]: level}) for level in (0, 1)) == levels:
                matching.append(cell)
        if not matching:
            raise CharError(f"no {name} to sweep: no logic cell of one input that is not dont_use"
                            f" has the function of an {name}")
        widest = max(cell.drive for cell in matching)
        chosen[name] = [cell for cell in matching if cell.drive == widest]
    return chosen


def sweep_loads(loads):
    """Load indices of the sweep: the second, middle and last points of the axis."""
    return (1, len(loads) // 2, len(loads) - 1)


def midpoints(slews):
    return tuple((low + high) / 2 for low, high in zip(slews, slews[1:]))


def interpolate(index, values, point):
    """Linear between the two neighbouring points, as OpenSTA reads a table."""
    if len(index) != len(values):
        raise CharError(f"{len(values)} values over an index of {len(index)} points")
    for spot in range(len(index) - 1):
        low, high = index[spot], index[spot + 1]
        if low <= point <= high:
            return values[spot] + (point - low) / (high - low) * (values[spot + 1] - values[spot])
    raise CharError(f"{point:g} lies outside the index, {index[0]:g} to {index[-1]:g}")


def judge(table, ngspice):
    """(error, allowed, passed) in ns: table less ngspice, within SWEEP_SHARE of ngspice or
    SWEEP_FLOOR_NS, whichever is looser."""
    error = table - ngspice
    allowed = max(SWEEP_SHARE * abs(ngspice), SWEEP_FLOOR_NS)
    return error, allowed, abs(error) <= allowed


@dataclass(frozen=True)
class SweepPoint:
    cell: str
    pin: str
    output: str
    kind: str
    load: float
    low: float
    high: float
    table: float
    ngspice: float

    @property
    def slew(self):
        return (self.low + self.high) / 2

    @property
    def edge(self):
        return "rise" if "rise" in self.kind else "fall"

    @property
    def verdict(self):
        return judge(self.table, self.ngspice)

    @property
    def share(self):
        """The error as a share of what is allowed; above 1 fails."""
        error, allowed, _ = self.verdict
        return abs(error) / allowed

    @property
    def percent(self):
        error = self.table - self.ngspice
        return error / abs(self.ngspice) * 100 if self.ngspice else math.copysign(math.inf, error)


def worst(points):
    """The point nearest to failing (the first of equals)."""
    if not points:
        raise CharError("no sweep point to judge")
    return max(points, key=lambda point: point.share)


def sweep_points(cell, pin, output, slews, loads, tables, middles):
    """Points of one arc. tables: kind -> rows over `slews` of the values at `loads`; middles:
    kind -> rows over the intervals' midpoints, ngspice's values at the same loads."""
    points = []
    for kind in SWEPT:
        rows, mids = tables.get(kind), middles.get(kind)
        if rows is None or mids is None:
            raise CharError(f"{cell.name}: no {kind} to sweep")
        if len(rows) != len(slews) or len(mids) != len(slews) - 1:
            raise CharError(f"{cell.name} {kind}: {len(rows)} rows over {len(slews)} slew points and"
                            f" {len(mids)} midpoints; the table does not match the index")
        if any(len(row) != len(loads) for row in rows + mids):
            raise CharError(f"{cell.name} {kind}: a row does not span the {len(loads)} sweep loads")
        for position, load in enumerate(loads):
            column = [row[position] for row in rows]
            for interval, middle in enumerate(midpoints(slews)):
                table = interpolate(slews, column, middle)
                points.append(SweepPoint(cell.name, pin, output, kind, load, slews[interval],
                                         slews[interval + 1], table, mids[interval][position]))
    return points


def sweep_plan(cell, corner, grid, pdk_root, extracted_dir, run_dir, grid_points=False):
    """ArcRuns of one swept cell at the midpoints (and, for a sweep on its own, at the grid points)
    and the sweep loads: {("mid" or "slew", side number, position, load index): ArcRun}."""
    netlist = Path(extracted_dir) / f"{cell.name}.spice"
    if not netlist.is_file():
        raise CharError(f"{netlist}: no extracted netlist for the sweep of {cell.name}")
    base = Path(run_dir) / corner.name / cell.name / "sweep"
    pin, output = cell.inputs[0], next(iter(cell.outputs))
    load_indices = sweep_loads(grid.loads)
    made = {}
    axes = [("mid", midpoints(grid.slews))] + ([("slew", grid.slews)] if grid_points else [])
    for prefix, slews in axes:
        for key, run in arc_runs(cell, corner, grid, pdk_root, netlist, base, pin, output, slews,
                                 load_indices, prefix).items():
            made[(prefix, *key)] = run
    return made


def sweep_judged(cell, corner, grid, made, tables=None):
    """Points of a swept cell from its finished runs; the grid points come from `tables` (the
    arc's Liberty tables, kind -> [slew][load]) or, without them, from the runs."""
    pin, output = cell.inputs[0], next(iter(cell.outputs))
    load_indices = sweep_loads(grid.loads)
    loads = grid.loads_for(cell.drive)

    def run_at(prefix):
        def at(number, position, load_index):
            run = made.get((prefix, number, position, load_index))
            if run is None or any(name not in run.values for name in run.names(load_index)):
                raise CharError(f"{cell.name}: no finished sweep run at {prefix} {position}, load {load_index}")
            return run
        return at

    middles, _ = arc_tables(cell, corner, pin, output, len(grid.slews) - 1, load_indices, run_at("mid"))
    if tables is None:
        tables, _ = arc_tables(cell, corner, pin, output, len(grid.slews), load_indices, run_at("slew"))
    else:
        for kind in SWEPT:
            rows = tables.get(kind)
            if rows is None or any(len(row) != len(loads) for row in rows):
                raise CharError(f"{cell.name} {kind}: the table does not span the {len(loads)} loads")
        tables = {kind: [[row[index] for index in load_indices] for row in tables[kind]] for kind in SWEPT}
    return sweep_points(cell, pin, output, grid.slews, [loads[index] for index in load_indices], tables,
                        middles)


def sweep_cell(cell, corner, grid, pdk_root, extracted_dir, run_dir, workers):
    """The sweep of one cell on its own, grid points included (the short test's)."""
    made = sweep_plan(cell, corner, grid, pdk_root, extracted_dir, run_dir, grid_points=True)
    ordered = sorted(distinct(made.values()), key=lambda run: -run.window)
    run_all(ordered, spiceinit(pdk_root), workers, pdk_root=pdk_root)
    return sweep_judged(cell, corner, grid, made)


def sweep_lines(points):
    """One line for each cell, arc and output edge, with its worst point."""
    lines = []
    groups = {}
    for point in points:
        groups.setdefault((point.cell, point.pin, point.output, point.edge), []).append(point)
    for (cell, pin, output, edge), members in groups.items():
        bad = [point for point in members if not point.verdict[2]]
        top = worst(members)
        error, allowed, _ = top.verdict
        lines.append(f"slew sweep {cell} {pin} to {output} {edge} at {SWEEP_CORNER}: {len(members)} points,"
                     f" worst {top.kind} {error * 1000:+.2f} ps ({top.percent:+.2f}%, allowed"
                     f" {allowed * 1000:.2f} ps) at {top.slew:.6g} ns into {top.load:g} pF,"
                     f" {f'{len(bad)} outside' if bad else 'pass'}")
    return lines


def sweep_report(points, source):
    """The report's text: every point with its table value, ngspice value and error."""
    lines = [f"# generated by cleat char from {source}; do not edit",
             f"# corner {SWEEP_CORNER}; table is the Liberty's linear interpolation between the two slew points,"
             f" ngspice a run at their midpoint; pass within {SWEEP_SHARE * 100:g}% or"
             f" {SWEEP_FLOOR_NS * 1000:g} ps",
             "cell pin output kind load_pf low_ns high_ns mid_ns table_ns ngspice_ns error_ps error_pct"
             " allowed_ps verdict"]
    for point in points:
        error, allowed, passed = point.verdict
        lines.append(f"{point.cell} {point.pin} {point.output} {point.kind} {point.load:g} {point.low:g}"
                     f" {point.high:g} {point.slew:.6g} {point.table:.6f} {point.ngspice:.6f}"
                     f" {error * 1000:+.3f} {point.percent:+.3f} {allowed * 1000:.3f}"
                     f" {'pass' if passed else 'FAIL'}")
    failed = [point for point in points if not point.verdict[2]]
    lines.append(f"# {len(points)} points, {len(failed)} outside")
    return "\n".join(lines) + "\n"
