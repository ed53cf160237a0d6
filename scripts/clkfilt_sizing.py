#!/usr/bin/env python3
"""Schematic-level sizing study of cleat_clkfilt_2 with ngspice."""

import argparse
import itertools
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if "PDK_ROOT" not in os.environ:
    sys.exit("clkfilt_sizing.py: PDK_ROOT must name the folder that holds ihp-sg13g2")
PDK_ROOT = Path(os.environ["PDK_ROOT"])
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
# run folders, below the folder the script is started from; --work moves them
DEFAULT_WORK = Path("build/clkfilt_sizing")
WORK = DEFAULT_WORK

# corner: model section, VDD, temperature
CORNERS = {
    "ff": ("mos_ff", 1.32, -40),
    "tt": ("mos_tt", 1.20, 25),
    "ss": ("mos_ss", 1.08, 125),
}
GLITCH_CORNERS = ("ff", "tt", "ss")

# The keeper check runs at every crossing of the corners' supplies and temperatures, with the
# corners' transistors and with sf and fs, which are no corners of the specification. A stack is
# weakest at low supply and cold, and a hot slow corner hides that.
SPEC_PROCESSES = ("tt", "ss", "ff")
SKEWED_PROCESSES = ("sf", "fs")
KEEPER_CROSSINGS = {f"{process}_{vdd:.2f}V_{temp}C": (f"mos_{process}", vdd, temp)
                    for process, vdd, temp in itertools.product(SPEC_PROCESSES + SKEWED_PROCESSES,
                                                                (1.08, 1.20, 1.32), (-40, 25, 125))}
CORNERS.update(KEEPER_CROSSINGS)
KEEPER_CORNERS = tuple(KEEPER_CROSSINGS)

SHORT_L = 0.13
NMOS_WIDEST = 0.74
PMOS_WIDEST = 1.04
NARROWEST = 0.33
LOAD_FF = 4.0
EDGE_PS = 30.0

# ngspice runs at once, one thread each; the machine is shared with other work
MOST_RUNS = 6

# glitch search: FLOOR_PS and FLOOR_PS + SPAN_PS bracket each search, then STEPS halvings (2 ps)
FLOOR_PS = 40.0
SPAN_PS = 2048.0
STEPS = 10
START_PS = 500.0
SETTLE_PS = 4000.0


def sizes(inv1, inv2, d1, d2, nstack, pstack, keeper):
    """Widths in um as (NMOS, PMOS), with the pair's l last where it is not 0.13 um.

    The stacks are (A device, B device) of one kind.
    """
    return dict(inv1=inv1, inv2=inv2, d1=d1, d2=d2, nstack=nstack, pstack=pstack, keeper=keeper)


# Every candidate tried stays here, so the table in doc/clkfilt.rst can be made again.
CANDIDATES = {
    "c1": sizes((0.33, 0.55), (0.74, 1.04), (0.33, 1.04, 0.45), (0.74, 1.04, 0.65),
                (0.74, 0.74), (1.04, 1.04), (0.33, 0.33, 0.25)),
    "c2": sizes((0.33, 0.55), (0.74, 1.04), (0.33, 0.33, 0.50), (0.74, 0.33, 0.50),
                (0.74, 0.74), (1.04, 1.04), (0.33, 0.33, 0.35)),
    "c3": sizes((0.33, 0.55), (0.74, 1.04), (0.33, 0.33, 0.50), (0.74, 0.33, 0.50),
                (0.33, 0.33), (1.04, 1.04), (0.33, 0.74, 0.35)),
    "c4": sizes((0.33, 1.04), (0.74, 0.33), (0.33, 0.33, 0.50), (0.74, 0.33, 0.50),
                (0.33, 0.33), (1.04, 1.04), (0.33, 0.74, 0.35)),
    "c5": sizes((0.33, 1.04), (0.74, 0.33), (0.33, 0.33, 0.35), (0.74, 1.04, 0.65),
                (0.33, 0.33), (1.04, 1.04), (0.33, 0.66, 0.35)),
    "c6": sizes((0.33, 1.04), (0.74, 0.33), (0.33, 0.33, 0.35), (0.74, 1.04, 0.60),
                (0.33, 0.33), (1.04, 1.04), (0.33, 0.74, 0.40)),
    "c7": sizes((0.33, 1.04), (0.74, 0.33), (0.33, 0.33, 0.30), (0.74, 1.04, 0.67),
                (0.33, 0.33), (1.04, 1.04), (0.33, 0.70, 0.38)),
}

# c6 with a longer d2, to find the length that the window needs; these break the budget
OVER_BUDGET = {
    "x1": sizes((0.33, 1.04), (0.74, 0.33), (0.33, 0.33, 0.35), (0.74, 1.04, 1.00),
                (0.33, 0.33), (1.04, 1.04), (0.33, 0.74, 0.40)),
    "x2": sizes((0.33, 1.04), (0.74, 0.33), (0.33, 0.33, 0.35), (0.74, 1.04, 1.10),
                (0.33, 0.33), (1.04, 1.04), (0.33, 0.74, 0.40)),
    "x3": sizes((0.33, 1.04), (0.74, 0.33), (0.33, 0.33, 0.35), (0.74, 1.04, 1.20),
                (0.33, 0.33), (1.04, 1.04), (0.33, 0.74, 0.40)),
}

