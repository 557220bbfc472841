import numpy as np
import pytest

import transistor_run

VDD = 1.2
T_REF = 20e-9
T_RING = T_REF / 11.25
RAMP = 20e-12


def square(rises, high, t):
    """Rising edges at RISES, high for HIGH seconds, with RAMP edges."""
    corners = [(0.0, 0.0)]
    for rise in rises:
        for when, level in ((rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                            (rise + high - RAMP / 2, VDD), (rise + high + RAMP / 2, 0.0)):
            corners.append((when, level))
    times, levels = zip(*corners)
    return np.interp(t, times, levels)


LEG_GAIN = 12.7e-6
LEG_TAU = 10e-9
PULSE = 2e-9


def pump_pulses(t, refs, width=PULSE):
    """1 where the pump is on, for WIDTH before each of REFS, as when DIV leads, with 100 ps ramps."""
    steps = np.sum([(t >= ref - width) & (t < ref) for ref in refs], axis=0).astype(float)
    ramp = int(round(100e-12 / (t[1] - t[0])))
    return np.convolve(steps, np.ones(ramp) / ramp, mode="same")


def run_data(ratio=11.25, vctrl_step=-2e-3, supply_ma=3.0, wclk_rise=transistor_run.WCLK_RISE,
             tau=LEG_TAU, gain=LEG_GAIN):
    # the run ends half a cycle after its eleventh REF rise
    t = np.arange(0, 240e-9, 2e-12)
    first_ref = 30e-9
    refs = first_ref + T_REF * np.arange(11)
    wclk = 0.15e-9 + refs[wclk_rise]
    divs = first_ref - 0.1 * T_REF + ratio * T_RING * np.arange(12)
    ring = 0.3 * T_RING + T_RING * np.arange(int(260e-9 / T_RING))
    pulses = pump_pulses(t, refs)
    # VREG ripples at the ring's rate about 0.933 V, out of step with the output edges, and dips
    # by 40 mV while the pump sinks 5 uA
    vreg = 0.933 + 6e-3 * np.sin(2 * np.pi * (t - 0.1 * T_RING) / T_RING) - 40e-3 * pulses
    data = {
        "v(ref)": square(refs, T_REF / 2, t),
        "v(div)": square(divs, 2 * T_RING, t),
        "v(spine5)": square(ring, T_RING / 2, t),
        "v(xcore.vctrl)": 0.7 + vctrl_step * (t > first_ref),
        "v(wclk)": square([wclk], 8 * T_REF, t),
        "v(hi)": square([wclk + 1e-9], T_REF, t),
        "v(lo)": np.zeros_like(t),
        "i(vdd)": np.full_like(t, -supply_ma * 1e-3),
        "v(xcore.vreg)": vreg,
        "v(xcore.xlpf.nz)": np.full_like(t, 0.7005),
        transistor_run.loop.LEG_SENSE: 6e-6 + gain * (transistor_run.lagged(t, vreg, tau) - 0.933),
        transistor_run.loop.PUMP_SENSE: -5e-6 * pulses,
        "v(xcore.up)": np.zeros_like(t),
        "v(xcore.dn)": VDD * pulses,
    }
    return t, data, first_ref


def test_a_loop_in_lock_reads_right():
    t, data, first_ref = run_data()
    result = transistor_run.analyse(t, data, VDD, first_ref, 11, 1)
    assert result["lags_ui"][0] == pytest.approx(-0.1, abs=1e-4)
    assert sorted(set(result["counts"].tolist())) == [11, 12]
    assert sum(result["counts"][:4]) == 45
    assert result["pattern_error"] == ""
    assert result["correction"] == 1
    assert result["vctrl_change_mv"] == pytest.approx(-2.0)
    assert result["slips"] == 0
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-6)
    assert result["wclk_rise_delays"] == pytest.approx([0.15e-9], abs=1e-12)
    assert len(result["wclk_fall_delays"]) == 0
    vctrl, hi, lo = result["decisions"]
    assert vctrl == pytest.approx([0.698]) and hi.tolist() == [True] and lo.tolist() == [False]


def test_the_start_state_is_the_first_divider_edge_with_vreg_over_whole_ring_cycles():
    t, data, first_ref = run_data()
    start = transistor_run.analyse(t, data, VDD, first_ref, 11, 1)["start"]
    assert start["v(xcore.vreg)"] == pytest.approx(0.933, abs=1e-5)
    assert start["v(xcore.vctrl)"] == pytest.approx(0.7)
    assert start["v(xcore.xlpf.nz)"] == pytest.approx(0.7005)


