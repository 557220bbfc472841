import math
from pathlib import Path

import numpy as np
import pytest

import characterise as ch
import pll
from model import loop_model as lm

F_TARGET = ch.F_TARGET


LEVELS = [0.665, 0.700, 0.735]


def pump_log(up=7e-6, down=7.1e-6, skip=None, levels=LEVELS):
    lines = []
    for level, held in enumerate(levels):
        for setting in range(4):
            for direction, value in (("up", up), ("dn", down)):
                name = f"{direction}_{level}_{setting}"
                if name != skip:
                    lines.append(f"{name} = {value * (1 + setting / 4):.6e}")
                if f"at_{name}" != skip:
                    lines.append(f"at_{name} = {held:.10e}")
    return "\n".join(lines) + "\n"


# PUMP
def test_pump_table_is_read_per_level_and_setting():
    up, down = ch.read_pump(pump_log(), LEVELS)
    assert up.shape == down.shape == (3, 4)
    assert up[2][3] == pytest.approx(7e-6 * 1.75)
    assert down[0][0] == pytest.approx(7.1e-6)


def test_pump_value_missing_fails():
    with pytest.raises(ch.BenchError, match="dn_1_2"):
        ch.read_pump(pump_log(skip="dn_1_2"), LEVELS)


def test_pump_held_level_missing_fails():
    with pytest.raises(ch.BenchError, match="at_up_2_0"):
        ch.read_pump(pump_log(skip="at_up_2_0"), LEVELS)


def test_pump_value_garbled_fails():
    with pytest.raises(ch.BenchError):
        ch.read_pump(pump_log().replace("up_0_1 = ", "up_0_1 = x"), LEVELS)
    with pytest.raises(ch.BenchError):
        ch.read_pump(pump_log().replace("at_dn_1_3 = ", "at_dn_1_3 = x"), LEVELS)


def test_pump_read_at_another_level_fails():
    swapped = [LEVELS[1], LEVELS[0], LEVELS[2]]
    with pytest.raises(ch.BenchError, match="up_0_0 was read at 0.70000 V, not 0.66500 V"):
        ch.read_pump(pump_log(levels=swapped), LEVELS)
    with pytest.raises(ch.BenchError, match="not 0.73500 V"):
        ch.read_pump(pump_log(levels=[0.665, 0.700, 0.7351]), LEVELS)
    ch.read_pump(pump_log(levels=[0.665, 0.700, 0.735004]), LEVELS)


def test_pump_current_of_the_wrong_sign_fails():
    with pytest.raises(ch.BenchError, match="sign"):
        ch.read_pump(pump_log(down=-7e-6), LEVELS)


def test_pump_settings_out_of_order_fail():
    log = pump_log().replace("up_1_3 = ", "up_1_3 = 1e-7 ; ")
    with pytest.raises(ch.BenchError):
        ch.read_pump(log, LEVELS)


def test_compliance_levels_are_read_without_the_window_checks():
    log = pump_log().replace("up_2_0 = 7.000000e-06", "up_2_0 = -2.0e-10")
    up, _ = ch.read_pump(log, LEVELS, checked=2)
    assert up[2][0] == pytest.approx(-2e-10)
    with pytest.raises(ch.BenchError, match="sign"):
        ch.read_pump(log, LEVELS)
    with pytest.raises(ch.BenchError, match="dn_2_3"):
        ch.read_pump(pump_log(skip="dn_2_3"), LEVELS, checked=0)


def test_pump_deck_reads_a_single_level(tmp_path):
    up, down = ch.pump_table(stand_in_corner(tmp_path), [0.6])
    assert up.shape == down.shape == (1, 4)
    assert up[0] == pytest.approx(up[0][0] * np.array([1, 9 / 7, 11 / 7, 13 / 7]), rel=1e-4)
    assert down[0] == pytest.approx(up[0], rel=1e-4)


def test_held_levels_step_through_the_levels_in_rising_order():
    lines = ch.held_levels([0.0, 0.3, 0.66493])
    assert lines[0] == "vstep step 0 0"
    assert lines[1] == "bhold held 0 v = pwl(v(step), 0, 0.00000, 1, 0.30000, 2, 0.66493, 3, 0.66493)"
    assert lines[2] == "vhold vctrl held 0"


def stand_in_corner(tmp_path):
    import loop
    return loop.Corner("tt", tmp_path, standins=("bias", "cp"))


# The stand-in pump gives 7, 9, 11 and 13 tenths of the tracked current into IBT by setting, each
# fading out within 150 mV of the rail it drives toward, so its currents are known from the leg's.
def test_pump_deck_reads_each_level_in_the_order_given(tmp_path):
    levels = [1.2, 0.6, 0.0, 0.3]
    up, down, leg = ch.pump_leg_table(stand_in_corner(tmp_path), levels, checked=0)
    assert np.all(leg > 0)
    units = np.array([7, 9, 11, 13]) / 10
    for level in (1, 3):
        assert up[level] == pytest.approx(units * leg[level], rel=1e-3)
        assert down[level] == pytest.approx(up[level], rel=1e-4)
    # the regulator follows VCTRL, so the leg runs faster at 0.6 V than at 0.3 V
    assert leg[1] > leg[3]
    # at the rails the pump has faded out and the regulator's input gate leaks about a nanoampere
    fade = 0.5 * (1 + math.tanh(-0.15 / 0.03))
    assert up[0] == pytest.approx(units * leg[0] * fade, abs=2e-9)
    assert down[2] == pytest.approx(units * leg[2] * fade, abs=2e-9)
    assert down[0] == pytest.approx(units * leg[0], rel=1e-3)
    assert up[2] == pytest.approx(units * leg[2], rel=1e-3)


