#!/usr/bin/env python3

import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pll  # noqa: E402
from model import loop_model  # noqa: E402

# A pump that the design has not built is taken as a multiple of setting 0's measured currents,
# whose design value is SETTING0_UA.
SETTING0_UA = 15 * 10.0 / 41
GRID_UA = tuple(float(value) for value in np.geomspace(2.5, 11.0, 14))
BANDWIDTH_LIMITS_HZ = (1.5e6, 3.0e6)
# the middle of the limits with a 5 % margin on each, 1.58 to 2.85 MHz
CENTRE_HZ = math.sqrt(1.58e6 * 2.85e6)


class SurveyError(ValueError):
    pass


@dataclass
class Point:
    """One degree of one ramp: the counts the logic can hold, VCTRL's half and the loop."""

    corner: str
    n: int
    m: int
    start: float
    temp: float
    band: int
    counts: tuple
    above: bool
    bandwidth_hz: tuple
    peaking_db: tuple
    vctrl: float = math.nan
    vreg: float = math.nan

    def _read(self, values, current_ua, log):
        if not GRID_UA[0] <= current_ua <= GRID_UA[-1]:
            raise SurveyError(f"{current_ua:.3f} uA lies outside the survey's grid "
                              f"{GRID_UA[0]:g} to {GRID_UA[-1]:g} uA")
        values = np.asarray(values, dtype=float)
        if len(values) != len(GRID_UA) or not np.all(np.isfinite(values)):
            raise SurveyError(f"a point at {self.corner}, N {self.n} m {self.m}, {self.temp:g} C "
                              f"holds no finite value at every grid current")
        if log:
            return float(np.exp(np.interp(math.log(current_ua), np.log(GRID_UA), np.log(values))))
        return float(np.interp(math.log(current_ua), np.log(GRID_UA), values))

    def bandwidth(self, current_ua):
        return self._read(self.bandwidth_hz, current_ua, log=True)

    def peaking(self, current_ua):
        return self._read(self.peaking_db, current_ua, log=False)

    def needed_ua(self, bandwidth_hz=CENTRE_HZ):
        """Pump current that gives BANDWIDTH_HZ, read between the grid currents."""
        values = np.log(np.asarray(self.bandwidth_hz, dtype=float))
        if not np.all(np.diff(values) > 0):
            raise SurveyError(f"the bandwidth at {self.corner}, N {self.n} m {self.m}, "
                              f"{self.temp:g} C does not rise with the pump current")
        if not values[0] <= math.log(bandwidth_hz) <= values[-1]:
            raise SurveyError(f"{bandwidth_hz / 1e6:.3f} MHz lies outside the grid's bandwidths "
                              f"at {self.corner}, N {self.n} m {self.m}, {self.temp:g} C")
        return float(np.exp(np.interp(math.log(bandwidth_hz), values, np.log(GRID_UA))))


# POINTS OF THE RAMP
def locked_vctrl(blocks, n, m, band, temp):
    return blocks.curve(band, temp).solve(loop_model.check_ratio(n, m) * loop_model.F_REF)


def points(blocks, step):
    found = []
    for n, m, start, calibration, temp, path in pll.held(blocks, step):
        measured = blocks.at(temp)
        vctrl = locked_vctrl(blocks, n, m, path[-1], temp)
        counts = tuple(sorted(pll.count_range(calibration, path)))
        loops = [loop_model.closed_loop(blocks, n, m, 0, path[-1], temp, current / SETTING0_UA)
                 for current in GRID_UA]
        found.append(Point(blocks.corner, n, m, start, temp, path[-1], counts,
                           vctrl > measured.vpre_v, tuple(bw for bw, _ in loops),
                           tuple(peak for _, peak in loops), vctrl, vctrl * measured.ldo_gain))
    return found


def lock_points(found):
    """[corner, temp, N + m/4, VREG, needed current over setting 0's, VCTRL] of every point."""
    return [[point.corner, point.temp, point.n + point.m / 4, round(point.vreg, 6),
             round(point.needed_ua() / SETTING0_UA, 6), round(point.vctrl, 6)] for point in found]


