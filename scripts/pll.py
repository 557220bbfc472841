#!/usr/bin/env python3

import argparse
import csv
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
from model import gain_estimate  # noqa: E402
from model import icp_table  # noqa: E402
from model import loop_model  # noqa: E402

# The gain count may be taken at another supply than the loop runs at, and the VLO-VHI window
# is a fixed fraction of VDD, so the count can be off by the supply tolerance as well as by one
# edge in each of its two counts.
SUPPLY_TOLERANCE = 0.05
COUNT_RESOLUTION = 2
# The die's temperature ramps through the range, and the logic holds its band and setting at each
# degree of it.
TEMP_STEP = 1.0


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    n: int
    m: int
    pick_temp: float
    eval_temp: float
    calibration: gain_estimate.Calibration
    path: tuple
    count: int
    icp: int
    picked: bool
    bandwidth_hz: float = math.nan
    peaking_db: float = math.nan

    @property
    def searched_band(self):
        return self.calibration.band

    @property
    def band(self):
        return self.path[-1]

    @property
    def heated(self):
        return self.eval_temp > self.pick_temp

    def describe(self):
        how = "as checked" if self.picked else "at the count's error"
        steps = len(self.path) - 1
        held = f"{steps} band step{'s' if steps != 1 else ''}"
        return (f"N {self.n} m {self.m}, searched at {self.pick_temp:g} C (band {self.searched_band},"
                f" count {self.calibration.delta}), held to {self.eval_temp:g} C in band {self.band}"
                f" ({held}), pump setting {self.icp} {how}")


# LOGIC'S CHOICES
def search(blocks, n, m, temp):
    """The calibration as the logic counts it at TEMP: band, gain counts and bracket slope.

    The gain counts and an end band's recount see VCTRL move behind the preset.
    """
    calibration = gain_estimate.calibrate(
        blocks.at(temp).bands_hz, n, m,
        counted=lambda band, plan: loop_model.level_counts(blocks, band, temp, plan))
    if calibration is None:
        raise BenchError(f"CAL_FAIL at N {n} m {m}, {temp:g} C")
    return calibration


def tracked(blocks, n, m, band, temp):
    """Bands that drift tracking steps through at TEMP while VCTRL is outside VLO..VHI.

    On a band's rising curve VCTRL lies above VHI exactly where the band runs slower than the
    target at VHI, and below VLO where it runs faster at VLO, so each step reads that level
    alone. Once the walk has a direction it reads the other level only in the band it ends in,
    whose whole curve then gives VCTRL.
    """
    target = loop_model.check_ratio(n, m) * loop_model.F_REF
    table = blocks.at(temp).bands_hz
    path = [band]
    step = 0
    for _ in range(loop_model.BANDS):
        if step >= 0 and band < loop_model.BANDS - 1 and table[band, characterise.HI] < target:
            step = 1
        elif step <= 0 and band > 0 and table[band, characterise.LO] > target:
            step = -1
        else:
            low, high = table[band, characterise.LO], table[band, characterise.HI]
            if (low <= target <= high or (target > high and band == loop_model.BANDS - 1)
                    or (target < low and band == 0)):
                return path
            break
        band += step
        path.append(band)
    raise BenchError(f"drift tracking does not settle at N {n} m {m}, {temp:g} C")


def count_range(calibration, path=None):
    """Lowest and highest count difference that the calibration can give within the counts'
    error. The setting is checked at calibration alone, so band steps (PATH) leave it."""
    delta = calibration.delta
    low = max(math.floor(delta * (1 - SUPPLY_TOLERANCE)) - COUNT_RESOLUTION, 0)
    high = math.ceil(delta * (1 + SUPPLY_TOLERANCE)) + COUNT_RESOLUTION
    return low, high


def count_settings(calibration, path=None):
    """Every setting that the gain check gives for counts within their error of the calibration's."""
    low, high = count_range(calibration, path)
    return sorted({icp_table.check(count) for count in range(low, high + 1)})


def ramp(start, end, step=TEMP_STEP):
    """Temperatures from START to END in STEP degrees, both ends included."""
    if step <= 0:
        raise BenchError(f"temperature step {step!r} must be positive")
    count = round(abs(end - start) / step)
    if not math.isclose(count * step, abs(end - start), abs_tol=1e-9):
        raise BenchError(f"{start:g} to {end:g} C is not a whole number of {step:g} C steps")
    sign = 1 if end >= start else -1
    return [start + sign * index * step for index in range(count + 1)]


def held(blocks, step=TEMP_STEP, ratios=None):
    """Each ratio calibrated at one temperature extreme and held over the ramp to the other.

    Yields (n, m, calibration, temperature, path): at each temperature drift tracking moves the
    band on from where it was, and the logic holds the setting that its last band step (or the
    calibration) picked.
    """
    cold, hot = blocks.temps[0], blocks.temps[-1]
    for n, m in ratios or loop_model.RATIOS:
        for start, end in ((cold, hot), (hot, cold)):
            calibration = search(blocks, n, m, start)
            path = [calibration.band]
            for temp in ramp(start, end, step):
                path += tracked(blocks, n, m, path[-1], temp)[1:]
                yield n, m, start, calibration, temp, tuple(path)


