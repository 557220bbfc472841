#!/usr/bin/env python3
"""Parameter sets of the logic bench's special cases, derived from the corners' measured sets."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from expect import CASES  # noqa: E402
from model import icp_table  # noqa: E402
from model.loop_model import Blocks  # noqa: E402

SHORTFALL = 0.9          # fastest band at VHI over 600 MHz in the slow set
GAIN_RATIO = (11, 1)
GAIN_TEMP = 27.0


def top_frequency():
    n, m = icp_table.RATIOS[-1]
    return (n + m / 4) * icp_table.F_REF


def slow_bands(blocks):
    """Every band slowed until the fastest, at VHI and either temperature, is 10 % short of 600 MHz."""
    fastest = max(blocks.measured[temp].bands_hz[63, 2] for temp in blocks.temps)
    scale = SHORTFALL * top_frequency() / fastest
    record = blocks.to_dict()
    for values in record["at"].values():
        values["bands_hz"] = (np.array(values["bands_hz"]) * scale).tolist()
    record["generated"] = (f"tests/logic/make_cases.py from blocks_{blocks.corner}.json: every band "
                           f"frequency times {scale:.4f}")
    return Blocks.from_dict(record)


def gain_edge(blocks):
    """Tuning slopes scaled about VPRE so that the band nearest 562.5 MHz sits on a pick threshold."""
    n, m = GAIN_RATIO
    ratio = n + m / 4
    target = ratio * icp_table.F_REF
    measured = blocks.at(GAIN_TEMP)
    band = int(np.argmin(np.abs(measured.bands_hz[:, 1] - target)))
    low, high = blocks.frequency(band, measured.vlo_v, GAIN_TEMP), blocks.frequency(
        band, measured.vhi_v, GAIN_TEMP)
    delta = (high - low) * icp_table.GAIN_CYCLES / icp_table.F_REF / ratio
    threshold = min(icp_table.THRESHOLDS, key=lambda value: abs(value - delta))
    scale = threshold / delta
    record = blocks.to_dict()
    for values in record["at"].values():
        bands = np.array(values["bands_hz"])
        middle = bands[:, 1:2]
        values["bands_hz"] = (middle + (bands - middle) * scale).tolist()
    record["generated"] = (f"tests/logic/make_cases.py from blocks_{blocks.corner}.json: tuning "
                           f"about VPRE times {scale:.4f}, so band {band} counts {threshold} "
                           f"at {ratio:.2f} and {GAIN_TEMP:g} C")
    return Blocks.from_dict(record)


CASE_SETS = {"slow_bands": ("ss", slow_bands), "gain_edge": ("tt", gain_edge)}


def made(name):
    corner, derive = CASE_SETS[name]
    return derive(Blocks.load(CASES / f"blocks_{corner}.json"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(CASES))
    args = parser.parse_args(argv)
    for name in CASE_SETS:
        path = Path(args.out) / f"blocks_{name}.json"
        made(name).save(path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
