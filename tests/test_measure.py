import numpy as np
import pytest

from measure import (MeasureError, average_power, crossings, falling_edges, frequency,
                     phase_errors, ppm_error, rising_edges)


def square(freq, stop, delay=0.0, points=40, duty=0.5):
    t = np.linspace(0, stop, int(stop * freq * points) + 1)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, 1.2, 0.0)


def sine(freq, stop, points=200):
    t = np.linspace(0, stop, int(stop * freq * points) + 1)
    return t, 0.6 + 0.6 * np.sin(2 * np.pi * freq * t)


# EDGES
def test_rising_edges_of_a_sine_fall_on_whole_periods():
    t, v = sine(100e6, 65e-9)
    edges = rising_edges(t, v, 0.6)
    assert np.allclose(edges[1:6], np.arange(1, 6) * 10e-9, atol=2e-12)


def test_falling_edges_sit_half_a_period_later():
    t, v = sine(100e6, 50e-9)
    fall = falling_edges(t, v, 0.6)
    assert np.allclose(fall[:4], 5e-9 + np.arange(4) * 10e-9, atol=2e-12)


def test_edge_kind_is_checked():
    t, v = sine(100e6, 50e-9)
    with pytest.raises(MeasureError):
        crossings(t, v, 0.6, "both")


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, float("nan"), 1]),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(MeasureError):
        rising_edges(t, v, 0.5)


# FREQUENCY
def test_frequency_of_a_known_square():
    t, v = square(562.5e6, 40e-9, points=200)
    f = frequency(rising_edges(t, v, 0.6))
    assert f == pytest.approx(562.5e6, rel=1e-4)


def test_frequency_skips_start_edges():
    edges = np.concatenate(([0.0, 3e-9], 3e-9 + np.arange(1, 11) * 2e-9))
    assert frequency(edges, skip=1) == pytest.approx(1 / 2.2e-9 * 1.0, rel=0.2)
    assert frequency(edges, skip=2) == pytest.approx(500e6, rel=1e-9)


def test_frequency_needs_two_edges():
    with pytest.raises(MeasureError):
        frequency([1e-9])
    with pytest.raises(MeasureError):
        frequency([2e-9, 1e-9])


def test_ppm_sign_follows_error():
    assert ppm_error(562.5e6 * (1 + 50e-6), 562.5e6) == pytest.approx(50, rel=1e-6)
    assert ppm_error(562.5e6 * (1 - 50e-6), 562.5e6) == pytest.approx(-50, rel=1e-6)
    with pytest.raises(MeasureError):
        ppm_error(1.0, 0.0)


# PHASE ERROR
def test_phase_error_sign_and_size():
    ref = np.arange(10) * 20e-9
    late = ref + 2e-9
    early = ref - 3e-9
    _, lag, missing = phase_errors(ref, late)
    assert np.allclose(lag, 2e-9) and missing == 0
    _, early_error, _ = phase_errors(ref, early[1:])
    assert np.allclose(early_error[1:], -3e-9)


def test_phase_error_counts_missing_divider_edges():
    ref = np.arange(10) * 20e-9
    div = ref[:5] + 1e-9
    _, errors, missing = phase_errors(ref, div)
    assert len(errors) == 5 and missing == 5


def test_phase_error_needs_edges():
    with pytest.raises(MeasureError):
        phase_errors([0.0], [0.0])
    with pytest.raises(MeasureError):
        phase_errors([0.0, 20e-9], [])


# POWER
def test_power_of_a_constant_draw():
    t = np.linspace(0, 1e-6, 101)
    current = np.full_like(t, -5e-3)
    assert average_power(t, current, 1.2, 0.2e-6, 0.8e-6) == pytest.approx(6e-3, rel=1e-9)


def test_power_weights_time_not_points():
    t = np.array([0, 0.1, 0.2, 0.3, 1.0])
    current = np.array([-1.0, -1.0, -1.0, 0.0, 0.0])
    # -1 A to 0.2, ramp to 0 at 0.3, then 0: 0.25 C over 1 s
    assert average_power(t, current, 1.0, 0.0, 1.0) == pytest.approx(0.25, rel=1e-9)


def test_power_window_must_lie_inside():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        average_power(t, -np.ones_like(t), 1.2, 0.5e-6, 2e-6)
