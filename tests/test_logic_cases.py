import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from expect import (CASES, COUNT_MARGIN, PUMP_CASES, PUMP_RATIOS, band_delta,  # noqa: E402
                    calibration, corner_temps, expected_bands, load_blocks, threshold_margin)
from make_cases import CASE_SETS, made  # noqa: E402
from model import gain_estimate, icp_table  # noqa: E402

TEMPS = corner_temps()


@pytest.mark.parametrize("name", CASE_SETS)
def test_committed_set_is_what_the_generator_writes(name):
    committed = json.loads((CASES / f"blocks_{name}.json").read_text())
    assert committed == json.loads(json.dumps(made(name).to_dict()))


def test_the_slow_set_misses_600_mhz_and_the_fast_set_450_mhz():
    for temp in (-40.0, 125.0):
        assert expected_bands(load_blocks("slow_bands"), 12, 0, temp) == set()
        assert expected_bands(load_blocks("fast_bands"), 9, 0, temp) == set()


def test_the_end_band_set_reaches_600_mhz_on_band_63_alone():
    assert expected_bands(load_blocks("end_band"), 12, 0, TEMPS["ss"]) == {63}


def test_the_gain_set_counts_on_a_threshold():
    blocks = load_blocks("gain_edge")
    measured = blocks.at(TEMPS["tt"])
    band = sorted(expected_bands(blocks, 11, 1, TEMPS["tt"]))[0]
    low = blocks.frequency(band, measured.vlo_v, TEMPS["tt"])
    high = blocks.frequency(band, measured.vhi_v, TEMPS["tt"])
    delta = (high - low) * icp_table.GAIN_CYCLES / icp_table.F_REF / 11.25
    assert min(abs(delta - threshold) for threshold in icp_table.THRESHOLDS) < 1


# PUMP CASES
@pytest.mark.parametrize("condition", PUMP_CASES)
@pytest.mark.parametrize("n, m", PUMP_RATIOS)
def test_each_pump_case_counts_well_inside_one_setting(condition, n, m):
    name, temp = PUMP_CASES[condition]
    blocks = load_blocks(name)
    mirror = calibration(blocks, n, m, temp)
    assert mirror is not None
    assert threshold_margin(mirror.delta) >= COUNT_MARGIN
    # every band the search may end on gives the same pick, as far from a threshold
    for band in expected_bands(blocks, n, m, temp):
        delta = band_delta(blocks, band, n, m, temp)
        assert threshold_margin(delta) >= COUNT_MARGIN
        assert icp_table.pick(delta) == mirror.setting


def test_the_pump_cases_want_settings_that_the_corner_cases_do_not():
    wanted = {calibration(load_blocks(name), n, m, temp).setting
              for name, temp in PUMP_CASES.values() for n, m in PUMP_RATIOS}
    corners = {calibration(load_blocks(corner), n, m, temp).setting
               for corner, temp in TEMPS.items() for n, m in icp_table.RATIOS}
    assert corners == {2}
    assert wanted == {1, 3}


def test_the_ramp_set_steps_bands_and_changes_the_setting():
    blocks = load_blocks("ff")
    n, m = 11, 1
    target = (n + m / 4) * icp_table.F_REF
    mirror = calibration(blocks, n, m, -40.0)
    band, settings, steps = mirror.band, {mirror.setting}, 0
    for temp in range(-40, 126):
        measured = blocks.at(float(temp))
        if blocks.frequency(band, measured.vhi_v, float(temp)) < target:
            settings.add(icp_table.pick(gain_estimate.step_estimate(mirror, band, True)))
            band += 1
            steps += 1
    assert steps >= 5
    assert len(settings) > 1
