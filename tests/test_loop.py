import numpy as np
import pytest

import loop


def square(t, freq, delay=0.0, vdd=1.2):
    return np.where(((t - delay) * freq) % 1.0 < 0.5, vdd, 0.0)


def waveforms(f_out, lag, stop=1.0e-6, current=-5e-3):
    t = np.arange(0, stop, 20e-12)
    return {
        "time": t,
        "v(ref)": square(t, loop.F_REF),
        "v(div)": square(t, loop.F_REF, delay=lag),
        "v(spine5)": 0.6 - 0.6 * np.cos(2 * np.pi * f_out * t),
        "i(vdd)": np.full_like(t, current),
    }


# LOG VALUES
def test_values_are_read_from_print_and_meas_lines():
    log = "freq = 5.6250000000e+08\nicp_up  =  9.1e-06 targ= 1e-9\nv(vlo)[0] = 0.665\n"
    values = loop.parse_values(log, ["freq", "icp_up", "v(vlo)[0]"])
    assert values == {"freq": 562.5e6, "icp_up": 9.1e-6, "v(vlo)[0]": 0.665}


def test_a_value_missing_from_the_log_fails():
    with pytest.raises(loop.BenchError):
        loop.parse_values("freq = 1\n", ["freq", "icp_up"])


def test_a_garbled_value_fails():
    with pytest.raises(loop.BenchError):
        loop.parse_values("freq = nonsense\n", ["freq"])


# LOOP FIGURES
def test_locked_loop_figures():
    result = loop.analyse_loop(waveforms(loop.F_TARGET * (1 + 40e-6), lag=1e-9), 1.2, 0.0)
    assert result["lock_ppm"] == pytest.approx(40, abs=3)
    assert np.allclose(result["errors"], 1e-9, atol=25e-12)
    assert result["missing"] == 0 and result["window_missing"] == 0
    assert result["power_mw"] == pytest.approx(6.0, rel=1e-6)


def test_lock_error_is_a_magnitude_of_either_sign():
    slow = loop.analyse_loop(waveforms(loop.F_TARGET * (1 - 300e-6), lag=-2e-9), 1.2, 0.0)
    assert slow["lock_ppm"] == pytest.approx(300, abs=3)
    assert np.allclose(slow["errors"], -2e-9, atol=25e-12)


def test_short_run_fails():
    with pytest.raises(loop.BenchError):
        loop.analyse_loop(waveforms(loop.F_TARGET, lag=0.0, stop=0.4e-6), 1.2, 0.0)


def test_divider_that_stops_is_counted_in_the_window():
    data = waveforms(loop.F_TARGET, lag=1e-9)
    data["v(div)"][data["time"] > 0.5e-6] = 0.0
    result = loop.analyse_loop(data, 1.2, 0.0)
    assert result["window_missing"] > 0
