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


# RUN PLANNING
def test_a_run_holds_the_edges_counted_and_two_spare_periods():
    assert ring_fit.run_length(500e6) == pytest.approx(26 / 500e6)
    with pytest.raises(ring_fit.FitError):
        ring_fit.run_length(0.0)


class FakeCorner:
    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder


def fake_ring(monkeypatch, frequency):
    """spice.run and read_wrdata of a ring at FREQUENCY that runs until the deck's stop time."""
    stops = []

    def run(deck, folder, name):
        tran = [line for line in deck.splitlines() if line.startswith("tran ")][0]
        stops.append(float(tran.split()[2]))

    def read(path, names):
        t = np.linspace(0, stops[-1], int(stops[-1] * frequency * 200) + 2)
        return {"time": t, "v(p0)": square(frequency, t - 0.1e-9), "v(vreg)": np.full_like(t, 0.93),
                "i(vring_supply)": np.full_like(t, 0.42e-3)}

    monkeypatch.setattr(ring_fit, "point_deck", lambda corner, band, vctrl, stop: f"tran 1p {stop:.6g}\n")
    monkeypatch.setattr(ring_fit.spice, "run", run)
    monkeypatch.setattr(ring_fit.spice, "read_wrdata", read)
    return stops


def test_a_point_is_read_from_a_run_planned_at_its_frequency(monkeypatch, tmp_path):
    stops = fake_ring(monkeypatch, 550e6)
    vctrl, vreg, frequency, current = ring_fit.measure_point(FakeCorner(tmp_path), 44, 0.7, 1, 550e6)
    assert (vctrl, vreg, current) == pytest.approx((0.7, 0.93, 0.42e-3))
    assert frequency == pytest.approx(550e6, rel=1e-3)
    assert stops == [pytest.approx(26 / 550e6, rel=1e-5)]


def test_a_ring_slower_than_planned_runs_again_twice_as_long(monkeypatch, tmp_path):
    stops = fake_ring(monkeypatch, 400e6)
    frequency = ring_fit.measure_point(FakeCorner(tmp_path), 44, 0.7, 1, 550e6)[2]
    assert frequency == pytest.approx(400e6, rel=1e-3)
    assert stops == [pytest.approx(26 / 550e6, rel=1e-5), pytest.approx(52 / 550e6, rel=1e-5)]


def test_a_ring_far_slower_than_planned_fails(monkeypatch, tmp_path):
    fake_ring(monkeypatch, 200e6)
    with pytest.raises(ring_fit.FitError):
        ring_fit.measure_point(FakeCorner(tmp_path), 44, 0.7, 1, 550e6)


def test_the_low_point_is_planned_from_the_line_through_the_others(monkeypatch):
    table = points()[[0, 2, 4]]
    planned = {}

    def measure_point(corner, band, vctrl, index, expected):
        planned[index] = expected
        return tuple(table[index])

    monkeypatch.setattr(ring_fit, "measure_point", measure_point)
    monkeypatch.setattr(ring_fit, "supply_capacitance", lambda corner, band, vreg: 0.14e-12)
    levels = table[:, 0]
    fit = ring_fit.characterise(None, 44, levels, TARGET, 560e6)
    slope = (table[2, 2] - table[1, 2]) / (levels[2] - levels[1])
    assert planned[1] == planned[2] == 560e6
    assert planned[0] == pytest.approx(table[1, 2] - slope * (levels[1] - levels[0]))
    assert fit.level_frequencies() == pytest.approx(table[:, 2])


def test_control_gives_the_vctrl_of_a_vreg_off_the_gain():
    table = points()
    table[:, 1] += 5e-3
    fit = ring_fit.fit(44, table, TARGET, 0.14e-12)
    assert fit.control(4 / 3 * 0.7 + 5e-3) == pytest.approx(0.7, abs=1e-9)
    assert fit.control(4 / 3 * 0.68 + 5e-3) == pytest.approx(0.68, abs=1e-9)


@pytest.mark.parametrize("vreg", [0.5, 1.2, float("nan")])
def test_control_outside_the_reach_fails(vreg):
    fit = ring_fit.fit(44, points(), TARGET, 0.14e-12)
    with pytest.raises(ring_fit.FitError):
        fit.control(vreg)
