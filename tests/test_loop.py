import numpy as np
import pytest

import characterise
import loop

CYCLES = 60


def edges(ppm=0.0, lag_ui=0.0):
    ref = 5e-9 + loop.T_REF * np.arange(CYCLES)
    div = ref + lag_ui * loop.T_REF
    period = 1 / (loop.F_TARGET * (1 + ppm * 1e-6))
    out = np.arange(0, ref[-1] + loop.T_REF, period)
    return ref, div, out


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


# LOCK
def test_known_lock():
    ref, div, out = edges(ppm=40, lag_ui=0.02)
    result = loop.analyse(ref, div, out, ref[0])
    assert result["ppm"] == pytest.approx(40, abs=2)
    assert result["late_mean_ui"] == pytest.approx(0.02, abs=1e-9)
    assert len(result["errors_ui"]) == CYCLES
    assert result["locked"]


def test_sign_of_phase_error():
    ref, div, out = edges(lag_ui=-0.05)
    result = loop.analyse(ref, div, out, ref[0])
    assert result["errors_ui"][0] == pytest.approx(-0.05, abs=1e-9)


@pytest.mark.parametrize("ppm", [250, -250])
def test_frequency_error_either_way_is_not_lock(ppm):
    ref, div, out = edges(ppm=ppm)
    result = loop.analyse(ref, div, out, ref[0])
    assert result["ppm"] == pytest.approx(ppm, abs=2)
    assert not result["locked"]


def test_twice_the_limit_is_caught():
    ref, div, out = edges(ppm=2 * loop.LOCK_PPM)
    assert not loop.analyse(ref, div, out, ref[0])["locked"]


def test_divider_edges_missing_in_the_window_is_not_lock():
    ref, div, out = edges()
    result = loop.analyse(ref, div[:-5], out, ref[0])
    assert result["late_missing"] == 5
    assert not result["locked"]


def test_window_is_the_last_32_cycles():
    ref, div, out = edges()
    late = out[out > ref[-20]]
    early = out[out <= ref[-20]]
    shifted = np.concatenate((early, late[0] + (late - late[0]) * (1 + 1e-3)))
    assert loop.analyse(ref, div, out, ref[0])["locked"]
    assert not loop.analyse(ref, div, shifted, ref[0])["locked"]


def test_no_output_edges_fails():
    ref, div, _ = edges()
    with pytest.raises(loop.BenchError):
        loop.analyse(ref, div, np.array([]), ref[0])


def test_short_run_fails():
    ref, div, out = edges()
    with pytest.raises(loop.BenchError):
        loop.analyse(ref[:10], div[:10], out, ref[0])