def test_the_pump_deck_feeds_the_leg_from_a_regulator_on_the_held_vctrl(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        raise ch.spice.SpiceError("stopped after the deck")

    monkeypatch.setattr(ch.spice, "run", run)
    hot = type("Hot", (), {"vdd": 1.2, "folder": tmp_path, "cells": "",
                           "deck": lambda self, title, body: body})()
    with pytest.raises(ch.spice.SpiceError, match="stopped"):
        ch.pump_table(hot, LEVELS, ring_ohm=1500.0)
    deck = decks[0]
    assert "xldo vdd 0 en_ldo ib_ldo vctrl vreg dravik_ldo" in deck
    assert "xicpbias vreg 0 ibt_leg dravik_icpbias" in deck
    assert "rring vreg 0 1500" in deck
    assert "xcp vdd 0 ib_cp ibt up" in deck and "vhold vctrl held 0" in deck
    assert f".include {ch.ICPBIAS}" in deck
    assert "cwibt ibt 0 20f" in deck and "cwvreg vreg 0 20f" in deck
    assert "xdldo" not in deck


def test_a_ring_load_that_makes_no_sense_fails():
    for load in (0.0, -5.0, float("nan")):
        with pytest.raises(ch.BenchError, match="ring's load"):
            ch.pump_supply(load)
    assert not any(line.startswith("rring") for line in ch.pump_supply(None))


def leg_log(values=(4e-6, 5e-6, 6e-6), skip=None):
    return "".join(f"leg_{index} = {value:.6e}\n" for index, value in enumerate(values)
                   if index != skip)


def test_leg_currents_are_read_per_level():
    assert ch.read_leg(leg_log(), LEVELS) == pytest.approx([4e-6, 5e-6, 6e-6])
    assert ch.read_leg(leg_log((6e-6, 5e-6, 4e-6)), LEVELS) == pytest.approx([6e-6, 5e-6, 4e-6])


def test_a_leg_current_missing_garbled_or_reversed_fails():
    with pytest.raises(ch.BenchError, match="leg_1"):
        ch.read_leg(leg_log(skip=1), LEVELS)
    with pytest.raises(ch.BenchError, match="leg_2"):
        ch.read_leg(leg_log().replace("leg_2 = 6.000000e-06", "leg_2 = nonsense"), LEVELS)
    with pytest.raises(ch.BenchError, match="wrong way"):
        ch.read_leg(leg_log((4e-6, -5e-6, 6e-6)), LEVELS)


def test_compliance_reaches_both_rails_outside_the_window():
    levels = ch.compliance_levels(1.26)
    assert levels[0] == 0 and levels[-1] == pytest.approx(1.26)
    assert not any(0.554 * 1.26 <= level <= 0.6125 * 1.26 for level in levels)


# REGULATOR LIMIT
def settling_vreg(final, tail, tau=4e-9, span=20e-9, period=1.8e-9):
    t = np.arange(0, span, 5e-12)
    vreg = final - tail * np.exp(-t / tau) + 0.01 * np.sin(2 * np.pi * t / period)
    tap = np.where(np.sin(2 * np.pi * t / period) > 0, 1.2, 0.0)
    return t, vreg, tap


def test_dropout_is_the_supply_less_the_final_vreg():
    t, vreg, tap = settling_vreg(1.17, 0.02)
    assert ch.dropout_fit(t, vreg, tap, 1.2) == pytest.approx(0.03, abs=3e-4)
    t, vreg, tap = settling_vreg(1.17, 0.0)
    assert ch.dropout_fit(t, vreg, tap, 1.2) == pytest.approx(0.03, abs=2e-4)


def test_dropout_that_has_not_settled_fails():
    t, vreg, tap = settling_vreg(1.17, 0.2, 20e-9)
    with pytest.raises(ch.BenchError, match="still"):
        ch.dropout_fit(t, vreg, tap, 1.2)
    with pytest.raises(ch.BenchError, match="VREG"):
        ch.dropout_fit(t, 1.0 + 0.1 * t / t[-1], tap, 1.2)
    with pytest.raises(ch.BenchError, match="does not settle"):
        ch.dropout_fit(t, 1.1 + 0.01 * np.cos(t / 5e-9 * np.pi), tap, 1.2)


def test_dropout_without_a_running_ring_fails():
    t, vreg, _ = settling_vreg(1.17, 0.0)
    with pytest.raises(ch.BenchError, match="ring"):
        ch.dropout_fit(t, vreg, np.zeros_like(t), 1.2)


# PRESET
REST = (0.665, 0.700, 0.735)
MOVES = (0.2e-6, 22e-6)


@pytest.mark.parametrize("source", [3e3, 11e3, 40e3])
def test_preset_fit_finds_the_source_resistance(source):
    t = np.linspace(0, 44e-6, 3000)
    vctrl = ch.preset_trajectory(t, source, REST, MOVES, 1e4, 9e-11, 5e-12)
    assert vctrl[0] == pytest.approx(REST[1])
    assert vctrl[np.searchsorted(t, 21.9e-6)] == pytest.approx(REST[0], abs=2e-3)
    assert ch.preset_fit(t, vctrl, REST, MOVES, 1e4, 9e-11, 5e-12) == pytest.approx(source, rel=0.02)


def test_preset_step_runs_under_its_ceiling(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        raise ch.spice.SpiceError("stopped after the deck")

    monkeypatch.setattr(ch.spice, "run", run)
    hot = type("Hot", (), {"vdd": 1.2, "folder": tmp_path,
                           "deck": lambda self, title, body: body})()
    with pytest.raises(ch.spice.SpiceError, match="stopped"):
        ch.preset_step(hot, (10e3, 90e-12, 5e-12))
    stop = ch.PRESET_START + 2 * ch.PRESET_SEGMENT
    assert f"tran 1n {stop:.6g} 0 1e-07" in decks[0]


def test_preset_fit_fails_on_a_step_that_is_not_a_settling():
    t = np.linspace(0, 44e-6, 3000)
    vctrl = np.where(t < MOVES[1], REST[1] + 0.02, REST[0])
    with pytest.raises(ch.BenchError, match="source resistance"):
        ch.preset_fit(t, vctrl, REST, MOVES, 1e4, 9e-11, 5e-12)
    with pytest.raises(ch.BenchError):
        ch.preset_fit(t[:10], vctrl[:10], REST, MOVES, 1e4, 9e-11, 5e-12)
    with pytest.raises(ch.BenchError, match="order"):
        ch.preset_fit(t, vctrl, REST[::-1], MOVES, 1e4, 9e-11, 5e-12)


# DETECTOR
def test_reset_widths_are_read():
    assert ch.read_reset("up_width = 2.0e-10\ndn_width = 2.1e-10\n") == (2.0e-10, 2.1e-10)


@pytest.mark.parametrize("log", ["up_width = 2e-10\n", "up_width = 2e-10\ndn_width = -1e-10\n",
                                 "up_width = 2e-10\ndn_width = 5e-9\n"])
def test_missing_or_absurd_reset_widths_fail(log):
    with pytest.raises(ch.BenchError):
        ch.read_reset(log)


# REGULATOR
def rippled_step(gain=4 / 3, pole=40e6, period=1.8e-9, ripple=3e-3, delay=0.0):
    t = np.arange(0, ch.STEP_AT + ch.STEP_SPAN, 5e-12)
    rate = 2 * math.pi * pole
    after = np.clip(t - ch.STEP_AT, 0, None)
    vctrl = 0.7 + ch.STEP_V * (after > 0)
    vreg = gain * 0.7 + gain * ch.STEP_V * (1 - np.exp(-rate * after)) * (after > 0)
    vreg = vreg + ripple * np.sin(2 * np.pi * t / period + 0.3)
    tap = 0.6 + 0.6 * np.sin(2 * np.pi * (t - delay) / period)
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


def test_regulator_runs_its_step_under_the_quick_options(tmp_path, monkeypatch):
    decks = []
    t, vctrl, vreg, tap = rippled_step(pole=30e6)

    def run(deck, folder, name):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / "step.txt", "w") as data:
            data.write("time vctrl vreg p0 i(vring)\n")
            data.writelines(f"{row[0]:.6e} {row[1]:.6e} {row[2]:.6e} {row[3]:.6e} {row[4]:.6e}\n"
                            for row in zip(t, vctrl, vreg, tap, ring_draw(t, vreg)))
        return ""

    monkeypatch.setattr(ch.spice, "run", run)
    hot = type("Hot", (), {"vdd": 1.2, "folder": tmp_path, "header": "", "cells": ""})
    gain, pole, load = ch.regulator_and_load(hot, 41, 0.7)
    assert gain == pytest.approx(4 / 3, rel=0.02)
    assert pole == pytest.approx(30e6, rel=0.1)
    assert load == pytest.approx(1500, rel=0.01)
    assert f".options {ch.osc.QUICK.options} " in decks[0]
    assert f"tran 10p {ch.STEP_AT + ch.STEP_SPAN:.4g} 0 {ch.osc.QUICK.tmax}" in decks[0]
    assert "VRING VREG VRINGS 0\nxring VRINGS VDD 0 " in decks[0]
    assert "wrdata step.txt v(vctrl) v(vreg) v(p0) i(vring)" in decks[0]


def ring_draw(t, vreg, load=1500.0, period=1.8e-9):
    """A ring's supply current: VREG over LOAD on average, in a pulse at each rise of the tap."""
    phase = (t / period) % 1.0
    return vreg / load * np.where(phase < 0.25, 4.0, 0.0)


@pytest.mark.parametrize("load", [750.0, 1500.0, 3000.0])
def test_the_ring_load_is_vreg_over_the_mean_current_over_whole_periods(load):
    t, _, vreg, tap = rippled_step(ripple=0.0)
    tap = np.where(((t / 1.8e-9) % 1.0) < 0.5, 1.2, 0.0)
    assert ch.ring_load(t, vreg, ring_draw(t, vreg, load), tap, 1.2) == pytest.approx(load, rel=0.01)


def test_a_ring_load_without_a_ring_or_with_current_flowing_back_fails():
    t, _, vreg, tap = rippled_step()
    with pytest.raises(ch.BenchError, match="does not run"):
        ch.ring_load(t, vreg, ring_draw(t, vreg), np.zeros_like(t), 1.2)
    with pytest.raises(ch.BenchError, match="makes no sense"):
        ch.ring_load(t, vreg, -ring_draw(t, vreg), tap, 1.2)


def test_dropout_runs_the_ring_at_the_supply_under_the_quick_options(tmp_path, monkeypatch):
    decks = []
    t, vreg, tap = settling_vreg(1.17, 0.02)

    def run(deck, folder, name):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / f"{name}.txt", "w") as data:
            data.write("time vreg p0\n")
            data.writelines(f"{row[0]:.6e} {row[1]:.6e} {row[2]:.6e}\n" for row in zip(t, vreg, tap))
        return ""

    monkeypatch.setattr(ch.spice, "run", run)
    hot = type("Hot", (), {"vdd": 1.2, "folder": tmp_path, "header": "", "cells": ""})
    assert ch.dropout(hot, 41) == pytest.approx(0.03, abs=3e-4)
    assert "VCT VSRC 0 1.20000" in decks[0]
    assert f".options {ch.osc.QUICK.options} " in decks[0]
    assert f"tran 10p {ch.DROPOUT_SPAN:.4g} 0 {ch.osc.QUICK.tmax}" in decks[0]
    assert "wrdata top.txt v(vreg) v(p0)" in decks[0]
    assert (tmp_path / "dropout" / "top.txt").is_file()


