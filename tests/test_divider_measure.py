import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import divider  # noqa: E402
from divider import DividerError  # noqa: E402

PERIOD = 1.0e-9


def square(time, period, delay, high=1.0):
    """Trapezoid clock with 20 ps edges, high for half of each period after DELAY."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / 20e-12, 0, 1)
    fall = np.clip((phase - period / 2) / 20e-12, 0, 1)
    return high * (rise - fall)


def taps(time, period=PERIOD):
    return [square(time, period, index * period / 4) for index in range(4)]


# EDGES

def test_edges_of_a_known_clock():
    time = np.linspace(0, 4e-9, 40001)
    wave = square(time, 1e-9, 0.2e-9)
    rises = divider.edges(time, wave, 0.5, True)
    falls = divider.edges(time, wave, 0.5, False)
    assert np.allclose(rises, [0.21e-9, 1.21e-9, 2.21e-9, 3.21e-9], atol=1e-13)
    assert np.allclose(falls, [0.71e-9, 1.71e-9, 2.71e-9, 3.71e-9], atol=1e-13)


def test_edges_rejects_missing_and_garbled_input():
    with pytest.raises(DividerError):
        divider.edges([], [], 0.5)
    with pytest.raises(DividerError):
        divider.edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(DividerError):
        divider.edges([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(DividerError):
        divider.edges([0, 2, 1], [0, 1, 0], 0.5)


# COUNTS

def test_cycles_per_period_counts_vco_edges():
    vco = np.arange(0, 60) * 1.0
    div = np.array([0.5, 11.5, 23.5, 34.5, 45.5])
    assert divider.cycles_per_period(vco, div) == [11, 12, 11, 11]


def test_cycles_per_period_rejects_short_input():
    with pytest.raises(DividerError):
        divider.cycles_per_period(np.arange(10.0), [0.5])
    with pytest.raises(DividerError):
        divider.cycles_per_period([], [0.5, 3.5])
    with pytest.raises(DividerError):
        divider.cycles_per_period(np.arange(5.0), [0.5, 7.5])


def test_ratio_errors_accepts_the_right_pattern():
    assert divider.ratio_errors([12, 11, 11, 11] * 2, 11, 1) == []
    assert divider.ratio_errors([12, 12, 12, 11] * 2, 11, 3) == []
    assert divider.ratio_errors([9] * 8, 9, 0) == []


def test_ratio_errors_catches_wrong_average_and_pattern():
    assert divider.ratio_errors([12, 11, 11, 11] * 2, 11, 2)
    assert divider.ratio_errors([11] * 8, 11, 1)
    assert divider.ratio_errors([22, 22, 23, 22] * 2, 11, 1)
    assert divider.ratio_errors([12, 11, 11, 11, 11, 12, 11, 11], 11, 1)
    assert divider.ratio_errors([12, 11, 11, 11, 11], 11, 1)
    assert divider.ratio_errors([11, 11, 11, 12, 12], 11, 1)
    assert divider.ratio_errors([12, 11, 11, 11, 12], 11, 1) == []
    with pytest.raises(DividerError):
        divider.ratio_errors([12, 11, 11, 11], 11, 1)


# GLITCHES

def test_short_pulses_finds_high_and_low_runts():
    rises = [0.0, 1.0, 2.0]
    falls = [0.5, 1.1, 2.5]
    assert divider.short_pulses(rises, falls, 0.25) == [(1.0, pytest.approx(0.1))]
    rises = [0.0, 0.55, 2.0]
    falls = [0.5, 1.5, 2.5]
    assert divider.short_pulses(rises, falls, 0.25) == [(0.5, pytest.approx(0.05))]
    assert divider.short_pulses([0.0, 1.0], [0.5, 1.5], 0.25) == []


def test_short_pulses_rejects_a_dead_or_broken_clock():
    with pytest.raises(DividerError):
        divider.short_pulses([], [], 0.25)
    with pytest.raises(DividerError):
        divider.short_pulses([0.0, 0.2], [0.5], 0.25)


# SELECT MARGINS

def gray_pair(time, times):
    """Select bits that step the pointer forward at each of TIMES."""
    high = np.zeros_like(time)
    low = np.zeros_like(time)
    for count, when in enumerate(times, start=1):
        pointer = count % 4
        bits = [key for key, value in divider.GRAY_TO_POINTER.items() if value == pointer][0]
        after = time >= when
        high[after] = bits[0]
        low[after] = bits[1]
    return high, low


def test_advances_reads_forward_steps():
    time = np.linspace(0, 10e-9, 10001)
    high, low = gray_pair(time, [1e-9, 3e-9, 5e-9, 7e-9, 9e-9])
    steps = divider.advances(time, high, low, 0.5)
    assert [(old, new) for _, old, new in steps] == [(0, 1), (1, 2), (2, 3), (3, 0), (0, 1)]
    assert np.allclose([when for when, _, _ in steps], [1e-9, 3e-9, 5e-9, 7e-9, 9e-9], atol=2e-12)


def test_advances_rejects_a_backward_step():
    time = np.linspace(0, 4e-9, 4001)
    high, low = gray_pair(time, [1e-9])
    low = np.where(time > 2e-9, 0.0, low)
    with pytest.raises(DividerError):
        divider.advances(time, high, low, 0.5)


def test_window_margins_known_values():
    time = np.linspace(0, 6e-9, 60001)
    phases = taps(time)
    rises = [divider.edges(time, wave, 0.5, True) for wave in phases]
    falls = [divider.edges(time, wave, 0.5, False) for wave in phases]
    # from pointer 0 the window runs from the P90 fall (0.76 ns) to the P0 rise (1.01 ns)
    early = divider.window_margins([(3.80e-9, 0, 1)], rises, falls)
    late = divider.window_margins([(3.96e-9, 0, 1)], rises, falls)
    assert early[0] == pytest.approx((0.04e-9, 0.21e-9), abs=2e-13)
    assert late[0] == pytest.approx((0.20e-9, 0.05e-9), abs=2e-13)
    # from pointer 2 the window runs from the P270 fall (3.26 ns) to the P180 rise (3.51 ns)
    assert divider.window_margins([(3.36e-9, 2, 3)], rises, falls)[0] == pytest.approx(
        (0.10e-9, 0.15e-9), abs=2e-13)


def test_window_margins_goes_negative_outside_the_window():
    time = np.linspace(0, 6e-9, 60001)
    phases = taps(time)
    rises = [divider.edges(time, wave, 0.5, True) for wave in phases]
    falls = [divider.edges(time, wave, 0.5, False) for wave in phases]
    before = divider.window_margins([(3.70e-9, 0, 1)], rises, falls)[0]
    after = divider.window_margins([(4.05e-9, 0, 1)], rises, falls)[0]
    assert min(before) < 0
    assert min(after) < 0
    # swapping the phases moves the window and must change the answer
    swapped = divider.window_margins([(3.80e-9, 0, 1)], rises[::-1], falls[::-1])[0]
    assert min(swapped) < 0


def test_window_margins_rejects_missing_input():
    with pytest.raises(DividerError):
        divider.window_margins([], [[1.0]] * 4, [[1.0]] * 4)
    with pytest.raises(DividerError):
        divider.window_margins([(1.0, 0, 1)], [[1.0]] * 3, [[1.0]] * 3)
    with pytest.raises(DividerError):
        divider.window_margins([(0.1e-9, 0, 1)], [np.array([1e-9])] * 4, [np.array([2e-9])] * 4)


# STATE RUNS

def test_start_states_cover_every_state_once_a_length():
    seen = []
    for n in range(9, 13):
        starts = divider.start_states(n)
        assert {"high1": 0, "high0": 0, "low1": 0, "low0": 0} in starts
        highs = {(state["high1"], state["high0"]) for state in starts}
        assert highs == {(0, 0), (0, 1), (1, 0), (1, 1)}
        seen += [tuple(state.values()) for state in starts]
    assert len(set(seen)) == 16


def test_sample_bits_reads_levels_and_flags_mid_levels():
    time = np.linspace(0, 4e-9, 4001)
    wave = square(time, 2e-9, 0.0, high=1.2)
    bits, unclear = divider.sample_bits(time, wave, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], 1.2)
    assert bits == [1, 0, 1, 0]
    assert unclear == 0
    _, unclear = divider.sample_bits(time, wave, [0.5e-9, 1.01e-9], 1.2)
    assert unclear == 1
    with pytest.raises(DividerError):
        divider.sample_bits(time, wave, [5e-9], 1.2)
    with pytest.raises(DividerError):
        divider.sample_bits(time, wave, [], 1.2)


def counter_waves(samples, period=1e-9, vdd=1.2):
    """Clock, TC and DIV for counter 0 whose samples are SAMPLES, TC and DIV moving 0.1 ns after each rise."""
    count = len(samples)
    time = np.linspace(0, (count + 1) * period, 200 * (count + 1) + 1)
    clock = square(time, period, period / 4, high=vdd)
    rises = period / 4 + np.arange(count) * period
    terminal = np.zeros_like(time)
    div = np.zeros_like(time)
    for index, (tc_bit, div_bit) in enumerate(samples):
        terminal[time > (rises[index - 1] + 0.1 * period if index else -1)] = tc_bit * vdd
        div[time > rises[index] + 0.1 * period] = div_bit * vdd
    return {"time": time, "ck0": clock, "tc0": terminal, "div0": div}


def test_measure_states_of_a_known_count():
    pattern = [(0, 0), (0, 0), (0, 0), (0, 1), (0, 1), (1, 1), (0, 0), (0, 0), (0, 0)]
    samples = [(0, 1), (0, 1)] + pattern * 3
    result = divider.measure_states(counter_waves(samples), 0, 9, 1.2, 1e9)
    assert result["first"] == 8
    assert result["spacing"] == [9, 9]
    assert result["div_runs"] == [3, 3]
    assert result["unclear"] == 0
    # DIV high for one cycle is a pulse shorter than two
    short = [(tc_bit, div_bit if tc_bit else 0) for tc_bit, div_bit in samples]
    assert divider.measure_states(counter_waves(short), 0, 9, 1.2, 1e9)["div_glitches"]


def test_measure_states_rejects_a_short_or_garbled_run():
    pattern = [(0, 0), (0, 0), (0, 1), (1, 1)] * 3
    with pytest.raises(DividerError):
        divider.measure_states(counter_waves(pattern), 0, 9, 1.2, 1e9)
    waves = counter_waves(pattern * 3)
    waves["tc0"][100] = np.nan
    with pytest.raises(DividerError):
        divider.measure_states(waves, 0, 9, 1.2, 1e9)


def change_waves(release, counts, period=1e-9, vdd=1.2):
    total = release + (sum(counts) + 20) * period
    time = np.linspace(0, total, int(total / period) * 100 + 1)
    vco = square(time, period, 0.0, high=vdd)
    div = np.zeros_like(time)
    start = release + 4.3 * period
    for count in [0] + list(np.cumsum(counts)):
        rise = start + count * period
        div[(time > rise) & (time < rise + 3 * period)] = vdd
    return {"time": time, "P0": vco, "CKSEL": vco, "DIV": div}


def test_measure_change_counts_after_the_release():
    result = divider.measure_change(change_waves(30e-9, [12] * 5), 1.2, 1e9, 30e-9)
    assert result["counts"] == [12] * 5
    assert result["first_cycles"] == pytest.approx(4.3, abs=0.02)
    assert result["glitches"] == []
    other = divider.measure_change(change_waves(30e-9, [12, 9, 12, 12, 12]), 1.2, 1e9, 30e-9)
    assert other["counts"] == [12, 9, 12, 12, 12]
    with pytest.raises(DividerError):
        divider.measure_change(change_waves(30e-9, [12] * 3), 1.2, 1e9, 30e-9)


# JOBS

def test_run_all_keeps_each_failure_to_its_own_key():
    def fails():
        raise DividerError("dead deck")

    outcomes = divider.run_all({"good": (abs, (-3,)), "bad": (fails, ())}, workers=1)
    assert divider.outcome(outcomes, "good") == 3
    with pytest.raises(DividerError):
        divider.outcome(outcomes, "bad")


# RUN LENGTHS

@pytest.mark.parametrize("levels, expected", [
    ([0, 0, 0, 1, 1, 0], 2),
    ([1, 1, 1, 0, 0, 1], 4),
    ([0, 0, 0, 0, 0, 0, 1], 5),
])
def test_first_div_counts_rises_after_the_release(monkeypatch, levels, expected):
    monkeypatch.setattr(divider.counter_logic, "run",
                        lambda *arguments: [(0, level) for level in levels])
    assert divider.first_div(9) == expected


def test_first_div_without_a_rise_fails(monkeypatch):
    monkeypatch.setattr(divider.counter_logic, "run", lambda *arguments: [(0, 0)] * 20)
    with pytest.raises(DividerError):
        divider.first_div(9)


def test_runs_cover_the_counted_periods():
    for n in range(9, 13):
        assert 1 <= divider.first_div(n) <= n + 1
    text, release = divider.deck(11, 3)
    stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
    period = 1 / 587.5e6
    assert stop == pytest.approx(release + (divider.first_div(11) + 2 + 5 * 11.75) * period, rel=1e-5)
