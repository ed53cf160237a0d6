"""cleat glitch: the SET filter's window, by bisection over double-exponential pulses on its input.

A source drives the filter's input through a clock buffer and the output drives four clock-buffer
inputs. For a high pulse on a low clock and a low pulse on a high clock, one bisection finds the
longest pulse after which the output stays within 10% of its rail and another the shortest that
swings it fully and lets it come back. Widths are measured on the filter's input at half VDD, and
the window and gray figures follow from them (doc/glitch.rst). The shortest full-swing pulse is
searched again with a capacitor added to the four loads, at each load up to the output's
max_capacitance, and min_pulse_width is the widest of them (pulse_figures).
"""

import dataclasses
import functools
import math
import re
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import char
from .char import CharError, Corner, Run

POLARITIES = ("high", "low")
SEARCHES = ("swallowed", "full")
# share of VDD within which the output counts as at a rail
RAIL_SHARE = 0.1


class GlitchError(CharError):
    pass


@dataclass(frozen=True)
class Settings:
    """Pulse shape and search span, in ps; every run steps at most max_step_ps."""
    floor_ps: float = 100.0
    span_ps: float = 4096.0
    steps: int = 12
    rise_tau_ps: float = 20.0
    fall_tau_ps: float = 60.0
    start_ps: float = 500.0
    # after the pulse: fixed for the ends run, then this many of the slower edge's delay
    settle_ps: float = 5000.0
    settle_delays: float = 3.0
    least_settle_ps: float = 1000.0
    max_step_ps: float = 5.0
    loads: int = 4
    # a capacitor on the output beside the loads, in pF (0: none)
    added_pf: float = 0.0

    @property
    def resolution_ps(self):
        """One bisection step at the end of a search."""
        return self.span_ps / 2 ** self.steps

    @property
    def ceiling_ps(self):
        return self.floor_ps + self.span_ps


SETTINGS = Settings()


@dataclass(frozen=True)
class Bench:
    """What a run is made of: the filter, the clock buffer that drives and loads it, and the corner."""
    corner: Corner
    header: tuple            # model, temperature and option lines
    includes: tuple          # netlist files, each included once
    cell: str
    cell_ports: tuple        # the filter's .subckt port order
    pin: str                 # filter input
    output: str              # filter output
    buffer: str
    buffer_ports: tuple
    buffer_pin: str
    buffer_output: str


@dataclass
class Bisection:
    """A polarity and what it looks for, its bracket and the widths seen at each end."""
    polarity: str
    kind: str
    low: float
    high: float
    width_low: float = None
    width_high: float = None

    @property
    def label(self):
        return f"{self.polarity}_{self.kind}"


# inputs

def _subckts(path):
    path = Path(path)
    if not path.is_file():
        raise GlitchError(f"{path}: no netlist")
    names = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1])
    return names


def _ports(path, cell, wanted):
    try:
        ports = char.subckt_ports(path, cell)
    except CharError as error:
        raise GlitchError(str(error)) from None
    missing = [port for port in (*wanted, *char.SUPPLIES) if port not in ports]
    if missing:
        raise GlitchError(f"{path}: {cell} has no port {', '.join(missing)}")
    return tuple(ports)


def model_header(corner, pdk_root):
    """The kit's MOS models at the corner, and its temperature."""
    models = char.mos_models(pdk_root)
    if not models.is_file():
        raise GlitchError(f"{models}: the kit's models are missing")
    return (f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}")


