import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import gain_estimate, icp_table  # noqa: E402
from model.loop_model import Blocks  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "dravik.limits.toml"
SEARCH_CYCLES = 128
# Each of the two gain counts is off by less than one edge, so a count this far from both bounds
# of the check has one right setting.
COUNT_MARGIN = 8


def ratio_code(n, m):
    return (m << 4) | n


def corner_temps():
    """Temperature of each signoff corner, as the limits file sets it."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return {corner["name"]: float(corner["temp"]) for corner in corners}


def load_blocks(name):
    return Blocks.load(CASES / f"blocks_{name}.json")


# EXPECTED CHOICES
def expected_bands(blocks, n, m, temp):
    """Bands the search may end on, or an empty set where only CAL_FAIL is right.

    Each 128-cycle count is off by less than one edge, so a band is right when its VPRE frequency
    is at most two counts farther from the target than the nearest band's.
    """
    target = (n + m / 4) * icp_table.F_REF
    measured = blocks.at(temp)
    at_pre = [blocks.frequency(band, measured.vpre_v, temp) for band in range(64)]
    if target > at_pre[63]:
        return {63} if blocks.frequency(63, measured.vhi_v, temp) >= target else set()
    if target < at_pre[0]:
        return {0} if blocks.frequency(0, measured.vlo_v, temp) <= target else set()
    counts = [abs(frequency / target - 1) * SEARCH_CYCLES for frequency in at_pre]
    best = min(counts)
    return {band for band, count in enumerate(counts) if count <= best + 2}


def band_delta(blocks, band, n, m, temp):
    measured = blocks.at(temp)
    return icp_table.delta_count(blocks.frequency(band, measured.vlo_v, temp),
                                 blocks.frequency(band, measured.vhi_v, temp), n, m)


def checked_icp(blocks, band, n, m, temp):
    """The gain check's own setting for the band's count difference."""
    return icp_table.check(max(band_delta(blocks, band, n, m, temp), 0))


def check_margin(delta):
    """Edges that count difference DELTA may move either way before the check's setting changes."""
    low, high = icp_table.CHECK_LOW, icp_table.CHECK_HIGH
    below = delta - low if delta >= low else low - 1 - delta
    above = high - delta if delta <= high else delta - high - 1
    return min(below, above)


def calibration(blocks, n, m, temp):
    """The logic's calibration on the set at TEMP, from the model's bit-exact mirror."""
    return gain_estimate.calibrate(blocks.at(temp).bands_hz, n, m)


def expected_icp(blocks, band, n, m, temp, spread=2):
    """Settings the gain check gives for the band's count difference, give or take SPREAD counts."""
    delta = band_delta(blocks, band, n, m, temp)
    return {icp_table.check(max(value, 0)) for value in range(delta - spread, delta + spread + 1)}
