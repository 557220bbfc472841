"""What the logic must choose for a parameter set: bands, pump settings, corner temperatures."""

import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import icp_table  # noqa: E402
from model.loop_model import Blocks  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "dravik.limits.toml"
SEARCH_CYCLES = 128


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

    A band is right when its VPRE frequency is no more than two counts of the 128-cycle search
    farther from the target than the nearer band of the bracketing pair.
    """
    target = (n + m / 4) * icp_table.F_REF
    at_pre = [blocks.frequency(band, blocks.at(temp).vpre_v, temp) for band in range(64)]
    measured = blocks.at(temp)
    if target > at_pre[63]:
        return {63} if blocks.frequency(63, measured.vhi_v, temp) >= target else set()
    if target < at_pre[0]:
        return {0} if blocks.frequency(0, measured.vlo_v, temp) <= target else set()
    below = max(band for band in range(64) if at_pre[band] <= target)
    pair = [band for band in (below, below + 1) if band < 64]
    counts = {band: abs(at_pre[band] / target - 1) * SEARCH_CYCLES for band in pair}
    best = min(counts.values())
    return {band for band, count in counts.items() if count <= best + 2}


def band_delta(blocks, band, n, m, temp):
    measured = blocks.at(temp)
    return icp_table.delta_count(blocks.frequency(band, measured.vlo_v, temp),
                                 blocks.frequency(band, measured.vhi_v, temp), n, m)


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
