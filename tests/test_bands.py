import numpy as np
import pytest

import bands

CONTROLS = [0.665, 0.6825, 0.70, 0.7175, 0.735]


def geometric(ratio=1.02, tune=0.12, base=300.0):
    """Every band 2 % above the one below, each tuned 12 % across the window."""
    band = base * ratio ** np.arange(bands.BANDS)
    spread = 1 + tune * np.linspace(0, 1, len(CONTROLS))
    return np.outer(band, spread)


def test_known_answers():
    table = geometric()
    assert bands.fmin(CONTROLS, table) == pytest.approx(300.0)
    assert bands.fmax(CONTROLS, table) == pytest.approx(300.0 * 1.02 ** 63 * 1.12)
    assert bands.step_pct(CONTROLS, table) == pytest.approx(2.0)
    assert bands.overlap_pct(CONTROLS, table) == pytest.approx(100 * (1.12 / 1.02 - 1))


def test_fmin_and_fmax_take_the_window_ends():
    table = geometric()
    assert bands.fmin(CONTROLS, table) < table[0, 1]
    assert bands.fmax(CONTROLS, table) > table[63, 3]
    assert bands.fmin(CONTROLS, table) == table.min()
    assert bands.fmax(CONTROLS, table) == table.max()


@pytest.mark.parametrize("first, second", [(0.97, 0.94), (0.94, 0.97)])
def test_fmin_of_non_monotone_table_in_both_orders(first, second):
    table = geometric(ratio=1.01)
    table[3, :] = table[0, :] * first
    table[9, :] = table[0, :] * second
    assert bands.fmin(CONTROLS, table) == pytest.approx(300.0 * 0.94)


@pytest.mark.parametrize("first, second", [(1.02, 1.05), (1.05, 1.02)])
def test_fmax_of_non_monotone_table_in_both_orders(first, second):
    table = geometric(ratio=1.01)
    table[50, :] = table[63, :] * first
    table[58, :] = table[63, :] * second
    assert bands.fmax(CONTROLS, table) == pytest.approx(table[63, 4] * 1.05)


def test_fmin_and_fmax_ignore_the_other_window_end():
    table = geometric(ratio=1.01)
    table[7, 4] = 100.0
    table[7, 0] = 2000.0
    table[40, :] = np.linspace(2000.0, 150.0, len(CONTROLS))
    assert bands.fmin(CONTROLS, table) == pytest.approx(300.0)
    assert bands.fmax(CONTROLS, table) == pytest.approx(table[63, 4])


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_step_in_both_orders(first, second):
    table = geometric(ratio=1.01)
    table[11:, :] *= (1 + first / 100) / 1.01
    table[41:, :] *= (1 + second / 100) / 1.01
    assert bands.step_pct(CONTROLS, table) == pytest.approx(5.0)


def test_step_seen_at_one_control_only():
    table = geometric(ratio=1.01)
    table[30:, 4] *= 1.05
    assert bands.step_pct(CONTROLS, table) == pytest.approx(100 * (1.01 * 1.05 - 1))


@pytest.mark.parametrize("first, second", [(2.0, 6.0), (6.0, 2.0)])
def test_worst_overlap_in_both_orders(first, second):
    table = geometric(ratio=1.01)
    table[20:, :] *= (1 + first / 100) / 1.01
    table[50:, :] *= (1 + second / 100) / 1.01
    assert bands.overlap_pct(CONTROLS, table) == pytest.approx(100 * (1.12 / 1.06 - 1))


def test_gap_between_bands_is_negative_overlap():
    table = geometric(ratio=1.2, tune=0.1)
    assert bands.overlap_pct(CONTROLS, table) == pytest.approx(100 * (1.1 / 1.2 - 1))
    assert bands.overlap_pct(CONTROLS, table) < 0


def test_swapped_control_order_raises():
    with pytest.raises(bands.BandError):
        bands.overlap_pct(CONTROLS[::-1], geometric())


@pytest.mark.parametrize("bad", [
    lambda t: t[:63],
    lambda t: t[:, :4],
    lambda t: np.where(np.arange(64)[:, None] == 7, np.nan, t),
    lambda t: -t,
])
def test_garbled_table_raises(bad):
    with pytest.raises(bands.BandError):
        bands.figures(CONTROLS, bad(geometric()))


def test_table_round_trip(tmp_path):
    table = geometric()
    path = tmp_path / "tuning.csv"
    bands.write_table(path, CONTROLS, table)
    controls, back = bands.read_table(path)
    assert np.allclose(controls, CONTROLS)
    assert np.allclose(back, table, rtol=1e-5)


