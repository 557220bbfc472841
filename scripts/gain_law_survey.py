#!/usr/bin/env python3

import argparse
import csv
import itertools
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pll  # noqa: E402
from model import icp_table  # noqa: E402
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
    unit_a: float = math.nan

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
                           tuple(peak for _, peak in loops), vctrl, vctrl * measured.ldo_gain,
                           sum(measured.pump(0, vctrl)) / 2))
    return found


def lock_points(found):
    """[corner, temp, N + m/4, VREG, needed current over setting 0's design value, VCTRL] of every
    point. The grid scales setting 0's measured current at the point, which follows VREG on the
    tracked leg, so the needed current is taken back to amperes through it."""
    rows = []
    for point in found:
        if not (math.isfinite(point.unit_a) and point.unit_a > 0):
            raise SurveyError(f"a point at {point.corner}, N {point.n} m {point.m}, "
                              f"{point.temp:g} C has no setting 0 current")
        needed_a = point.needed_ua() / SETTING0_UA * point.unit_a
        rows.append([point.corner, point.temp, point.n + point.m / 4, round(point.vreg, 6),
                     round(needed_a / (SETTING0_UA * 1e-6), 6), round(point.vctrl, 6)])
    return rows


# THE GAIN CHECK
# The check moves the pump off FIXED_SETTING only when the gain count leaves its bounds. The survey
# scales the tracked current, or the ring's gain about VPRE, by each of SCALES and reads what the
# check does. ff's narrowest point is also read at the leg's 3 sigma low current.
SCALES = (0.8, 1.25)
LEG_LOW = 0.88
MARGIN_LIMITS_HZ = (1.58e6, 2.85e6)
PEAKING_LIMIT_DB = 2.0


def ring_scaled(blocks, scale):
    """BLOCKS with every band's tuning about VPRE (and its reach) times SCALE."""
    record = blocks.to_dict()
    for values in record["at"].values():
        bands = np.array([[math.nan if value is None else value for value in row]
                          for row in values["bands_hz"]], dtype=float)
        reach = np.array([[math.nan if value is None else value for value in row]
                          for row in values["reach_hz"]], dtype=float)
        centre = bands[:, 1:2]
        bands = centre + scale * (bands - centre)
        reach = centre + scale * (reach - centre)
        # a floor that the scaled slope takes below 0 Hz is left out, as an unmeasured entry
        reach[reach <= 0] = math.nan
        values["bands_hz"] = [[None if math.isnan(value) else float(value) for value in row]
                              for row in bands]
        values["reach_hz"] = [[None if math.isnan(value) else float(value) for value in row]
                              for row in reach]
    record["generated"] = f"{blocks.generated} Ring's gain about VPRE times {scale:g}."
    return loop_model.Blocks.from_dict(record)


@dataclass
class Checked:
    """One ramp point under the check: the counts' range, the settings it gives and each one's loop."""

    corner: str
    case: str
    n: int
    m: int
    start: float
    temp: float
    band: int
    counts: tuple
    settings: tuple
    loops: dict

    @property
    def fixed(self):
        return self.loops[icp_table.FIXED_SETTING]

    def checked(self):
        return [self.loops[setting] for setting in self.settings]


def check_settings(counts, bounds=None):
    """Settings that the check (at BOUNDS, low and high, or the table's) gives over COUNTS."""
    low, high = bounds or (icp_table.CHECK_LOW, icp_table.CHECK_HIGH)
    fixed = icp_table.FIXED_SETTING
    found = set()
    if counts[0] < low:
        found.add(fixed + 1)
    if counts[1] > high:
        found.add(fixed - 1)
    if counts[1] >= low and counts[0] <= high:
        found.add(fixed)
    return tuple(sorted(found))


def checked_points(blocks, step, case, current=1.0, every=False):
    """Every ramp point with the pump's currents times CURRENT, at the fixed setting and at each
    setting that the check gives over the counts' error (at the fixed setting and one either side
    with EVERY, so that other bounds can be judged)."""
    found = []
    fixed = icp_table.FIXED_SETTING
    for n, m, start, calibration, temp, path in pll.held(blocks, step):
        low, high = pll.count_range(calibration, path)
        settings = check_settings((low, high))
        wanted = {fixed - 1, fixed, fixed + 1} if every else set(settings) | {fixed}
        loops = {setting: loop_model.closed_loop(blocks, n, m, setting, path[-1], temp, current)
                 for setting in wanted}
        found.append(Checked(blocks.corner, case, n, m, start, temp, path[-1], (low, high),
                             settings, loops))
    return found


def rechecked(found, bounds):
    """FOUND with the settings that the check at BOUNDS gives."""
    return [replace(point, settings=check_settings(point.counts, bounds)) for point in found]


def summary(found, checked):
    """Narrowest and widest bandwidth and the largest peaking, under the check or at the fixed
    setting, and the points that the check moves."""
    loops = [loop for point in found for loop in (point.checked() if checked else [point.fixed])]
    if not loops:
        raise SurveyError("no points to judge")
    bandwidths = [bandwidth for bandwidth, _ in loops]
    moved = sum(1 for point in found if point.settings != (icp_table.FIXED_SETTING,))
    return min(bandwidths), max(bandwidths), max(peak for _, peak in loops), moved


def meets(low, high, peaking, limits=MARGIN_LIMITS_HZ):
    return limits[0] <= low and high <= limits[1] and peaking <= PEAKING_LIMIT_DB


def cover(found):
    """Counts over which the fixed setting holds every point within the margin, taking the
    bandwidth as straight in the ring's gain and the count as straight in it too."""
    lowest, highest = 0.0, math.inf
    for point in found:
        bandwidth, _ = point.fixed
        middle = (point.counts[0] + point.counts[1]) / 2
        lowest = max(lowest, middle * MARGIN_LIMITS_HZ[0] / bandwidth)
        highest = min(highest, middle * MARGIN_LIMITS_HZ[1] / bandwidth)
    return lowest, highest


