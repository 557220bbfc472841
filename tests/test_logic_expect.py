import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from expect import (band_delta, calibration, check_margin, checked_icp,  # noqa: E402
                    corner_temps, expected_bands, expected_icp, load_blocks)
from make_cases import mean_delta  # noqa: E402
from model import icp_table  # noqa: E402
from model import loop_model as lm  # noqa: E402

LEVELS = (0.665, 0.700, 0.735)
TARGET = 562.5e6
TEMP = 27.0


def blocks(step=1.04, scale=1.0, kvco=1.8e9):
    bands = []
    for band in range(lm.BANDS):
        f_pre = TARGET * scale * step ** (band - 44)
        bands.append([f_pre * (1 + kvco / TARGET * (v - LEVELS[1])) for v in LEVELS])
    record = {"vlo_v": LEVELS[0], "vpre_v": LEVELS[1], "vhi_v": LEVELS[2],
              "pump_up_a": [[5e-6] * 4] * 3, "pump_dn_a": [[5e-6] * 4] * 3,
              "compliance_v": [0.0, 1.2], "compliance_up_a": [[5e-6] * 4, [0.0] * 4],
              "compliance_dn_a": [[0.0] * 4, [5e-6] * 4], "r_ohm": 10e3, "c1_f": 90e-12,
              "c2_f": 5e-12, "preset_ohm": 10e3, "ldo_gain": 4 / 3, "ldo_pole_hz": 40e6,
              "dropout_v": 0.03, "reset_up_s": 2e-10, "reset_dn_s": 2e-10, "bands_hz": bands,
              "reach_v": [0.63, (1.2 - 0.03) / (4 / 3)], "reach_hz": [[None, None]] * lm.BANDS}
    return lm.Blocks.from_dict({"version": lm.VERSION, "corner": "tt", "vdd_v": 1.2,
                                "at": {"-40": record, "125": record}})


# BANDS
def test_a_band_on_the_target_is_the_only_choice():
    assert expected_bands(blocks(), 11, 1, TEMP) == {44}


@pytest.mark.parametrize("scale, band", [(1 / 1.005, 44), (1.005, 44), (1 / 1.035, 45),
                                         (1.035, 43)])
def test_the_nearer_band_of_the_bracket_is_chosen(scale, band):
    # half a percent is 0.64 counts of 128, the other band about 4.4 counts away
    assert expected_bands(blocks(scale=scale), 11, 1, TEMP) == {band}


def test_both_bands_of_a_close_bracket_are_right():
    # 1 % steps: 0.45 % and 0.55 % away, and 1.45 % and 1.56 % beyond them, all within two counts
    assert expected_bands(blocks(step=1.01, scale=1 / 1.0045), 11, 1, TEMP) == {43, 44, 45, 46}


def test_a_band_outside_the_bracket_within_two_counts_is_right():
    # 1.2 % steps: band 44 is 0.2 % slow, band 43 1.4 % slow (1.5 counts farther)
    assert expected_bands(blocks(step=1.012, scale=1 / 1.002), 11, 1, TEMP) == {43, 44, 45}
    # 2 % steps: band 43 is 2.2 % slow, 2.6 counts farther than band 44
    assert expected_bands(blocks(step=1.02, scale=1 / 1.002), 11, 1, TEMP) == {44}


def test_an_end_band_that_reaches_at_the_window_edge_is_right():
    fast_end = 1.04 ** 19
    assert expected_bands(blocks(scale=1 / fast_end / 1.05), 11, 1, TEMP) == {63}
    assert expected_bands(blocks(scale=1.04 ** 44 * 1.05), 11, 1, TEMP) == {0}


def test_bands_that_cannot_reach_leave_only_a_calibration_failure():
    fast_end = 1.04 ** 19
    assert expected_bands(blocks(scale=1 / fast_end / 1.2), 11, 1, TEMP) == set()
    assert expected_bands(blocks(scale=1.04 ** 44 * 1.2), 11, 1, TEMP) == set()


# PUMP SETTINGS
def kvco_for(delta, ratio=11.25):
    return delta * icp_table.F_REF * ratio / icp_table.GAIN_CYCLES / (LEVELS[2] - LEVELS[0])


def test_a_count_inside_the_bounds_has_the_fixed_setting_alone():
    middle = (icp_table.CHECK_LOW + icp_table.CHECK_HIGH) // 2
    settings = expected_icp(blocks(kvco=kvco_for(middle + 0.5)), 44, 11, 1, TEMP)
    assert settings == {icp_table.FIXED_SETTING}