def test_missing_table_raises(tmp_path):
    with pytest.raises(bands.BandError):
        bands.read_table(tmp_path / "tuning.csv")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:40],
    lambda lines: [lines[0]] + [lines[2], lines[1]] + lines[3:],
    lambda lines: lines[:5] + ["5,300.0,abc,310.0,320.0,330.0"] + lines[6:],
    lambda lines: lines[:5] + ["4,300.0,310.0"] + lines[6:],
    lambda lines: ["freq"] + lines[1:],
])
def test_garbled_file_raises(tmp_path, edit):
    path = tmp_path / "tuning.csv"
    bands.write_table(path, CONTROLS, geometric())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(bands.BandError):
        bands.read_table(path)


def ring_difference(start=20e-9, stop=60e-9, swing=0.9, period=2e-9):
    t = np.linspace(0, stop, 20001)
    envelope = swing / (1 + np.exp(-(t - start) / 1e-9))
    return t, envelope * np.sin(2 * np.pi * t / period)


def envelope_reaches(level, start, swing):
    return start + 1e-9 * np.log(level / (swing - level))


def test_swing_known_answer():
    t, v = ring_difference(start=20e-9)
    found = bands.swing_time(t, v, 0.6)
    assert found == pytest.approx(envelope_reaches(0.6, 20e-9, 0.9), abs=1.0e-9)


def test_swing_level_is_absolute():
    t, small = ring_difference(start=20e-9, swing=0.9)
    _, large = ring_difference(start=20e-9, swing=1.8)
    early = bands.swing_time(t, large, 0.6)
    assert early == pytest.approx(envelope_reaches(0.6, 20e-9, 1.8), abs=1.0e-9)
    assert early < bands.swing_time(t, small, 0.6) - 0.5e-9


def test_swing_measured_from_since():
    t, v = ring_difference(start=30e-9)
    late = bands.swing_time(t, v, 0.6, since=10e-9)
    assert late == pytest.approx(envelope_reaches(0.6, 30e-9, 0.9) - 10e-9, abs=1.0e-9)
    assert bands.swing_time(t, -v, 0.6) == pytest.approx(late + 10e-9, abs=1.0e-9)


def test_swing_under_the_level_raises():
    t, v = ring_difference(swing=0.5)
    with pytest.raises(bands.BandError):
        bands.swing_time(t, v, 0.6)


def test_ring_that_stops_again_raises():
    t, v = ring_difference(start=10e-9)
    v = np.where(t > 40e-9, 0.02 * v, v)
    with pytest.raises(bands.BandError):
        bands.swing_time(t, v, 0.6)


def test_latched_pair_raises():
    t = np.linspace(0, 60e-9, 2001)
    with pytest.raises(bands.BandError):
        bands.swing_time(t, np.full_like(t, 0.9), 0.6)


def test_late_dip_moves_the_start():
    t, v = ring_difference(start=10e-9)
    dipped = np.where((t > 30e-9) & (t < 32e-9), 0.3 * v, v)
    assert bands.swing_time(t, dipped, 0.6) > 31e-9


def test_garbled_swing_wave_raises():
    t, v = ring_difference()
    with pytest.raises(bands.BandError):
        bands.swing_time(t[::-1], v, 0.6)
    with pytest.raises(bands.BandError):
        bands.swing_time(t, v[:-5], 0.6)
    with pytest.raises(bands.BandError):
        bands.swing_time(t, v, 0.0)


# QUARTER SPACING
def quarter_taps(shifts, period=1.8e-9, stop=30e-9, points=30000):
    """Four taps a quarter apart, each moved by its SHIFTS entry (a share of the period)."""
    t = np.linspace(0, stop, points + 1)
    taps = []
    for index, shift in enumerate(shifts):
        phase = (t / period - index / 4 - shift) % 1.0
        taps.append(np.where(phase < 0.5, 1.2, 0.0))
    return t, taps


def test_even_taps_have_no_spacing_error():
    t, taps = quarter_taps([0, 0, 0, 0])
    assert bands.spacing_error_pct(t, taps, 0.6, 5e-9, 25e-9) == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("shift", [0.02, 0.04, -0.03])
def test_spacing_known_answer(shift):
    t, taps = quarter_taps([0, shift, 0, 0])
    found = bands.spacing_error_pct(t, taps, 0.6, 5e-9, 25e-9)
    assert found == pytest.approx(100 * abs(shift), abs=0.15)


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_worst_spacing_in_both_orders(first, second):
    t, taps = quarter_taps([0, first, 0, 0])
    _, moved = quarter_taps([0, 0, 0, second])
    half = t > 15e-9
    taps[3] = np.where(half, moved[3], taps[3])
    taps[1] = np.where(half, quarter_taps([0, 0, 0, 0])[1][1], taps[1])
    found = bands.spacing_error_pct(t, taps, 0.6, 3e-9, 28e-9)
    assert found == pytest.approx(3.0, abs=0.15)