# A PUMP THAT FOLLOWS VREG
def read_tracking(path, setting_column="up_vpre_ua"):
    """{(corner, temp): (VREG, mean of UP and DN at VPRE in A)} from a pump bias study table."""
    path = Path(path)
    if not path.is_file():
        raise SurveyError(f"no pump bias table {path}")
    grouped = {}
    with open(path, newline="") as table:
        rows = csv.DictReader(line for line in table if not line.startswith("#"))
        for row in rows:
            try:
                key = (row["corner"], float(row["temp_c"]))
                current = (float(row[setting_column]) + float(row["dn_vpre_ua"])) / 2 * 1e-6
                grouped.setdefault(key, []).append((float(row["vreg_v"]), current))
            except (KeyError, TypeError, ValueError) as garbled:
                raise SurveyError(f"{path}: a row is garbled ({garbled})") from garbled
    if not grouped:
        raise SurveyError(f"{path} holds no currents")
    return {key: tuple(np.array(column) for column in zip(*sorted(rows)))
            for key, rows in grouped.items()}


def tracked_current(table, corner, temp, vreg):
    """The table's current at VREG, linear in VREG and piecewise linear in temperature."""
    temps = sorted(known for name, known in table if name == corner)
    if len(temps) < 2 or not temps[0] <= temp <= temps[-1]:
        raise SurveyError(f"{corner} at {temp:g} C lies outside the table's temperatures {temps}")
    values = []
    for known in temps:
        grid, current = table[corner, known]
        if not grid[0] <= vreg <= grid[-1]:
            raise SurveyError(f"VREG {vreg:.4f} V lies outside the table at {corner}, {known:g} C")
        values.append(float(np.interp(vreg, grid, current)))
    return float(np.interp(temp, temps, values))


def tracking_ramp(blocks, step, table, setting):
    """Bandwidth and peaking of every ramp point with the pump at SETTING fed by the tracking
    bias: the model's pump current at that setting is scaled to the table's at the locked VREG."""
    found = []
    for n, m, start, calibration, temp, path in pll.held(blocks, step):
        measured = blocks.at(temp)
        vctrl = locked_vctrl(blocks, n, m, path[-1], temp)
        present = sum(measured.pump(setting, vctrl)) / 2
        scale = tracked_current(table, blocks.corner, temp, vctrl * measured.ldo_gain) / present
        bandwidth, peaking = loop_model.closed_loop(blocks, n, m, setting, path[-1], temp, scale)
        found.append((blocks.corner, n, m, start, temp, path[-1], bandwidth, peaking))
    return found


# LAWS
def geometric(lowest_ua, spacing, count):
    """COUNT settings from LOWEST_UA, each SPACING times the one below."""
    if not (lowest_ua > 0 and spacing > 1 and count >= 1):
        raise SurveyError("settings need a positive lowest current, a spacing above 1 and a count")
    return tuple(lowest_ua * spacing ** index for index in range(count))


def setting(law, count, above, shift, settings):
    """The law's setting for COUNT, SHIFT settings more above VPRE, within the pump's range."""
    index = law[min(count, len(law) - 1)] + (shift if above else 0)
    return min(max(index, 0), len(settings) - 1)


def fitted(found, settings, shift, margin):
    """A law (the setting for each count, never rising with it) that holds every point's
    bandwidth within the limits narrowed by MARGIN over its whole count range, or None."""
    if not found:
        raise SurveyError("no points to fit a law to")
    low, high = BANDWIDTH_LIMITS_HZ[0] * margin, BANDWIDTH_LIMITS_HZ[1] / margin
    top = max(point.counts[1] for point in found) + 1
    choices = range(-shift - 1, len(settings) + 1)
    allowed = [set(choices) for _ in range(top)]
    for point in found:
        good = {index for index in range(len(settings))
                if low <= point.bandwidth(settings[index]) <= high}
        kept = {base for base in choices
                if min(max(base + (shift if point.above else 0), 0), len(settings) - 1) in good}
        for count in range(point.counts[0], point.counts[1] + 1):
            allowed[count] &= kept

    # the largest base the counts below leave, so that the law never rises with the count
    law = []
    ceiling = max(choices)
    for count in range(top):
        open_ = [base for base in allowed[count] if base <= ceiling]
        if not open_:
            return None
        ceiling = max(open_)
        law.append(ceiling)
    return law


def best_margin(found, settings, shift, lowest=0.7, highest=1.3, halvings=20):
    """Widest margin that a law meets, by halving, with that law."""
    if fitted(found, settings, shift, lowest) is None:
        raise SurveyError(f"no law holds the points even at a margin of {lowest:g}")
    for _ in range(halvings):
        middle = (lowest + highest) / 2
        if fitted(found, settings, shift, middle) is None:
            highest = middle
        else:
            lowest = middle
    return lowest, fitted(found, settings, shift, lowest)