def test_cycle_average_takes_out_the_ripple():
    t = np.arange(0, 20e-9, 1e-12)
    v = 0.9 + 0.01 * np.sin(2 * np.pi * t / 1.7e-9)
    _, averaged = ch.cycle_average(t, v, 1.7e-9, 1.7e-9 / 40)
    assert np.ptp(averaged) < 2e-4


# BAND SEARCH
def ring_table(slow=300e6, fast=1000e6, scale=1.0):
    """Bands whose periods fall in equal steps, as the ring's capacitor bands give."""
    pre = scale / np.linspace(1 / slow, 1 / fast, 64)
    return np.column_stack([pre * 0.9, pre, pre * 1.1])


def model_of(tables):
    """The loop model on TABLES ({temperature: band table}) with made-up blocks around them."""
    pump = np.full((3, 4), 5e-6)
    beyond = np.full((2, 4), 5e-6)
    return lm.Blocks("tt", 1.2, {
        temp: lm.Measured(
            vlo_v=0.66, vpre_v=0.70, vhi_v=0.74, pump_up_a=pump, pump_dn_a=pump,
            compliance_v=[0.0, 1.2], compliance_up_a=beyond, compliance_dn_a=beyond, r_ohm=1e4,
            c1_f=9e-11, c2_f=5e-12, preset_ohm=1e4, ldo_gain=4 / 3, ldo_pole_hz=4e7,
            dropout_v=0.03, reset_up_s=2e-10, reset_dn_s=2e-10, bands_hz=table,
            reach_v=[0.58, 0.8775], reach_hz=np.full((lm.BANDS, 2), np.nan))
        for temp, table in tables.items()})


