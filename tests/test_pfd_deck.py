import pytest
from deck_control import control, run_figures

FIGURES = ["reset_min_ps", "reset_max_ps", "up0_ps", "dn0_ps", "up_skew_ps", "dn_skew_ps",
           "pfd_power_uw", "cp_power_uw", "up20_ps", "dn20_ps", "gain20_ps", "hold_out_mv"]


def pulse(name, starts_widths, high=1.2, edge=20e-12):
    """A PWL source on NAME, high for each (start, width), its mid-level crossings WIDTH apart."""
    points = [(0.0, 0.0)]
    for start, width in starts_widths:
        points += [(start - edge / 2, 0.0), (start + edge / 2, high),
                   (start + width - edge / 2, high), (start + width + edge / 2, 0.0)]
    text = " ".join(f"{time:.5e} {level:g}" for time, level in points)
    return f"v{name} {name} 0 pwl({text})"


def run_detector(tmp_path, up0, dn0, up20, dn20, bump=0.0, skew=10e-12, second_up=True):
    """The bench's control section around sources that draw the detector's outputs.

    UP and DN pulse at 22.4 ns and 42.4 ns with the given widths, UPB falls SKEW and DNB twice
    SKEW after 22.4 ns, and UP carries a bump BUMP volts high from 63 to 64 ns, in the HOLD case.
    The detector's and the pump's supplies feed resistors drawing 16 and 34 uA.
    """
    up_pulses = [(22.4e-9, up0)] + ([(42.4e-9, up20)] if second_up else [])
    up = pulse("up", up_pulses)
    if bump:
        up = (pulse("upfirst", up_pulses)
              + f"\nvbump up upfirst pwl(0 0 63n 0 63.1n {bump} 64n {bump} 64.1n 0)")
    deck = f"""behavioural detector outputs
vsup vdd 0 1.2
vpfd vddpfd 0 1.2
rpfd vddpfd 0 75k
vcp vddcp 0 1.2
rcp vddcp 0 {1.2 / 34e-6:g}
{up}
{pulse("dn", [(22.4e-9, dn0), (42.4e-9, dn20)])}
vupb upb 0 pwl(0 1.2 {22.4e-9 + skew - 10e-12:.5e} 1.2 {22.4e-9 + skew + 10e-12:.5e} 0)
vdnb dnb 0 pwl(0 1.2 {22.4e-9 + 2 * skew - 10e-12:.5e} 1.2 {22.4e-9 + 2 * skew + 10e-12:.5e} 0)
{control("pfd.sp")}
.end
"""
    return run_figures(tmp_path, deck, FIGURES, "detector.sp")


@pytest.mark.parametrize("up0, dn0", [(210e-12, 190e-12), (190e-12, 210e-12)])
def test_reset_pulses_in_both_orders(tmp_path, up0, dn0):
    found = run_detector(tmp_path, up0, dn0, 230e-12, 210e-12)
    assert found["reset_min_ps"] == pytest.approx(190, abs=0.5)
    assert found["reset_max_ps"] == pytest.approx(210, abs=0.5)
    assert found["up0_ps"] == pytest.approx(up0 * 1e12, abs=0.5)
    assert found["up_skew_ps"] == pytest.approx(10, abs=0.5)
    assert found["dn_skew_ps"] == pytest.approx(20, abs=0.5)


def test_gain_follows_the_late_edge(tmp_path):
    late_div = run_detector(tmp_path, 200e-12, 200e-12, 230e-12, 210e-12)
    late_ref = run_detector(tmp_path, 200e-12, 200e-12, 210e-12, 230e-12)
    assert late_div["gain20_ps"] == pytest.approx(20, abs=0.5)
    assert late_ref["gain20_ps"] == pytest.approx(-20, abs=0.5)


def test_power_and_hold_output(tmp_path):
    found = run_detector(tmp_path, 200e-12, 200e-12, 230e-12, 210e-12, bump=0.05)
    assert found["pfd_power_uw"] == pytest.approx(19.2, rel=1e-3)
    assert found["cp_power_uw"] == pytest.approx(40.8, rel=1e-3)
    assert found["hold_out_mv"] == pytest.approx(50, rel=1e-3)


def test_missing_pulse_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_detector(tmp_path, 200e-12, 200e-12, 230e-12, 210e-12, second_up=False)
