import numpy as np
import pytest

import lock_figures as lock

T_REF = 20e-9
RATIO = 11.25
TARGET = 562.5e6
CYCLES = 60


def reference(cycles=CYCLES):
    return 5e-9 + T_REF * np.arange(cycles)


# LAGS
def test_lags_carry_the_sign_of_a_late_divider():
    ref = reference()
    _, late = lock.matched_lags(ref, ref + 0.02 * T_REF)
    _, early = lock.matched_lags(ref, ref - 0.05 * T_REF)
    assert np.allclose(late, 0.02)
    assert np.allclose(early, -0.05)


def test_a_reference_edge_with_no_divider_edge_fails():
    ref = reference()
    div = np.delete(ref + 0.01 * T_REF, 30)
    with pytest.raises(lock.LockError, match="no DIV edge"):
        lock.matched_lags(ref, div)


def test_edges_out_of_order_fail():
    ref = reference()
    with pytest.raises(lock.LockError):
        lock.matched_lags(ref[::-1], ref)


# WINDOW
def test_window_reads_the_frequency_error_and_its_sign():
    ref = reference()
    for ppm in (100, -250):
        div = ref[0] + (ref - ref[0]) / (1 + ppm * 1e-6)
        assert lock.window(ref, div, RATIO, TARGET)["ppm"] == pytest.approx(ppm, rel=1e-3)


def test_window_is_the_last_32_reference_cycles():
    ref = reference()
    div = ref.copy()
    first = len(ref) - 1 - lock.WINDOW_CYCLES
    assert lock.WINDOW_CYCLES == 32

    before = div.copy()
    before[: first] -= 0.2 * T_REF
    assert lock.window(ref, before, RATIO, TARGET)["ppm"] == pytest.approx(0, abs=1e-6)

    inside = div.copy()
    inside[first] -= 0.01 * T_REF
    moved = lock.window(ref, inside, RATIO, TARGET)
    assert moved["ppm"] == pytest.approx(-0.01 / 32 / (1 + 0.01 / 32) * 1e6, rel=1e-3)


def test_spread_and_drift_over_the_window_halves():
    ref = reference()
    lags = np.zeros(len(ref))
    lags[-16:] = 0.03
    lags[-33:-16] = 0.01
    figures = lock.window(ref, ref + lags * T_REF, RATIO, TARGET)
    assert figures["spread_ui"] == pytest.approx(0.02)
    assert figures["drift_ui"] == pytest.approx(0.02)
    assert figures["mean_ui"] == pytest.approx((17 * 0.01 + 16 * 0.03) / 33)

    lags[-33:-16], lags[-16:] = 0.03, 0.01
    assert lock.window(ref, ref + lags * T_REF, RATIO, TARGET)["drift_ui"] == pytest.approx(-0.02)


def test_a_run_shorter_than_the_window_fails():
    ref = reference(20)
    with pytest.raises(lock.LockError):
        lock.window(ref, ref, RATIO, TARGET)


# SLIPS
def test_edges_either_side_of_the_reference_are_no_slip():
    ref = reference()
    wobble = np.where(np.arange(len(ref)) % 2, 0.01, -0.01) * T_REF
    assert lock.slips(ref, ref + wobble, ref[0]) == 0


def test_a_missing_and_an_extra_divider_edge_are_slips():
    ref = reference()
    div = ref + 0.01 * T_REF
    assert lock.slips(ref, np.delete(div, 30), ref[0]) == 1
    assert lock.slips(ref, np.sort(np.append(div, div[40] + 0.3 * T_REF)), ref[0]) == 1
    both = np.sort(np.append(np.delete(div, 30), div[40] + 0.3 * T_REF))
    assert lock.slips(ref, both, ref[0]) == 2


def test_slips_before_the_start_are_not_counted():
    ref = reference()
    div = np.delete(ref + 0.01 * T_REF, 5)
    assert lock.slips(ref, div, ref[10]) == 0


# COUNT PATTERN
def divider_edges(n, m, periods=10, offset=0.3):
    period = 1 / TARGET
    ratio = n + m / 4
    div = (offset + ratio * np.arange(periods + 1)) * period
    out = np.arange(-2, ratio * (periods + 2)) * period
    return div, out


def test_eleven_and_a_quarter_is_three_elevens_and_a_twelve():
    div, out = divider_edges(11, 1)
    counts = lock.cycles_per_period(div, out)
    assert len(counts) == 10
    assert sorted(set(counts.tolist())) == [11, 12]
    assert lock.pattern_error(counts, 11, 1) == ""
    assert all(sum(counts[k:k + 4]) == 45 for k in range(7))


def test_a_whole_ratio_counts_n_every_period():
    div, out = divider_edges(9, 0)
    counts = lock.cycles_per_period(div, out)
    assert np.all(counts == 9)
    assert lock.pattern_error(counts, 9, 0) == ""


@pytest.mark.parametrize("counts", [[11] * 8, [12, 11, 11, 12, 11, 11, 11, 12], [10, 13, 11, 11, 10, 13]])
def test_a_wrong_count_pattern_is_named(counts):
    assert lock.pattern_error(counts, 11, 1)


def test_a_divider_that_ignores_m_is_caught():
    div, out = divider_edges(11, 0)
    assert lock.pattern_error(lock.cycles_per_period(div, out), 11, 1)


def test_output_edges_must_cover_the_count():
    div, out = divider_edges(11, 1)
    with pytest.raises(lock.LockError):
        lock.cycles_per_period(div, out[out > div[3]])


# CORRECTION
def test_an_early_divider_needs_vctrl_to_fall():
    assert lock.correction(-0.1, 0.700, 0.695) == 1
    assert lock.correction(-0.1, 0.700, 0.705) == -1


def test_a_late_divider_needs_vctrl_to_rise():
    assert lock.correction(0.1, 0.700, 0.705) == 1
    assert lock.correction(0.1, 0.700, 0.695) == -1


def test_a_correction_too_small_to_read_fails():
    with pytest.raises(lock.LockError):
        lock.correction(-0.1, 0.7, 0.7 + 1e-7)
    with pytest.raises(lock.LockError):
        lock.correction(0.0, 0.7, 0.69)


# MID-CYCLE READS
def test_reads_fall_half_a_period_after_each_edge():
    ref = reference(10) + T_REF
    t = np.linspace(0, ref[-1] + T_REF, 5001)
    values, before = lock.mid_cycle(ref, t, 2 * t)
    assert np.allclose(values, 2 * (ref + T_REF / 2), rtol=1e-9)
    assert before == pytest.approx(2 * (ref[0] - T_REF / 2))


def test_reads_past_the_waveform_fail():
    ref = reference(10)
    t = np.linspace(0, ref[-1], 500)
    with pytest.raises(lock.LockError):
        lock.mid_cycle(ref, t, t)


def test_the_correction_is_read_early_before_a_fast_loop_swings_back():
    lags = [-0.1, -0.09, -0.05, 0.02]
    vctrl = [0.696, 0.695, 0.699, 0.702]
    sign, change = lock.early_correction(lags, vctrl, 0.700)
    assert sign == 1
    assert change == pytest.approx(-5.0)