def test_search_ends_where_the_model_search_ends():
    table = ring_table()
    tolerance = ch.RATIO_NEEDS.tolerance
    for n, m in lm.RATIOS:
        reads, ends = ch.search_reads(table[:, 1], (n + m / 4) * lm.F_REF, tolerance)
        kept = np.full_like(table, np.nan)
        for band in reads | ends:
            kept[band] = table[band]
        model = model_of({27.0: kept})
        assert pll.search(model, n, m, 27.0).band in ends
        assert pll.search(model_of({27.0: table}), n, m, 27.0).band in ends
        assert len(reads) <= 12


def test_search_on_counts_needs_the_tolerance():
    table = ring_table()
    target = 9 * lm.F_REF
    table[31, 1] = target * (1 + 0.5 / 128)
    for tolerance, works in ((0.0, False), (ch.RATIO_NEEDS.tolerance, True)):
        reads, _ = ch.search_reads(table[:, 1], target, tolerance)
        kept = np.full_like(table, np.nan)
        kept[sorted(reads)] = table[sorted(reads)]
        if works:
            assert pll.search(model_of({27.0: kept}), 9, 0, 27.0).band in reads
        else:
            with pytest.raises(lm.Unmeasured):
                pll.search(model_of({27.0: kept}), 9, 0, 27.0)


def test_search_reads_the_trials_and_the_pair_that_bracket_the_target():
    table = ring_table()
    target = table[40, 1] * 1.005
    reads, ends = ch.search_reads(table[:, 1], target)
    assert ends == {40}
    assert reads == {32, 48, 40, 44, 42, 41}