# The first floorplan estimate counted each contact-to-gate step twice and left only 1.35 um
# for the keeper's l plus d1's and d2's. Only the first round (c1 to c7 and its grid) is held
# to it. The drawn 21-site floorplan has room for about 2.3 um but shares widths (SEGMENTS).
LENGTH_BUDGET = 1.35

# devices that share one diffusion segment in cells/cleat_clkfilt_2.stick, as (part, 0 NMOS or 1 PMOS)
SEGMENTS = {
    "input buffer NMOS": (("inv1", 0), ("inv2", 0)),
    "input buffer PMOS": (("inv1", 1), ("inv2", 1)),
    "C-element NMOS": (("nstack", 0), ("nstack", 1), ("keeper", 0)),
    "C-element PMOS": (("pstack", 0), ("pstack", 1), ("keeper", 1)),
}


def shared(inverter, d1, d2, stack, keeper_length):
    """Sizes in the drawn floorplan, with one (NMOS, PMOS) w for both input inverters and one
    for the stacks and keeper."""
    return sizes(inverter, inverter, d1, d2, (stack[0], stack[0]), (stack[1], stack[1]),
                 (stack[0], stack[1], keeper_length))


# second round, under the drawn floorplan
SHARED = {
    "s1": shared((0.74, 0.33), (0.33, 0.33, 0.35), (0.74, 1.04, 1.10), (0.33, 1.04), 0.40),
    "s2": shared((0.74, 0.33), (0.33, 0.33, 0.35), (0.74, 1.04, 1.20), (0.33, 1.04), 0.56),
    "s3": shared((0.33, 1.04), (0.33, 0.33, 0.35), (0.74, 1.04, 1.10), (0.33, 1.04), 0.40),
    "s4": shared((0.50, 0.60), (0.33, 0.33, 0.35), (0.74, 1.04, 1.10), (0.33, 1.04), 0.40),
}

# third round: s2's rise and fall delays differ by 17.6% at ss, so the falling clock's path
# through the stage (d1's PMOS, then d2's NMOS) is slowed, or the rising one's (d1's NMOS) sped up
BALANCE = {
    "b1": shared((0.74, 0.33), (0.33, 0.33, 0.35), (0.50, 1.04, 1.20), (0.33, 1.04), 0.56),
    "b2": shared((0.74, 0.33), (0.33, 0.33, 0.35), (0.40, 1.04, 1.20), (0.33, 1.04), 0.56),
    "b3": shared((0.74, 0.33), (0.33, 0.33, 0.35), (0.33, 1.04, 1.20), (0.33, 1.04), 0.56),
    "b4": shared((0.74, 0.33), (0.60, 0.33, 0.35), (0.74, 1.04, 1.20), (0.33, 1.04), 0.56),
    "b5": shared((0.74, 0.33), (0.33, 0.33, 0.45), (0.74, 1.04, 1.20), (0.33, 1.04), 0.56),
    "b6": shared((0.74, 0.33), (0.50, 0.33, 0.35), (0.40, 1.04, 1.20), (0.33, 1.04), 0.56),
}

# fourth round: b2's NMOS stack loses to the keeper PMOS at ss, 1.08 V and -40 C. The keeper
# takes the floorplan's last 0.16 um of length, and the C-element's P strip narrows to weaken
# the keeper PMOS further, with the delay stage rebalanced for each
KEEPER = {
    "k1": shared((0.74, 0.33), (0.33, 0.33, 0.35), (0.40, 1.04, 1.20), (0.33, 1.04), 0.72),
    "k2": shared((0.74, 0.33), (0.33, 0.33, 0.35), (0.60, 1.04, 1.20), (0.33, 1.04), 0.72),
    "k3": shared((0.74, 0.33), (0.33, 0.33, 0.35), (0.74, 1.04, 1.20), (0.33, 1.04), 0.72),
    "k4": shared((0.74, 0.33), (0.33, 0.33, 0.35), (0.74, 1.04, 1.20), (0.33, 0.99), 0.72),
    "k5": shared((0.74, 0.33), (0.33, 0.33, 0.35), (0.74, 1.04, 1.20), (0.33, 0.94), 0.72),
    "k6": shared((0.74, 0.33), (0.33, 0.36, 0.35), (0.74, 1.04, 1.20), (0.33, 0.94), 0.72),
    "k7": shared((0.74, 0.33), (0.33, 0.38, 0.35), (0.74, 1.04, 1.20), (0.33, 0.94), 0.72),
}

RULES = {**dict.fromkeys(CANDIDATES, "budget"), **dict.fromkeys(OVER_BUDGET, None),
         **dict.fromkeys(SHARED, "shared"), **dict.fromkeys(BALANCE, "shared"), **dict.fromkeys(KEEPER, "shared")}