_LIB = re.compile(r"^\s*\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)\s*$", re.IGNORECASE)
_TEMP = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE)
_VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_header(path, corner):
    """A header that another tool wrote (signoff's $SIGNOFF_HEADER); it must be of this corner."""
    path = Path(path)
    if not path.is_file():
        raise GlitchError(f"{path}: no header")
    lines = path.read_text().splitlines()
    process = temps = vdds = None
    for line in lines:
        for pattern, found in ((_LIB, "process"), (_TEMP, "temp"), (_VDD, "vdd")):
            match = pattern.match(line)
            if not match:
                continue
            if found == "process":
                process = match.group(1).lower()
            else:
                try:
                    value = float(match.group(1))
                except ValueError:
                    raise GlitchError(f"{path}: {line.strip()!r} is garbled") from None
                if found == "temp":
                    temps = value
                else:
                    vdds = value
    if process is None:
        raise GlitchError(f"{path}: no .lib of cornerMOSlv.lib")
    if temps is None:
        raise GlitchError(f"{path}: no .temp")
    if process != corner.process:
        raise GlitchError(f"{path}: models mos_{process}, but corner {corner.name} is {corner.process}")
    if not math.isclose(temps, corner.temp, abs_tol=1e-9):
        raise GlitchError(f"{path}: .temp {temps:g}, but corner {corner.name} is at {corner.temp:g}")
    if vdds is not None and not math.isclose(vdds, corner.vdd, abs_tol=1e-9):
        raise GlitchError(f"{path}: vdd {vdds:g}, but corner {corner.name} is at {corner.vdd:g} V")
    return tuple(lines)


def bench(corner, header, netlist, buffer_netlist, cell="cleat_clkfilt_2", pin="CLK", output="X",
          buffer="cleat_clkbuf_2", buffer_pin="A", buffer_output="X"):
    """Check both netlists and put a Bench together; the buffer's file is left out when the
    filter's file already defines the buffer."""
    cell_ports = _ports(netlist, cell, (pin, output))
    includes = [Path(netlist).resolve()]
    if buffer in _subckts(netlist):
        buffer_ports = _ports(netlist, buffer, (buffer_pin, buffer_output))
    else:
        buffer_ports = _ports(buffer_netlist, buffer, (buffer_pin, buffer_output))
        includes.append(Path(buffer_netlist).resolve())
    return Bench(corner, tuple(header), tuple(includes), cell, cell_ports, pin, output,
                 buffer, buffer_ports, buffer_pin, buffer_output)


# decks

def instance(name, cell, ports, nodes):
    return f"{name} " + " ".join(nodes.get(port, "0" if port == "VSS" else f"{name}_{port.lower()}")
                                 for port in ports) + f" {cell}"


def rest_level(polarity, vdd):
    """The filter's input and output level before and after a pulse of this polarity."""
    return 0.0 if polarity == "high" else vdd


def deck(setup, settings, labels, settle_ps=None):
    """One run: a driver, the filter and its loads for each (label, polarity, duration_ps)."""
    for label, polarity, duration in labels:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", label) or polarity not in POLARITIES or duration <= 0:
            raise GlitchError(f"run {label!r}: a label of letters, digits and _, a polarity and a duration")
    if not (math.isfinite(settings.added_pf) and settings.added_pf >= 0):
        raise GlitchError(f"an added capacitor of {settings.added_pf!r} pF on the output is not a load")
    corner = setup.corner
    vdd = corner.vdd
    start = settings.start_ps
    settle = settings.settle_ps if settle_ps is None else settle_ps
    stop = start + max(duration for _, _, duration in labels) + settle
    lines = [f"* {setup.cell} glitch search at {corner.name}"]
    lines += list(setup.header)
    lines += [f".include {path}" for path in setup.includes]
    lines.append(".option reltol=1e-4")
    lines.append(f"vdd VDD 0 {vdd:g}")
    expected = []
    for label, polarity, duration in labels:
        rest = rest_level(polarity, vdd)
        peak = vdd - rest
        source, clk, out = f"in_{label}", f"clk_{label}", f"x_{label}"
        lines.append(f"vsrc_{label} {source} 0 exp({rest:g} {peak:g} {start:g}p {settings.rise_tau_ps:g}p"
                     f" {start + duration:.6g}p {settings.fall_tau_ps:g}p)")
        lines.append(instance(f"xdrive_{label}", setup.buffer, setup.buffer_ports,
                              {setup.buffer_pin: source, setup.buffer_output: clk, "VDD": "VDD"}))
        lines.append(instance(f"xdut_{label}", setup.cell, setup.cell_ports,
                              {setup.pin: clk, setup.output: out, "VDD": "VDD"}))
        for load in range(settings.loads):
            lines.append(instance(f"xload{load}_{label}", setup.buffer, setup.buffer_ports,
                                  {setup.buffer_pin: out, "VDD": "VDD"}))
        if settings.added_pf > 0:
            lines.append(f"cadded_{label} {out} 0 {settings.added_pf:.6g}p")
        first, second = ("rise", "fall") if polarity == "high" else ("fall", "rise")
        extreme = "max" if polarity == "high" else "min"
        lines += [
            f".meas tran width_{label} trig v({clk}) val={vdd / 2:.6g} {first}=1"
            f" targ v({clk}) val={vdd / 2:.6g} {second}=1",
            f".meas tran peak_{label} {extreme} v({out}) from={start:g}p to={stop:.6g}p",
            f".meas tran rest_{label} find v({out}) at={start:g}p",
            f".meas tran end_{label} find v({out}) at={stop - 1:.6g}p",
        ]
        expected += [f"width_{label}", f"peak_{label}", f"rest_{label}", f"end_{label}"]
    lines.append(f".tran 1p {stop:.6g}p 0 {settings.max_step_ps:g}p")
    lines.append(".end")
    return "\n".join(lines) + "\n", expected