@pytest.mark.parametrize("lean, end", [(0.999, 40), (1.001, 41)])
def test_search_takes_the_nearer_of_the_bracketing_bands(lean, end):
    column = ring_table()[:, 1]
    assert ch.search_reads(column, (column[40] + column[41]) / 2 * lean)[1] == {end}


def test_a_comparison_within_the_tolerance_follows_both_branches():
    column = ring_table()[:, 1]
    target = column[32] * 0.995
    exact, _ = ch.search_reads(column, target)
    assert 16 in exact and 48 not in exact
    both, ends = ch.search_reads(column, target, tolerance=0.01)
    assert {16, 48} <= both
    assert {31, 32} <= ends


def test_an_unmeasured_band_stops_the_search_without_an_end():
    column = ring_table()[:, 1]
    column[48] = np.nan
    reads, ends = ch.search_reads(column, column[50])
    assert 48 in reads and ends == set()
    assert not reads & {56, 52, 50}


def test_locked_band_is_the_end_nearest_562_5_mhz():
    table = ring_table()
    band = ch.locked_band(table)
    assert abs(table[band, 1] - 562.5e6) == pytest.approx(np.min(np.abs(table[:, 1] - 562.5e6)))
    holed = table.copy()
    holed[32, 1] = np.nan
    with pytest.raises(ch.BenchError):
        ch.locked_band(holed)


# BAND PLAN
def two_temperatures(hot_scale):
    tables = {-40.0: ring_table(), 125.0: ring_table(scale=hot_scale)}
    return tables, model_of(tables)


@pytest.mark.parametrize("hot_scale", [0.8, 1.2])
def test_walk_ends_where_the_model_tracking_ends_in_either_direction(hot_scale):
    tables, model = two_temperatures(hot_scale)
    start = pll.search(model, 11, 1, -40.0).band
    visited = ch.walk(tables[125.0], start, 562.5e6)
    assert visited[-1] == pll.tracked(model, 11, 1, start, 125.0)[-1]
    assert abs(visited[-1] - start) >= 3
    step = np.sign(visited[-1] - start)
    assert visited == list(range(start, visited[-1] + step, step))
    _, (nearest,) = ch.search_reads(tables[125.0][:, 1], 562.5e6)
    assert abs(visited[-1] - start) < abs(nearest - start)


def test_tracking_that_turns_back_fails():
    tables, model = two_temperatures(0.8)
    start = pll.search(model, 11, 1, -40.0).band
    visited = pll.tracked(model, 11, 1, start, 125.0)
    gapped = tables[125.0].copy()
    gapped[visited[-1]] *= 1.02 * 562.5e6 / gapped[visited[-1], ch.LO]
    with pytest.raises(pll.BenchError, match="does not settle"):
        pll.tracked(model_of({-40.0: tables[-40.0], 125.0: gapped}), 11, 1, start, 125.0)


# BAND TABLES
OSC_HEADER = """* tt temp=-40
.lib models.lib mos_tt
.option seed=1 method=trap
.temp -40
.param vdd=1.2
"""


def test_a_heated_corner_reads_as_the_osc_benchs_header_at_that_temperature():
    corner = type("Corner", (), {"folder": Path("."), "header": OSC_HEADER.replace("-40", "27")})()
    hot = ch.heated(corner, -40.0)
    assert [line for line in hot.header.splitlines() if not line.startswith("*")] == \
        [line for line in OSC_HEADER.splitlines() if not line.startswith("*")]
    assert ch.heated(corner, 125.0).header.count(".temp") == 1


def test_a_header_without_a_temperature_gets_one(tmp_path):
    corner = type("Corner", (), {"folder": tmp_path, "header": ".lib models.lib mos_tt"})()
    assert ch.heated(corner, 125.0).header.splitlines()[-1] == ".temp 125"


def test_tables_are_the_osc_benchs_in_hertz(tmp_path, monkeypatch):
    table = ring_table() / 1e6
    calls = []

    def fake(vdd, folder, header, cells, pool):
        calls.append((vdd, folder, header, cells))
        assert pool == "shared"
        return [0.66, 0.70, 0.74], table, [], [], 0.0, None

    monkeypatch.setattr(ch.osc, "tuning", fake)
    hot = type("Hot", (), {"vdd": 1.2, "folder": tmp_path, "header": "H", "cells": "C"})()
    levels, measured = ch.tuning(hot, "shared")
    assert levels == [0.66, 0.70, 0.74]
    assert measured == pytest.approx(table * 1e6)
    assert calls == [(1.2, tmp_path / "bands", "H", "C")]


# START PROBES
class Probed:
    def __init__(self, levels, frequencies):
        self.levels = levels
        self.frequencies = frequencies
        self.bands = []
        self.runs = []

    def __call__(self, vdd, folder, header, cells, band, ladder="VPRE", span=ch.osc.PROBE_NS,
                 timing=ch.osc.Timing()):
        self.bands.append(band)
        self.runs.append((ladder, span, timing))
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
    assert starts == {0: 300e6, 63: 900e6}


def test_start_probes_are_the_osc_benchs_planning_probes_at_vpre(tmp_path, monkeypatch):
    probed = Probed({0: (0.66, 0.70, 0.73), 63: (0.61, 0.65, 0.69)}, {0: 300e6, 63: 900e6})
    monkeypatch.setattr(ch.osc, "probe", probed)
    ch.start_probes(corner(tmp_path))
    assert probed.runs == [("VPRE", 30, ch.osc.PLAN), ("VPRE", 15, ch.osc.PLAN)]