# STIMULUS
def test_reference_edges_fall_where_asked():
    lines = loop.reference_source(7e-9, 50e-9, 1.2)
    values = [float(x) for x in lines[0].split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    # the source is turned over by the inverter, so REF rises where the source falls
    falls = measure_falls(times, levels)
    assert np.allclose(falls, [7e-9, 27e-9, 47e-9], atol=1e-15)


def test_reference_edges_keep_their_period_past_a_microsecond():
    lines = loop.reference_source(22.2147e-9, 3e-6, 1.2)
    values = [float(x) for x in lines[0].split("pwl(")[1].rstrip(")").split()]
    falls = measure_falls(np.array(values[0::2]), np.array(values[1::2]))
    assert np.allclose(falls, 22.2147e-9 + 20e-9 * np.arange(len(falls)), rtol=0, atol=1e-15)
    assert len(falls) == 149


def test_a_run_past_a_microsecond_stops_where_asked():
    stop = 2.9723456e-6
    lines = loop.transient_lines(1e-9, stop, ["v(ref)"], "run.dat")
    (tran,) = [line for line in lines if line.startswith("tran ")]
    assert float(tran.split()[2]) == pytest.approx(stop, rel=0, abs=1e-15)


def measure_falls(times, levels):
    import measure
    return measure.falling_edges(times, levels, 0.6)


def test_unknown_standin_fails():
    with pytest.raises(loop.BenchError):
        loop.block_includes(["warp_core"])


# PUMP SETTING
def count_frequency(count):
    """A frequency in the middle of COUNT's bin of the 1024-cycle gain count at 11.25."""
    return (count + 0.5) * 11.25 * 50e6 / 1024


def test_pump_setting_is_the_logic_pick_of_the_gain_count():
    assert characterise.gain_setting(count_frequency(910), count_frequency(1147)) == (237, 2)
    assert characterise.gain_setting(count_frequency(910), count_frequency(1060)) == (150, 3)
    assert characterise.gain_setting(count_frequency(910), count_frequency(1210)) == (300, 1)
    assert characterise.gain_setting(count_frequency(910), count_frequency(1310)) == (400, 0)


def test_pump_setting_needs_a_band_that_tunes_up():
    with pytest.raises(characterise.BenchError):
        characterise.gain_setting(count_frequency(1147), count_frequency(910))
    with pytest.raises(characterise.BenchError):
        characterise.gain_setting(0.0, count_frequency(910))


def test_a_halted_run_stops_before_its_transient():
    halt = "stop when time > 1.4e-08 when v(div) > 0.6"
    lines = loop.transient_lines(35e-12, 40e-9, ["v(div)"], halt=halt)
    assert lines.index(halt) == lines.index("tran 3.5e-11 4e-08 0 3.5e-11") - 1
    assert not any(line.startswith("stop") for line in loop.transient_lines(35e-12, 40e-9, ["v(div)"]))


# COMPARATOR CLOCK
def clock_changes(first_ref, first_rise, stop):
    lines = loop.comparator_clock(first_ref, first_rise, stop, 1.2)
    values = [float(x) for x in lines[0].split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    # the source is turned over by the inverter, so D rises where the source falls
    return measure_falls(times, levels), measure_rises(times, levels), lines


def measure_rises(times, levels):
    import measure
    return measure.rising_edges(times, levels, 0.6)


def test_the_clock_register_input_changes_at_the_reference_fall_before_each_edge():
    first_ref = 20e-9
    d_rises, d_falls, lines = clock_changes(first_ref, 2, first_ref + 40 * loop.T_REF)
    assert np.allclose(d_rises, first_ref + loop.T_REF * np.array([1.5, 17.5, 33.5]), atol=1e-15)
    assert np.allclose(d_falls, first_ref + loop.T_REF * np.array([9.5, 25.5]), atol=1e-15)
    register = [line for line in lines if line.startswith("xlogic_wclk")]
    assert register == ["xlogic_wclk wclk wclk_n ref_logic wclk_d rstb vdd_drv 0 sg13g2_dfrbp_1"]


def test_hi_and_lo_each_load_a_flip_flop_on_the_reference():
    lines = loop.comparator_clock(20e-9, 0, 100e-9, 1.2)
    loads = [line.split() for line in lines if line.split()[0] in ("xlogic_hi", "xlogic_lo")]
    assert [(words[3], words[4], words[-1]) for words in loads] == [
        ("ref_logic", "hi", "sg13g2_dfrbp_1"), ("ref_logic", "lo", "sg13g2_dfrbp_1")]


def test_a_held_reference_holds_the_clock_low():
    lines = loop.comparator_clock(None, 0, 100e-9, 1.2)
    assert lines[0] == "vwclk wclk_src 0 1.2"


def test_a_clock_rise_before_the_run_fails():
    with pytest.raises(loop.BenchError):
        loop.comparator_clock(20e-9, -1, 100e-9, 1.2)


def test_the_loop_no_longer_ties_the_clock():
    setting = loop.Setting(43, 0.699, icp=2)

    class Held:
        vdd = 1.2

    lines = loop.loop_sources(Held(), setting, 20e-9, 15e-9, 100e-9)
    assert not any(line.startswith("rset_wclk") for line in lines)
    assert sum(line.split()[1:2] == ["wclk"] for line in lines) == 1


# BLOCKS AND THE SENSED CORE
def test_every_block_has_a_cell_and_a_stand_in():
    assert "icpbias" in loop.BLOCKS
    cells = loop.block_includes()
    standins = loop.block_includes(loop.BLOCKS)
    for block in loop.BLOCKS:
        assert f"cells/dravik_{block}.spice" in cells
        assert f"benches/behavioural/dravik_{block}.spice" in standins


def test_the_stand_in_pump_takes_the_core_port_list():
    ports = {}
    for path in (loop.ROOT / "cells" / "dravik_cp.spice",
                 loop.ROOT / "benches" / "behavioural" / "dravik_cp.spice"):
        head = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
        ports[path.parent.name] = head.split()[2:]
    assert ports["cells"] == ports["behavioural"]
    assert ports["cells"][2:4] == ["IB", "IBT"]


def test_the_sensed_core_puts_a_source_in_series_with_the_leg_and_the_pump():
    text = loop.sensed_core(loop.CORE.read_text())
    lines = [line.split() for line in text.splitlines()]
    assert ["xicpbias", "VREG", "VSS", "IBT_SENSED", "dravik_icpbias"] in lines
    assert ["vsense_ibt", "IBT", "IBT_SENSED", "0"] in lines
    assert ["vsense_pump", "VCTRL_SENSED", "VCTRL", "0"] in lines
    pump = next(words for words in lines if words[-1:] == ["dravik_cp"])
    assert pump[-2] == "VCTRL_SENSED" and pump[4] == "IBT"
    assert ["cw_ibt", "IBT", "VSS", "20f"] in lines
    # every other line as it was
    plain = [line for line in loop.CORE.read_text().splitlines()
             if not line.startswith(("xcp ", "xicpbias "))]
    sensed = [line for line in text.splitlines()
              if not line.startswith(("xcp ", "xicpbias ", "vsense_"))]
    assert plain == sensed


@pytest.mark.parametrize("change", [lambda core: core.replace("xicpbias VREG VSS IBT dravik_icpbias\n", ""),
                                    lambda core: core.replace("xicpbias VREG VSS IBT dravik_icpbias",
                                                              "xicpbias VREG VSS IBT dravik_icpbias\n"
                                                              "xicpbias2 VREG VSS IBT dravik_icpbias"),
                                    lambda core: core.replace("VHI VCTRL dravik_cp", "VHI VC dravik_cp")])
def test_a_core_without_one_leg_and_one_pump_output_fails(change):
    with pytest.raises(loop.BenchError):
        loop.sensed_core(change(loop.CORE.read_text()))


def test_a_deck_takes_the_sensed_core_in_place_of_the_include(tmp_path):
    corner = loop.Corner.__new__(loop.Corner)
    corner.header, corner.cells = "* header\n", ""
    included = corner.deck("title", "body")
    assert f".include {loop.CORE}" in included
    sensed = corner.deck("title", "body", core=loop.sensed_core(loop.CORE.read_text()))
    assert f".include {loop.CORE}" not in sensed and "vsense_pump" in sensed


# THE LEG AGAINST THE MODEL
def test_the_leg_comparison_reads_the_model_through_its_poles_and_settled():
    from types import SimpleNamespace

    import loop_bench
    import transistor_run
    from test_transistor_run import VDD, run_data

    t, data, first_ref = run_data()
    result = transistor_run.analyse(t, data, VDD, first_ref, 11, 1)
    result["wave"] = (t, data)
    # a pump 10 % below the run's, and a leg that a fast pair of poles follows at once
    measured = SimpleNamespace(pump=lambda setting, vctrl: (4.5e-6, 4.5e-6),
                               leg_factor=lambda vctrl, tracked: 1 + 10 * (tracked - 0.933),
                               leg_pole_hz=[100e9, 100e9])
    fit = SimpleNamespace(control=lambda vreg: vreg)
    setting = loop.Setting(43, 0.7, icp=1)
    comparison = loop_bench.leg_comparison(result, measured, setting, fit, VDD)
    assert comparison["charges"]["settled"] == pytest.approx(np.full(10, -9e-15), rel=2e-3)
    assert comparison["settled_pct"] == pytest.approx(10, rel=0.02)
    # VREG 40 mV low through poles that pass it takes 40 % more off
    assert comparison["charges"]["poles"] == pytest.approx(np.full(10, -9e-15 * 0.6), rel=0.03)
    assert comparison["poles_pct"] == pytest.approx(46, abs=2)
