#!/usr/bin/env python3

import argparse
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


# POINTS OF THE RAMP
def points(blocks, step):
    found = []
    for n, m, start, calibration, temp, path in pll.held(blocks, step):
        measured = blocks.at(temp)
        vctrl = blocks.curve(path[-1], temp).solve(loop_model.check_ratio(n, m) * loop_model.F_REF)
        counts = tuple(sorted(pll.count_range(calibration, path)))
        loops = [loop_model.closed_loop(blocks, n, m, 0, path[-1], temp, current / SETTING0_UA)
                 for current in GRID_UA]
        found.append(Point(blocks.corner, n, m, start, temp, path[-1], counts,
                           vctrl > measured.vpre_v, tuple(bw for bw, _ in loops),
                           tuple(peak for _, peak in loops)))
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
    args = parser.parse_args(argv)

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