def test_a_single_probe_gives_the_levels_and_its_own_frequency(tmp_path, monkeypatch):
    probed = Probed({0: (0.66, 0.70, 0.73)}, {0: 300e6})
    monkeypatch.setattr(ch.osc, "probe", probed)
    assert ch.start_probes(corner(tmp_path), (0,)) == ([0.66, 0.70, 0.73], {0: 300e6})


def test_start_probe_levels_out_of_order_fail(tmp_path, monkeypatch):
    probed = Probed({0: (0.70, 0.66, 0.73), 63: (0.66, 0.70, 0.73)}, {0: 300e6, 63: 900e6})
    monkeypatch.setattr(ch.osc, "probe", probed)
    with pytest.raises(ch.BenchError, match="out of order"):
        ch.start_probes(corner(tmp_path))


def test_reach_sweeps_take_the_quick_settling():
    assert ch.SWEEP_TIMING.settle == ch.osc.QUICK.settle and ch.SWEEP_TIMING.carry == ch.osc.QUICK.carry
    assert ch.SWEEP_TIMING.options == ch.osc.QUICK.options and ch.SWEEP_TIMING.steps == 0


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


def ring_speeds(slowest=280e6, fastest=760e6, bow=0.0):
    """Band frequencies with the period straight in the band, bent by BOW."""
    bands = np.arange(64)
    period = 1 / slowest + (1 / fastest - 1 / slowest) * bands / 63
    return 1 / (period * (1 + bow * np.sin(np.pi * bands / 63)))


@pytest.mark.parametrize("slowest, fastest, bow", [
    (280e6, 760e6, 0.0), (280e6, 760e6, 0.05), (280e6, 760e6, -0.05), (400e6, 900e6, 0.02),
    (200e6, 580e6, 0.0), (570e6, 900e6, 0.0), (300e6, 560e6, 0.0), (290e6, 700e6, -0.1)])
def test_the_nearest_band_is_the_one_the_search_finds(monkeypatch, slowest, fastest, bow):
    table = ring_speeds(slowest, fastest, bow)
    bench, asked = table_oscillator(monkeypatch, table, [(0, 0.7, table[0] * 0.98)])
    found = bench.nearest(0.7)
    cheap = len(asked)
    searched, _ = table_oscillator(monkeypatch, table)
    assert found == searched.search(0.7)
    assert cheap <= 5


def test_a_ring_straight_in_period_takes_three_runs(monkeypatch):
    table = ring_speeds()
    bench, asked = table_oscillator(monkeypatch, table, [(0, 0.7, table[0])])
    band, _ = bench.nearest(0.7)
    assert asked == [32, band - 1, band] or asked == [32, band, band + 1]


def test_a_target_between_two_bands_takes_the_nearer(monkeypatch):
    table = ring_speeds()
    table[40], table[41] = F_TARGET - 1e6, F_TARGET + 3e6
    bench, _ = table_oscillator(monkeypatch, np.maximum.accumulate(table))
    assert bench.nearest(0.7)[0] == 40
    table[40], table[41] = F_TARGET - 3e6, F_TARGET + 1e6
    bench, _ = table_oscillator(monkeypatch, np.maximum.accumulate(table))
    assert bench.nearest(0.7)[0] == 41


def test_a_band_slower_than_one_below_hands_over_to_the_search(monkeypatch):
    table = ring_speeds()
    table[33] = 300e6
    table[45] = 500e6
    bench, asked = table_oscillator(monkeypatch, table, [(0, 0.7, table[0])])
    searched, _ = table_oscillator(monkeypatch, table)
    assert bench.nearest(0.7) == searched.search(0.7)


# REACH OF THE TUNING CURVES
def test_reach_runs_half_a_window_below_vlo_and_up_to_where_vreg_meets_its_limit():
    floor, top = ch.reach_levels((0.665, 0.700, 0.735), 1.26, 0.03, 1.35)
    assert floor == pytest.approx(0.63)
    assert top == pytest.approx((1.26 - 0.03) / 1.35)


@pytest.mark.parametrize("hot_scale", [0.8, 1.2])
def test_the_drift_bench_reads_the_reach_only_in_the_bands_tracking_passes(hot_scale):
    tables, _ = two_temperatures(hot_scale)
    needs = ch.Needs((562.5e6,), search_temps=(-40.0,), reach=True)
    _, (start,) = ch.search_reads(tables[-40.0][:, 1], 562.5e6)
    walked = set(ch.walk(tables[125.0], start, 562.5e6))
    reached = ch.reach_bands(tables, needs)
    assert reached[-40.0] == reached[125.0] == walked | {start}
    assert len(walked) > 3
    assert ch.reach_bands(tables, ch.RATIO_NEEDS) == {-40.0: set(), 125.0: set()}


def test_a_whole_set_reads_the_reach_in_every_band_measured_whole():
    tables, _ = two_temperatures(0.8)
    tables[125.0][7, ch.HI] = np.nan
    reached = ch.reach_bands(tables, None)
    assert reached[-40.0] == set(range(64))
    assert reached[125.0] == set(range(64)) - {7}


