import numpy as np
import pytest

import lock_figures as lock

T_REF = 20e-9
RATIO = 11.25
TARGET = 562.5e6
CYCLES = 200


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


def test_window_is_the_last_135_reference_cycles():
    ref = reference()
    div = ref.copy()
    first = len(ref) - 1 - lock.WINDOW_CYCLES
    assert lock.WINDOW_CYCLES == 135

    before = div.copy()
    before[: first] -= 0.2 * T_REF
    assert lock.window(ref, before, RATIO, TARGET)["ppm"] == pytest.approx(0, abs=1e-6)

    inside = div.copy()
    inside[first] -= 0.01 * T_REF
    moved = lock.window(ref, inside, RATIO, TARGET)
    assert moved["ppm"] == pytest.approx(-0.01 / 135 / (1 + 0.01 / 135) * 1e6, rel=1e-3)


@pytest.mark.parametrize("r_ohm, c1_f, cycles", [(10e3, 90e-12, 135), (10e3, 100e-12, 150),
                                                 (12e3, 90e-12, 162), (5e3, 90e-12, 135),
                                                 (10.01e3, 90e-12, 136)])
def test_the_window_is_three_r_c1_and_never_under_135_cycles(r_ohm, c1_f, cycles):
    assert lock.window_cycles(r_ohm, c1_f, T_REF) == cycles


@pytest.mark.parametrize("r_ohm, c1_f, period", [(0.0, 90e-12, T_REF), (10e3, -90e-12, T_REF),
                                                 (float("nan"), 90e-12, T_REF),
                                                 (10e3, None, T_REF), (10e3, 90e-12, 0.0)])
def test_a_garbled_filter_gives_no_window(r_ohm, c1_f, period):
    with pytest.raises(lock.LockError):
        lock.window_cycles(r_ohm, c1_f, period)


def test_spread_and_drift_over_the_window_halves():
    ref = reference()
    lags = np.zeros(len(ref))
    lags[-16:] = 0.03
    lags[-33:-16] = 0.01
    figures = lock.window(ref, ref + lags * T_REF, RATIO, TARGET, 32)
    assert figures["spread_ui"] == pytest.approx(0.02)
    assert figures["drift_ui"] == pytest.approx(0.02)
    assert figures["mean_ui"] == pytest.approx((17 * 0.01 + 16 * 0.03) / 33)

    lags[-33:-16], lags[-16:] = 0.03, 0.01
    assert lock.window(ref, ref + lags * T_REF, RATIO, TARGET, 32)["drift_ui"] == pytest.approx(-0.02)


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


def test_wraps_are_placed_at_their_reference_cycle():
    ref = reference()
    div = ref + 0.01 * T_REF
    assert lock.wraps(ref, np.delete(div, 30), ref[0]).tolist() == [30]
    assert lock.wraps(ref, np.delete(div, 30), ref[10]).tolist() == [20]
    extra = np.sort(np.append(np.delete(div, 30), div[40] + 0.3 * T_REF))
    assert lock.wraps(ref, extra, ref[0]).tolist() == [30, 40]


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


# COMPARATOR CLOCK
def clock(ref, first_rise, delay=150e-12, half=lock.CLOCK_HALF):
    rises = ref[first_rise::2 * half] + delay
    falls = ref[first_rise + half::2 * half] + delay
    return rises, falls


def test_clock_delays_follow_the_logic_register():
    ref = reference(40)
    rises, falls = clock(ref, 2)
    rise_delays, fall_delays = lock.clock_delays(ref, rises, falls, 2, ref[-1] + T_REF / 2)
    assert np.allclose(rise_delays, 150e-12) and len(rise_delays) == 3
    assert np.allclose(fall_delays, 150e-12) and len(fall_delays) == 2


def test_a_clock_a_cycle_late_fails():
    ref = reference(40)
    rises, falls = clock(ref, 3)
    with pytest.raises(lock.LockError, match="follow REF rises"):
        lock.clock_delays(ref, rises, falls, 2, ref[-1] + T_REF / 2)


def test_swapped_clock_edges_fail():
    ref = reference(40)
    rises, falls = clock(ref, 2)
    with pytest.raises(lock.LockError):
        lock.clock_delays(ref, falls, rises, 2, ref[-1] + T_REF / 2)


def test_a_missing_clock_rise_fails():
    ref = reference(40)
    rises, falls = clock(ref, 0)
    with pytest.raises(lock.LockError):
        lock.clock_delays(ref, rises[1:], falls, 0, ref[-1] + T_REF / 2)


def test_a_clock_edge_on_the_reference_fall_fails():
    ref = reference(40)
    rises, falls = clock(ref, 0, delay=T_REF / 2)
    with pytest.raises(lock.LockError, match="after its REF rise"):
        lock.clock_delays(ref, rises, falls, 0, ref[-1] + T_REF / 2)


def test_an_edge_due_after_the_run_is_not_asked_for():
    ref = reference(11)
    rises, falls = clock(ref, 2)
    assert len(falls) == 1
    _, fall_delays = lock.clock_delays(ref, rises, falls[:0], 2, ref[-1] + 1e-9)
    assert len(fall_delays) == 0


# DECISIONS
def decision_run(vctrl_level, hi_high, lo_high):
    t = np.arange(0, 400e-9, 1e-10)
    rise = 200e-9
    vctrl = np.where(t < rise, vctrl_level, vctrl_level - 0.05)
    hi = np.where(t > rise + 1e-9, 1.2 * hi_high, 0.0)
    lo = np.where(t > rise + 1e-9, 1.2 * lo_high, 0.0)
    return t, vctrl, hi, lo, np.array([rise])