# judging a run

def near(level, target, vdd):
    return abs(level - target) <= RAIL_SHARE * vdd


def judge(polarity, values, label, vdd, where):
    """'swallowed', 'full' or 'partial' for one instance of a run; an output that does not rest
    at its rail before the pulse or does not come back after it is an error."""
    rest = rest_level(polarity, vdd)
    other = vdd - rest
    if not near(values[f"rest_{label}"], rest, vdd):
        raise GlitchError(f"{where}: {label}: the output rests at {values[f'rest_{label}']:.3g} V before"
                          f" the pulse, not within {RAIL_SHARE:.0%} of {rest:g} V")
    if not near(values[f"end_{label}"], rest, vdd):
        raise GlitchError(f"{where}: {label}: the output ends at {values[f'end_{label}']:.3g} V, not back"
                          f" within {RAIL_SHARE:.0%} of {rest:g} V: the filter holds the pulse")
    peak = values[f"peak_{label}"]
    if near(peak, rest, vdd):
        return "swallowed"
    if near(peak, other, vdd):
        return "full"
    return "partial"


def _step(bisection, duration, found, width):
    """Move one end of the bracket to duration, by what the run at duration found."""
    hit = found == "swallowed" if bisection.kind == "swallowed" else found == "full"
    # swallowed: the low end is swallowed; full: the high end is full
    if (bisection.kind == "swallowed") == hit:
        bisection.low, bisection.width_low = duration, width
    else:
        bisection.high, bisection.width_high = duration, width


def result_of(bisection):
    """The width that a finished search reports, in ps."""
    return bisection.width_low if bisection.kind == "swallowed" else bisection.width_high


def summary(figures):
    """window_ps and gray_pct from each polarity's {swallowed, full} widths in ps."""
    lines = {}
    grays = {}
    for polarity in POLARITIES:
        try:
            swallowed = figures[polarity]["swallowed"]
            full = figures[polarity]["full"]
        except (KeyError, TypeError):
            raise GlitchError(f"no {polarity} pulse figures") from None
        for name, value in (("swallowed", swallowed), ("full", full)):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                    or value <= 0:
                raise GlitchError(f"{polarity} {name} width {value!r} is not a width")
        if full < swallowed:
            raise GlitchError(f"{polarity}: the shortest full-swing pulse ({full:g} ps) is shorter than the"
                              f" longest swallowed one ({swallowed:g} ps)")
        grays[polarity] = (full - swallowed) / swallowed * 100
        lines[f"{polarity}_swallowed_ps"] = swallowed
        lines[f"{polarity}_full_ps"] = full
        lines[f"{polarity}_gray_pct"] = grays[polarity]
    lines["window_ps"] = min(figures[polarity]["swallowed"] for polarity in POLARITIES)
    lines["gray_pct"] = max(grays.values())
    return lines


# the search

def _run(simulate, folder, text, expected):
    try:
        return simulate(Run(Path(folder), text, expected)).values
    except CharError as error:
        raise GlitchError(str(error)) from None


