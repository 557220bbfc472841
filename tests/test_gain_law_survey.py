import math

import numpy as np
import pytest

import gain_law_survey as survey
import pll
from model import icp_table
from model import loop_model as lm
from test_loop_model import blocks

GRID = survey.GRID_UA


def point(counts, hz_per_ua, above=False, corner="tt"):
    """A loop whose bandwidth is HZ_PER_UA times the pump current, and peaking 1 dB."""
    return survey.Point(corner, 11, 1, -40.0, 27.0, 44, counts, above,
                        tuple(hz_per_ua * current for current in GRID), tuple(1.0 for _ in GRID))


# POINT
def test_a_point_reads_its_bandwidth_between_the_grid_currents():
    loop = point((200, 200), 0.4e6)
    assert loop.bandwidth(5.0) == pytest.approx(2.0e6, rel=1e-9)
    assert loop.bandwidth(GRID[3]) == pytest.approx(0.4e6 * GRID[3])
    with pytest.raises(survey.SurveyError, match="outside"):
        loop.bandwidth(GRID[-1] * 1.01)


def test_a_point_without_a_finite_bandwidth_fails():
    loop = point((200, 200), 0.4e6)
    loop.bandwidth_hz = loop.bandwidth_hz[:-1] + (math.nan,)
    with pytest.raises(survey.SurveyError, match="finite"):
        loop.bandwidth(5.0)


