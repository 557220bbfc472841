import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from expect import (CASES, COUNT_MARGIN, band_delta, calibration, check_margin,  # noqa: E402
                    corner_temps, expected_bands, load_blocks)
from make_cases import (CASE_SETS, CHECK_SPAN, check_set, check_temp, made,  # noqa: E402
                        mean_delta)
from model import icp_table  # noqa: E402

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


# GAIN CHECK SETS
@pytest.mark.parametrize("name", ["slow_gain", "fast_gain"])
@pytest.mark.parametrize("n, m", [(9, 0), (11, 1), (12, 0)])
def test_each_check_set_counts_well_beyond_its_bound(name, n, m):
    blocks = check_set(name, n, m)
    temp = check_temp(name)
    wanted = icp_table.FIXED_SETTING + (1 if name == "slow_gain" else -1)
    mirror = calibration(blocks, n, m, temp)
    assert icp_table.check(mirror.delta) == wanted
    # every band the search may end on gives the same setting, as far from a bound
    for band in expected_bands(blocks, n, m, temp):
        delta = band_delta(blocks, band, n, m, temp)
        assert check_margin(delta) >= COUNT_MARGIN
        assert icp_table.check(delta) == wanted


@pytest.mark.parametrize("name, bound, sign", [("slow_gain", "CHECK_LOW", -1),
                                               ("fast_gain", "CHECK_HIGH", 1)])
def test_the_check_set_puts_the_count_its_span_beyond_the_bound(name, bound, sign):
    blocks = check_set(name, 11, 1)
    target = getattr(icp_table, bound) * (1 + sign * CHECK_SPAN)
    assert mean_delta(blocks, 11, 1, check_temp(name)) == pytest.approx(target, rel=1e-6)


def test_the_check_set_keeps_the_search_bands():
    plain = load_blocks("tt")
    scaled = check_set("fast_gain", 11, 1)
    temp = TEMPS["tt"]
    assert expected_bands(scaled, 11, 1, temp) == expected_bands(plain, 11, 1, temp)
    assert band_delta(scaled, 43, 11, 1, temp) > 1.5 * band_delta(plain, 43, 11, 1, temp)


def test_a_check_set_that_cannot_reach_fails():
    with pytest.raises(ValueError):
        mean_delta(load_blocks("slow_bands"), 12, 0, TEMPS["ss"])


def test_an_unknown_check_set_fails():
    with pytest.raises(KeyError):
        check_set("nokit", 11, 1)


# PUMP SETTINGS AT THE CORNERS
def test_every_corner_case_counts_inside_the_fixed_setting():
    for corner, temp in TEMPS.items():
        blocks = load_blocks(corner)
        for n, m in icp_table.RATIOS:
            assert icp_table.check(calibration(blocks, n, m, temp).delta) == icp_table.FIXED_SETTING


# RAMPS
def ramp_steps(blocks, n, m):
    """Band steps up that the ramp from the cold end needs, on the mirror's calibration."""
    target = (n + m / 4) * icp_table.F_REF
    band = calibration(blocks, n, m, min(blocks.temps)).band
    steps = 0
    for temp in range(round(min(blocks.temps)), round(max(blocks.temps)) + 1):
        measured = blocks.at(float(temp))
        while blocks.frequency(band, measured.vhi_v, float(temp)) < target:
            band += 1
            steps += 1
    return steps


@pytest.mark.parametrize("name", ["ff", "slow_ramp"])
def test_each_ramp_set_steps_bands(name):
    blocks = load_blocks(name) if name == "ff" else check_set(name, 11, 1)
    assert ramp_steps(blocks, 11, 1) >= 5


def test_the_slow_ramp_calibrates_above_the_fixed_setting():
    blocks = check_set("slow_ramp", 11, 1)
    mirror = calibration(blocks, 11, 1, check_temp("slow_ramp"))
    assert check_temp("slow_ramp") == -40.0
    assert icp_table.check(mirror.delta) == icp_table.FIXED_SETTING + 1
    assert check_margin(mirror.delta) >= COUNT_MARGIN
