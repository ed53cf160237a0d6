"""The inverter ladder: input capacitance and FO4 delay of each drive against drive 1's."""

from dataclasses import dataclass

from .qa import DeckError, lookup, read_liberty

# limits of the ladder, as shares of drive 1's figure scaled by drive
CAPACITANCE_SHARE = 0.15
DELAY_SHARE = 0.10
FANOUT = 4
# the stated input slew, a point of the kit's index, in ps
SLEW_PS = 96.6
EDGES = ("cell_rise", "cell_fall")


class LadderError(Exception):
    pass


@dataclass
class Rung:
    name: str
    drive: int
    capacitance: float      # fF
    delay: dict             # edge -> ps into FANOUT times its own capacitance


def rung(cells, name, drive, pin="A", output="Y", slew=SLEW_PS):
    """One cell's figures from a Liberty file read by qa.read_liberty."""
    if name not in cells:
        raise LadderError(f"{name}: not in the Liberty file")
    cell = cells[name]
    capacitance = cell["inputs"].get(pin)
    if capacitance is None or not capacitance > 0:
        raise LadderError(f"{name}: input {pin} has no capacitance")
    delay = {}
    for edge in EDGES:
        entries = cell["arcs"].get((output, pin, edge))
        if not entries:
            raise LadderError(f"{name}: no {edge} table from {pin} to {output}")
        if len(entries) != 1:
            raise LadderError(f"{name}: {len(entries)} {edge} tables from {pin} to {output}, one expected")
        try:
            delay[edge] = lookup(entries[0][1], slew, FANOUT * capacitance)
        except ValueError as error:
            raise LadderError(f"{name}: {edge}: {error}") from None
    return Rung(name, drive, capacitance, delay)


def judge(rungs):
    """Problems of a ladder whose first rung is drive 1: capacitance within CAPACITANCE_SHARE of
    drive times drive 1's, and each edge's FO4 delay within DELAY_SHARE of drive 1's."""
    base = rungs[0]
    if base.drive != 1:
        raise LadderError(f"{base.name}: the ladder starts at drive {base.drive}, not 1")
    problems = []
    for step in rungs[1:]:
        expected = step.drive * base.capacitance
        ratio = step.capacitance / expected
        if abs(ratio - 1) > CAPACITANCE_SHARE:
            problems.append(f"{step.name}: input capacitance {step.capacitance:.4g} fF is {ratio:.3f} of "
                            f"{step.drive} x {base.name}'s {base.capacitance:.4g} fF")
        for edge in EDGES:
            ratio = step.delay[edge] / base.delay[edge]
            if abs(ratio - 1) > DELAY_SHARE:
                problems.append(f"{step.name}: {edge} into {FANOUT} x its input is {step.delay[edge]:.4g} ps, "
                                f"{ratio:.3f} of {base.name}'s {base.delay[edge]:.4g} ps")
    return problems


def read(path, family, pin="A", output="Y", slew=SLEW_PS):
    """Rungs of `family` (name, drive), drive 1 first, from one Liberty file."""
    try:
        cells = read_liberty(path)
    except DeckError as error:
        raise LadderError(str(error)) from None
    return [rung(cells, name, drive, pin, output, slew) for name, drive in family]