class Pulses:
    """One run per polarity and duration, shared by the searches that ask for it. The two
    searches of a polarity ask for the same durations until their brackets part, and the deck
    is the same either way, so the second one waits for the first one's run."""

    def __init__(self, setup, settings, folder, simulate, settle_ps):
        self.setup, self.settings, self.folder, self.simulate = setup, settings, Path(folder), simulate
        self.settle_ps = settle_ps
        self.made = 0
        self._lock = threading.Lock()
        self._runs = {}

    def judge(self, polarity, duration):
        """('swallowed' | 'partial' | 'full', width on the input in ps) of one pulse."""
        key = (polarity, duration)
        with self._lock:
            future = self._runs.get(key)
            owner = future is None
            if owner:
                future = self._runs[key] = Future()
        if owner:
            try:
                future.set_result(self._run(polarity, duration))
            except Exception as error:
                future.set_exception(error)
        return future.result()

    def _run(self, polarity, duration):
        with self._lock:
            self.made += 1
        text, expected = deck(self.setup, self.settings, [(polarity, polarity, duration)], self.settle_ps)
        where = self.folder / f"{polarity}_{duration:g}ps"
        values = _run(self.simulate, where, text, expected)
        return (judge(polarity, values, polarity, self.setup.corner.vdd, where),
                values[f"width_{polarity}"] * 1e12)


def run_search(bisection, pulses, steps):
    """Bisect from a checked bracket; returns the width found in ps."""
    for _ in range(steps):
        duration = (bisection.low + bisection.high) / 2
        found, width = pulses.judge(bisection.polarity, duration)
        _step(bisection, duration, found, width)
    return result_of(bisection)


def bracket(setup, settings, folder, simulate):
    """The run at both ends of the span, which also times an ordinary edge each way on its
    longest pulses. Returns the four searches and the two delays in ps, or fails when an end
    does not bracket what its search looks for."""
    vdd = setup.corner.vdd
    labels = []
    for polarity in POLARITIES:
        labels += [(f"{polarity}_floor", polarity, settings.floor_ps),
                   (f"{polarity}_ceiling", polarity, settings.ceiling_ps)]
    text, expected = deck(setup, settings, labels)
    half = vdd / 2
    edges = [f".meas tran delay_rise trig v(clk_high_ceiling) val={half:.6g} rise=1"
             f" targ v(x_high_ceiling) val={half:.6g} rise=1",
             f".meas tran delay_fall trig v(clk_low_ceiling) val={half:.6g} fall=1"
             f" targ v(x_low_ceiling) val={half:.6g} fall=1"]
    text = text.replace("\n.end\n", "\n" + "\n".join(edges) + "\n.end\n")
    where = Path(folder) / "ends"
    values = _run(simulate, where, text, expected + ["delay_rise", "delay_fall"])
    searches = []
    for polarity in POLARITIES:
        floor = judge(polarity, values, f"{polarity}_floor", vdd, where)
        ceiling = judge(polarity, values, f"{polarity}_ceiling", vdd, where)
        floor_width = values[f"width_{polarity}_floor"] * 1e12
        ceiling_width = values[f"width_{polarity}_ceiling"] * 1e12
        pulse = f"{polarity} pulse at {setup.corner.name}"
        if floor != "swallowed":
            raise GlitchError(f"{where}: every {pulse} passes: the shortest ({floor_width:.0f} ps on"
                              f" {setup.pin}) is not swallowed ({floor})")
        if ceiling != "full":
            raise GlitchError(f"{where}: no {pulse} passes: the longest ({ceiling_width:.0f} ps on"
                              f" {setup.pin}) gives no full swing ({ceiling})")
        for kind in SEARCHES:
            searches.append(Bisection(polarity, kind, settings.floor_ps, settings.ceiling_ps,
                                      floor_width, ceiling_width))
    delays = {"delay_rise_ps": values["delay_rise"] * 1e12, "delay_fall_ps": values["delay_fall"] * 1e12}
    return searches, delays