def judged(found, law, settings, shift):
    """Narrowest and widest bandwidth and the largest peaking under LAW, over every count."""
    bandwidths, peaks = [], []
    for point in found:
        for count in range(point.counts[0], point.counts[1] + 1):
            current = settings[setting(law, count, point.above, shift, settings)]
            bandwidths.append(point.bandwidth(current))
            peaks.append(point.peaking(current))
    return min(bandwidths), max(bandwidths), max(peaks)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="pump laws over the temperature ramp: the widest margin a law of the count "
                    "(and of VCTRL's half of the window) meets on saved parameter sets")
    parser.add_argument("blocks", nargs="+", help="saved parameter sets (tests/cases/blocks_*.json)")
    parser.add_argument("--step", type=float, default=5.0, help="ramp step in C")
    parser.add_argument("--lowest", type=float, default=13 * 10.0 / 41, help="lowest setting in uA")
    parser.add_argument("--spacing", type=float, default=1.05, help="ratio of neighbouring settings")
    parser.add_argument("--settings", type=int, default=24, help="number of settings")
    parser.add_argument("--shift", type=int, default=0, help="settings added above VPRE")
    parser.add_argument("--currents", help="the settings' currents in uA, with commas between "
                                           "them, in place of a geometric set")
    parser.add_argument("--lock-points", help="write each point's locked VREG and needed current "
                                              "to this file, and survey no law")
    parser.add_argument("--tracking", help="a pump bias study table: judge the pump fed by it at "
                                           "--setting instead of a law of the count")
    parser.add_argument("--setting", type=int, default=1, help="the setting the tracking table holds")
    args = parser.parse_args(argv)

    if args.tracking:
        table = read_tracking(args.tracking)
        judged_points = []
        for path in args.blocks:
            judged_points += tracking_ramp(loop_model.Blocks.load(path), args.step, table,
                                           args.setting)
        print(f"{len(judged_points)} points, pump at setting {args.setting} fed by {args.tracking}")
        for corner in sorted({point[0] for point in judged_points}) + [None]:
            chosen = [point for point in judged_points if corner in (None, point[0])]
            narrowest = min(point[6] for point in chosen)
            widest = max(point[6] for point in chosen)
            margin = min(narrowest / BANDWIDTH_LIMITS_HZ[0], BANDWIDTH_LIMITS_HZ[1] / widest)
            print(f"{corner or 'all'}: margin {margin:.4f}, bandwidth {narrowest / 1e6:.3f} to "
                  f"{widest / 1e6:.3f} MHz, peaking up to {max(point[7] for point in chosen):.3f} dB")
        return 0

    if args.currents:
        try:
            settings = tuple(float(value) for value in args.currents.split(","))
        except ValueError:
            raise SurveyError(f"currents {args.currents!r} are not numbers with commas between")
        if any(b <= a for a, b in zip(settings, settings[1:])) or settings[0] <= 0:
            raise SurveyError("the currents must be positive and rise from one setting to the next")
    else:
        settings = geometric(args.lowest, args.spacing, args.settings)
    found = []
    for path in args.blocks:
        found += points(loop_model.Blocks.load(path), args.step)
    if args.lock_points:
        command = "python3 scripts/gain_law_survey.py " + " ".join(argv if argv is not None
                                                                  else sys.argv[1:])
        record = {"generated": f"Generated by `{command.strip()}`; not edited by hand.",
                  "columns": ["corner", "temp_c", "ratio", "vreg_v", "need", "vctrl_v"],
                  "points": lock_points(found)}
        Path(args.lock_points).write_text(json.dumps(record) + "\n")
        return 0
    margin, law = best_margin(found, settings, args.shift)
    narrowest, widest, peaking = judged(found, law, settings, args.shift)
    steps = [count for count in range(1, len(law)) if law[count] != law[count - 1]]
    print(f"{len(found)} points, {len(settings)} settings {settings[0]:.3f} to {settings[-1]:.3f} uA "
          f"{args.spacing:g} apart, {args.shift} more above VPRE")
    print(f"margin {margin:.4f}: bandwidth {narrowest / 1e6:.3f} to {widest / 1e6:.3f} MHz, "
          f"peaking up to {peaking:.3f} dB")
    print(f"law: setting {law[0]} from count 0, one less at each of {steps}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SurveyError, pll.BenchError, loop_model.ModelError) as failure:
        print(f"survey failed: {failure}", file=sys.stderr)
        sys.exit(1)
