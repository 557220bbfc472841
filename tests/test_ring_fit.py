import numpy as np
import pytest

import ring_fit

TARGET = 562.5e6


# CYCLE FIGURES
def square(frequency, t, vdd=1.2):
    return np.where((t * frequency) % 1 < 0.5, vdd, 0.0)


def test_cycle_figures_of_a_known_ring():
    t = np.linspace(0, 30 / TARGET, 30 * 400 + 1)
    p0 = square(550e6, t - 0.1e-9)
    vreg = 0.93 + 0.01 * np.sin(2 * np.pi * 550e6 * t)
    current = np.full_like(t, 0.42e-3)
    frequency, mean_vreg, mean_current = ring_fit.cycle_figures(t, p0, vreg, current, 0.6)
    assert frequency == pytest.approx(550e6, rel=1e-3)
    assert mean_vreg == pytest.approx(0.93, abs=1e-4)
    assert mean_current == pytest.approx(0.42e-3, rel=1e-6)


def test_a_ring_that_stopped_fails():
    t = np.linspace(0, 40 / TARGET, 2001)
    with pytest.raises(ring_fit.FitError):
        ring_fit.cycle_figures(t, np.zeros_like(t), t, t, 0.6)


# FIT
def points(slope=1.4e9, curvature=-2e8, v_lock=0.933):
    vctrl = np.linspace(0.665, 0.735, 5)
    vreg = 4 / 3 * vctrl
    frequency = TARGET + slope * (vreg - v_lock) + curvature * (vreg - v_lock) ** 2
    current = 0.42e-3 + 6.7e-3 * (vreg - 0.933)
    return np.column_stack([vctrl, vreg, frequency, current])


def test_fit_finds_the_locked_point_and_the_slope():
    fit = ring_fit.fit(44, points(), TARGET, 0.14e-12)
    assert fit.v0 == pytest.approx(0.933, abs=1e-6)
    assert fit.vctrl_lock == pytest.approx(0.933 * 3 / 4, abs=1e-6)
    assert fit.k1 == pytest.approx(1.4e9, rel=1e-6)
    assert fit.k2 == pytest.approx(-2e8, rel=1e-4)
    assert fit.i0 == pytest.approx(0.42e-3, rel=1e-6)
    assert fit.g1 == pytest.approx(6.7e-3, rel=1e-6)
    assert fit.kvco > 0
    assert fit.frequency(fit.v0) == pytest.approx(TARGET)


def test_gain_through_the_regulator_counts_its_four_thirds():
    fit = ring_fit.fit(44, points(curvature=0), TARGET, 0.14e-12)
    assert fit.kvco == pytest.approx(1.4e9 * 4 / 3, rel=1e-6)


def test_a_band_that_misses_the_target_fails():
    with pytest.raises(ring_fit.FitError, match="does not reach"):
        ring_fit.fit(44, points(v_lock=1.2), TARGET, 0.14e-12)


def test_a_ring_slowing_with_vreg_fails():
    table = points()
    table[:, 2] = table[::-1, 2]
    with pytest.raises(ring_fit.FitError):
        ring_fit.fit(44, table, TARGET, 0.14e-12)


def test_a_garbled_point_fails():
    table = points()
    table[2, 3] = np.nan
    with pytest.raises(ring_fit.FitError):
        ring_fit.fit(44, table, TARGET, 0.14e-12)


def test_models_hold_the_fitted_curve_at_four_times_and_the_ratio():
    fit = ring_fit.fit(44, points(curvature=0), TARGET, 0.14e-12)
    quarter, divider = fit.models(11, 1)
    control = [float(x) for x in quarter.split("cntl_array=[")[1].split("]")[0].split()]
    frequency = [float(x) for x in quarter.split("freq_array=[")[1].split("]")[0].split()]
    assert np.interp(fit.v0, control, frequency) == pytest.approx(4 * TARGET, rel=1e-6)
    assert "div_factor=45 " in divider
    assert "high_cycles=8 " in divider


# NETLIST TEXT
def test_ring_ports_come_from_its_subckt_line():
    text = "* cells\n.subckt dravik_pfd VDD VSS\n.ends\n.SUBCKT dravik_ring VREG VDD VSS B0 P0 PCLK\n"
    assert ring_fit.ring_ports(text) == ["VREG", "VDD", "VSS", "B0", "P0", "PCLK"]


def test_no_ring_in_the_netlist_fails():
    with pytest.raises(ring_fit.FitError):
        ring_fit.ring_ports(".subckt dravik_pfd VDD VSS\n")


def test_printed_values_are_read_and_garbled_ones_fail():
    log = "Circuit\nv(vlo) = 6.648e-01\nc_supply = 1.377e-13\n"
    assert ring_fit.printed(log, "c_supply") == pytest.approx(1.377e-13)
    assert ring_fit.printed(log, "v(vlo)") == pytest.approx(0.6648)
    with pytest.raises(ring_fit.FitError):
        ring_fit.printed(log, "v(vhi)")
    with pytest.raises(ring_fit.FitError):
        ring_fit.printed("c_supply = nan(ind)x\n", "c_supply")
