import math

import numpy as np
import pytest

import gain_law_survey as survey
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


def test_lock_points_carry_the_locked_vreg_and_the_needed_current():
    loop = point((200, 200), 0.4e6)
    loop.vctrl, loop.vreg = 0.70, 0.94
    (row,) = survey.lock_points([loop])
    assert row[:4] == ["tt", 27.0, 11.25, 0.94]
    assert row[4] == pytest.approx(survey.CENTRE_HZ / 0.4e6 / survey.SETTING0_UA, rel=1e-5)
    assert row[5] == 0.70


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
