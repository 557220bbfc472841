import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from switch_level import Circuit, SwitchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells/dravik_counter.spice"
STATE_NODES = ("high1", "high0", "low1", "low0")
LENGTHS = range(9, 13)


def states(nodes=STATE_NODES):
    """Every assignment of the state nodes, as dicts."""
    return [dict(zip(nodes, bits)) for bits in itertools.product((0, 1), repeat=len(nodes))]


def counter(path=CELL, name="dravik_counter"):
    return Circuit(path, name)


def ratio_pins(n):
    return {f"N{bit}": (n >> bit) & 1 for bit in range(4)}


def run(circuit, n, start, cycles, reset_cycles=0):
    """TC as the next CKSEL rise samples it, and DIV after each rise, one pair a cycle.

    START gives the charge on the state nodes while CKSEL is low, before the
    first rise. RSTB is low for the first RESET_CYCLES rises.
    """
    circuit.drive(VDD=1, VSS=0, CKSEL=0, RSTB=int(reset_cycles == 0), **ratio_pins(n))
    circuit.hold(**start)
    circuit.settle()
    samples = []
    for cycle in range(cycles):
        circuit.drive(RSTB=int(cycle >= reset_cycles), CKSEL=0)
        circuit.settle()
        terminal = circuit["TC"]
        circuit.drive(CKSEL=1)
        circuit.settle()
        samples.append((terminal, circuit["DIV"]))
    return samples


def first_terminal(samples):
    """Cycles from the start to the first TC sample, counting that one; None if none."""
    for index, (terminal, _) in enumerate(samples):
        if terminal:
            return index + 1
    return None


def terminal_spacing(samples):
    """Cycles between successive TC samples."""
    marks = [index for index, (terminal, _) in enumerate(samples) if terminal]
    return [later - earlier for earlier, later in zip(marks, marks[1:])]


def div_runs(samples, after):
    """Lengths of the complete high runs of DIV that begin after sample AFTER."""
    levels = [div for _, div in samples]
    runs = []
    index = after + 1
    while index < len(levels):
        if levels[index] and not levels[index - 1]:
            end = index
            while end < len(levels) and levels[end]:
                end += 1
            if end == len(levels):
                break
            runs.append(end - index)
            index = end
        else:
            index += 1
    return runs


def survey(circuit, n, start, periods=3):
    """First TC, later TC spacings and DIV high runs from one starting state."""
    samples = run(circuit, n, start, (periods + 1) * n + 2)
    first = first_terminal(samples)
    if first is None:
        return dict(first=None, spacing=[], div_runs=[])
    return dict(first=first, spacing=terminal_spacing(samples),
                div_runs=div_runs(samples, first - 1))


__all__ = ["SwitchError", "counter", "run", "states", "survey", "first_terminal",
           "terminal_spacing", "div_runs", "ratio_pins", "LENGTHS", "STATE_NODES"]
