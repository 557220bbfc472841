import math

import numpy as np
import pytest

import characterise as ch

F_TARGET = ch.F_TARGET


def pump_log(up=7e-6, down=7.1e-6, skip=None):
    lines = []
    for level in range(3):
        for setting in range(4):
            for direction, value in (("up", up), ("dn", down)):
                name = f"{direction}_{level}_{setting}"
                if name != skip:
                    lines.append(f"{name} = {value * (1 + setting / 4):.6e}")
    return "\n".join(lines) + "\n"


# PUMP
def test_pump_table_is_read_per_level_and_setting():
    up, down = ch.read_pump(pump_log(), 3)
    assert up.shape == down.shape == (3, 4)
    assert up[2][3] == pytest.approx(7e-6 * 1.75)
    assert down[0][0] == pytest.approx(7.1e-6)


def test_pump_value_missing_fails():
    with pytest.raises(ch.BenchError, match="dn_1_2"):
        ch.read_pump(pump_log(skip="dn_1_2"), 3)


def test_pump_value_garbled_fails():
    with pytest.raises(ch.BenchError):
        ch.read_pump(pump_log().replace("up_0_1 = ", "up_0_1 = x"), 3)


def test_pump_current_of_the_wrong_sign_fails():
    with pytest.raises(ch.BenchError, match="sign"):
        ch.read_pump(pump_log(down=-7e-6), 3)


def test_pump_settings_out_of_order_fail():
    log = pump_log().replace("up_1_3 = ", "up_1_3 = 1e-7 ; ")
    with pytest.raises(ch.BenchError):
        ch.read_pump(log, 3)


# DETECTOR
def test_reset_widths_are_read():
    assert ch.read_reset("up_width = 2.0e-10\ndn_width = 2.1e-10\n") == (2.0e-10, 2.1e-10)


@pytest.mark.parametrize("log", ["up_width = 2e-10\n", "up_width = 2e-10\ndn_width = -1e-10\n",
                                 "up_width = 2e-10\ndn_width = 5e-9\n"])
def test_missing_or_absurd_reset_widths_fail(log):
    with pytest.raises(ch.BenchError):
        ch.read_reset(log)


# REGULATOR
def rippled_step(gain=4 / 3, pole=40e6, period=1.8e-9, ripple=3e-3, lead=0.0):
    t = np.arange(0, ch.STEP_AT + ch.STEP_SPAN, 5e-12)
    rate = 2 * math.pi * pole
    after = np.clip(t - ch.STEP_AT, 0, None)
    vctrl = 0.7 + ch.STEP_V * (after > 0)
    vreg = gain * 0.7 + gain * ch.STEP_V * (1 - np.exp(-rate * after)) * (after > 0)
    vreg = vreg + ripple * np.sin(2 * np.pi * t / period + 0.3)
    tap = 0.6 + 0.6 * np.sin(2 * np.pi * (t - lead) / period)
    return t, vctrl, vreg, tap


def test_regulator_gain_and_pole_from_a_rippled_step():
    gain, pole = ch.regulator_fit(*rippled_step(), vdd=1.2)
    assert gain == pytest.approx(4 / 3, rel=0.02)
    assert pole == pytest.approx(40e6, rel=0.1)


def test_regulator_pole_twice_as_fast_is_told_apart():
    _, slow = ch.regulator_fit(*rippled_step(pole=30e6), vdd=1.2)
    _, fast = ch.regulator_fit(*rippled_step(pole=60e6), vdd=1.2)
    assert fast / slow == pytest.approx(2, rel=0.15)


def test_regulator_that_falls_fails():
    t, vctrl, vreg, tap = rippled_step(ripple=0)
    with pytest.raises(ch.BenchError):
        ch.regulator_fit(t, vctrl, 2 * vreg[0] - vreg, tap, vdd=1.2)


def test_regulator_step_without_a_running_ring_fails():
    t, vctrl, vreg, _ = rippled_step()
    with pytest.raises(ch.BenchError):
        ch.regulator_fit(t, vctrl, vreg, np.zeros_like(t), vdd=1.2)


def test_cycle_average_takes_out_the_ripple():
    t = np.arange(0, 20e-9, 1e-12)
    v = 0.9 + 0.01 * np.sin(2 * np.pi * t / 1.7e-9)
    _, averaged = ch.cycle_average(t, v, 1.7e-9, 1.7e-9 / 40)
    assert np.ptp(averaged) < 2e-4