@pytest.mark.parametrize("bound, pair", [("CHECK_LOW", (1, 0)), ("CHECK_HIGH", (0, -1))])
def test_a_count_on_a_bound_allows_both_settings(bound, pair):
    count = getattr(icp_table, bound)
    settings = expected_icp(blocks(kvco=kvco_for(count + 0.5)), 44, 11, 1, TEMP)
    assert settings == {icp_table.FIXED_SETTING + step for step in pair}


@pytest.mark.parametrize("offset, step", [(-30, 1), (30, 0)])
def test_a_count_beyond_the_low_bound_takes_the_setting_above(offset, step):
    delta = icp_table.CHECK_LOW + offset
    assert checked_icp(blocks(kvco=kvco_for(delta + 0.5)), 44, 11, 1, TEMP) \
        == icp_table.FIXED_SETTING + step


@pytest.mark.parametrize("offset, step", [(30, -1), (-30, 0)])
def test_a_count_beyond_the_high_bound_takes_the_setting_below(offset, step):
    delta = icp_table.CHECK_HIGH + offset
    assert checked_icp(blocks(kvco=kvco_for(delta + 0.5)), 44, 11, 1, TEMP) \
        == icp_table.FIXED_SETTING + step


def test_the_count_follows_the_ratio():
    # the same band counts 11.25/9 times the edges at 9.00
    tuning = blocks(kvco=kvco_for(300.5))
    assert band_delta(tuning, 44, 11, 1, TEMP) in (300, 301)
    assert band_delta(tuning, 44, 9, 0, TEMP) in (375, 376)


# INPUTS
def test_corner_temperatures_come_from_the_limits():
    assert corner_temps() == {"tt": 27.0, "ss": 125.0, "ff": -40.0}


def test_a_missing_parameter_set_fails():
    with pytest.raises(lm.ModelError):
        load_blocks("nokit")


# CHECK MARGIN
@pytest.mark.parametrize("delta, margin", [(150, 0), (149, 0), (142, 7), (158, 8), (200, 50),
                                           (392, 0), (393, 0), (384, 8), (401, 8), (0, 149)])
def test_the_margin_is_the_distance_to_the_nearer_bound(delta, margin, monkeypatch):
    monkeypatch.setattr(icp_table, "CHECK_LOW", 150)
    monkeypatch.setattr(icp_table, "CHECK_HIGH", 392)
    assert check_margin(delta) == margin


def test_the_margin_takes_the_nearer_bound_in_either_order(monkeypatch):
    # 260 lies 110 above 150 and 132 below 392, 300 lies 150 above and 92 below
    monkeypatch.setattr(icp_table, "CHECK_LOW", 150)
    monkeypatch.setattr(icp_table, "CHECK_HIGH", 392)
    assert check_margin(260) == 110
    assert check_margin(300) == 92


def test_a_garbled_count_has_no_margin():
    with pytest.raises(TypeError):
        check_margin(None)


def test_the_bench_reads_the_check_from_the_table(monkeypatch):
    tuning = blocks(kvco=kvco_for(200.5))
    assert checked_icp(tuning, 44, 11, 1, TEMP) == icp_table.FIXED_SETTING
    monkeypatch.setattr(icp_table, "CHECK_LOW", 210)
    assert checked_icp(tuning, 44, 11, 1, TEMP) == icp_table.FIXED_SETTING + 1
    monkeypatch.setattr(icp_table, "CHECK_HIGH", 190)
    monkeypatch.setattr(icp_table, "CHECK_LOW", 100)
    assert checked_icp(tuning, 44, 11, 1, TEMP) == icp_table.FIXED_SETTING - 1


# MEAN COUNT OF THE CHECK SETS
def test_the_mean_count_is_the_unrounded_count_of_the_band():
    assert mean_delta(blocks(kvco=kvco_for(300.5)), 11, 1, TEMP) == pytest.approx(300.5)


def test_the_mean_count_averages_every_band_the_search_may_end_on():
    # 1 % steps about 562.5 MHz leave bands 43 to 46 right, each with its own count
    tuning = blocks(step=1.01, scale=1 / 1.0045, kvco=kvco_for(300.0))
    counts = [band_delta(tuning, band, 11, 1, TEMP) for band in (43, 44, 45, 46)]
    assert min(counts) < mean_delta(tuning, 11, 1, TEMP) < max(counts) + 1


def test_the_mirror_calibrates_on_the_band_and_counts_of_the_set():
    found = calibration(blocks(kvco=kvco_for(330.5)), 11, 1, TEMP)
    assert found.band == 44
    # two floored counts of a 330.5-edge difference
    assert found.delta in (330, 331)


def test_a_set_that_cannot_reach_gives_no_calibration():
    assert calibration(blocks(scale=1.04 ** 44 * 1.2), 11, 1, TEMP) is None