def search(setup, folder, simulate, settings=SETTINGS, kinds=SEARCHES):
    """Every figure of one corner, as name -> value in ps or percent.

    The ends run comes first. The four bisections then go on side by side, each in its own
    thread, with a settle time after each pulse of a few times the slower edge's delay. How
    many ngspice runs go at once is the simulator's business (simulator(), with a gate that
    the caller may share with other work). With kinds ("full",) only the shortest full-swing
    pulse of each polarity is searched, and only {polarity}_full_ps and the delays come back.
    """
    if not kinds or any(kind not in SEARCHES for kind in kinds):
        raise GlitchError(f"searches {kinds!r}: some of {', '.join(SEARCHES)}")
    searches, delays = bracket(setup, settings, folder, simulate)
    searches = [bisection for bisection in searches if bisection.kind in kinds]
    settle = max(settings.settle_delays * max(delays.values()), settings.least_settle_ps)
    pulses = Pulses(setup, settings, folder, simulate, settle)
    with ThreadPoolExecutor(max_workers=len(searches)) as pool:
        futures = {bisection.label: pool.submit(run_search, bisection, pulses, settings.steps)
                   for bisection in searches}
        figures = {polarity: {} for polarity in POLARITIES}
        errors = []
        for bisection in searches:
            try:
                figures[bisection.polarity][bisection.kind] = futures[bisection.label].result()
            except GlitchError as error:
                errors.append(str(error))
    if errors:
        raise GlitchError(char.first_of(errors))
    if set(kinds) == set(SEARCHES):
        lines = summary(figures)
    else:
        lines = {f"{polarity}_{kind}_ps": figures[polarity][kind] for polarity in POLARITIES for kind in kinds}
    lines.update(delays)
    return lines


def pulse_figures(setup, folder, simulate, loads_pf=(), settings=SETTINGS):
    """search() at the bench's own load, and the shortest full-swing pulse of each polarity again
    with each of loads_pf (pF) added on the output, in FOLDER/load_N; all side by side.

    Beside search()'s figures come load{N}_pf, load{N}_high_full_ps and load{N}_low_full_ps for
    each added load (N from 1), and {polarity}_min_pulse_ps, the widest full-swing pulse of that
    polarity over the bench's own load and every added one: the min_pulse_width that holds at
    each of them.
    """
    loads = list(loads_pf)
    for load in loads:
        if isinstance(load, bool) or not isinstance(load, (int, float)) or not math.isfinite(load) or load <= 0:
            raise GlitchError(f"added load {load!r}: a capacitance above 0 pF")
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=1 + len(loads)) as pool:
        own = pool.submit(search, setup, folder, simulate, settings)
        loaded = [pool.submit(search, setup, folder / f"load_{number}", simulate,
                              dataclasses.replace(settings, added_pf=load), ("full",))
                  for number, load in enumerate(loads, 1)]
        errors = []
        for future in (own, *loaded):
            try:
                future.result()
            except GlitchError as error:
                errors.append(str(error))
    if errors:
        raise GlitchError(char.first_of(errors))
    lines = own.result()
    widest = {polarity: lines[f"{polarity}_full_ps"] for polarity in POLARITIES}
    for number, (load, future) in enumerate(zip(loads, loaded), 1):
        lines[f"load{number}_pf"] = load
        for polarity in POLARITIES:
            width = future.result()[f"{polarity}_full_ps"]
            lines[f"load{number}_{polarity}_full_ps"] = width
            widest[polarity] = max(widest[polarity], width)
    for polarity in POLARITIES:
        lines[f"{polarity}_min_pulse_ps"] = widest[polarity]
    return lines


def simulator(pdk_root, gate, ngspice="ngspice"):
    """char.simulate with the kit's .spiceinit (one thread a run), holding a slot of `gate`
    (a char.Gate shared by every run of the pool) while ngspice runs."""
    return char.gated(char.spiceinit(pdk_root), gate, pdk_root, ngspice)


ORDER = ("window_ps", "gray_pct",
         "high_swallowed_ps", "high_full_ps", "high_gray_pct",
         "low_swallowed_ps", "low_full_ps", "low_gray_pct",
         "delay_rise_ps", "delay_fall_ps")


def added_loads(figures):
    """The loads in pF that pulse_figures added, as figures name them load1_pf, load2_pf, ..."""
    loads = []
    while f"load{len(loads) + 1}_pf" in figures:
        loads.append(figures[f"load{len(loads) + 1}_pf"])
    return loads


