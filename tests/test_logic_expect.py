import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from expect import (PUMP_CASES, calibration, corner_temps, expected_bands,  # noqa: E402
                    expected_icp, ideal_icp, load_blocks, picked_icp, threshold_margin)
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


def test_a_count_between_thresholds_has_one_setting():
    low, high = icp_table.THRESHOLDS[1], icp_table.THRESHOLDS[2]
    middle = (low + high) // 2
    settings = expected_icp(blocks(kvco=kvco_for(middle + 0.5)), 44, 11, 1, TEMP)
    assert settings == {icp_table.pick(middle)}


def test_a_count_on_a_threshold_allows_both_settings():
    threshold = icp_table.THRESHOLDS[1]
    settings = expected_icp(blocks(kvco=kvco_for(threshold + 0.5)), 44, 11, 1, TEMP)
    assert settings == {icp_table.pick(threshold - 1), icp_table.pick(threshold)}


@pytest.mark.parametrize("setting", range(4))
def test_the_ideal_setting_brings_the_gain_nearest_its_design(setting):
    delta = icp_table.design_delta(icp_table.SETTINGS_UA[setting])
    assert ideal_icp(blocks(kvco=kvco_for(delta)), 44, 11, 1, TEMP) == setting


def test_a_higher_gain_takes_a_lower_setting():
    low = ideal_icp(blocks(kvco=1.2e9), 44, 11, 1, TEMP)
    high = ideal_icp(blocks(kvco=2.4e9), 44, 11, 1, TEMP)
    assert high < low


# INPUTS
def test_corner_temperatures_come_from_the_limits():
    assert corner_temps() == {"tt": 27.0, "ss": 125.0, "ff": -40.0}


def test_a_missing_parameter_set_fails():
    with pytest.raises(lm.ModelError):
        load_blocks("nokit")


# EXACT PICK
@pytest.mark.parametrize("delta, margin", [(178, 0), (177, 0), (170, 7), (186, 8), (260, 6),
                                           (275, 8), (391, 0), (392, 0), (400, 8)])
def test_the_margin_is_the_distance_to_the_nearer_threshold(delta, margin):
    assert icp_table.THRESHOLDS == (178, 267, 392)
    assert threshold_margin(delta) == margin


def test_the_margin_takes_the_nearer_threshold_in_either_order():
    # 230 lies 37 edges above 178 and 36 below 267, 250 lies 72 above and 16 below
    assert threshold_margin(230) == 36
    assert threshold_margin(215) == 37
    assert threshold_margin(250) == 16


def test_a_garbled_count_has_no_margin():
    with pytest.raises(TypeError):
        threshold_margin(None)


@pytest.mark.parametrize("delta", [150, 220, 330, 420])
def test_the_exact_pick_is_the_table_pick_of_the_band_count(delta):
    picked = picked_icp(blocks(kvco=kvco_for(delta + 0.5)), 44, 11, 1, TEMP)
    assert picked == icp_table.pick(delta)
    assert picked == {150: 3, 220: 2, 330: 1, 420: 0}[delta]


def test_the_mirror_calibrates_on_the_band_and_counts_of_the_set():
    found = calibration(blocks(kvco=kvco_for(330.5)), 11, 1, TEMP)
    assert found.band == 44
    # two floored counts of a 330.5-edge difference
    assert found.delta in (330, 331)
    assert found.setting == 1


def test_a_set_that_cannot_reach_gives_no_calibration():
    assert calibration(blocks(scale=1.04 ** 44 * 1.2), 11, 1, TEMP) is None


def test_pump_cases_name_sets_that_exist():
    for name, temp in PUMP_CASES.values():
        assert temp in load_blocks(name).temps
