import math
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
# Each of the two gain counts is off by less than one edge, so a count this far from every
# threshold has one right setting.
COUNT_MARGIN = 8

# PUMP CASES
# Conditions inside the specification's ranges whose gain counts lie well inside a setting other
# than the one the corners' own temperatures give: parameter set and temperature.
PUMP_CASES = {
    "slow_cold": ("ss", -40.0),
    "fast_hot": ("ff", 125.0),
}
PUMP_RATIOS = ((9, 0), (11, 1), (12, 0))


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


def picked_icp(blocks, band, n, m, temp):
    """The table's own pick for the band's count difference."""
    return icp_table.pick(max(band_delta(blocks, band, n, m, temp), 0))


def threshold_margin(delta):
    """Edges that count difference DELTA may move either way before the pick changes."""
    return min(delta - threshold if delta >= threshold else threshold - 1 - delta
               for threshold in icp_table.THRESHOLDS)


def calibration(blocks, n, m, temp):
    """The logic's calibration on the set at TEMP, from the model's bit-exact mirror."""
    return gain_estimate.calibrate(blocks.at(temp).bands_hz, n, m)


def expected_icp(blocks, band, n, m, temp, spread=2):
    """Settings the table gives for the band's count difference, give or take SPREAD counts."""
    delta = band_delta(blocks, band, n, m, temp)
    return {icp_table.pick(max(value, 0)) for value in range(delta - spread, delta + spread + 1)}


def ideal_icp(blocks, band, n, m, temp):
    """Setting that brings the loop gain nearest its design value."""
    measured = blocks.at(temp)
    f_lo = blocks.frequency(band, measured.vlo_v, temp)
    f_hi = blocks.frequency(band, measured.vhi_v, temp)
    gains = [icp_table.loop_gain(setting, f_lo, f_hi, n, m, measured.vlo_v, measured.vhi_v,
                                 blocks.vdd_v) for setting in range(len(icp_table.SETTINGS_UA))]
    return min(range(len(gains)), key=lambda setting: abs(math.log(gains[setting])))