EVERY = {**CANDIDATES, **OVER_BUDGET, **SHARED, **BALANCE, **KEEPER}

CHOSEN = "k6"


def grid():
    """The delay stage swept around c4's inverters and c5's keeper, at ff only."""
    found = {}
    for l1, wp1, wn2, wp2 in itertools.product((0.35, 0.45, 0.55, 0.65), (0.33, 0.45), (0.5, 0.74), (0.74, 1.04)):
        l2 = round(1.0 - l1, 2)
        found[f"g_{l1:g}_{wp1:g}_{wn2:g}_{wp2:g}"] = sizes(
            (0.33, 1.04), (0.74, 0.33), (0.33, wp1, l1), (wn2, wp2, l2),
            (0.33, 0.33), (1.04, 1.04), (0.33, 0.66, 0.35))
    return found


def shared_grid():
    """The input inverters, d2's l and the keeper's l around s1 and s2, at ff only."""
    found = {}
    for inverter, l2, keeper_length in itertools.product(((0.33, 1.04), (0.74, 0.33), (0.50, 0.60)),
                                                          (1.0, 1.2), (0.40, 0.56)):
        found[f"sg_{inverter[0]:g}_{inverter[1]:g}_{l2:g}_{keeper_length:g}"] = shared(
            inverter, (0.33, 0.33, 0.35), (0.74, 1.04, l2), (0.33, 1.04), keeper_length)
    return found


def check(name, candidate, rule):
    """rule is "budget" for the first round, "shared" for the drawn floorplan, or None."""
    problems = []
    for part, values in candidate.items():
        kinds = {"nstack": ("nmos", "nmos"), "pstack": ("pmos", "pmos")}.get(part, ("nmos", "pmos"))
        widest = {"nmos": NMOS_WIDEST, "pmos": PMOS_WIDEST}
        if any(not NARROWEST - 1e-9 <= w <= widest[kind] + 1e-9 for w, kind in zip(values, kinds)):
            problems.append(f"{part} w out of range")
        if any(abs(w * 200 - round(w * 200)) > 1e-6 for w in values[:2]):
            problems.append(f"{part} w off the 5 nm grid")
        if len(values) > 2 and (values[2] < SHORT_L or abs(values[2] * 100 - round(values[2] * 100)) > 1e-6):
            problems.append(f"{part} l short or off the 10 nm grid")
    if rule == "budget" and length_sum(candidate) > LENGTH_BUDGET + 1e-9:
        problems.append(f"keeper, d1 and d2 l sum to {length_sum(candidate):g} um")
    if rule == "shared":
        for segment, members in SEGMENTS.items():
            widths = sorted({candidate[part][index] for part, index in members})
            if len(widths) > 1:
                problems.append(f"{segment} segment has widths {', '.join(f'{w:g}' for w in widths)}")
    if problems:
        sys.exit(f"clkfilt_sizing.py: candidate {name}: " + ", ".join(problems))


def length_sum(candidate):
    return candidate["keeper"][2] + candidate["d1"][2] + candidate["d2"][2]


# netlist

def subckt(candidate):
    """The cell as schematics/netlist.py writes it, with cleat_clkbuf_2's output stage."""
    def device(name, drain, gate, source, kind, w, l, fingers=1):
        bulk = "VSS" if kind == "nmos" else "VDD"
        return (f"x{name}\n+ {drain} {gate} {source} {bulk}\n+ sg13_lv_{kind}\n"
                f"+ w='{w:g}u' l='{l:g}u' ng='{fingers}' m='1'\n")

    inv1, inv2, d1, d2 = (candidate[part] for part in ("inv1", "inv2", "d1", "d2"))
    nstack, pstack, keeper = (candidate[part] for part in ("nstack", "pstack", "keeper"))
    devices = [
        device("nmos_inv1", "Ab", "CLK", "VSS", "nmos", inv1[0], SHORT_L),
        device("pmos_inv1", "Ab", "CLK", "VDD", "pmos", inv1[1], SHORT_L),
        device("nmos_inv2", "A", "Ab", "VSS", "nmos", inv2[0], SHORT_L),
        device("pmos_inv2", "A", "Ab", "VDD", "pmos", inv2[1], SHORT_L),
        device("nmos_d1", "d1", "A", "VSS", "nmos", d1[0], d1[2]),
        device("pmos_d1", "d1", "A", "VDD", "pmos", d1[1], d1[2]),
        device("nmos_d2", "B", "d1", "VSS", "nmos", d2[0], d2[2]),
        device("pmos_d2", "B", "d1", "VDD", "pmos", d2[1], d2[2]),
        device("nmos_b", "nstack", "B", "VSS", "nmos", nstack[1], SHORT_L),
        device("nmos_a", "Y", "A", "nstack", "nmos", nstack[0], SHORT_L),
        device("pmos_b", "pstack", "B", "VDD", "pmos", pstack[1], SHORT_L),
        device("pmos_a", "Y", "A", "pstack", "pmos", pstack[0], SHORT_L),
        device("nmos_keep", "Y", "X", "VSS", "nmos", keeper[0], keeper[2]),
        device("pmos_keep", "Y", "X", "VDD", "pmos", keeper[1], keeper[2]),
        device("nmos_out", "X", "Y", "VSS", "nmos", 2 * 0.60, SHORT_L, 2),
        device("pmos_out", "X", "Y", "VDD", "pmos", 2 * 1.04, SHORT_L, 2),
    ]
    return ".SUBCKT cleat_clkfilt_2\n+ CLK X VDD VSS\n\n" + "\n".join(devices) + "\n.ENDS\n"