# TRACKED LEG
def leg_wave(slow=3e6, fast=8e6, gain=15e-6, move=0.027, noise=0.0, span=None):
    """VREG stepping by MOVE at LEG_STEP_AT, and the pump's current through two poles."""
    span = ch.LEG_STEP_AT + ch.LEG_SPAN if span is None else span
    t = np.arange(0, span, 0.05e-9)
    after = np.clip(t - ch.LEG_STEP_AT, 0, None)
    a, b = 2 * math.pi * slow, 2 * math.pi * fast
    shape = 1 - (a * np.exp(-b * after) - b * np.exp(-a * after)) / (a - b)
    vreg = 0.93 + move * (after > 0)
    current = 4.7e-6 + gain * move * shape * (after > 0)
    current = current + noise * np.random.default_rng(3).standard_normal(len(t))
    return t, vreg, current


@pytest.mark.parametrize("poles", [(3e6, 8e6), (2e6, 20e6), (5e6, 7e6)])
def test_the_leg_fit_finds_both_poles_and_the_gain(poles):
    found, gain = ch.leg_fit(*leg_wave(*poles), ch.LEG_STEP_AT)
    assert found[0] == pytest.approx(poles[0], rel=0.03)
    assert found[1] == pytest.approx(poles[1], rel=0.05)
    assert gain == pytest.approx(15e-6, rel=0.01)


def test_the_leg_fit_tells_poles_twice_as_fast_apart():
    (slow, fast), _ = ch.leg_fit(*leg_wave(3e6, 8e6), ch.LEG_STEP_AT)
    (quick_slow, quick_fast), _ = ch.leg_fit(*leg_wave(6e6, 16e6), ch.LEG_STEP_AT)
    assert quick_slow / slow == pytest.approx(2, rel=0.05)
    assert quick_fast / fast == pytest.approx(2, rel=0.08)


def test_equal_poles_are_held_apart_and_still_follow_the_step():
    (slow, fast), gain = ch.leg_fit(*leg_wave(3e6, 3e6 * (1 + 1e-6)), ch.LEG_STEP_AT)
    assert fast / slow == pytest.approx(ch.LEG_SPLIT, rel=0.02)
    assert math.sqrt(slow * fast) == pytest.approx(3e6, rel=0.03)
    assert gain == pytest.approx(15e-6, rel=0.01)


def test_a_leg_whose_current_falls_with_vreg_fails():
    with pytest.raises(ch.BenchError, match="falls"):
        ch.leg_fit(*leg_wave(gain=-15e-6), ch.LEG_STEP_AT)


def test_a_leg_step_that_is_noise_short_or_flat_fails():
    with pytest.raises(ch.BenchError, match="two poles"):
        ch.leg_fit(*leg_wave(noise=1e-7), ch.LEG_STEP_AT)
    t, vreg, current = leg_wave()
    with pytest.raises(ch.BenchError, match="too few"):
        ch.leg_fit(t[:10], vreg[:10], current[:10], ch.LEG_STEP_AT)
    with pytest.raises(ch.BenchError, match="too few"):
        ch.leg_fit(*leg_wave(span=ch.LEG_STEP_AT + 20e-9), ch.LEG_STEP_AT)
    with pytest.raises(ch.BenchError, match="moved by only"):
        ch.leg_fit(*leg_wave(move=1e-4), ch.LEG_STEP_AT)


def test_the_leg_step_moves_the_regulator_alone_and_reads_the_pump_into_the_filter(tmp_path,
                                                                                   monkeypatch):
    decks = []
    t, vreg, current = leg_wave()

    def run(deck, folder, name):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / "leg.txt", "w") as data:
            data.write("time v(vreg) i(vpump)\n")
            data.writelines(f"{a:.9e} {b:.9e} {c:.9e}\n" for a, b, c in zip(t, vreg, current))
        return ""

    monkeypatch.setattr(ch.spice, "run", run)
    hot = type("Hot", (), {"vdd": 1.2, "folder": tmp_path, "cells": "",
                           "deck": lambda self, title, body: body})()
    poles, gain = ch.leg_step(hot, 0.7, 1500.0)
    assert poles[0] == pytest.approx(3e6, rel=0.03) and gain == pytest.approx(15e-6, rel=0.01)
    deck = decks[0]
    assert "xldo vdd 0 en_ldo ib_ldo control vreg dravik_ldo" in deck
    assert f"{ch.LEG_STEP_AT + 100e-12:.4g} {0.7 + ch.LEG_STEP_V:.5f})" in deck
    assert "xcp vdd 0 ib_cp ibt up upb dn dnb icp1 icp0 preset vsel1 vsel0 vlo vpre vhi pump" in deck
    assert "vpump pump vctrl 0" in deck and "xlpf vctrl 0 dravik_lpf" in deck
    # setting 1 with UP held on
    assert "vset_icp0 set_icp0 0 1.2" in deck and "vset_icp1 set_icp1 0 0" in deck
    assert "vset_up set_up 0 1.2" in deck and "vset_dn set_dn 0 0" in deck