def printed(figures):
    """The lines that signoff reads, name = number, in a fixed order: ORDER, then each added
    load's figures and the min_pulse_width of each polarity, where pulse_figures gave them."""
    names = list(ORDER)
    for number in range(1, len(added_loads(figures)) + 1):
        names += [f"load{number}_pf", *(f"load{number}_{polarity}_full_ps" for polarity in POLARITIES)]
    names += [name for name in (f"{polarity}_min_pulse_ps" for polarity in POLARITIES) if name in figures]
    return [f"{name} = {figures[name]:.6g}" for name in names]


# cleat char: min_pulse_width from the search on the extracted cell

BUFFER = "cleat_clkbuf_2"


def char_searches(cells, corners, grid, pdk_root, extracted_dir, run_dir):
    """A search for each cell with a pulse_pin at each corner, keyed (corner, cell), each in
    RUN_DIR/CORNER/CELL/glitch, for char.characterise to run beside the tables; each searches
    the shortest full-swing pulse again at every load of grid.pulse_loads for the cell."""
    extracted_dir = Path(extracted_dir)
    found = {}
    for corner in corners:
        for cell in cells:
            if cell.pulse_pin is None:
                continue
            if len(cell.outputs) != 1:
                raise GlitchError(f"{cell.name}: a pulse filter needs one output, not {len(cell.outputs)}")
            setup = bench(corner, model_header(corner, pdk_root), extracted_dir / f"{cell.name}.spice",
                          extracted_dir / f"{BUFFER}.spice", cell=cell.name, pin=cell.pulse_pin,
                          output=next(iter(cell.outputs)), buffer=BUFFER)
            folder = Path(run_dir) / corner.name / cell.name / "glitch"
            try:
                loads = grid.pulse_loads(cell.drive, cell.max_capacitance)
            except CharError as error:
                raise GlitchError(f"{cell.name}: {error}") from None
            found[(corner.name, cell.name)] = functools.partial(pulse_figures, setup, folder, loads_pf=loads)
    return found


def attach(results, found, run_dir):
    """Put each search's widest full-swing widths over its loads on its cell's result as
    min_pulse_width (ns), write its figures beside its runs, and return a line for each."""
    lines = []
    for (corner, name), figures in sorted(found.items()):
        matches = [result for result in results.get(corner, []) if result.cell.name == name]
        if len(matches) != 1:
            raise GlitchError(f"{name} at {corner}: no characterised cell for the glitch figures")
        matches[0].min_pulse_width = {polarity: figures[f"{polarity}_min_pulse_ps"] / 1000
                                      for polarity in POLARITIES}
        folder = Path(run_dir) / corner / name / "glitch"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "figures.txt").write_text("\n".join(printed(figures)) + "\n")
        lines.append(f"{name} at {corner}: window {figures['window_ps']:.1f} ps, min_pulse_width high"
                     f" {figures['high_min_pulse_ps'] / 1000:.4f} ns, low {figures['low_min_pulse_ps'] / 1000:.4f} ns"
                     f" (widest over the loads up to {max(added_loads(figures), default=0):g} pF added)")
    return lines


# min_pulse_width against the output's load: a pulse of the stated width, filter beside buffer

@dataclass
class LoadPoint:
    """One pulse through the filter and through the plain clock buffer in its place."""
    polarity: str
    added_pf: float
    width_ps: float          # on the filter's input, at half VDD
    found: str               # the filter's output: 'swallowed', 'partial' or 'full'
    swing_pct: float         # how far the filter's output moved towards the other rail, % of VDD
    reference: str           # the buffer's output
    reference_swing_pct: float

    @property
    def judged(self):
        """Only where the buffer swings fully is the filter held to it."""
        return self.reference == "full"

    @property
    def passed(self):
        return not self.judged or self.found == "full"


def reference_of(setup):
    """The glitch bench with the plain clock buffer in the filter's place."""
    return dataclasses.replace(setup, cell=setup.buffer, cell_ports=setup.buffer_ports, pin=setup.buffer_pin,
                               output=setup.buffer_output)


