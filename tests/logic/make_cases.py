#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from expect import CASES, corner_temps, expected_bands  # noqa: E402
from model import icp_table  # noqa: E402
from model.loop_model import Blocks  # noqa: E402

SHORTFALL = 0.9          # reach of the end band over the ratio it misses


def ratio_frequency(index):
    n, m = icp_table.RATIOS[index]
    return (n + m / 4) * icp_table.F_REF


def scaled(blocks, scale, why):
    record = blocks.to_dict()
    for values in record["at"].values():
        for name in ("bands_hz", "reach_hz"):
            values[name] = (np.array(values[name], dtype=float) * scale).tolist()
    record["generated"] = (f"tests/logic/make_cases.py from blocks_{blocks.corner}.json: every band "
                           f"frequency times {scale:.4f}, {why}")
    return Blocks.from_dict(record)


def slow_bands(blocks):
    fastest = max(blocks.measured[temp].bands_hz[63, 2] for temp in blocks.temps)
    return scaled(blocks, SHORTFALL * ratio_frequency(-1) / fastest,
                  "so that band 63 at VHI is 10 % short of 600 MHz at either temperature")


def fast_bands(blocks):
    slowest = min(blocks.measured[temp].bands_hz[0, 0] for temp in blocks.temps)
    return scaled(blocks, ratio_frequency(0) / SHORTFALL / slowest,
                  "so that band 0 at VLO is 11 % over 450 MHz at either temperature")


def end_band(blocks):
    """600 MHz halfway between band 63's frequencies at VPRE and VHI, at the corner's temperature."""
    temp = corner_temps()[blocks.corner]
    measured = blocks.at(temp)
    middle = (blocks.frequency(63, measured.vpre_v, temp)
              + blocks.frequency(63, measured.vhi_v, temp)) / 2
    return scaled(blocks, ratio_frequency(-1) / middle,
                  f"so that band 63 reaches 600 MHz only above VPRE at {temp:g} C")


def tuned(blocks, scale, why):
    """The set with every band's tuning about VPRE times SCALE, so the search keeps its bands."""
    record = blocks.to_dict()
    for values in record["at"].values():
        bands = np.array(values["bands_hz"], dtype=float)
        middle = bands[:, 1:2]
        for name in ("bands_hz", "reach_hz"):
            values[name] = (middle + (np.array(values[name], dtype=float) - middle) * scale).tolist()
    record["generated"] = (f"tests/logic/make_cases.py from blocks_{blocks.corner}.json: tuning "
                           f"about VPRE times {scale:.4f}, {why}")
    return Blocks.from_dict(record)


CASE_SETS = {"slow_bands": ("ss", slow_bands), "fast_bands": ("ff", fast_bands),
             "end_band": ("ss", end_band)}

# GAIN CHECK SETS
# A corner's set with its tuning scaled so that the gain count lies CHECK_SPAN beyond a bound of
# the check at one ratio and temperature. The bench makes them in memory from the committed set,
# so they follow the corner's characterisation and the check's bounds.
CHECK_SPAN = 0.15
CHECK_SETS = {"slow_gain": ("tt", "low"), "fast_gain": ("tt", "high"),
              "slow_ramp": ("ff", "low")}


def check_temp(name):
    """Temperature at which a check set counts: the corner's own, or the cold end for the ramp."""
    corner, _ = CHECK_SETS[name]
    blocks = Blocks.load(CASES / f"blocks_{corner}.json")
    return min(blocks.temps) if name == "slow_ramp" else corner_temps()[corner]


def mean_delta(blocks, n, m, temp):
    """Gain count, unrounded, averaged over the bands the search may end on."""
    measured = blocks.at(temp)
    bands = expected_bands(blocks, n, m, temp)
    if not bands:
        raise ValueError(f"the {blocks.corner} set does not reach {n + m / 4:.2f} at {temp:g} C")
    deltas = [(blocks.frequency(band, measured.vhi_v, temp)
               - blocks.frequency(band, measured.vlo_v, temp))
              * icp_table.GAIN_CYCLES / icp_table.F_REF / (n + m / 4) for band in bands]
    return sum(deltas) / len(deltas)


def check_set(name, n, m):
    """Check set NAME scaled at ratio N + m/4."""
    corner, side = CHECK_SETS[name]
    blocks = Blocks.load(CASES / f"blocks_{corner}.json")
    temp = check_temp(name)
    if side == "low":
        target, where = icp_table.CHECK_LOW * (1 - CHECK_SPAN), "below CHECK_LOW"
    else:
        target, where = icp_table.CHECK_HIGH * (1 + CHECK_SPAN), "above CHECK_HIGH"
    scale = target / mean_delta(blocks, n, m, temp)
    return tuned(blocks, scale, f"so the gain count at {n + m / 4:.2f} and {temp:g} C is "
                                f"{target:.1f}, {where}")


def made(name):
    corner, derive = CASE_SETS[name]
    return derive(Blocks.load(CASES / f"blocks_{corner}.json"))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="parameter sets of the logic bench's special cases, from the corners' measured sets")
    parser.add_argument("--out", default=str(CASES))
    args = parser.parse_args(argv)
    for name in CASE_SETS:
        path = Path(args.out) / f"blocks_{name}.json"
        made(name).save(path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