# BANDS
def test_search_takes_the_band_nearest_the_target_at_vpre():
    table = np.array([[f * 0.95, f, f * 1.05] for f in 400e6 * 1.02 ** np.arange(64)])
    band = ch.search_band(table, 562.5e6)
    assert abs(table[band, 1] - 562.5e6) <= np.min(np.abs(table[:, 1] - 562.5e6))
    assert ch.search_band(table[::-1], 562.5e6) == 63 - band


# START PROBES
class Probed:
    def __init__(self, levels, frequencies):
        self.levels = levels
        self.frequencies = frequencies
        self.bands = []

    def __call__(self, vdd, folder, header, cells, band):
        self.bands.append(band)
        return list(self.levels[band]), self.frequencies[band]


def corner(tmp_path):
    class Corner:
        vdd = 1.2
        folder = tmp_path
        header = ""
        cells = ""
    return Corner()


def test_start_probes_take_levels_at_the_slowest_band_and_both_frequencies(tmp_path, monkeypatch):
    probed = Probed({0: (0.66, 0.70, 0.73), 63: (0.61, 0.65, 0.69)}, {0: 300e6, 63: 900e6})
    monkeypatch.setattr(ch.osc, "probe", probed)
    levels, starts = ch.start_probes(corner(tmp_path))
    assert probed.bands == [0, 63]
    assert levels == [0.66, 0.70, 0.73]
    assert starts == (300e6, 900e6)


def test_start_probe_levels_out_of_order_fail(tmp_path, monkeypatch):
    probed = Probed({0: (0.70, 0.66, 0.73), 63: (0.66, 0.70, 0.73)}, {0: 300e6, 63: 900e6})
    monkeypatch.setattr(ch.osc, "probe", probed)
    with pytest.raises(ch.BenchError, match="out of order"):
        ch.start_probes(corner(tmp_path))


def test_band_table_plans_the_first_sweep_from_both_probes(tmp_path, monkeypatch):
    planned = []

    def sweep(vdd, folder, header, cells, point, level, periods, margin):
        planned.append((point, periods.copy(), margin))
        frequencies = np.full(64, 500.0 + point)
        return frequencies, 1 / (frequencies * 1e6), 0.0

    monkeypatch.setattr(ch.osc, "characterise", sweep)
    table = ch.band_table(corner(tmp_path), [0.66, 0.70, 0.73], (300e6, 900e6))
    first = planned[0][1]
    assert first[0] == pytest.approx(1 / 300e6)
    assert first[-1] == pytest.approx(1 / 900e6)
    assert planned[0][2] == ch.osc.FIRST_MARGIN
    assert planned[1][1][0] == pytest.approx(1 / 500e6)
    assert planned[1][2] == ch.osc.NEXT_MARGIN
    assert table.shape == (64, 3)
    assert table[0, 2] == pytest.approx(502e6)


# OSCILLATOR RUN LENGTH
Osc = ch.Oscillator


def test_a_run_is_planned_from_the_fastest_band_below():
    known = {(0, 0.7): 300e6, (32, 0.7): 450e6, (48, 0.7): 630e6, (40, 0.68): 520e6}
    stop = Osc.run_length(40, 0.7, known)
    assert stop == pytest.approx((Osc.LAST_RISE + Osc.SPARE_PERIODS) / 450e6)
    swapped = {(0, 0.7): 450e6, (32, 0.7): 300e6}
    assert Osc.run_length(40, 0.7, swapped) == pytest.approx(stop)


def test_a_band_with_nothing_known_below_takes_the_full_run():
    assert Osc.run_length(0, 0.7, {(0, 0.7): 300e6}) == Osc.FULL_RUN
    assert Osc.run_length(40, 0.7, {(32, 0.68): 450e6}) == Osc.FULL_RUN
    assert Osc.run_length(40, 0.7, {(32, 0.7): 100e6}) == Osc.FULL_RUN


def test_a_band_below_with_no_frequency_fails():
    with pytest.raises(ch.BenchError):
        Osc.run_length(40, 0.7, {(32, 0.7): 0.0})


def rising(frequency, stop, first=0.4):
    """Rise times of a clock at FREQUENCY, the first at FIRST of a period, until STOP."""
    return (first + np.arange(int(stop * frequency + 1))) / frequency


