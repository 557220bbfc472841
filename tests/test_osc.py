import numpy as np
import pytest

import osc
import spice

LEVELS = [0.665, 0.70, 0.735]


class Probes:
    """Stand-in for osc.probe with a frequency for each ladder level and band."""

    def __init__(self, frequencies, levels=LEVELS):
        self.frequencies = frequencies
        self.levels = levels
        self.calls = []

    def __call__(self, vdd, folder, header, cells, band, ladder="VPRE", span=osc.PROBE_NS,
                 timing=osc.Timing()):
        self.calls.append((band, ladder, span, timing))
        return list(self.levels), self.frequencies[ladder, band]


FREQUENCIES = {("VLO", 0): 250e6, ("VLO", 63): 900e6, ("VHI", 0): 330e6, ("VHI", 63): 1200e6}


def test_plan_takes_each_control_from_its_own_probes(monkeypatch, tmp_path):
    probes = Probes(FREQUENCIES)
    monkeypatch.setattr(osc, "probe", probes)
    levels, periods = osc.plan(1.2, tmp_path, "", "")
    assert levels == LEVELS
    assert periods["VLO"][0] == pytest.approx(1 / 250e6)
    assert periods["VLO"][-1] == pytest.approx(1 / 900e6)
    assert periods["VHI"][0] == pytest.approx(1 / 330e6)
    assert periods["VHI"][-1] == pytest.approx(1 / 1200e6)
    assert np.all(np.diff(periods["VLO"]) < 0)
    assert {(band, ladder) for band, ladder, _, _ in probes.calls} == {
        (0, "VLO"), (63, "VLO"), (0, "VHI"), (63, "VHI")}
    for band, _, span, timing in probes.calls:
        assert span == osc.PLAN_PROBE_NS[band] and timing == osc.PLAN
    assert osc.PLAN_PROBE_NS[0] > osc.PLAN_PROBE_NS[63]


@pytest.mark.parametrize("levels", [[0.70, 0.665, 0.735], [0.665, 0.735, 0.70], [0.70, 0.70, 0.735]])
def test_plan_with_levels_out_of_order_fails(monkeypatch, tmp_path, levels):
    monkeypatch.setattr(osc, "probe", Probes(FREQUENCIES, levels))
    with pytest.raises(spice.SpiceError, match="out of order"):
        osc.plan(1.2, tmp_path, "", "")


def test_settle_grows_past_two_changed_bits():
    timing = osc.Timing(settle=0.4, carry=1.0)
    settle = osc.settle_periods([30, 31, 32, 33], timing)
    assert settle == pytest.approx([0.4, 0.4, 4.4, 0.4])
    quicker = osc.settle_periods([30, 31, 32, 33], osc.Timing(settle=0.3, carry=0.5))
    assert quicker == pytest.approx([0.3, 0.3, 2.3, 0.3])


def test_ladder_control_keeps_the_preset_resistor():
    assert osc.ladder_control("VPRE") == "XRPRE VPRE VSRC 0 rppd w=1u l=0.5u"
    assert osc.ladder_control("VLO").startswith("XRLO VLO VSRC 0 ")


def test_circuit_takes_the_options_given():
    plain = osc.circuit(1.2, "* header", "", "VCT VSRC 0 0.7", osc.code_levels(5, 1.2), "")
    quick = osc.circuit(1.2, "* header", "", "VCT VSRC 0 0.7", osc.code_levels(5, 1.2), "",
                        options=osc.QUICK.options)
    assert f".options {osc.OPTIONS} rshunt=1e12" in plain
    assert f".options {osc.QUICK.options} rshunt=1e12" in quick


def test_repeated_time_stamps_keep_the_last_point():
    wave = {"time": np.array([0.0, 1.0, 1.0, 1.0, 2.0]), "p0": np.array([0.0, 0.1, 0.2, 0.3, 0.4])}
    kept = osc.distinct_times(wave)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["p0"]) == [0.0, 0.3, 0.4]


def test_time_going_backwards_fails():
    wave = {"time": np.array([0.0, 2.0, 1.0]), "p0": np.zeros(3)}
    with pytest.raises(spice.SpiceError, match="backwards"):
        osc.distinct_times(wave)


def test_plain_timing_keeps_its_ceiling():
    assert osc.ceiling(np.linspace(4e-9, 1e-9, 64), osc.Timing()) == osc.TMAX


def test_ceiling_follows_the_fastest_band():
    assert osc.ceiling(np.linspace(4e-9, 0.6e-9, 64), osc.QUICK) == "20.0p"
    assert osc.ceiling(np.linspace(1e-9, 0.75e-9, 64)[::-1], osc.QUICK) == "25.0p"


def test_ceiling_never_passes_the_timing_ceiling():
    assert osc.ceiling(np.linspace(8e-9, 4e-9, 64), osc.QUICK) == "50.0p"
