import math
from pathlib import Path

import pytest

from model import gain_estimate as ge
from model import loop_model as lm

TARGET_HZ = 562.5e6


def table(centre, spread=0.13):
    """Bands 2 % apart with band CENTRE on 562.5 MHz at VPRE, VLO and VHI SPREAD either side."""
    return [[TARGET_HZ * 1.02 ** (band - centre) * (1 + side) for side in (-spread, 0, spread)]
            for band in range(ge.BANDS)]


# CALIBRATION COUNTS
def test_calibration_takes_the_nearer_band_of_the_bracket():
    assert ge.calibrate(table(40.4), 11, 1) == ge.Calibration(41, 901, 1170, 269, 3)
    assert ge.calibrate(table(40.2), 11, 1).band == 40
    assert ge.calibrate(table(40.3), 11, 1).band == 40


def test_calibration_counts_follow_the_ratio():
    at_nine = ge.calibrate([[f * 9 / 11.25 for f in row] for row in table(40.4)], 9, 0)
    assert at_nine == ge.calibrate(table(40.4), 11, 1)


def test_end_bands_have_no_slope_and_fail_out_of_reach():
    top = ge.calibrate(table(64.5), 11, 1)
    assert top.band == 63 and top.slope == 0 and top.count_hi > 1024
    bottom = ge.calibrate(table(-1), 11, 1)
    assert bottom.band == 0 and bottom.slope == 0 and bottom.count_lo < 1024
    assert ge.calibrate(table(70), 11, 1) is None
    assert ge.calibrate(table(-8), 11, 1) is None


def test_gain_counts_take_what_the_counts_see_behind_the_preset():
    plans = []

    def short(band, plan):
        plans.append((band, tuple(plan)))
        f_lo, _, f_hi = table(40.4)[band]
        return [f_lo * 1.01 if level == "lo" else f_hi * 0.99 for level, _ in plan]

    calibration = ge.calibrate(table(40.4), 11, 1, counted=short)
    assert plans == [(41, ge.GAIN_PLAN)]
    assert ge.GAIN_PLAN == (("lo", 1024), ("hi", 1024))
    f_lo, _, f_hi = table(40.4)[41]
    assert calibration.count_lo == ge.edges(f_lo * 1.01, 11, 1, 1024) == 910
    assert calibration.count_hi == ge.edges(f_hi * 0.99, 11, 1, 1024) == 1159
    assert calibration.delta == 249 and calibration.band == 41 and calibration.slope == 3


def test_an_end_band_recount_sees_its_own_count_first():
    seen = []

    def recount(band, plan):
        seen.append((band, [level for level, _ in plan], [cycles for _, cycles in plan]))
        f_lo, _, f_hi = table(64.5)[band]
        return [f_hi * 0.5, f_lo, f_hi]

    assert ge.calibrate(table(64.5), 11, 1, counted=recount) is None
    assert seen == [(63, ["hi", "lo", "hi"], [128, 1024, 1024])]
    seen.clear()
    bottom = ge.calibrate(table(-1), 11, 1,
                          counted=lambda band, plan: seen.append(plan) or [1.0, 500e6, 600e6])
    assert [level for level, _ in seen[0]] == ["lo", "lo", "hi"]
    assert bottom.band == 0 and bottom.delta == math.floor(600e6 * 1024 / 50e6 / 11.25) - \
        math.floor(500e6 * 1024 / 50e6 / 11.25)


def test_a_count_source_that_gives_the_wrong_number_fails():
    with pytest.raises(ge.EstimateError):
        ge.calibrate(table(40.4), 11, 1, counted=lambda band, plan: [600e6])


def test_calibration_refuses_a_garbled_table():
    with pytest.raises(ge.EstimateError):
        ge.calibrate(table(40.4)[:63], 11, 1)
    broken = table(40.4)
    broken[32][1] = math.nan
    with pytest.raises(ge.EstimateError):
        ge.calibrate(broken, 11, 1)
    with pytest.raises(ValueError):
        ge.calibrate(table(40.4), 12, 1)
