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


def run_data(ratio=11.25, vctrl_step=-2e-3, supply_ma=3.0, wclk_rise=transistor_run.WCLK_RISE):
    # the run ends half a cycle after its eleventh REF rise
    t = np.arange(0, 240e-9, 2e-12)
    first_ref = 30e-9
    refs = first_ref + T_REF * np.arange(11)
    wclk = 0.15e-9 + refs[wclk_rise]
    divs = first_ref - 0.1 * T_REF + ratio * T_RING * np.arange(12)
    ring = 0.3 * T_RING + T_RING * np.arange(int(260e-9 / T_RING))
    data = {
        "v(ref)": square(refs, T_REF / 2, t),
        "v(div)": square(divs, 2 * T_RING, t),
        "v(spine5)": square(ring, T_RING / 2, t),
        "v(xcore.vctrl)": 0.7 + vctrl_step * (t > first_ref),
        "v(wclk)": square([wclk], 8 * T_REF, t),
        "v(hi)": square([wclk + 1e-9], T_REF, t),
        "v(lo)": np.zeros_like(t),
        "i(vdd)": np.full_like(t, -supply_ma * 1e-3),
        # VREG ripples at the ring's rate about 0.933 V, out of step with the output edges
        "v(xcore.vreg)": 0.933 + 6e-3 * np.sin(2 * np.pi * (t - 0.1 * T_RING) / T_RING),
        "v(xcore.xlpf.nz)": np.full_like(t, 0.7005),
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

    def probe_edges(corner, setting, cycles, options, first):
        asked.append((cycles, first))
        return np.array(edges_by_cycles.get(cycles, []))

    monkeypatch.setattr(transistor_run.loop, "probe_edges", probe_edges)
    return asked


def test_the_probe_that_stops_at_the_edge_gives_the_anchor(monkeypatch):
    asked = probes(monkeypatch, {transistor_run.ANCHOR_CYCLES: [16.1e-9]})
    assert transistor_run.anchor(None, None) == pytest.approx(16.1e-9)
    assert asked == [(transistor_run.ANCHOR_CYCLES, True)]


def test_a_divider_high_as_the_held_span_ends_gets_the_long_probe(monkeypatch):
    asked = probes(monkeypatch, {transistor_run.loop.PROBE_CYCLES: [36.1e-9, 56.1e-9]})
    assert transistor_run.anchor(None, None) == pytest.approx(36.1e-9)
    assert asked == [(transistor_run.ANCHOR_CYCLES, True), (transistor_run.loop.PROBE_CYCLES, False)]


def test_no_divider_edge_fails(monkeypatch):
    probes(monkeypatch, {})
    with pytest.raises(transistor_run.lock_figures.LockError):
        transistor_run.anchor(None, None)