def test_swapped_taps_show_half_a_period():
    t, taps = quarter_taps([0, 0, 0, 0])
    swapped = [taps[0], taps[3], taps[2], taps[1]]
    assert bands.spacing_error_pct(t, swapped, 0.6, 5e-9, 25e-9) == pytest.approx(50, abs=0.2)


def test_spacing_of_missing_or_flat_tap_raises():
    t, taps = quarter_taps([0, 0, 0, 0])
    with pytest.raises(bands.BandError):
        bands.spacing_error_pct(t, taps[:3], 0.6, 5e-9, 25e-9)
    with pytest.raises(bands.BandError):
        bands.spacing_error_pct(t, taps[:2] + [np.zeros_like(t), taps[3]], 0.6, 5e-9, 25e-9)
    with pytest.raises(bands.BandError):
        bands.spacing_error_pct(t, [tap[:-4] for tap in taps], 0.6, 5e-9, 25e-9)


# KVCO
def test_kvco_takes_the_band_nearest_the_target():
    table = geometric(ratio=1.02, tune=0.12, base=300.0)
    band, slope = bands.kvco(CONTROLS, table)
    middle = table[:, 2]
    assert band == int(np.argmin(np.abs(middle - 562.5)))
    assert slope == pytest.approx(table[band, 0] * 0.12 / 0.07)


@pytest.mark.parametrize("low, high", [(500.0, 560.0), (560.0, 500.0)])
def test_kvco_sign_and_size(low, high):
    table = geometric()
    table[40, :] = np.linspace(low, high, len(CONTROLS)) + np.array([0, 0, 2.5, 0, 0])
    band, slope = bands.kvco(CONTROLS, table, target=532.5)
    assert band == 40
    assert slope == pytest.approx((high - low) / 0.07)


def test_kvco_of_garbled_table_raises():
    with pytest.raises(bands.BandError):
        bands.kvco(CONTROLS, geometric()[:60])


# DUTY AND WINDOW FREQUENCY
def square(duty, period=2e-9, stop=20e-9, delay=0.0, points=4000):
    t = np.linspace(0, stop, points + 1)
    phase = ((t - delay) / period) % 1.0
    return t, np.where(phase < duty, 1.2, 0.0)


@pytest.mark.parametrize("duty", [0.30, 0.50, 0.62])
def test_duty_known_answer(duty):
    t, v = square(duty)
    assert bands.duty_pct(t, v, 0.6, 5e-9, 8.1e-9) == pytest.approx(100 * duty, abs=0.3)


@pytest.mark.parametrize("delay", [0.0, 0.4e-9, 1.3e-9])
def test_duty_of_short_window_at_any_phase(delay):
    t, v = square(0.4, delay=delay)
    assert bands.duty_pct(t, v, 0.6, 6e-9, 9.1e-9) == pytest.approx(40, abs=0.3)


def test_inverted_tap_gives_the_complement():
    t, v = square(0.45)
    assert bands.duty_pct(t, 1.2 - v, 0.6, 5e-9, 10e-9) == pytest.approx(55, abs=0.3)


def test_duty_of_window_under_a_period_raises():
    t, v = square(0.5)
    with pytest.raises(bands.BandError):
        bands.duty_pct(t, v, 0.6, 5.1e-9, 6.0e-9)


def test_duty_of_flat_tap_raises():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(bands.BandError):
        bands.duty_pct(t, np.full_like(t, 1.2), 0.6, 5e-9, 15e-9)


def test_window_frequency_known_answer():
    t, first = square(0.5, period=1.6e-9)
    _, second = square(0.5, period=1.6e-9, delay=0.4e-9)
    found = bands.window_frequency(t, [first, second], 0.6, 6e-9, 8.2e-9)
    assert found == pytest.approx(625e6, rel=2e-3)


def test_window_frequency_skips_a_tap_without_a_cycle():
    t, first = square(0.5, period=2e-9)
    _, second = square(0.5, period=2e-9, delay=1.0e-9)
    found = bands.window_frequency(t, [first, second], 0.6, 5.9e-9, 8.1e-9)
    assert found == pytest.approx(500e6, rel=2e-3)


def test_window_frequency_with_no_cycle_raises():
    t, v = square(0.5, period=4e-9)
    with pytest.raises(bands.BandError):
        bands.window_frequency(t, [v, 1.2 - v], 0.6, 6e-9, 7e-9)


def test_window_frequency_of_garbled_tap_raises():
    t, v = square(0.5)
    with pytest.raises(bands.BandError):
        bands.window_frequency(t, [v[:-3]], 0.6, 5e-9, 10e-9)
    with pytest.raises(bands.BandError):
        bands.window_frequency(t, [v], 0.6, 10e-9, 5e-9)
