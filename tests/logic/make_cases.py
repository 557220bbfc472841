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
GAIN_RATIO = (11, 1)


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


def gain_edge(blocks):
    """Tuning slopes scaled about VPRE so that the lowest band the search may end on for 562.5 MHz
    sits on a pick threshold."""
    n, m = GAIN_RATIO
    ratio = n + m / 4
    temp = corner_temps()[blocks.corner]
    measured = blocks.at(temp)
    band = min(expected_bands(blocks, n, m, temp))
    low, high = blocks.frequency(band, measured.vlo_v, temp), blocks.frequency(
        band, measured.vhi_v, temp)
    delta = (high - low) * icp_table.GAIN_CYCLES / icp_table.F_REF / ratio
    threshold = min(icp_table.THRESHOLDS, key=lambda value: abs(value - delta))
    scale = threshold / delta
    record = blocks.to_dict()
    for values in record["at"].values():
        bands = np.array(values["bands_hz"], dtype=float)
        middle = bands[:, 1:2]
        for name in ("bands_hz", "reach_hz"):
            values[name] = (middle + (np.array(values[name], dtype=float) - middle) * scale).tolist()
    record["generated"] = (f"tests/logic/make_cases.py from blocks_{blocks.corner}.json: tuning "
                           f"about VPRE times {scale:.4f}, so band {band} counts {threshold} "
                           f"at {ratio:.2f} and {temp:g} C")
    return Blocks.from_dict(record)


CASE_SETS = {"slow_bands": ("ss", slow_bands), "fast_bands": ("ff", fast_bands),
             "end_band": ("ss", end_band), "gain_edge": ("tt", gain_edge)}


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
