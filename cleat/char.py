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

# time after each input ramp, beyond twice the ramp; the slowest output must settle in it
HOLD_NS = 8.0
SETTLE_SHARE = 0.01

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
    hold_ns: float = HOLD_NS
    dont_use: bool = False
    dont_touch: bool = False
    # the input whose min_pulse_width the glitch search gives (a SET filter's clock), or None
    pulse_pin: str = None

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


def load_cells(spec_path, extracted_dir):
    path = Path(spec_path)
    data = _toml(path)
    cells = []
    for name, entry in data.items():
        role = entry.get("role", "logic")
        if role not in ROLES:
            raise CharError(f"{path}: {name}: role {role!r} is not one of {', '.join(ROLES)}")
        drive = entry.get("drive", 1)
        if not isinstance(drive, int) or drive < 1:
            raise CharError(f"{path}: {name}: drive must be a whole number from 1")
        hold = entry.get("hold_ns", HOLD_NS)
        if isinstance(hold, bool) or not isinstance(hold, (int, float)) or hold < HOLD_NS:
            raise CharError(f"{path}: {name}: hold_ns must be a number of ns from {HOLD_NS:g}")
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
        ports = subckt_ports(Path(extracted_dir) / f"{name}.spice", name)
        cell = CellSpec(name, ports, outputs, drive, role, float(hold), flags["dont_use"], flags["dont_touch"],
                        pulse_pin)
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


def edge_window(grid, slew, hold=HOLD_NS):
    """ns from the start of one input edge to the start of the next."""
    ramp = slew / grid.slew_share
    return 3 * ramp + hold


def arc_deck(cell, corner, grid, pin, output, side, slew, pdk_root, netlist):
    """Input `pin` rises, then falls, into one instance per load; returns (deck, expected names)."""
    vdd = corner.vdd
    ramp = slew / grid.slew_share
    start = START_NS
    fall = start + edge_window(grid, slew, cell.hold_ns)
    stop = fall + edge_window(grid, slew, cell.hold_ns)
    high = cell.outputs[output]({**side, pin: 1})
    edges = [("r", "rise", start, fall, "rise" if high else "fall"),
             ("f", "fall", fall, stop, "fall" if high else "rise")]

    threshold = grid.thresholds
    in_rise = threshold["input_threshold_pct_rise"] / 100 * vdd
    in_fall = threshold["input_threshold_pct_fall"] / 100 * vdd
    out_rise = threshold["output_threshold_pct_rise"] / 100 * vdd
    out_fall = threshold["output_threshold_pct_fall"] / 100 * vdd
    low_rise = threshold["slew_lower_threshold_pct_rise"] / 100 * vdd
    up_rise = threshold["slew_upper_threshold_pct_rise"] / 100 * vdd
    low_fall = threshold["slew_lower_threshold_pct_fall"] / 100 * vdd
    up_fall = threshold["slew_upper_threshold_pct_fall"] / 100 * vdd

    lines = [f"* {cell.name} {pin} to {output} at {corner.name}, slew {slew:g} ns, side {when(side) or 'none'}"]
    lines += header(corner, pdk_root, netlist)
    loads = grid.loads_for(cell.drive)
    expected = []
    for index, load in enumerate(loads):
        nodes = {port: f"{port.lower()}_{index}" for port in cell.ports}
        nodes["VSS"] = "0"
        lines.append(f"vdd_{index} {nodes['VDD']} 0 {vdd:g}")
        for other in cell.inputs:
            if other == pin:
                lines.append(f"vin_{index} {nodes[pin]} 0 pwl(0 0 {start:.6g}n 0 {start + ramp:.6g}n {vdd:g}"
                             f" {fall:.6g}n {vdd:g} {fall + ramp:.6g}n 0)")
            else:
                lines.append(f"vside_{other.lower()}_{index} {nodes[other]} 0 {vdd if side[other] else 0:g}")
        lines.append(f"cload_{index} {nodes[output]} 0 {load:g}p")
        for other in cell.outputs:
            if other != output:
                lines.append(f"cside_{other.lower()}_{index} {nodes[other]} 0 {side_load(loads):g}p")
        lines.append(_instance(cell, index, nodes))

        a, y = nodes[pin], nodes[output]
        for tag, in_edge, begin, end, out_edge in edges:
            trig = in_rise if in_edge == "rise" else in_fall
            targ = out_rise if out_edge == "rise" else out_fall
            names = {key: f"{key}{tag}_{index}" for key in ("d", "t", "e", "q", "s")}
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
            expected += names.values()

    lines.append(f".tran 0.001n {stop:.6g}n 0 {MAX_STEP_NS:g}n")
    lines.append(".end")
    return "\n".join(lines) + "\n", expected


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
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run.folder, env=environment,
                              capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"{run.folder}: cannot start {ngspice}: {error}") from None
    log = done.stdout + done.stderr
    (run.folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise CharError(f"{run.folder}: ngspice exited {done.returncode} (see ngspice.log)")

    # ngspice exits 0 after a model library fails to load, so its complaints are read too
    for line in log.splitlines():
        if _FATAL.search(line):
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
            return simulate(run, init_text, ngspice=ngspice, pdk_root=pdk_root)
    return run_one


def run_all(runs, init_text, workers, pdk_root=None, ngspice="ngspice", gate=None):
    """Every run on a pool of workers; any failed run fails the lot. With a gate shared by other
    work, no more ngspice runs than the gate allows go at once."""
    run_one = gated(init_text, gate or Gate(workers), pdk_root, ngspice)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, run) for run in runs]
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
            for output in cell.outputs:
                for pin in cell.inputs:
                    for number, (side, _) in enumerate(sensitising(cell, pin, output)):
                        for slew_index, slew in enumerate(grid.slews):
                            deck, expected = arc_deck(cell, corner, grid, pin, output, side, slew,
                                                      pdk_root, netlist)
                            folder = base / f"{pin}_{output}_side{number}_slew{slew_index}"
                            plans[(corner.name, cell.name, "arc", pin, output, number, slew_index)] = \
                                Run(folder, deck, expected)
    return plans