def test_a_run_without_the_filter_node_fails():
    t, data, first_ref = run_data()
    del data["v(xcore.xlpf.nz)"]
    with pytest.raises(KeyError):
        transistor_run.analyse(t, data, VDD, first_ref, 11, 1)


def test_a_comparator_clock_that_never_rises_fails():
    t, data, first_ref = run_data()
    data["v(wclk)"] = np.zeros_like(t)
    with pytest.raises(transistor_run.lock_figures.LockError):
        transistor_run.analyse(t, data, VDD, first_ref, 11, 1)


def test_a_comparator_clock_a_cycle_early_fails():
    t, data, first_ref = run_data(wclk_rise=transistor_run.WCLK_RISE - 1)
    with pytest.raises(transistor_run.lock_figures.LockError):
        transistor_run.analyse(t, data, VDD, first_ref, 11, 1)


def test_a_correction_the_wrong_way_is_read():
    t, data, first_ref = run_data(vctrl_step=2e-3)
    assert transistor_run.analyse(t, data, VDD, first_ref, 11, 1)["correction"] == -1


def test_a_divider_without_its_quarter_steps_is_caught():
    t, data, first_ref = run_data(ratio=11.0)
    result = transistor_run.analyse(t, data, VDD, first_ref, 11, 1)
    assert result["pattern_error"]


def test_a_run_short_of_ten_cycles_fails():
    t, data, first_ref = run_data()
    keep = t < first_ref + 5 * T_REF
    cut = {name: values[keep] for name, values in data.items()}
    with pytest.raises(ValueError):
        transistor_run.analyse(t[keep], cut, VDD, first_ref, 11, 1)


def tail_cut(t, data, first_ref):
    keep = t <= first_ref + (transistor_run.CYCLES + transistor_run.TAIL) * T_REF
    return t[keep], {name: values[keep] for name, values in data.items()}


def test_a_run_that_ends_its_tail_past_the_last_ref_edge_reads_right():
    t, data, first_ref = run_data()
    result = transistor_run.analyse(*tail_cut(t, data, first_ref), VDD, first_ref, 11, 1)
    assert len(result["times"]) == transistor_run.CYCLES + 1
    assert len(result["counts"]) == transistor_run.CYCLES
    assert result["pattern_error"] == ""
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-6)


def test_a_clock_fall_at_the_last_ref_edge_is_judged_in_the_tail():
    t, data, first_ref = run_data()
    data["v(wclk)"] = square([0.15e-9 + first_ref + transistor_run.WCLK_RISE * T_REF],
                             7 * T_REF, t)
    with pytest.raises(transistor_run.lock_figures.LockError):
        transistor_run.analyse(*tail_cut(t, data, first_ref), VDD, first_ref, 11, 1)


# ANCHOR
def probes(monkeypatch, edges_by_cycles):
    asked = []

    def probe_edges(corner, setting, cycles, options, first, core):
        asked.append((cycles, first, core))
        return np.array(edges_by_cycles.get(cycles, []))

    monkeypatch.setattr(transistor_run.loop, "probe_edges", probe_edges)
    return asked


def test_the_probe_that_stops_at_the_edge_gives_the_anchor(monkeypatch):
    asked = probes(monkeypatch, {transistor_run.ANCHOR_CYCLES: [16.1e-9]})
    assert transistor_run.anchor(None, None, "core") == pytest.approx(16.1e-9)
    assert asked == [(transistor_run.ANCHOR_CYCLES, True, "core")]


def test_a_divider_high_as_the_held_span_ends_gets_the_long_probe(monkeypatch):
    asked = probes(monkeypatch, {transistor_run.loop.PROBE_CYCLES: [36.1e-9, 56.1e-9]})
    assert transistor_run.anchor(None, None, "core") == pytest.approx(36.1e-9)
    assert asked == [(transistor_run.ANCHOR_CYCLES, True, "core"),
                     (transistor_run.loop.PROBE_CYCLES, False, "core")]


def test_no_divider_edge_fails(monkeypatch):
    probes(monkeypatch, {})
    with pytest.raises(transistor_run.lock_figures.LockError):
        transistor_run.anchor(None, None, "core")