def oscillator(monkeypatch, frequency, floors):
    runs = []

    def rises(self, band, vctrl, stop):
        runs.append(stop)
        edges = rising(frequency, stop)
        return edges[edges < stop]

    monkeypatch.setattr(Osc, "rises", rises)
    return Osc(corner=None, floors=floors), runs


def test_the_frequency_comes_from_rises_four_to_twelve(monkeypatch):
    bench, runs = oscillator(monkeypatch, 560e6, [(0, 0.7, 300e6)])
    assert bench.frequency(32, 0.7) == pytest.approx(560e6, rel=1e-9)
    assert runs == [pytest.approx(14 / 300e6)]
    assert bench.frequency(32, 0.7) == pytest.approx(560e6, rel=1e-9)
    assert bench.runs == 1


def test_a_band_slower_than_planned_runs_again_at_full_length(monkeypatch):
    bench, runs = oscillator(monkeypatch, 200e6, [(0, 0.7, 450e6)])
    assert bench.frequency(32, 0.7) == pytest.approx(200e6, rel=1e-9)
    assert runs == [pytest.approx(14 / 450e6), Osc.FULL_RUN]


def test_a_ring_too_slow_for_the_full_run_fails(monkeypatch):
    bench, runs = oscillator(monkeypatch, 100e6, [])
    with pytest.raises(ch.BenchError, match="rising edges"):
        bench.frequency(32, 0.7)
    assert runs == [Osc.FULL_RUN]


# BAND NEAREST 562.5 MHZ
def table_oscillator(monkeypatch, table, floors=()):
    """An oscillator whose band frequencies come from TABLE, counting the bands it runs."""
    asked = []

    def simulate(self, band, vctrl):
        asked.append(band)
        return table[band]

    monkeypatch.setattr(Osc, "simulate", simulate)
    return Osc(corner=None, floors=floors), asked


def ring_table(slowest=280e6, fastest=760e6, bow=0.0):
    """Band frequencies with the period straight in the band, bent by BOW."""
    bands = np.arange(64)
    period = 1 / slowest + (1 / fastest - 1 / slowest) * bands / 63
    return 1 / (period * (1 + bow * np.sin(np.pi * bands / 63)))


@pytest.mark.parametrize("slowest, fastest, bow", [
    (280e6, 760e6, 0.0), (280e6, 760e6, 0.05), (280e6, 760e6, -0.05), (400e6, 900e6, 0.02),
    (200e6, 580e6, 0.0), (570e6, 900e6, 0.0), (300e6, 560e6, 0.0), (290e6, 700e6, -0.1)])
def test_the_nearest_band_is_the_one_the_search_finds(monkeypatch, slowest, fastest, bow):
    table = ring_table(slowest, fastest, bow)
    bench, asked = table_oscillator(monkeypatch, table, [(0, 0.7, table[0] * 0.98)])
    found = bench.nearest(0.7)
    cheap = len(asked)
    searched, _ = table_oscillator(monkeypatch, table)
    assert found == searched.search(0.7)
    assert cheap <= 5


def test_a_ring_straight_in_period_takes_three_runs(monkeypatch):
    table = ring_table()
    bench, asked = table_oscillator(monkeypatch, table, [(0, 0.7, table[0])])
    band, _ = bench.nearest(0.7)
    assert asked == [32, band - 1, band] or asked == [32, band, band + 1]


def test_a_target_between_two_bands_takes_the_nearer(monkeypatch):
    table = ring_table()
    table[40], table[41] = F_TARGET - 1e6, F_TARGET + 3e6
    bench, _ = table_oscillator(monkeypatch, np.maximum.accumulate(table))
    assert bench.nearest(0.7)[0] == 40
    table[40], table[41] = F_TARGET - 3e6, F_TARGET + 1e6
    bench, _ = table_oscillator(monkeypatch, np.maximum.accumulate(table))
    assert bench.nearest(0.7)[0] == 41


def test_a_band_slower_than_one_below_hands_over_to_the_search(monkeypatch):
    table = ring_table()
    table[33] = 300e6
    table[45] = 500e6
    bench, asked = table_oscillator(monkeypatch, table, [(0, 0.7, table[0])])
    searched, _ = table_oscillator(monkeypatch, table)
    assert bench.nearest(0.7) == searched.search(0.7)