def collect(cells, corner, grid, runs, areas):
    """Tables, capacitance and leakage of every cell at one corner, from finished runs."""
    results = []
    vdd = corner.vdd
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
        loads = grid.loads_for(cell.drive)
        for output in cell.outputs:
            for pin in cell.inputs:
                found = sensitising(cell, pin, output)
                if not found:
                    continue
                collected = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition",
                                                 "fall_transition", "rise_power", "fall_power")}
                capacitance = {"rise": [], "fall": []}
                for number, (side, high) in enumerate(found):
                    tables = {key: [] for key in collected}
                    charge = {"rise": [], "fall": []}
                    for slew_index, slew in enumerate(grid.slews):
                        window = edge_window(grid, slew, cell.hold_ns) * 1e-9
                        values = runs[(corner.name, cell.name, "arc", pin, output, number, slew_index)].values
                        row = {key: [] for key in collected}
                        row_charge = {"rise": [], "fall": []}
                        for index, load in enumerate(loads):
                            for tag, in_edge in (("r", "rise"), ("f", "fall")):
                                out_edge = "rise" if (high if in_edge == "rise" else 1 - high) else "fall"
                                settled = values[f"s{tag}_{index}"]
                                target = vdd if out_edge == "rise" else 0.0
                                # nV rounding keeps a value printed exactly at the limit on the passing side
                                if round(abs(settled - target), 9) > round(SETTLE_SHARE * vdd, 9):
                                    raise CharError(f"{cell.name} {pin} to {output} at {corner.name}, slew"
                                                    f" {grid.slews[slew_index]:g} ns, load {load:g} pF:"
                                                    f" {output} did not settle ({settled:.4g} V)")
                                row[f"cell_{out_edge}"].append(values[f"d{tag}_{index}"] * 1e9)
                                row[f"{out_edge}_transition"].append(values[f"t{tag}_{index}"] * 1e9)
                                # energy from VDD over the edge's window, less the load's CV2 and
                                # what VDD alone leaks in the state that the edge leaves behind
                                after = {name: (1 if in_edge == "rise" else 0) if name == pin else side[name]
                                         for name in cell.inputs}
                                before = {**after, pin: 1 - after[pin]}
                                supplied = -values[f"e{tag}_{index}"] * vdd
                                supplied -= leaking[when(after)] * window
                                if out_edge == "rise":
                                    supplied -= load * 1e-12 * vdd * vdd
                                for other, function in cell.outputs.items():
                                    if other != output and function(after) > function(before):
                                        supplied -= side_load(loads) * 1e-12 * vdd * vdd
                                row[f"{out_edge}_power"].append(supplied * 1e12)
                                pushed = -values[f"q{tag}_{index}"] if in_edge == "rise" else values[f"q{tag}_{index}"]
                                row_charge[in_edge].append(pushed / vdd * 1e12)
                        for key in tables:
                            tables[key].append(row[key])
                        for edge in charge:
                            charge[edge].append(row_charge[edge])
                    for key in collected:
                        collected[key].append(tables[key])
                    capacitance["rise"].append(charge["rise"])
                    capacitance["fall"].append(charge["fall"])
                merged = {key: worst_table(value) for key, value in collected.items()}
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


def characterise(cells, corners, grid, pdk_root, extracted_dir, lef_dir, run_dir, workers, searches=None):
    """Run everything; returns ({corner: [CellResult]}, {key: search result}, runs made, seconds).

    searches maps a key to a function of a simulator (the glitch search of a filter at a corner,
    given its own folder under run_dir). They run beside the tables and share the workers: no more
    than `workers` ngspice runs go at once, whichever asked for them.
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
    with ThreadPoolExecutor(max_workers=max(1, len(searches))) as side:
        # each search waits on one run before it starts the next, so its runs go first
        pending = {key: side.submit(function, gated(init, gate, pdk_root, priority=0))
                   for key, function in searches.items()}
        try:
            run_all(list(runs.values()), init, workers, pdk_root=pdk_root, gate=gate)
        except CharError as error:
            errors.append(str(error))
        for key, future in pending.items():
            try:
                found[key] = future.result()
            except CharError as error:
                errors.append(str(error))
    if errors:
        raise CharError(errors[0] + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))
    elapsed = time.monotonic() - started
    results = {corner.name: collect(cells, corner, grid, runs, areas) for corner in corners}
    return results, found, len(runs), elapsed