# LEG AND PUMP
def test_each_cycle_gives_the_pump_charge_and_the_mean_vreg_and_leg_current():
    t, data, first_ref = run_data()
    result = transistor_run.analyse(t, data, VDD, first_ref, 11, 1)
    assert len(result["pump_charge"]) == transistor_run.CYCLES
    assert result["pump_charge"] == pytest.approx(np.full(10, -10e-15), rel=2e-3)
    assert result["vreg"] == pytest.approx(np.full(10, 0.933 - 40e-3 * PULSE / T_REF), abs=2e-4)
    assert np.all(np.abs(result["ibt"] - 6e-6 + LEG_GAIN * 40e-3 * PULSE / T_REF) < 0.05e-6)


@pytest.mark.parametrize("tau", [LEG_TAU, 2 * LEG_TAU])
def test_the_leg_lag_reads_its_pole_and_gain(tau):
    t, data, first_ref = run_data(tau=tau)
    leg = transistor_run.analyse(t, data, VDD, first_ref, 11, 1)["leg"]
    assert leg["tau_s"] == pytest.approx(tau, rel=0.02)
    assert leg["gain_a_per_v"] == pytest.approx(LEG_GAIN, rel=0.02)
    assert leg["residual_a"] < 1e-3 * leg["spread_a"]


def test_a_leg_that_falls_with_vreg_reads_a_negative_gain():
    t, data, first_ref = run_data(gain=-LEG_GAIN)
    leg = transistor_run.analyse(t, data, VDD, first_ref, 11, 1)["leg"]
    assert leg["gain_a_per_v"] == pytest.approx(-LEG_GAIN, rel=0.02)


def test_a_leg_without_a_lag_fails():
    t, data, first_ref = run_data()
    data[transistor_run.loop.LEG_SENSE] = 6e-6 + LEG_GAIN * (data["v(xcore.vreg)"] - 0.933)
    with pytest.raises(transistor_run.lock_figures.LockError, match="bound"):
        transistor_run.analyse(t, data, VDD, first_ref, 11, 1)


def test_a_still_vreg_gives_no_lag():
    t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(transistor_run.lock_figures.LockError, match="too little"):
        transistor_run.leg_lag(t, np.full_like(t, 0.93), np.full_like(t, 6e-6), 20e-9, 200e-9, T_RING)


def test_a_garbled_leg_current_fails():
    t, data, first_ref = run_data()
    data[transistor_run.loop.LEG_SENSE][5000] = np.nan
    with pytest.raises(transistor_run.measure.MeasureError):
        transistor_run.analyse(t, data, VDD, first_ref, 11, 1)


def test_a_fit_span_outside_the_run_fails():
    t = np.linspace(0, 200e-9, 2001)
    vreg = 0.93 + 0.01 * np.sin(t / 5e-9)
    with pytest.raises(transistor_run.lock_figures.LockError):
        transistor_run.leg_lag(t, vreg, vreg * 1e-5, 20e-9, 300e-9, T_RING)


@pytest.mark.parametrize("sense", ["LEG_SENSE", "PUMP_SENSE"])
def test_a_run_without_a_sensed_current_fails(sense):
    t, data, first_ref = run_data()
    del data[getattr(transistor_run.loop, sense)]
    with pytest.raises(KeyError):
        transistor_run.analyse(t, data, VDD, first_ref, 11, 1)


def test_the_lag_is_exact_for_a_ramp_and_a_step():
    t = np.linspace(0, 100e-9, 1001)
    ramp = transistor_run.lagged(t, t / 100e-9, 10e-9)
    exact = (t - 10e-9 * (1 - np.exp(-t / 10e-9))) / 100e-9
    assert ramp == pytest.approx(exact, abs=1e-12)
    t = np.array([0.0, 1e-12, 1e-6, 2e-6])
    step = transistor_run.lagged(t, np.array([0.0, 1.0, 1.0, 1.0]), 1e-6)
    assert step[2:] == pytest.approx([1 - np.exp(-1), 1 - np.exp(-2)], rel=1e-5)


# THE MODEL'S PUMP
def table(vctrl):
    return 5e-6, 5e-6


def test_the_model_pump_runs_while_the_detector_holds_dn_and_matches_a_fixed_pump():
    t, data, first_ref = run_data()
    current = transistor_run.model_pump(t, data, VDD, table, lambda vctrl, vreg: 1.0, (3e6, 8e6))
    settled = np.isin(data["v(xcore.dn)"], (0.0, VDD))
    assert current[settled] == pytest.approx(data[transistor_run.loop.PUMP_SENSE][settled], abs=1e-12)
    charges = transistor_run.cycle_means(transistor_run.measure.rising_edges(
        t, data["v(ref)"], VDD / 2)[:-1], t, {**data, transistor_run.loop.PUMP_SENSE: current})[2]
    assert charges == pytest.approx(np.full(10, -10e-15), rel=2e-3)