def test_decisions_read_vctrl_before_the_kick_and_the_outputs_after():
    before, hi, lo = lock.decisions(*decision_run(0.75, True, False), T_REF, 1.2)
    assert before == pytest.approx([0.75])
    assert hi.tolist() == [True] and lo.tolist() == [False]


def test_decisions_past_the_waveform_fail():
    t, vctrl, hi, lo, _ = decision_run(0.7, False, False)
    with pytest.raises(lock.LockError):
        lock.decisions(t, vctrl, hi, lo, np.array([395e-9]), T_REF, 1.2)


@pytest.mark.parametrize("vctrl, hi, lo, wrong", [
    (0.700, False, False, 0), (0.750, True, False, 0), (0.640, False, True, 0),
    (0.700, True, False, 1), (0.700, False, True, 1), (0.750, False, False, 1),
    (0.640, True, False, 1), (0.738, False, False, 0), (0.662, False, False, 0)])
def test_wrong_decisions_are_counted_outside_the_guard(vctrl, hi, lo, wrong):
    assert lock.wrong_decisions([vctrl], [hi], [lo], 0.665, 0.735) == wrong


def test_decision_thresholds_in_the_wrong_order_fail():
    with pytest.raises(lock.LockError):
        lock.wrong_decisions([0.7], [False], [False], 0.735, 0.665)
    with pytest.raises(lock.LockError):
        lock.wrong_decisions([0.7, 0.7], [False], [False], 0.665, 0.735)


# FIRST PULSE
def pulse_run(step_mv, kick_mv=-50.0):
    t = np.arange(0, 60e-9, 1e-11)
    first_ref, rise = 20e-9, 20.3e-9
    vctrl = 0.7 + step_mv * 1e-3 * ((t > 18e-9) & (t < first_ref)) * (t - 18e-9) / 2e-9
    vctrl = vctrl + step_mv * 1e-3 * (t >= first_ref) + kick_mv * 1e-3 * (t > rise + 5e-11)
    return t, vctrl, first_ref, rise


def test_the_first_pulse_is_read_before_the_clock_moves_vctrl():
    t, vctrl, first_ref, rise = pulse_run(-1.5)
    sign, change = lock.pulse_correction(-0.1, t, vctrl, first_ref, rise, T_REF)
    assert sign == 1 and change == pytest.approx(-1.5, abs=0.01)


def test_a_first_pulse_the_wrong_way_is_read_under_a_kick_the_right_way():
    t, vctrl, first_ref, rise = pulse_run(1.5)
    assert lock.pulse_correction(-0.1, t, vctrl, first_ref, rise, T_REF)[0] == -1


def test_a_late_divider_or_a_late_read_fails():
    t, vctrl, first_ref, rise = pulse_run(-1.5)
    with pytest.raises(lock.LockError):
        lock.pulse_correction(0.1, t, vctrl, first_ref, rise, T_REF)
    with pytest.raises(lock.LockError):
        lock.pulse_correction(-0.1, t, vctrl, first_ref, first_ref + T_REF / 2, T_REF)


# START STATE
def test_the_start_state_is_read_at_the_divider_edge():
    t = np.linspace(0, 100e-9, 10001)
    waves = {"v1": 0.69 + 0 * t, "vctrl": 0.7 + 1e5 * t}
    state = lock.start_state(t, waves, 40e-9)
    assert state == {"v1": pytest.approx(0.69), "vctrl": pytest.approx(0.704)}


def test_the_start_state_over_whole_output_cycles_takes_out_the_ripple():
    period = 1 / TARGET
    t = np.linspace(0, 100e-9, 200001)
    out = 0.3e-9 + period * np.arange(50)
    ripple = 0.933 + 6e-3 * np.sin(2 * np.pi * (t - 0.3e-9) / period) + 2e-3 * np.cos(
        4 * np.pi * (t - 0.3e-9) / period)
    state = lock.start_state(t, {"vreg": ripple}, 40e-9, out)
    assert state["vreg"] == pytest.approx(0.933, abs=2e-6)
    assert lock.start_state(t, {"vreg": ripple}, 40e-9)["vreg"] != pytest.approx(0.933, abs=1e-3)


@pytest.mark.parametrize("edge, out", [(120e-9, None), (-1e-9, None), (3e-9, "few"),
                                       (40e-9, "backwards")])
def test_a_start_outside_the_run_or_without_its_cycles_fails(edge, out):
    t = np.linspace(0, 100e-9, 1001)
    edges = {None: None, "few": 0.3e-9 + 1.78e-9 * np.arange(50),
             "backwards": (0.3e-9 + 1.78e-9 * np.arange(50))[::-1]}[out]
    with pytest.raises(lock.LockError):
        lock.start_state(t, {"vreg": 0.93 + 0 * t}, edge, edges)


def test_a_garbled_start_waveform_fails():
    t = np.linspace(0, 100e-9, 1001)
    wave = 0.93 + 0 * t
    wave[500] = np.nan
    with pytest.raises(lock.measure.MeasureError):
        lock.start_state(t, {"vreg": wave}, 40e-9)
    with pytest.raises(lock.LockError):
        lock.start_state(t, {}, 40e-9)