def load_check(setup, widths_ps, loads_pf, folder, simulate, settings=SETTINGS, tolerance_ps=1.0):
    """A LoadPoint for each polarity of widths_ps and each added load of loads_pf (pF, 0 for the
    four loads alone), in FOLDER/CELL/POLARITY_N.

    The pulse is widths_ps[polarity] wide on the input of the filter and of the buffer alike. One
    run a cell and polarity at the bench's own load finds how much wider the input's pulse is than
    the source's duration, and every run after it uses that; a run whose pulse is more than
    tolerance_ps off the width fails the check. Each run settles for settings.settle_ps after the
    pulse and SETTLE_NS_PER_PF more for each pF added, and an output that does not come back
    fails it too.
    """
    if set(widths_ps) != set(POLARITIES):
        raise GlitchError(f"widths {sorted(widths_ps)}: one for each of {', '.join(POLARITIES)}")
    for polarity, width in widths_ps.items():
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
            raise GlitchError(f"{polarity} width {width!r} is not a width")
    loads = list(loads_pf)
    if not loads:
        raise GlitchError("no load to check")
    for load in loads:
        if isinstance(load, bool) or not isinstance(load, (int, float)) or not math.isfinite(load) or load < 0:
            raise GlitchError(f"added load {load!r}: a capacitance of 0 pF or more")
    vdd = setup.corner.vdd
    benches = {"filter": setup, "reference": reference_of(setup)}

    def run(role, polarity, duration, load, where):
        bench_ = benches[role]
        loaded = dataclasses.replace(settings, added_pf=load)
        settle = settings.settle_ps + char.SETTLE_NS_PER_PF * 1000 * load
        text, expected = deck(bench_, loaded, [(polarity, polarity, duration)], settle)
        folder_ = Path(folder) / bench_.cell / where
        return folder_, _run(simulate, folder_, text, expected)

    def offset(role, polarity):
        _, values = run(role, polarity, widths_ps[polarity], 0.0, f"{polarity}_probe")
        return values[f"width_{polarity}"] * 1e12 - widths_ps[polarity]

    def point(role, polarity, number, load, shift):
        target = widths_ps[polarity]
        where, values = run(role, polarity, target - shift, load, f"{polarity}_{number}")
        width = values[f"width_{polarity}"] * 1e12
        if abs(width - target) > tolerance_ps:
            raise GlitchError(f"{where}: the pulse on {benches[role].pin} is {width:.2f} ps wide, not"
                              f" {target:.2f} ps")
        rest = rest_level(polarity, vdd)
        swing = abs(values[f"peak_{polarity}"] - rest) / vdd * 100
        return judge(polarity, values, polarity, vdd, where), swing, width

    with ThreadPoolExecutor(max_workers=4 * (1 + len(loads))) as pool:
        shifts = {(role, polarity): pool.submit(offset, role, polarity)
                  for role in benches for polarity in POLARITIES}
        shifts = {key: future.result() for key, future in shifts.items()}
        runs = {(role, polarity, number): pool.submit(point, role, polarity, number, load,
                                                      shifts[(role, polarity)])
                for role in benches for polarity in POLARITIES for number, load in enumerate(loads)}
        found = {key: future.result() for key, future in runs.items()}
    points = []
    for polarity in POLARITIES:
        for number, load in enumerate(loads):
            verdict, swing, width = found[("filter", polarity, number)]
            reference, reference_swing, _ = found[("reference", polarity, number)]
            points.append(LoadPoint(polarity, load, width, verdict, swing, reference, reference_swing))
    return points


def load_lines(points):
    """A line for each LoadPoint, for a test's or a study's log."""
    lines = [f"{'pulse':<6}{'added (pF)':>11}{'width (ps)':>12}{'filter':>10}{'swing':>8}{'buffer':>10}{'swing':>8}"
             "  verdict"]
    for item in points:
        verdict = ("pass" if item.found == "full" else "FAIL") if item.judged else "not judged: the buffer fails"
        lines.append(f"{item.polarity:<6}{item.added_pf:>11.4g}{item.width_ps:>12.2f}{item.found:>10}"
                     f"{item.swing_pct:>7.1f}%{item.reference:>10}{item.reference_swing_pct:>7.1f}%  {verdict}")
    return lines