def test_a_leg_that_follows_vreg_at_once_moves_the_model_pump_and_slow_poles_do_not():
    t, data, _ = run_data()

    def factor(vctrl, vreg):
        return 1 + 10 * (vreg - 0.933)

    fast = transistor_run.model_pump(t, data, VDD, table, factor, (100e9, 100e9))
    slow = transistor_run.model_pump(t, data, VDD, table, factor, (3e6, 8e6))
    on = data["v(xcore.dn)"] > VDD / 2
    # VREG 40 mV low, less the ripple, takes 40 % off the pump at once
    assert np.mean(fast[on]) == pytest.approx(-5e-6 * 0.6, rel=0.02)
    # slow poles follow only VREG's mean, 4 mV low at most
    assert np.mean(slow[on]) == pytest.approx(-5e-6, rel=0.05)


def test_the_leg_poles_in_either_order_give_the_same_pump():
    t, data, _ = run_data()

    def factor(vctrl, vreg):
        return 1 + 10 * (vreg - 0.933)

    first = transistor_run.model_pump(t, data, VDD, table, factor, (30e6, 300e6))
    second = transistor_run.model_pump(t, data, VDD, table, factor, (300e6, 30e6))
    assert first == pytest.approx(second, rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("poles", [(3e6,), (3e6, 0.0), (3e6, np.nan), (-3e6, 8e6)])
def test_garbled_leg_poles_fail(poles):
    t, data, _ = run_data()
    with pytest.raises(transistor_run.lock_figures.LockError):
        transistor_run.model_pump(t, data, VDD, table, lambda vctrl, vreg: 1.0, poles)


def test_a_run_without_the_detector_outputs_fails():
    t, data, _ = run_data()
    del data["v(xcore.dn)"]
    with pytest.raises(KeyError):
        transistor_run.model_pump(t, data, VDD, table, lambda vctrl, vreg: 1.0, (3e6, 8e6))


def test_the_charge_difference_is_the_largest_in_either_order_and_catches_a_pump_twice_as_large():
    run = np.array([-30e-15, -20e-15, -10e-15])
    assert transistor_run.charge_difference(run, run * 2) == pytest.approx(100)
    assert transistor_run.charge_difference(run, run + [3e-15, -6e-15, 0]) == pytest.approx(20)
    assert transistor_run.charge_difference(run, run + [-6e-15, 3e-15, 0]) == pytest.approx(20)


@pytest.mark.parametrize("model", [np.array([1.0, 2.0]), np.array([1.0, np.nan, 2.0])])
def test_charges_that_do_not_pair_fail(model):
    with pytest.raises(transistor_run.lock_figures.LockError):
        transistor_run.charge_difference(np.array([1.0, 2.0, 3.0]), model)


def test_the_ring_ripple_on_the_leg_current_leaves_the_lag():
    t, data, first_ref = run_data()
    # 1 pF from VREG into the sensed current, the ring's ripple through the leg's capacitance
    ripple = 1e-12 * np.gradient(data["v(xcore.vreg)"], t)
    data[transistor_run.loop.LEG_SENSE] = data[transistor_run.loop.LEG_SENSE] + ripple
    leg = transistor_run.analyse(t, data, VDD, first_ref, 11, 1)["leg"]
    assert np.ptp(ripple) > 100 * LEG_GAIN * 12e-3
    assert leg["tau_s"] == pytest.approx(LEG_TAU, rel=0.05)
    assert leg["gain_a_per_v"] == pytest.approx(LEG_GAIN, rel=0.05)
    assert leg["through_f"] == pytest.approx(1e-12, rel=0.05)


def test_ring_means_take_a_whole_period():
    t = np.linspace(0, 20e-9, 20001)
    x = 1 + np.sin(2 * np.pi * t / 2e-9) + (t > 10e-9)
    means = transistor_run.ring_means(t, x, 2e-9, np.array([5e-9, 11e-9, 15e-9]))
    assert means == pytest.approx([1.0, 1.5, 2.0], abs=1e-3)


@pytest.mark.parametrize("period", [0.0, np.nan, 50e-9])
def test_a_ring_period_that_cannot_average_fails(period):
    t = np.linspace(0, 200e-9, 2001)
    vreg = 0.93 + 0.01 * np.sin(t / 5e-9)
    with pytest.raises(transistor_run.lock_figures.LockError):
        transistor_run.leg_lag(t, vreg, vreg * 1e-5, 20e-9, 200e-9, period)
