import numpy as np
import pytest

from measure import MeasureError
from tracking import count_rises, count_slips, step_peaks, window_misses

T_REF = 20e-9


def ref_edges(cycles):
    return np.arange(cycles) * T_REF


def div_edges(phase_ui):
    """One DIV edge a reference cycle, PHASE_UI reference periods after its REF edge."""
    phase_ui = np.asarray(phase_ui, dtype=float)
    return (np.arange(len(phase_ui)) + phase_ui) * T_REF


# SLIPS
def test_locked_edges_have_no_slip():
    phase = 0.05 * np.sin(np.arange(200) / 10)
    assert count_slips(ref_edges(200), div_edges(phase)) == 0


def test_a_lost_divider_edge_is_one_slip():
    div = np.delete(div_edges(np.zeros(100)), 40)
    assert count_slips(ref_edges(100), div) == 1


def test_an_extra_divider_edge_is_one_slip():
    div = np.sort(np.append(div_edges(np.zeros(100)), 40.3 * T_REF))
    assert count_slips(ref_edges(100), div) == 1


def test_a_slow_divider_slips_once_a_beat():
    # DIV at 49 MHz against REF at 50 MHz drifts 1 UI each 50 cycles
    div = np.arange(490) / 49e6
    assert count_slips(ref_edges(500), div) == 10


def test_phase_past_half_a_period_and_back_is_two_slips():
    phase = np.zeros(100)
    phase[50:60] = 0.6
    assert count_slips(ref_edges(100), div_edges(phase)) == 2


@pytest.mark.parametrize("ref, div", [
    ([0.0, 1e-8], [0.0]),
    ([0.0, 2e-8, 1e-8, 3e-8], [0.0]),
    ([0.0, 2e-8, np.nan, 6e-8], [0.0]),
    (ref_edges(10), [3e-8, 1e-8]),
    (np.zeros((3, 2)), [0.0]),
])
def test_garbled_edges_fail_the_slip_count(ref, div):
    with pytest.raises(MeasureError):
        count_slips(ref, div)


# PHASE THROUGH BAND STEPS
def step_run():
    """0.2 UI peak after a step at cycle 100, 0.3 UI after one at cycle 300."""
    phase = np.zeros(600)
    cycle = np.arange(100)
    phase[100:200] = 0.2 * np.exp(-cycle / 30) * np.sin(cycle / 8 + np.pi / 2)
    phase[300:400] = -0.3 * np.exp(-cycle / 30) * np.sin(cycle / 8 + np.pi / 2)
    return ref_edges(600), div_edges(phase)


def test_each_step_gets_its_own_peak_with_sign_removed():
    ref, div = step_run()
    peaks = step_peaks(ref, div, [100 * T_REF, 300 * T_REF], 64)
    assert peaks == pytest.approx([0.2, 0.3], abs=1e-6)


def test_step_peaks_keep_the_order_of_the_steps():
    ref, div = step_run()
    peaks = step_peaks(ref, div, [300 * T_REF, 100 * T_REF], 64)
    assert peaks == pytest.approx([0.3, 0.2], abs=1e-6)


def test_error_before_the_step_is_not_counted():
    phase = np.zeros(300)
    phase[90:100] = 0.25
    phase[100:110] = 0.1
    peaks = step_peaks(ref_edges(300), div_edges(phase), [100 * T_REF], 64)
    assert peaks == pytest.approx([0.1], abs=1e-6)


def test_a_missing_divider_edge_reads_at_least_half_a_period():
    div = np.delete(div_edges(np.zeros(300)), 120)
    peaks = step_peaks(ref_edges(300), div, [100 * T_REF], 64)
    assert peaks == [0.5]


@pytest.mark.parametrize("steps, cycles", [
    ([280 * T_REF], 64),
    ([-T_REF], 64),
    ([np.nan], 64),
    ([100 * T_REF], 0),
])
def test_a_step_without_its_window_fails(steps, cycles):
    with pytest.raises(MeasureError):
        step_peaks(ref_edges(300), div_edges(np.zeros(300)), steps, cycles)