# LAW
def test_the_widest_margin_is_where_the_two_loops_just_share_a_setting():
    # at 5 uA one loop gives 2.0 MHz and the other 2.6 MHz: the margin is min(2.0/1.5, 3/2.6)
    settings = (4.0, 5.0, 6.25)
    found = [point((200, 210), 0.4e6), point((205, 215), 0.52e6)]
    margin, law = survey.best_margin(found, settings, 0)
    assert margin == pytest.approx(3 / 2.6, rel=1e-4)
    assert [survey.setting(law, count, False, 0, settings) for count in (207, 215)] == [1, 1]
    narrowest, widest, peaking = survey.judged(found, law, settings, 0)
    assert (narrowest, widest, peaking) == pytest.approx((2.0e6, 2.6e6, 1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_the_law_never_raises_the_current_with_the_count(order):
    # the low count needs the larger current, the high count the smaller, in either order given
    settings = (4.0, 5.0, 6.25)
    found = [point((100, 100), 0.3e6), point((300, 300), 0.55e6)][::order]
    law = survey.fitted(found, settings, 0, 1.0)
    assert law is not None
    assert all(b <= a for a, b in zip(law, law[1:]))
    assert survey.setting(law, 100, False, 0, settings) > survey.setting(law, 300, False, 0, settings)
    # the reverse need can't be met by a law that falls with the count
    backwards = [point((100, 100), 0.55e6), point((300, 300), 0.3e6)]
    assert survey.fitted(backwards, (4.0, 6.25), 0, 1.0) is None


def test_the_vpre_term_meets_loops_that_one_count_alone_cannot():
    # at the same count the loop below VPRE needs 4 uA and the one above it 5 uA
    settings = (4.0, 5.0)
    below = point((200, 200), 0.65e6)
    above = point((200, 200), 0.35e6, above=True)
    assert survey.fitted([below, above], settings, 0, 1.0) is None
    law = survey.fitted([below, above], settings, 1, 1.0)
    assert law is not None
    assert survey.setting(law, 200, False, 1, settings) == 0
    assert survey.setting(law, 200, True, 1, settings) == 1
    assert survey.setting(law, 200, True, 1, settings[:1]) == 0


def test_a_survey_of_nothing_or_of_unmeetable_loops_fails():
    with pytest.raises(survey.SurveyError, match="no points"):
        survey.fitted([], (4.0, 5.0), 0, 1.0)
    with pytest.raises(survey.SurveyError, match="no law"):
        survey.best_margin([point((200, 200), 0.1e6)], (4.0, 5.0), 0)
    with pytest.raises(survey.SurveyError):
        survey.geometric(3.0, 1.0, 4)
    with pytest.raises(survey.SurveyError, match="numbers"):
        survey.main(["tests/cases/blocks_tt.json", "--currents", "4,five"])


# POINTS FROM THE MODEL
def test_points_follow_the_ramp_and_the_bandwidth_rises_with_the_current():
    found = survey.points(blocks(), 55)
    assert len(found) == 13 * 2 * 4
    for loop in found[:8]:
        assert loop.counts[0] <= loop.counts[1]
        assert loop.bandwidth(GRID[0]) < loop.bandwidth(GRID[-1])
        bandwidth, _ = lm.closed_loop(blocks(), loop.n, loop.m, 0, loop.band, loop.temp)
        assert loop.bandwidth(survey.SETTING0_UA) == pytest.approx(bandwidth, rel=0.02)


# LOCK POINTS
def test_the_needed_current_is_read_between_the_grid_currents():
    loop = point((200, 200), 0.4e6)
    assert loop.needed_ua(2.12e6) == pytest.approx(5.3, rel=1e-6)
    assert loop.needed_ua() == pytest.approx(survey.CENTRE_HZ / 0.4e6, rel=1e-6)
    with pytest.raises(survey.SurveyError, match="outside"):
        loop.needed_ua(20e6)
    loop.bandwidth_hz = loop.bandwidth_hz[::-1]
    with pytest.raises(survey.SurveyError, match="rise"):
        loop.needed_ua(2.12e6)


@pytest.mark.parametrize("unit", [1.0, 1.5])
def test_lock_points_carry_the_locked_vreg_and_the_needed_current(unit):
    # the grid scales setting 0's measured current, so a point whose setting 0 runs 1.5 times
    # its design value needs 1.5 times the current in amperes
    loop = point((200, 200), 0.4e6)
    loop.vctrl, loop.vreg = 0.70, 0.94
    loop.unit_a = unit * survey.SETTING0_UA * 1e-6
    (row,) = survey.lock_points([loop])
    assert row[:4] == ["tt", 27.0, 11.25, 0.94]
    assert row[4] == pytest.approx(unit * survey.CENTRE_HZ / 0.4e6 / survey.SETTING0_UA, rel=1e-5)
    assert row[5] == 0.70


def test_lock_points_without_the_setting_0_current_fail():
    loop = point((200, 200), 0.4e6)
    with pytest.raises(survey.SurveyError, match="setting 0"):
        survey.lock_points([loop])


# TRACKING BIAS
TRACKING = ("# made by hand for a test\n"
            "corner,temp_c,vreg_v,up_vpre_ua,dn_vpre_ua\n"
            "tt,-40,0.8,4.0,4.2\ntt,-40,1.0,6.0,6.2\ntt,125,0.8,5.0,5.2\ntt,125,1.0,7.0,7.2\n")


def test_the_tracking_table_is_read_linear_in_vreg_and_temperature(tmp_path):
    path = tmp_path / "study.csv"
    path.write_text(TRACKING)
    table = survey.read_tracking(path)
    assert survey.tracked_current(table, "tt", -40, 0.9) == pytest.approx(5.1e-6)
    assert survey.tracked_current(table, "tt", 42.5, 0.8) == pytest.approx(4.6e-6)
    for corner, temp, vreg in (("tt", 126, 0.9), ("tt", 0, 1.01), ("ss", 0, 0.9)):
        with pytest.raises(survey.SurveyError, match="outside"):
            survey.tracked_current(table, corner, temp, vreg)


def test_a_missing_or_garbled_tracking_table_fails(tmp_path):
    with pytest.raises(survey.SurveyError, match="no pump bias table"):
        survey.read_tracking(tmp_path / "none.csv")
    path = tmp_path / "study.csv"
    path.write_text(TRACKING.replace("6.0,6.2", "six,6.2"))
    with pytest.raises(survey.SurveyError, match="garbled"):
        survey.read_tracking(path)


def test_the_tracking_pump_scales_the_model_to_the_table(tmp_path):
    model = blocks()
    present = sum(model.at(-40).pump(1, model.at(-40).vpre_v)) / 2
    grid = np.array([0.0, 2.0])
    for factor in (1.0, 2.0):
        table = {("tt", temp): (grid, np.full(2, factor * present)) for temp in (-40.0, 125.0)}
        ramp = survey.tracking_ramp(model, 55, table, 1)
        assert len(ramp) == 13 * 2 * 4
        corner, n, m, start, temp, band, bandwidth, _ = ramp[0]
        reference, _ = lm.closed_loop(model, n, m, 1, band, temp)
        if factor == 1.0:
            assert bandwidth == pytest.approx(reference, rel=1e-9)
        else:
            assert 1.6 < bandwidth / reference < 2.4


# GAIN CHECK
def test_the_ring_scaled_about_vpre_keeps_vpre_and_scales_the_slope():
    model = blocks()
    for scale in (0.8, 1.25):
        scaled = survey.ring_scaled(model, scale)
        for temp in (-40, 125):
            before, after = model.at(temp).bands_hz, scaled.at(temp).bands_hz
            assert np.asarray(after)[:, 1] == pytest.approx(np.asarray(before)[:, 1])
            assert np.asarray(after)[44, 2] - np.asarray(after)[44, 0] == pytest.approx(
                scale * (np.asarray(before)[44, 2] - np.asarray(before)[44, 0]))
        calibration = pll.search(scaled, 11, 1, -40)
        assert calibration.delta == pytest.approx(scale * pll.search(model, 11, 1, -40).delta,
                                                  abs=3)


def checked(counts, settings, bandwidths):
    loops = {setting: (bandwidth, 1.0) for setting, bandwidth in bandwidths.items()}
    return survey.Checked("tt", "nominal", 11, 1, -40.0, 27.0, 44, counts, settings, loops)


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_takes_the_check_or_the_fixed_setting_alone(order):
    fixed = icp_table.FIXED_SETTING
    found = [checked((200, 210), (fixed,), {fixed: 2.0e6}),
             checked((100, 110), (fixed, fixed + 1), {fixed: 1.4e6, fixed + 1: 1.7e6})][::order]
    assert survey.summary(found, checked=False) == (1.4e6, 2.0e6, 1.0, 1)
    assert survey.summary(found, checked=True) == (1.4e6, 2.0e6, 1.0, 1)
    assert not survey.meets(1.4e6, 2.0e6, 1.0)
    assert survey.meets(1.6e6, 2.0e6, 1.0) and not survey.meets(1.6e6, 2.9e6, 1.0)
    assert not survey.meets(1.6e6, 2.0e6, 2.1)
    with pytest.raises(survey.SurveyError):
        survey.summary([], checked=True)


def test_the_cover_is_where_every_point_keeps_the_margin_at_the_fixed_setting():
    fixed = icp_table.FIXED_SETTING
    found = [checked((198, 202), (fixed,), {fixed: 2.0e6}),
             checked((148, 152), (fixed,), {fixed: 2.5e6})]
    lowest, highest = survey.cover(found)
    assert lowest == pytest.approx(200 * 1.58 / 2.0)
    assert highest == pytest.approx(150 * 2.85 / 2.5)


def test_checked_points_read_the_check_over_the_counts_error():
    model = blocks()
    found = survey.checked_points(model, 55, "nominal")
    assert len(found) == 13 * 2 * 4
    for point in found[:6]:
        low, high = point.counts
        assert point.settings == tuple(sorted({icp_table.check(c) for c in range(low, high + 1)}))
        assert icp_table.FIXED_SETTING in point.loops
        bandwidth, _ = lm.closed_loop(model, point.n, point.m, icp_table.FIXED_SETTING, point.band,
                                      point.temp)
        assert point.fixed[0] == pytest.approx(bandwidth)
    doubled = survey.checked_points(model, 55, "current x2", 2.0)
    assert 1.6 < doubled[0].fixed[0] / found[0].fixed[0] < 2.4


@pytest.mark.parametrize("counts", [(100, 120), (140, 160), (200, 220), (380, 400), (140, 400)])
def test_the_settings_over_a_count_range_are_the_checks_of_each_count(counts):
    expected = tuple(sorted({icp_table.check(c) for c in range(counts[0], counts[1] + 1)}))
    assert survey.check_settings(counts) == expected
    assert survey.check_settings(counts, (90, 130)) == tuple(sorted(
        {2 if c < 90 else 0 if c > 130 else 1 for c in range(counts[0], counts[1] + 1)}))


def test_the_search_moves_a_slow_ring_up_and_keeps_the_nominal_rows():
    # nominal loops at counts 200 and 300 give 2.0 MHz at setting 1; a slow ring counts 160 and
    # gives 1.5 MHz at setting 1 and 1.9 at setting 2, a fast one counts 380 and gives 3.0 and 2.4
    def loops(bandwidths):
        return {setting: (bandwidth, 1.0) for setting, bandwidth in enumerate(bandwidths)}

    def at(counts, bandwidths, name):
        return survey.Checked("tt", name, 11, 1, -40.0, 27.0, 44, counts, (1,), loops(bandwidths))

    nominal = [at((198, 202), (1.64e6, 2.0e6, 2.44e6), "nominal"),
               at((298, 302), (1.64e6, 2.0e6, 2.44e6), "nominal")]
    slow = [at((158, 162), (1.23e6, 1.5e6, 1.9e6), "slow")]
    fast = [at((378, 382), (2.4e6, 3.0e6, 3.6e6), "fast")]
    rows = [("tt", "nominal", nominal), ("tt", "slow", slow), ("tt", "fast", fast)][::-1]
    bounds, met = survey.search_bounds(rows, range(100, 300, 10), range(200, 500, 10))
    # the narrowest bounds that leave both nominal points at setting 1 with their error
    assert bounds == (190, 310)
    assert sorted(met) == [("tt", "fast"), ("tt", "nominal"), ("tt", "slow")]
    with pytest.raises(survey.SurveyError, match="nominal point"):
        survey.search_bounds([("tt", "nominal", [at((198, 202), (1.0e6, 1.2e6, 1.4e6), "nominal")])],
                             range(100, 300, 10), range(200, 500, 10))