def cases(blocks, step=TEMP_STEP, ratios=None):
    """Every point of the ramps at the setting that the gain check gives at calibration and at
    each that the count's error allows."""
    found = []
    for n, m, start, calibration, temp, path in held(blocks, step, ratios):
        count = calibration.delta
        chosen = icp_table.check(count)
        for setting in sorted(set(count_settings(calibration, path)) | {chosen}):
            found.append(Case(n, m, start, temp, calibration, path, count, setting,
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


def ramps(found):
    """Cases grouped by ratio and starting temperature, in the order they were made."""
    grouped = {}
    for case in found:
        grouped.setdefault((case.n, case.m, case.pick_temp), []).append(case)
    return grouped


def report(blocks, found):
    print(f"model at {blocks.corner}, {blocks.vdd_v:g} V, from block benches at "
          f"{', '.join(f'{temp:g}' for temp in blocks.temps)} C, each ratio calibrated at one end"
          f" and held over the ramp to the other in {TEMP_STEP:g} C steps, the pump at setting"
          f" {icp_table.FIXED_SETTING} from the tracked leg unless the gain check"
          f" ({icp_table.CHECK_LOW} to {icp_table.CHECK_HIGH}) moves it")
    print("  N  m  search_C  band  count  bands   bw_min_MHz (C, band, icp)    "
          "bw_max_MHz (C, band, icp)    peak_dB")
    for (n, m, start), group in ramps(found).items():
        low, high = (worst(group, "bandwidth_hz", largest) for largest in (False, True))
        peaked = worst(group, "peaking_db", largest=True)
        bands = sorted({case.band for case in group})
        print(f"{n:3d} {m:2d} {start:8g} {group[0].searched_band:5d} {group[0].calibration.delta:6d}"
              f"  {bands[0]:2d}-{bands[-1]:2d}"
              f"  {low.bandwidth_hz / 1e6:6.3f} ({low.eval_temp:4g}, {low.band:2d}, {low.icp}"
              f"{' ' if low.picked else '*'})"
              f"     {high.bandwidth_hz / 1e6:6.3f} ({high.eval_temp:4g}, {high.band:2d}, {high.icp}"
              f"{' ' if high.picked else '*'})     {peaked.peaking_db:6.3f}")
    print("* a setting that the count's error allows, not the one checked")
    groups = {
        "calibrated cold and heated": [case for case in found if case.picked and case.heated],
        "calibrated hot and cooled": [case for case in found if case.picked and not case.heated],
        "at the count's error": [case for case in found if not case.picked],
    }
    for name, group in groups.items():
        if group:
            worst_of = {key: value for key, (value, _) in figures(group).items()}
            print(f"{name}: bandwidth {worst_of['bw_min_mhz']:.3f} to {worst_of['bw_max_mhz']:.3f} MHz,"
                  f" peaking up to {worst_of['peaking_db']:.3f} dB")


def write_ramp(path, found):
    with open(path, "w", newline="") as table:
        out = csv.writer(table)
        out.writerow(["n", "m", "search_c", "searched_band", "count_delta", "temp_c", "band", "held_count",
                      "icp", "picked", "bandwidth_mhz", "peaking_db"])
        for case in found:
            out.writerow([case.n, case.m, f"{case.pick_temp:g}", case.searched_band,
                          case.calibration.delta, f"{case.eval_temp:g}", case.band, case.count,
                          case.icp, int(case.picked), f"{case.bandwidth_hz / 1e6:.5f}",
                          f"{case.peaking_db:.4f}"])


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
        # A set written for the logic bench holds every band, since its cases reach other bands,
        # and what only the time-domain model reads. The bench's rows need neither.
        needs = None if args.write else characterise.RATIO_NEEDS
        blocks = characterise.characterise(corner, log=lambda line: print(line, file=sys.stderr),
                                           needs=needs, whole=bool(args.write),
                                           workers=args.workers)
        command = f"python3 scripts/pll.py model --corner {corner.name}"
        command += f" --write {args.write}" if args.write else ""
        blocks.generated = (f"Generated by `{command}` from the block benches at the"
                            f" {corner.name} corner; not edited by hand.")
        blocks.save(corner.folder / "blocks.json")
        if args.write:
            blocks.save(args.write)

    found = evaluate(blocks, cases(blocks))
    report(blocks, found)
    write_ramp(corner.folder / "ramp.csv", found)
    for name, (value, case) in figures(found).items():
        print(f"{name} set by {case.describe()}")
        print(spice.figure_line(name, value))
    print(spice.figure_line("bench_cpu_s", cpu_seconds()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="the loop's blocks measured at the corner, then the sampled loop model over the 13 ratios")
    modes = parser.add_subparsers(dest="mode", required=True)
    model = modes.add_parser("model", help="block benches at the corner, then the model")
    model.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    model.add_argument("--out", help="run folder of a hand run")
    model.add_argument("--write", help="also save the measured parameter set to this file")
    model.add_argument("--blocks", help="evaluate a saved parameter set instead (hand runs only)")
    model.add_argument("--workers", type=int, default=characterise.WORKERS,
                       help="temperatures characterised side by side, one ngspice run each")
    args = parser.parse_args(argv)
    return run_model(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, characterise.BenchError, loop_model.ModelError, gain_estimate.EstimateError,
            spice.SpiceError) as failure:
        print(f"pll bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