# CONCURRENCY
def test_the_temperatures_run_side_by_side_and_share_at_most_three_runs(tmp_path, monkeypatch):
    import threading
    import time
    running, most, folders, temps_at_once = [0], [0], [], [0, 0]
    lock = threading.Lock()

    def deck():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.1)
        with lock:
            running[0] -= 1

    def measured(hot, temp, compliance, whole, log, pool):
        with lock:
            temps_at_once[0] += 1
            temps_at_once[1] = max(temps_at_once)
            folders.append(hot.folder)
        futures = [pool.submit(deck) for _ in range(4)]
        for future in futures:
            future.result()
        with lock:
            temps_at_once[0] -= 1
        raise ch.BenchError(f"stopped at {temp:g} C")

    monkeypatch.setattr(ch, "measure_temperature", measured)
    corner = type("Corner", (), {"vdd": 1.2, "folder": tmp_path, "header": ".temp 27\n"})()
    with pytest.raises(ch.BenchError, match="stopped"):
        ch.characterise(corner)
    assert temps_at_once[1] == 2 and most[0] == ch.WORKERS == 3
    assert sorted(folders) == [tmp_path / "temp_-40", tmp_path / "temp_125"]
    most[0] = 0
    with pytest.raises(ch.BenchError, match="stopped"):
        ch.characterise(corner, workers=1)
    assert most[0] == 1


def test_concurrent_work_comes_back_in_order():
    import time

    def work(item):
        time.sleep(0.05 * (5 - item))
        return item * 10

    assert ch.concurrently(work, [0, 1, 2, 3, 4], workers=3) == [0, 10, 20, 30, 40]
    assert ch.concurrently(work, [3, 1]) == [30, 10]


def test_a_deck_on_the_pool_is_waited_for_and_its_failure_comes_back():
    from concurrent.futures import ThreadPoolExecutor

    def failing():
        raise ch.BenchError("deck failed")

    with ThreadPoolExecutor(max_workers=1) as pool:
        assert ch.on(pool)(max, 3, 7) == 7
        with pytest.raises(ch.BenchError, match="deck failed"):
            ch.on(pool)(failing)
    assert ch.on(None)(min, 3, 7) == 3


def stubbed_decks(monkeypatch, calls):
    levels = [0.665, 0.700, 0.735]
    table = np.array([[f * 0.95, f, f * 1.05] for f in 562.5e6 * 1.02 ** (np.arange(64) - 44)])
    count = 3 + len(ch.COMPLIANCE_FRACTIONS)

    def logged(name, value):
        def stub(*args, **kwargs):
            calls.append(name)
            return value
        return stub

    pump = np.tile(np.array([[4e-6, 5e-6, 6e-6, 7e-6]]), (count, 1))
    monkeypatch.setattr(ch, "tuning", logged("tuning", (levels, table)))
    monkeypatch.setattr(ch, "regulator_and_load", logged("regulator", (4 / 3, 45e6, 1300.0)))
    monkeypatch.setattr(ch, "pump_leg_table", logged("pump", (pump, pump, np.full(count, 9e-6))))
    monkeypatch.setattr(ch, "filter_values", logged("filter", (10e3, 90e-12, 5e-12)))
    monkeypatch.setattr(ch, "preset_step", logged("preset", 2e3))
    monkeypatch.setattr(ch, "reset_pulse", logged("reset", (2e-10, 2.1e-10)))
    monkeypatch.setattr(ch, "dropout", logged("dropout", 0.03))
    monkeypatch.setattr(ch, "leg_step", logged("leg", ((3e6, 3.6e6), 15e-6)))
    monkeypatch.setattr(ch, "sweep_reach", logged("reach", np.full((64, 2), 500e6)))
    monkeypatch.setattr(ch, "locked_band", lambda table: 44)


@pytest.mark.parametrize("whole", [True, False])
def test_a_whole_set_carries_the_leg_and_the_bench_leaves_out_what_its_rows_do_not_read(
        tmp_path, monkeypatch, whole):
    calls = []
    stubbed_decks(monkeypatch, calls)
    corner = type("Corner", (), {"vdd": 1.2, "folder": tmp_path, "header": ".temp 27\n",
                                 "name": "tt"})()
    model = ch.characterise(corner, log=lambda line: None, whole=whole,
                            needs=None if whole else ch.RATIO_NEEDS)
    measured = model.at(-40)
    assert measured.tracked == whole
    assert measured.pump_up_a.shape == (3, 4)
    assert measured.pump(1, measured.vpre_v) == pytest.approx((5e-6, 5e-6))
    assert measured.preset_ohm == 2e3 and measured.ldo_pole_hz == 45e6
    if whole:
        assert list(measured.leg_pole_hz) == [3e6, 3.6e6]
        assert measured.reset_up_s == 2e-10 and measured.dropout_v == 0.03
        assert sorted(set(calls)) == ["dropout", "filter", "leg", "preset", "pump", "reach",
                                      "regulator", "reset", "tuning"]
    else:
        assert math.isnan(measured.reset_up_s) and math.isnan(measured.dropout_v)
        assert sorted(set(calls)) == ["filter", "preset", "pump", "regulator", "tuning"]
        assert lm.closed_loop(model, 11, 1, 1, 44, -40)[0] > 0
    assert calls.count("tuning") == 2
