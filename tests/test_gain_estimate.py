import math
from pathlib import Path

import pytest

from model import gain_estimate as ge
from model import loop_model as lm
from rtl_sim import ROOT, simulate

TARGET_HZ = 562.5e6
BENCH = ROOT / "tests" / "rtl" / "tb_gain_estimate.sv"


def table(centre, spread=0.13):
    """Bands 2 % apart with band CENTRE on 562.5 MHz at VPRE, VLO and VHI SPREAD either side."""
    return [[TARGET_HZ * 1.02 ** (band - centre) * (1 + side) for side in (-spread, 0, spread)]
            for band in range(ge.BANDS)]


# DIVIDER
def test_estimate_truncates_each_pass():
    assert ge.estimate(262, 1024) == 262
    assert ge.estimate(262, 1110) == 204
    assert 262 * (1024 / 1110) ** 3 > 205
    assert ge.estimate(262, 900, exponent=2) == 339
    assert ge.estimate(262, 512, exponent=1) == 524


def test_estimate_saturates_at_twelve_bits():
    assert ge.estimate(4095, 512) == 4095
    assert ge.estimate(300, 0) == 4095
    assert ge.estimate(0, 700) == 0
    assert ge.divide(3000, 1000) == 3072


@pytest.mark.parametrize("delta, count", [(-1, 1000), (4096, 1000), (262, -3), (262, 4096),
                                          (262.0, 1000), (True, 1000), (262, None), ("262", 1000)])
def test_estimate_refuses_garbled_counts(delta, count):
    with pytest.raises(ge.EstimateError):
        ge.estimate(delta, count)


def test_estimate_refuses_an_exponent_the_divider_cannot_take():
    with pytest.raises(ge.EstimateError):
        ge.estimate(262, 1000, exponent=4)


# SLOWED COUNT
def test_slowed_count_adds_eight_slopes_a_band_and_clamps():
    assert ge.slowed_count(1170, 43, 41, 3) == 1218
    assert ge.slowed_count(901, 38, 41, 3) == 829
    assert ge.slowed_count(100, 0, 63, 255) == 0
    assert ge.slowed_count(4000, 63, 0, 255) == 4095
    with pytest.raises(ge.EstimateError):
        ge.slowed_count(1170, 64, 41, 3)
    with pytest.raises(ge.EstimateError):
        ge.slowed_count(1170, 43, 41, 256)


def test_step_up_scales_the_vhi_count_and_step_down_the_vlo_count():
    calibration = ge.Calibration(band=41, count_lo=901, count_hi=1170, delta=269, slope=3)
    assert ge.step_estimate(calibration, 43, up=True) == 159
    assert ge.step_estimate(calibration, 43, up=False) == 336
    assert ge.step_estimate(calibration, 41, up=True) == ge.estimate(269, 1170)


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


# AGAINST THE RTL
def vectors():
    """Calibrations of the committed parameter sets, then the clamps and saturation."""
    found = []
    for corner in ("tt", "ss", "ff"):
        blocks = lm.Blocks.load(ROOT / "tests" / "cases" / f"blocks_{corner}.json")
        for temp in blocks.temps:
            for n, m in [(9, 0), (11, 1), (12, 0)]:
                calibration = ge.calibrate(blocks.at(temp).bands_hz, n, m)
                found.append((calibration, min(calibration.band + 5, 63)))
                found.append((calibration, max(calibration.band - 4, 0)))
    found += [(ge.Calibration(10, 0, 0, 0, 0), 10),
              (ge.Calibration(0, 901, 1170, 269, 200), 63),
              (ge.Calibration(63, 901, 1170, 269, 200), 0),
              (ge.Calibration(20, 300, 600, 4095, 0), 20),
              (ge.Calibration(20, 1000, 4095, 3095, 7), 21)]
    return found


def write_vectors(path, found, wrong=None):
    words = [len(found)]
    for index, (calibration, band) in enumerate(found):
        up = ge.step_estimate(calibration, band, up=True)
        down = ge.step_estimate(calibration, band, up=False)
        if index == wrong:
            up = (up + 1) % 4096
        words += [calibration.delta, calibration.count_lo, calibration.count_hi, calibration.band,
                  band, calibration.slope, up, down]
    path.mkdir(parents=True, exist_ok=True)
    (path / "gain_vectors.hex").write_text("\n".join(f"{word:03x}" for word in words) + "\n")


def test_mirror_matches_the_rtl_estimates(tmp_path):
    found = vectors()
    assert len(found) == 41 and len({ge.step_estimate(c, b, True) for c, b in found}) > 20
    write_vectors(tmp_path, found)
    assert simulate(BENCH, "mismatches", tmp_path) == 0


def test_rtl_comparison_counts_a_wrong_vector(tmp_path):
    found = vectors()[:6]
    write_vectors(tmp_path, found, wrong=3)
    assert simulate(BENCH, "mismatches", tmp_path) == 1


def test_rtl_comparison_fails_without_vectors(tmp_path):
    assert simulate(BENCH, "mismatches", tmp_path) > 0
    assert not Path(tmp_path / "gain_vectors.hex").exists()