def search_bounds(rows, lows, highs):
    """Bounds that move no nominal point off the fixed setting and meet every nominal row within
    the margin, and then meet the most other rows, the narrowest bounds breaking a tie; with the
    rows they meet."""
    fixed = icp_table.FIXED_SETTING
    tables = []
    for corner, name, found in rows:
        low_count = np.array([point.counts[0] for point in found])
        high_count = np.array([point.counts[1] for point in found])
        loops = {setting: np.array([point.loops[setting] for point in found])
                 for setting in (fixed - 1, fixed, fixed + 1)}
        tables.append((corner, name, low_count, high_count, loops))
    best = None
    for low, high in itertools.product(lows, highs):
        if low >= high:
            continue
        met, margins = [], []
        for corner, name, low_count, high_count, loops in tables:
            taken = {fixed + 1: low_count < low, fixed - 1: high_count > high,
                     fixed: (high_count >= low) & (low_count <= high)}
            if name == "nominal" and (np.any(taken[fixed + 1]) or np.any(taken[fixed - 1])):
                break
            narrowest = min(np.min(loops[k][taken[k], 0], initial=np.inf) for k in taken)
            widest = max(np.max(loops[k][taken[k], 0], initial=-np.inf) for k in taken)
            peaking = max(np.max(loops[k][taken[k], 1], initial=-np.inf) for k in taken)
            good = meets(narrowest, widest, peaking)
            if name == "nominal" and not good:
                break
            if good:
                met.append((corner, name))
        else:
            score = (len(met), low - high)
            if best is None or score > best[0]:
                best = (score, (low, high), met)
    if best is None:
        raise SurveyError("no bounds keep every nominal point at the fixed setting and its row")
    return best[1], best[2]


def check_survey(sets, step, leg_low=LEG_LOW, log=print, search=None):
    """The nominal sets, the tracked current and the ring's gain scaled, and ff's narrowest point
    at the leg's low current: each under the check and at the fixed setting alone. SEARCH, a pair
    of ranges of the low and high bound, also finds the bounds that meet the most rows."""
    rows = []
    nominal = []
    for blocks in sets:
        cases = [("nominal", blocks, 1.0)]
        cases += [(f"current x{scale:g}", blocks, scale) for scale in SCALES]
        cases += [(f"ring gain x{scale:g}", ring_scaled(blocks, scale), 1.0) for scale in SCALES]
        if blocks.corner == "ff":
            cases.append((f"current x{leg_low:g}", blocks, leg_low))
        for name, model, current in cases:
            found = checked_points(model, step, name, current, every=search is not None)
            if name == "nominal":
                nominal += found
            rows.append((blocks.corner, name, found))
    counts = (min(point.counts[0] for point in nominal), max(point.counts[1] for point in nominal))
    log(f"check {icp_table.CHECK_LOW} to {icp_table.CHECK_HIGH}, fixed setting "
        f"{icp_table.FIXED_SETTING}; the nominal counts with their error run {counts[0]} to "
        f"{counts[1]}")
    lowest, highest = cover(nominal)
    log(f"the fixed setting holds every nominal point for counts from {lowest:.0f} to {highest:.0f}"
        f" (bandwidth and count straight in the ring's gain)")
    log("corner  case                points  counts     moved  fixed setting (MHz, dB)        "
        "under the check (MHz, dB)")
    for corner, name, found in rows:
        fixed, held = summary(found, False), summary(found, True)
        low = min(point.counts[0] for point in found)
        high = max(point.counts[1] for point in found)
        log(f"{corner:6s}  {name:18s}  {len(found):6d}  {low:3d}-{high:3d}  {held[3]:6d}"
            f"  {fixed[0] / 1e6:.3f}-{fixed[1] / 1e6:.3f} {fixed[2]:.2f}"
            f" {'met' if meets(*fixed[:3]) else 'MISSED':6s}"
            f"  {held[0] / 1e6:.3f}-{held[1] / 1e6:.3f} {held[2]:.2f}"
            f" {'met' if meets(*held[:3]) else 'MISSED'}")
    if search is None:
        return counts, (lowest, highest), rows, None
    bounds, met = search_bounds(rows, *search)
    log(f"bounds {bounds[0]} to {bounds[1]} meet every nominal row and {len(met)} rows in all: "
        + ", ".join(f"{corner} {name}" for corner, name in met))
    for corner, name, found in rows:
        held = summary(rechecked(found, bounds), True)
        log(f"{corner:6s}  {name:18s}  under {bounds[0]} to {bounds[1]}: {held[3]:4d} moved,"
            f" {held[0] / 1e6:.3f}-{held[1] / 1e6:.3f} MHz, {held[2]:.2f} dB"
            f" {'met' if meets(*held[:3]) else 'MISSED'}")
    return counts, (lowest, highest), rows, bounds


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
    parser.add_argument("--check", action="store_true",
                        help="judge the gain check on the sets, with the tracked current and the "
                             "ring's gain scaled, instead of a law")
    parser.add_argument("--leg-low", type=float, default=LEG_LOW,
                        help="the leg's low current over its mean, read at ff")
    parser.add_argument("--search", action="store_true",
                        help="with --check, also find the bounds that meet the most rows")
    args = parser.parse_args(argv)

    if args.check:
        search = (range(100, 302, 2), range(200, 504, 4)) if args.search else None
        check_survey([loop_model.Blocks.load(path) for path in args.blocks], args.step,
                     args.leg_low, search=search)
        return 0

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
