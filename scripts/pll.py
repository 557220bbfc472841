#!/usr/bin/env python3
"""The loop's blocks measured at the corner, then the sampled loop model over the 13 ratios."""

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import characterise  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402
from model import icp_table  # noqa: E402
from model import loop_model  # noqa: E402

# The gain count may be taken at another supply than the loop runs at, and the VLO-VHI window
# is a fixed fraction of VDD, so the count can be off by the supply tolerance as well as by one
# edge in each of its two counts.
SUPPLY_TOLERANCE = 0.05
COUNT_RESOLUTION = 2


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    n: int
    m: int
    pick_temp: float
    eval_temp: float
    searched_band: int
    band: int
    delta: int
    icp: int
    picked: bool
    bandwidth_hz: float = math.nan
    peaking_db: float = math.nan

    def describe(self):
        how = "as picked" if self.picked else "at the count's error"
        return (f"N {self.n} m {self.m}, searched at {self.pick_temp:g} C (band {self.searched_band},"
                f" count {self.delta}), run at {self.eval_temp:g} C in band {self.band},"
                f" pump setting {self.icp} {how}")


# LOGIC'S CHOICES
def search(blocks, n, m, temp):
    """Six-step successive approximation at VPRE, then the nearer of the two bracketing bands."""
    target = loop_model.check_ratio(n, m) * loop_model.F_REF
    middle = blocks.at(temp).bands_hz[:, 1]
    band = 0
    for bit in range(5, -1, -1):
        trial = band | 1 << bit
        if middle[trial] <= target:
            band = trial
    if band < loop_model.BANDS - 1 and abs(middle[band + 1] - target) < abs(middle[band] - target):
        band += 1
    return band


def drifted(blocks, n, m, band, temp):
    """The band that drift tracking reaches at TEMP, stepping while VCTRL is outside VLO..VHI."""
    target = loop_model.check_ratio(n, m) * loop_model.F_REF
    measured = blocks.at(temp)
    for _ in range(loop_model.BANDS):
        vctrl = blocks.curve(band, temp).solve(target)
        if vctrl > measured.vhi_v and band < loop_model.BANDS - 1:
            band += 1
        elif vctrl < measured.vlo_v and band > 0:
            band -= 1
        else:
            return band
    raise BenchError(f"drift tracking does not settle at N {n} m {m}, {temp:g} C")


def count_settings(delta):
    """Every setting that a count within its error of DELTA can pick."""
    low = max(math.floor(delta * (1 - SUPPLY_TOLERANCE)) - COUNT_RESOLUTION, 0)
    high = math.ceil(delta * (1 + SUPPLY_TOLERANCE)) + COUNT_RESOLUTION
    return sorted({icp_table.pick(value) for value in range(low, high + 1)})


def cases(blocks):
    temps = blocks.temps
    found = []
    for n, m in loop_model.RATIOS:
        for pick_temp in temps:
            band = search(blocks, n, m, pick_temp)
            f_lo, _, f_hi = blocks.at(pick_temp).bands_hz[band]
            delta = icp_table.delta_count(float(f_lo), float(f_hi), n, m)
            chosen = icp_table.pick(delta)
            for eval_temp in temps:
                running = drifted(blocks, n, m, band, eval_temp)
                for setting in sorted(set(count_settings(delta)) | {chosen}):
                    found.append(Case(n, m, pick_temp, eval_temp, band, running, delta, setting,
                                      setting == chosen))
    return found


# EVALUATION
def evaluate(blocks, found):
    for case in found:
        case.bandwidth_hz, case.peaking_db = loop_model.closed_loop(
            blocks, case.n, case.m, case.icp, case.band, case.eval_temp)
    return found


def worst(found, key, largest):
    """The case with the largest (or smallest) KEY; the first such case on a tie."""
    if not found:
        raise BenchError("no cases to judge")
    values = [getattr(case, key) for case in found]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"a case has no finite {key}")
    pick = max if largest else min
    return found[values.index(pick(values))]


def figures(found):
    narrowest = worst(found, "bandwidth_hz", largest=False)
    widest = worst(found, "bandwidth_hz", largest=True)
    peaked = worst(found, "peaking_db", largest=True)
    return {"bw_min_mhz": (narrowest.bandwidth_hz / 1e6, narrowest),
            "bw_max_mhz": (widest.bandwidth_hz / 1e6, widest),
            "peaking_db": (peaked.peaking_db, peaked)}


def report(blocks, found):
    print(f"model at {blocks.corner}, {blocks.vdd_v:g} V, from block benches at "
          f"{', '.join(f'{temp:g}' for temp in blocks.temps)} C")
    print("  N  m  search_C  band  count  icp  run_C  band  bw_MHz  peak_dB")
    for case in found:
        print(f"{case.n:3d} {case.m:2d} {case.pick_temp:8g} {case.searched_band:5d} {case.delta:6d}"
              f" {case.icp:3d}{' ' if case.picked else '*'} {case.eval_temp:6g} {case.band:5d}"
              f" {case.bandwidth_hz / 1e6:7.3f} {case.peaking_db:8.3f}")
    print("* a setting that the count's error allows, not the one picked")
    groups = {
        "picked and run at the same temperature":
            [case for case in found if case.picked and case.pick_temp == case.eval_temp],
        "picked at one extreme, run at the other":
            [case for case in found if case.picked and case.pick_temp != case.eval_temp],
        "at the count's error": [case for case in found if not case.picked],
    }
    for name, group in groups.items():
        if group:
            worst_of = {key: value for key, (value, _) in figures(group).items()}
            print(f"{name}: bandwidth {worst_of['bw_min_mhz']:.3f} to {worst_of['bw_max_mhz']:.3f} MHz,"
                  f" peaking up to {worst_of['peaking_db']:.3f} dB")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# MODES
def run_model(args):
    corner = loop.Corner(args.corner, args.out)
    if args.blocks:
        if "SIGNOFF_HEADER" in os.environ:
            raise BenchError("a saved parameter set is for hand runs only")
        blocks = loop_model.Blocks.load(args.blocks)
    else:
        # A set written for the logic bench holds every band, since its cases reach other bands.
        needs = None if args.write else characterise.RATIO_NEEDS
        blocks = characterise.characterise(corner, log=lambda line: print(line, file=sys.stderr),
                                           needs=needs)
        command = f"python3 scripts/pll.py model --corner {corner.name}"
        command += f" --write {args.write}" if args.write else ""
        blocks.generated = (f"Generated by `{command}` from the block benches at the"
                            f" {corner.name} corner; not edited by hand.")
        blocks.save(corner.folder / "blocks.json")
        if args.write:
            blocks.save(args.write)

    found = evaluate(blocks, cases(blocks))
    report(blocks, found)
    for name, (value, case) in figures(found).items():
        print(f"{name} set by {case.describe()}")
        print(spice.figure_line(name, value))
    print(spice.figure_line("bench_cpu_s", cpu_seconds()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)
    model = modes.add_parser("model", help="block benches at the corner, then the model")
    model.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    model.add_argument("--out", help="run folder of a hand run")
    model.add_argument("--write", help="also save the measured parameter set to this file")
    model.add_argument("--blocks", help="evaluate a saved parameter set instead (hand runs only)")
    args = parser.parse_args(argv)
    return run_model(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, characterise.BenchError, loop_model.ModelError, spice.SpiceError) as failure:
        print(f"pll bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
