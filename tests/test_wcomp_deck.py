import pytest
from deck_control import control, run_figures

FIGURES = ["hi_offset_mv", "lo_offset_mv", "hi_hyst_mv", "lo_hyst_mv", "decision_ns"]


def run_search(tmp_path, trip_hi, trip_lo, tau_hi=1e-9, tau_lo=1e-9, hi_sign=1):
    """The bench's control section around behavioural comparators with known trips.

    Each output tracks its decision with time constant TAU for the first 10 ns that CLK is high
    and holds otherwise, as the level moves later in the high phase, and each flip-flop output
    tracks its comparator while REF is low. A decision crosses mid-supply ln 2 times TAU after CLK
    crosses it.
    """
    deck = f"""behavioural window comparators
vsup vdd 0 1.2
vhi vhi 0 0.735
vlo vlo 0 0.665
vswh ctlh vhi dc 0
vswl ctll vlo dc 0
vclk clk 0 pulse(0 1.2 5n 100p 100p 159.9n 320n)
vref ref 0 pulse(1.2 0 14.7n 100p 100p 9.9n 320n)
vdecide decide 0 pulse(0 1.2 5n 100p 100p 9.9n 320n)
bhih 0 hih i = 1m*(v(decide) > 0.6)*(1.2*({hi_sign}*(v(ctlh) - v(vhi)) > {hi_sign}*{trip_hi}) - v(hih))
chih hih 0 {tau_hi * 1e-3}
blol 0 lol i = 1m*(v(decide) > 0.6)*(1.2*(v(ctll) - v(vlo) < {trip_lo}) - v(lol))
clol lol 0 {tau_lo * 1e-3}
bfqh 0 fqh i = 1m*(v(ref) < 0.6)*(v(hih) - v(fqh))
cfqh fqh 0 0.1p
bfql 0 fql i = 1m*(v(ref) < 0.6)*(v(lol) - v(fql))
cfql fql 0 0.1p
{control("wcomp.sp")}
.end
"""
    return run_figures(tmp_path, deck, FIGURES, "search.sp")


def test_trips_found_on_the_half_millivolt_grid(tmp_path):
    found = run_search(tmp_path, 1.6e-3, -2.3e-3)
    assert found["hi_offset_mv"] == pytest.approx(1.5, abs=1e-6)
    assert found["lo_offset_mv"] == pytest.approx(-2.5, abs=1e-6)
    assert found["hi_hyst_mv"] == pytest.approx(1.5, abs=1e-6)
    assert found["lo_hyst_mv"] == pytest.approx(1.5, abs=1e-6)


def test_trips_of_opposite_sign(tmp_path):
    found = run_search(tmp_path, -4.1e-3, 3.4e-3)
    assert found["hi_offset_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert found["lo_offset_mv"] == pytest.approx(3.5, abs=1e-6)
    assert found["hi_hyst_mv"] == pytest.approx(0.5, abs=1e-6)


def test_trips_beyond_the_bisection_found_by_the_sweeps(tmp_path):
    found = run_search(tmp_path, 6.4e-3, -5.6e-3)
    assert found["hi_offset_mv"] == pytest.approx(6.5, abs=1e-6)
    assert found["lo_offset_mv"] == pytest.approx(-5.5, abs=1e-6)


@pytest.mark.parametrize("tau_hi, tau_lo", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_decision_time_is_the_slower_copy(tmp_path, tau_hi, tau_lo):
    found = run_search(tmp_path, 0.6e-3, -0.6e-3, tau_hi, tau_lo)
    assert found["decision_ns"] == pytest.approx(2 * 0.693, rel=0.1)


def test_inverted_comparator_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_search(tmp_path, 1.6e-3, -2.3e-3, hi_sign=-1)


def test_trip_out_of_reach_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_search(tmp_path, 20e-3, -2.3e-3)