# runs

def spiceinit():
    text = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text().rstrip()
    return text + "\n\n* one thread a run, the runs share the cores\nset num_threads=1\n"


def header(title, corner, netlist=""):
    section, _, temp = CORNERS[corner]
    return [f"* {title}", f".lib {MODELS} {section}", f".temp {temp}", ".option reltol=1e-4", netlist, ""]


def ngspice(folder, deck):
    """One ngspice run in its own folder; returns the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)

    # ngspice exits 0 after some model errors, so the log is read as well. A failed .meas is
    # left to measure(), which knows whether that result must be there.
    if done.returncode != 0 or re.search(r"^\s*error(?!:\s*measure)", log, re.I | re.M):
        raise RuntimeError(f"{folder}: ngspice failed, see ngspice.log")
    return log


def values_of(log):
    return {match.group(1).lower(): float(match.group(2))
            for match in re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)", log, re.M)}


def measure(folder, deck, complete=True):
    """The .meas results of a deck, every one of them present unless complete is off (None then)."""
    found = values_of(ngspice(folder, deck))
    wanted = [name.lower() for name in re.findall(r"^\.meas tran (\w+)", deck, re.M)]
    missing = [name for name in wanted if name not in found]
    if missing and complete:
        raise RuntimeError(f"{folder}: no result for {', '.join(missing)}")
    return {name: found.get(name) for name in wanted}


# glitch search

def pulse_source(name, node, high, width_ps, vdd):
    """width_ps at half VDD with 30 ps edges, high on a low clock or low on a high one."""
    rest, peak = (0, vdd) if high else (vdd, 0)
    points = [(0, rest), (START_PS, rest), (START_PS + EDGE_PS, peak),
              (START_PS + width_ps, peak), (START_PS + width_ps + EDGE_PS, rest)]
    return f"v{name} {node} 0 pwl(" + " ".join(f"{time:g}p {level:g}" for time, level in points) + ")"


def glitch_deck(corner, netlist, widths):
    """One filter per entry of widths {label: (high, width_ps)}, with X at rest and its far extreme measured."""
    vdd = CORNERS[corner][1]
    stop = START_PS + max(width for _, width in widths.values()) + EDGE_PS + SETTLE_PS
    lines = header("cleat_clkfilt_2 glitch step", corner, netlist)
    lines.append(f"vdd VDD 0 {vdd}")
    for label, (high, width) in widths.items():
        lines += [pulse_source(f"clk_{label}", f"clk_{label}", high, width, vdd),
                  f"xdut_{label} clk_{label} x_{label} VDD 0 cleat_clkfilt_2",
                  f"cload_{label} x_{label} 0 {LOAD_FF:g}f"]
    lines += ["", f".tran 1p {stop:g}p 0 5p"]
    for label, (high, _) in widths.items():
        extreme = "max" if high else "min"
        lines += [f".meas tran {label} {extreme} v(x_{label}) from=0 to={stop:g}p",
                  f".meas tran rest_{label} find v(x_{label}) at={START_PS:g}p"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def swallowed(high, extreme, vdd):
    return extreme < 0.1 * vdd if high else extreme > 0.9 * vdd


def full_swing(high, extreme, vdd):
    return extreme > 0.9 * vdd if high else extreme < 0.1 * vdd


def glitch_search(folder, corner, netlist):
    """Longest swallowed and shortest full-swing width of each polarity.

    The four bisections of a corner share each run, one filter instance apiece. A search that
    the two end widths do not bracket is dropped, and its polarity carries a note instead.
    """
    vdd = CORNERS[corner][1]
    ceiling = FLOOR_PS + SPAN_PS
    polarities = (("high", True), ("low", False))
    ends = {}
    for polarity, high in polarities:
        ends[f"{polarity}_floor"] = (high, FLOOR_PS)
        ends[f"{polarity}_ceiling"] = (high, ceiling)
    values = measure(folder / "ends", glitch_deck(corner, netlist, ends))

    # A keeper that beats a stack leaves X at the wrong rail or stops one polarity for good.
    # That is a result for the tables, so it is noted rather than ending the run.
    bounds, notes = {}, {}
    for polarity, high in polarities:
        rest = values[f"rest_{polarity}_floor"]
        if not (rest < 0.1 * vdd if high else rest > 0.9 * vdd):
            notes[polarity] = f"X rests at {rest / vdd:.2f} VDD before the pulse"
            continue
        if not swallowed(high, values[f"{polarity}_floor"], vdd):
            notes[polarity] = f"a {FLOOR_PS:g} ps pulse is not swallowed"
            continue
        top = values[f"{polarity}_ceiling"]
        if swallowed(high, top, vdd):
            notes[polarity] = f"a {ceiling:g} ps pulse is swallowed"
            continue
        bounds[f"{polarity}_swallow"] = [FLOOR_PS, ceiling]
        if full_swing(high, top, vdd):
            bounds[f"{polarity}_pass"] = [FLOOR_PS, ceiling]
        else:
            notes[polarity] = f"a {ceiling:g} ps pulse does not pass"

    for step in range(STEPS if bounds else 0):
        widths = {label: (label.startswith("high"), sum(bound) / 2) for label, bound in bounds.items()}
        values = measure(folder / f"step{step:02d}", glitch_deck(corner, netlist, widths))
        for label, (high, width) in widths.items():
            if label.endswith("swallow"):
                bounds[label][0 if swallowed(high, values[label], vdd) else 1] = width
            else:
                bounds[label][1 if full_swing(high, values[label], vdd) else 0] = width

    result = {}
    for polarity, _ in polarities:
        longest = bounds.get(f"{polarity}_swallow", [None])[0]
        shortest = bounds.get(f"{polarity}_pass", [None, None])[1]
        gray = None if longest is None or shortest is None else (shortest - longest) / longest * 100
        result[polarity] = {"swallowed_ps": longest, "full_swing_ps": shortest, "gray_pct": gray,
                            "note": notes.get(polarity)}
    found = [result[polarity]["swallowed_ps"] for polarity, _ in polarities]
    result["window_ps"] = None if None in found else min(found)
    return result


# clock edges

def delay_deck(corner, netlist):
    """An ordinary clock edge each way into the same 4 fF, with the inner nodes timed as well."""
    vdd = CORNERS[corner][1]
    half = vdd / 2
    rise, fall = 1000, 6000
    lines = header("cleat_clkfilt_2 clock edges", corner, netlist)
    lines += [f"vdd VDD 0 {vdd}",
              f"vclk clk 0 pwl(0 0 {rise}p 0 {rise + EDGE_PS:g}p {vdd} {fall}p {vdd} {fall + EDGE_PS:g}p 0)",
              "xdut clk x VDD 0 cleat_clkfilt_2",
              f"cload x 0 {LOAD_FF:g}f", "",
              ".tran 1p 11000p 0 5p"]
    pairs = [("rise", "clk", "x", "rise", "rise"), ("fall", "clk", "x", "fall", "fall"),
             ("a_rise", "clk", "xdut.a", "rise", "rise"), ("a_fall", "clk", "xdut.a", "fall", "fall"),
             ("stage_rise", "xdut.a", "xdut.b", "rise", "rise"), ("stage_fall", "xdut.a", "xdut.b", "fall", "fall")]
    for name, start, end, first, second in pairs:
        lines.append(f".meas tran {name} trig v({start}) val={half:g} {first}=1 "
                     f"targ v({end}) val={half:g} {second}=1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# keeper

def keeper_deck(corner, candidate):
    """The C-element and keeper with A, B and X held by sources.

    With X held, the keeper stays fully on against the stack, which is the start of every flip.
    Y must get past the output inverter's trip point, which a self-biased copy of it gives.
    The hold cases have A and B apart and check that the keeper holds Y at its rail.
    """
    vdd = CORNERS[corner][1]
    nstack, pstack, keeper = candidate["nstack"], candidate["pstack"], candidate["keeper"]
    lines = header("cleat_clkfilt_2 keeper against the stacks", corner)
    lines.append(f"vdd VDD 0 {vdd}")
    cases = {"fall": (vdd, vdd, 0), "rise": (0, 0, vdd),
             "hold_high_a": (vdd, 0, 0), "hold_high_b": (0, vdd, 0),
             "hold_low_a": (vdd, 0, vdd), "hold_low_b": (0, vdd, vdd)}
    for case, (a_level, b_level, x_level) in cases.items():
        lines += [f"va_{case} a_{case} 0 {a_level}", f"vb_{case} b_{case} 0 {b_level}",
                  f"vx_{case} x_{case} 0 {x_level}",
                  f"xnb_{case} n_{case} b_{case} 0 0 sg13_lv_nmos w={nstack[1]}u l={SHORT_L}u",
                  f"xna_{case} y_{case} a_{case} n_{case} 0 sg13_lv_nmos w={nstack[0]}u l={SHORT_L}u",
                  f"xpb_{case} p_{case} b_{case} VDD VDD sg13_lv_pmos w={pstack[1]}u l={SHORT_L}u",
                  f"xpa_{case} y_{case} a_{case} p_{case} VDD sg13_lv_pmos w={pstack[0]}u l={SHORT_L}u",
                  f"xnk_{case} y_{case} x_{case} 0 0 sg13_lv_nmos w={keeper[0]}u l={keeper[2]}u",
                  f"xpk_{case} y_{case} x_{case} VDD VDD sg13_lv_pmos w={keeper[1]}u l={keeper[2]}u"]
    lines += ["xnt trip trip 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=2",
              "xpt trip trip VDD VDD sg13_lv_pmos w=2.08u l=0.13u ng=2",
              ".control", "op"]
    lines += [f"print v(y_{case})" for case in cases] + ["print v(trip)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def keeper_fight(folder, corner, candidate):
    """Y and the trip point as shares of VDD."""
    found = values_of(ngspice(folder, keeper_deck(corner, candidate)))
    vdd = CORNERS[corner][1]
    return {name[2:-1].removeprefix("y_"): value / vdd for name, value in found.items() if name.startswith("v(")}


# devices

def devices_deck(corner, lengths):
    """Drain current per um at |Vgs| = VDD, and charge per um of an inverter input and of an off drain.

    The input charge ramps a 1 um / 1 um inverter over the swing with its output free, so the
    Miller charge of the overlap is in it.
    """
    vdd = CORNERS[corner][1]
    lines = header("sg13 lv devices per um", corner)
    lines += [f"vdd VDD 0 {vdd}", f"vhigh high 0 {vdd}", f"vmid mid 0 {vdd / 2}", "vlow low 0 0", ""]
    for index, length in enumerate(lengths):
        lines += [f"vn_full{index} nf{index} high 0",
                  f"xn_full{index} nf{index} high 0 0 sg13_lv_nmos w=1u l={length}u",
                  f"vn_half{index} nh{index} mid 0",
                  f"xn_half{index} nh{index} high 0 0 sg13_lv_nmos w=1u l={length}u",
                  f"vp_full{index} pf{index} low 0",
                  f"xp_full{index} pf{index} low VDD VDD sg13_lv_pmos w=1u l={length}u",
                  f"vp_half{index} ph{index} mid 0",
                  f"xp_half{index} ph{index} low VDD VDD sg13_lv_pmos w=1u l={length}u",
                  f"vin{index} in{index} 0 pwl(0 0 100p 0 1100p {vdd})",
                  f"xni{index} out{index} in{index} 0 0 sg13_lv_nmos w=1u l={length}u",
                  f"xpi{index} out{index} in{index} VDD VDD sg13_lv_pmos w=1u l={length}u",
                  f"vnd{index} nd{index} 0 pwl(0 0 100p 0 1100p {vdd})",
                  f"xnd{index} nd{index} 0 0 0 sg13_lv_nmos w=1u l={length}u",
                  f"vpd{index} pd{index} 0 pwl(0 {vdd} 100p {vdd} 1100p 0)",
                  f"xpd{index} pd{index} VDD VDD VDD sg13_lv_pmos w=1u l={length}u",
                  ""]
    lines += [".control", "op"]
    for index, _ in enumerate(lengths):
        lines.append(f"print i(vn_full{index}) i(vn_half{index}) i(vp_full{index}) i(vp_half{index})")
    lines.append("tran 1p 1200p 0 2p")
    for index, _ in enumerate(lengths):
        lines += [f"meas tran gate{index} integ i(vin{index}) from=100p to=1100p",
                  f"meas tran ndrain{index} integ i(vnd{index}) from=100p to=1100p",
                  f"meas tran pdrain{index} integ i(vpd{index}) from=100p to=1100p"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def devices(folder, corner, lengths):
    found = values_of(ngspice(folder, devices_deck(corner, lengths)))
    vdd = CORNERS[corner][1]
    table = {}
    for index, length in enumerate(lengths):
        table[f"{length:g}"] = {
            "nmos_ua_per_um": abs(found[f"i(vn_full{index})"]) * 1e6,
            "nmos_half_ua_per_um": abs(found[f"i(vn_half{index})"]) * 1e6,
            "pmos_ua_per_um": abs(found[f"i(vp_full{index})"]) * 1e6,
            "pmos_half_ua_per_um": abs(found[f"i(vp_half{index})"]) * 1e6,
            # input of the inverter, shared by its two 1 um gates
            "gate_ff_per_um": abs(found[f"gate{index}"]) / vdd / 2 * 1e15,
            "nmos_drain_ff_per_um": abs(found[f"ndrain{index}"]) / vdd * 1e15,
            "pmos_drain_ff_per_um": abs(found[f"pdrain{index}"]) / vdd * 1e15,
        }
    return table


# output stage w, both fingers
OUTPUT_WIDTHS = (2 * 0.60, 2 * 1.04)
# net y's wiring in build/extracted/cleat_clkfilt_2.spice, summed
Y_WIRING_FF = 1.23


def by_hand(table, candidate, vdd):
    """C x (VDD/2) / I for each edge of d1 and d2, with I the mean of the currents at |Vds| = VDD and VDD/2.

    Y's flip takes the stack as one device of the series w, against half the keeper's VDD/2
    current, since the keeper starts from nothing at the rail. The windows are at A: the stage
    plus the flip, and a ramp version where d2 and the stack act only once their input has
    finished its swing (twice its half-swing time).
    """
    d1, d2, nstack, pstack = candidate["d1"], candidate["d2"], candidate["nstack"], candidate["pstack"]
    keeper = candidate["keeper"]
    short, first, second = table[f"{SHORT_L:g}"], table[f"{d1[2]:g}"], table[f"{d2[2]:g}"]
    keeper_row = table[f"{keeper[2]:g}"]

    def current(row, kind):
        return (row[f"{kind}_ua_per_um"] + row[f"{kind}_half_ua_per_um"]) / 2 * 1e-6

    node_d1 = (second["gate_ff_per_um"] * (d2[0] + d2[1])
               + first["nmos_drain_ff_per_um"] * d1[0] + first["pmos_drain_ff_per_um"] * d1[1]) * 1e-15
    node_b = (short["gate_ff_per_um"] * (nstack[1] + pstack[1])
              + second["nmos_drain_ff_per_um"] * d2[0] + second["pmos_drain_ff_per_um"] * d2[1]) * 1e-15
    swing = vdd / 2
    estimate = {
        "node_d1_ff": node_d1 * 1e15,
        "node_b_ff": node_b * 1e15,
        "d1_fall_ps": node_d1 * swing / (d1[0] * current(first, "nmos")) * 1e12,
        "d1_rise_ps": node_d1 * swing / (d1[1] * current(first, "pmos")) * 1e12,
        "d2_rise_ps": node_b * swing / (d2[1] * current(second, "pmos")) * 1e12,
        "d2_fall_ps": node_b * swing / (d2[0] * current(second, "nmos")) * 1e12,
    }
    estimate["stage_rise_ps"] = estimate["d1_fall_ps"] + estimate["d2_rise_ps"]
    estimate["stage_fall_ps"] = estimate["d1_rise_ps"] + estimate["d2_fall_ps"]

    # node Y and its flip against the keeper
    node_y = (short["gate_ff_per_um"] * sum(OUTPUT_WIDTHS)
              + short["nmos_drain_ff_per_um"] * nstack[0] + short["pmos_drain_ff_per_um"] * pstack[0]
              + keeper_row["nmos_drain_ff_per_um"] * keeper[0] + keeper_row["pmos_drain_ff_per_um"] * keeper[1]
              + Y_WIRING_FF) * 1e-15
    nstack_w = nstack[0] * nstack[1] / (nstack[0] + nstack[1])
    pstack_w = pstack[0] * pstack[1] / (pstack[0] + pstack[1])
    pull_down = nstack_w * current(short, "nmos") - keeper[1] * keeper_row["pmos_half_ua_per_um"] / 2 * 1e-6
    pull_up = pstack_w * current(short, "pmos") - keeper[0] * keeper_row["nmos_half_ua_per_um"] / 2 * 1e-6
    estimate["node_y_ff"] = node_y * 1e15
    estimate["y_fall_ua"] = pull_down * 1e6
    estimate["y_rise_ua"] = pull_up * 1e6
    estimate["y_fall_ps"] = node_y * swing / pull_down * 1e12
    estimate["y_rise_ps"] = node_y * swing / pull_up * 1e12

    # window at A, high pulse (Y falls) and low pulse (Y rises)
    estimate["window_high_ps"] = estimate["stage_rise_ps"] + estimate["y_fall_ps"]
    estimate["window_low_ps"] = estimate["stage_fall_ps"] + estimate["y_rise_ps"]
    estimate["window_high_ramp_ps"] = (2 * (estimate["d1_fall_ps"] + estimate["d2_rise_ps"])
                                       + estimate["y_fall_ps"])
    estimate["window_low_ramp_ps"] = (2 * (estimate["d1_rise_ps"] + estimate["d2_fall_ps"])
                                      + estimate["y_rise_ps"])
    return estimate


# driver

def evaluate(folder, corner, netlist):
    entry = glitch_search(folder / "glitch", corner, netlist)
    entry["delays_ps"] = {key: None if value is None else value * 1e12 for key, value in
                          measure(folder / "delays", delay_deck(corner, netlist), complete=False).items()}
    return entry


def shown(value):
    return "-" if value is None else f"{value:.0f}"


def row(name, result):
    cells = [f"{name:<20}"]
    for corner in GLITCH_CORNERS:
        entry = result["corners"].get(corner)
        if entry is None:
            continue
        delays, high, low = entry["delays_ps"], entry["high"], entry["low"]
        cells.append(f"{corner} {shown(high['swallowed_ps'])}/{shown(low['swallowed_ps'])}"
                     f" pass {shown(high['full_swing_ps'])}/{shown(low['full_swing_ps'])}"
                     f" gray {shown(high['gray_pct'])}/{shown(low['gray_pct'])}%"
                     f" clk {shown(delays['rise'])}/{shown(delays['fall'])}"
                     f" stage {shown(delays['stage_rise'])}/{shown(delays['stage_fall'])}")
        cells += [f"{corner} {polarity}: {entry[polarity]['note']}" for polarity in ("high", "low")
                  if entry[polarity]["note"]]
    fights = result.get("keeper", {})
    if fights:
        cells.append("keeper " + " ".join(f"{label} {flip} {margin:+.3f} at {corner}"
                                           for label, flip, margin, corner in keeper_worst(fights)))
    return " | ".join(cells)


def keeper_margins(levels):
    """Y past the trip point as a share of VDD, for Y falling and rising; negative where the keeper wins."""
    return {"fall": levels["trip"] - levels["fall"], "rise": levels["rise"] - levels["trip"]}


def keeper_worst(fights):
    """The least margin of each flip and the crossing where it is found, for the specification's
    transistors and for sf and fs."""
    found = []
    for label, processes in (("spec", SPEC_PROCESSES), ("sf/fs", SKEWED_PROCESSES)):
        chosen = [corner for corner in fights if corner.split("_")[0] in processes]
        for flip in ("fall", "rise"):
            corner = min(chosen, key=lambda name: keeper_margins(fights[name])[flip])
            found.append((label, flip, keeper_margins(fights[corner])[flip], corner))
    return found


def main():
    parser = argparse.ArgumentParser(
        description="Glitch window, gray band, delays and keeper of cleat_clkfilt_2 candidates.")
    parser.add_argument("candidates", nargs="*",
                        help="names from CANDIDATES, OVER_BUDGET, SHARED, BALANCE or KEEPER (default: CANDIDATES)")
    parser.add_argument("--corners", nargs="+", default=list(GLITCH_CORNERS), choices=GLITCH_CORNERS)
    parser.add_argument("--grid", action="store_true", help="the first round's delay-stage grid at ff instead")
    parser.add_argument("--shared-grid", action="store_true",
                        help="the second round's grid at ff instead, under the drawn floorplan")
    parser.add_argument("--netlist", help="simulate this netlist of the cell for the one candidate named")
    parser.add_argument("--devices", action="store_true",
                        help="per-um currents and charges at ff for the chosen lengths")
    parser.add_argument("--work", type=Path, default=DEFAULT_WORK, help="folder for the run folders")
    parser.add_argument("--jobs", type=int, default=MOST_RUNS, choices=range(1, MOST_RUNS + 1),
                        metavar=f"1..{MOST_RUNS}", help="ngspice runs at once, one thread each")
    arguments = parser.parse_args()
    global WORK
    WORK = arguments.work.resolve()

    if arguments.devices:
        chosen = EVERY[CHOSEN]
        lengths = sorted({SHORT_L, chosen["d1"][2], chosen["d2"][2], chosen["keeper"][2]})
        table = devices(WORK / "devices", "ff", lengths)
        estimate = by_hand(table, chosen, CORNERS["ff"][1])
        (WORK / "devices.json").write_text(json.dumps({"per_um": table, "by_hand": estimate}, indent=1))
        print(json.dumps({"per_um": table, "by_hand": estimate}, indent=1))
        return

    if arguments.grid:
        pool_of, corners, store = grid(), ["ff"], WORK / "grid.json"
        names, rules = list(pool_of), dict.fromkeys(pool_of, "budget")
    elif arguments.shared_grid:
        pool_of, corners, store = shared_grid(), ["ff"], WORK / "shared_grid.json"
        names, rules = list(pool_of), dict.fromkeys(pool_of, "shared")
    else:
        pool_of, corners, store = EVERY, arguments.corners, WORK / "results.json"
        names, rules = arguments.candidates or list(CANDIDATES), RULES
    for name in names:
        if name not in pool_of:
            sys.exit(f"clkfilt_sizing.py: no candidate {name}")
        check(name, pool_of[name], rules[name])
    if arguments.netlist and len(names) != 1:
        sys.exit("clkfilt_sizing.py: --netlist needs exactly one candidate, for its keeper sizes")

    def folder_of(name):
        return WORK / (f"{name}_netlist" if arguments.netlist else name)

    def netlist_of(name):
        if arguments.netlist:
            return f".include {Path(arguments.netlist).resolve()}"
        return subckt(pool_of[name])

    # every job runs its own steps in turn, so at most --jobs ngspice runs share the cores
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        glitches = {(name, corner): pool.submit(evaluate, folder_of(name) / corner, corner, netlist_of(name))
                    for name in names for corner in corners}
        fights = {(name, corner): pool.submit(keeper_fight, folder_of(name) / "keeper" / corner, corner,
                                              pool_of[name])
                  for name in names for corner in KEEPER_CORNERS}
        results = {}
        for name in names:
            results[name] = {
                "sizes": pool_of[name],
                "length_sum_um": round(length_sum(pool_of[name]), 3),
                "corners": {corner: glitches[name, corner].result() for corner in corners},
                "keeper": {corner: fights[name, corner].result() for corner in KEEPER_CORNERS},
            }

    key = {name: folder_of(name).name for name in names}
    stored = json.loads(store.read_text()) if store.is_file() else {}
    stored.update({key[name]: result for name, result in results.items()})
    store.write_text(json.dumps(stored, indent=1))
    for name in names:
        print(row(key[name], results[name]))


if __name__ == "__main__":
    main()