# LOSS-OF-LOCK EVENTS
def test_rises_are_counted_once_each():
    assert count_rises([0, 0, 1, 1, 1, 0, 0, 1, 0]) == 2


def test_a_flag_high_from_the_start_counts():
    assert count_rises([1, 1, 0, 0, 1]) == 2
    assert count_rises([0, 1, 1, 1, 1]) == 1


def test_a_low_flag_has_no_event():
    assert count_rises(np.zeros(50, dtype=int)) == 0


@pytest.mark.parametrize("samples", [[], [0, 2, 0], [0.0, 0.5], ["0", "1"], [[0, 1]]])
def test_garbled_flag_samples_fail(samples):
    with pytest.raises(MeasureError):
        count_rises(samples)


# WINDOW MISSES
VLO, VHI = 0.665, 0.735
ALLOWED = 320


def stretch(before, outside, after, level=0.75):
    return np.concatenate([np.full(before, 0.70), np.full(outside, level), np.full(after, 0.70)])


def test_a_stretch_within_the_allowance_is_no_miss():
    assert window_misses(stretch(100, ALLOWED - 1, 100), VLO, VHI, ALLOWED) == 0
    assert window_misses(stretch(100, 300, 100, level=0.60), VLO, VHI, ALLOWED) == 0


def test_a_stretch_past_the_allowance_misses_once_a_hold_off():
    assert window_misses(stretch(100, ALLOWED, 100), VLO, VHI, ALLOWED) == 1
    assert window_misses(stretch(100, 2 * ALLOWED + 5, 100, level=0.60), VLO, VHI, ALLOWED) == 2


def test_tracking_that_never_steps_misses_to_the_end():
    drifting = np.linspace(0.70, 0.80, 5000)
    outside = np.count_nonzero(drifting > VHI)
    assert window_misses(drifting, VLO, VHI, ALLOWED) == outside // ALLOWED > 5


def test_each_stretch_counts_on_its_own_in_either_order():
    long_high = stretch(0, 700, 50)
    short_low = stretch(0, 200, 50, level=0.6)
    assert window_misses(np.concatenate([long_high, short_low]), VLO, VHI, ALLOWED) == 2
    assert window_misses(np.concatenate([short_low, long_high]), VLO, VHI, ALLOWED) == 2
    joined = np.concatenate([stretch(0, 200, 0), stretch(0, 200, 0, level=0.6)])
    assert window_misses(joined, VLO, VHI, ALLOWED) == 1


def test_thresholds_may_move_with_each_sample():
    vctrl = np.full(1000, 0.74)
    vhi = np.where(np.arange(1000) < 500, 0.735, 0.745)
    assert window_misses(vctrl, VLO, vhi, ALLOWED) == 1
    assert window_misses(vctrl, VLO, vhi[::-1], ALLOWED) == 1
    assert window_misses(vctrl, VLO, 0.745, ALLOWED) == 0


@pytest.mark.parametrize("vctrl, vlo, vhi, allowed", [
    ([], VLO, VHI, ALLOWED), ([0.7, float("nan")], VLO, VHI, ALLOWED),
    ([[0.7, 0.7]], VLO, VHI, ALLOWED), ([0.7, 0.7], VHI, VLO, ALLOWED),
    ([0.7, 0.7], [VLO], VHI, ALLOWED), ([0.7, 0.7], VLO, None, ALLOWED),
    ([0.7, 0.7], VLO, VHI, 0), ([0.7, 0.7], VLO, VHI, 320.0), ([0.7, 0.7], VLO, VHI, True)])
def test_a_missing_or_garbled_input_fails(vctrl, vlo, vhi, allowed):
    with pytest.raises(MeasureError):
        window_misses(vctrl, vlo, vhi, allowed)
