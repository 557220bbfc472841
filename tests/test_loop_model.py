import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from model import loop_model as lm

LEVELS = (0.665, 0.700, 0.735)
KVCO = 1.8e9
ICP = 5e-6
R, C1, C2 = 10e3, 90e-12, 5e-12
GAIN = 4 / 3


COMPLIANCE = (0.0, 0.18, 0.36, 0.54, 0.84, 0.96, 1.08, 1.2)
DROPOUT = 0.03
FLOOR, TOP = LEVELS[0] - (LEVELS[2] - LEVELS[0]), (1.2 - DROPOUT) / GAIN
SOURCE = 12e3


def record(kvco=KVCO, icp=ICP, pole=40e6, mismatch=0.0, curvature=0.0, reset=200e-12,
           source=SOURCE):
    """A synthetic set: bands 2 % apart, straight tuning (or CURVATURE about VPRE), and a pump
    whose current falls straight to zero within 0.3 V of either rail."""
    def tuned(band, v):
        f_pre = 562.5e6 * 1.02 ** (band - 44)
        return f_pre + kvco * (v - LEVELS[1]) + curvature * (v - LEVELS[1]) ** 2

    def pump(k, scale):
        return [[icp * scale * 2 ** (setting / 2) * k(v) for setting in range(4)] for v in COMPLIANCE]

    return {"vlo_v": LEVELS[0], "vpre_v": LEVELS[1], "vhi_v": LEVELS[2],
            "pump_up_a": [[icp * (1 + mismatch) * 2 ** (k / 2) for k in range(4)]] * 3,
            "pump_dn_a": [[icp * 2 ** (k / 2) for k in range(4)]] * 3,
            "compliance_v": list(COMPLIANCE),
            "compliance_up_a": pump(lambda v: min(1.0, (1.2 - v) / 0.3), 1 + mismatch),
            "compliance_dn_a": pump(lambda v: min(1.0, v / 0.3), 1.0),
            "r_ohm": R, "c1_f": C1, "c2_f": C2, "preset_ohm": source, "ldo_gain": GAIN,
            "ldo_pole_hz": pole, "dropout_v": DROPOUT, "reset_up_s": reset, "reset_dn_s": reset,
            "bands_hz": [[tuned(band, v) for v in LEVELS] for band in range(lm.BANDS)],
            "reach_v": [FLOOR, TOP],
            "reach_hz": [[tuned(band, v) for v in (FLOOR, TOP)] for band in range(lm.BANDS)]}


def blocks(cold=None, hot=None, **values):
    cold = cold or record(**values)
    hot = hot or cold
    return lm.Blocks.from_dict({"version": lm.VERSION, "corner": "tt", "vdd_v": 1.2,
                                "at": {"-40": cold, "125": hot}})


def continuous_bandwidth(icp, kvco, ratio, pole=None):
    """-3 dB bandwidth of the continuous-time loop Icp Kvco Z(s) P(s) / (ratio s)."""
    series = C1 * C2 / (C1 + C2)

    def gain(f):
        s = 2j * math.pi * f
        z = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * series))
        p = 1 / (1 + s / (2 * math.pi * pole)) if pole else 1
        loop = icp * kvco * z * p / (ratio * s)
        return abs(loop / (1 + loop))

    return brentq(lambda f: gain(f) - 1 / math.sqrt(2), 1e4, 2e7)


# TUNING CURVE
def test_curve_passes_through_the_window_and_the_reach_and_stops_there():
    curve = lm.Tuning(LEVELS, (500e6, 560e6, 640e6), (0.6, 0.9), (400e6, 800e6), band=7)
    assert [curve.value(v) for v in LEVELS] == pytest.approx([500e6, 560e6, 640e6])
    assert curve.value(0.6) == pytest.approx(400e6)
    assert curve.value(0.9) == pytest.approx(800e6)
    for edge in (LEVELS[0], LEVELS[2]):
        assert curve.slope(edge - 1e-7) == pytest.approx(curve.slope(edge + 1e-7), rel=1e-4)
        assert curve.value(edge + 1e-6) > curve.value(edge - 1e-6)
    assert curve.solve(600e6) == pytest.approx(
        brentq(lambda v: curve.value(v) - 600e6, LEVELS[0], LEVELS[2]))
    assert curve.value(curve.solve(750e6)) == pytest.approx(750e6)
    for outside in (0.599, 0.901):
        with pytest.raises(lm.ModelError, match=r"band 7 read at .* outside its measured range"):
            curve.value(outside)
    with pytest.raises(lm.ModelError, match="band 7"):
        curve.solve(850e6)


def test_a_curve_without_its_reach_ends_at_the_window():
    curve = lm.Tuning(LEVELS, (500e6, 560e6, 640e6), (0.6, 0.9), (float("nan"), 800e6), band=3)
    assert curve.value(0.9) == pytest.approx(800e6)
    with pytest.raises(lm.ModelError, match="0.6650 to 0.9000"):
        curve.value(LEVELS[0] - 0.001)
    bare = lm.Tuning(LEVELS, (500e6, 560e6, 640e6))
    with pytest.raises(lm.ModelError):
        bare.value(LEVELS[2] + 0.001)


def test_a_read_a_rounding_error_past_the_window_takes_the_window_edge():
    bare = lm.Tuning(LEVELS, (500e6, 560e6, 640e6), band=3)
    for edge, past in ((LEVELS[0], -1e-13), (LEVELS[2], 1e-13)):
        assert bare.value(edge + past) == pytest.approx(bare.value(edge), rel=1e-9)
        assert bare.slope(edge + past) == pytest.approx(bare.slope(edge), rel=1e-6)
        with pytest.raises(lm.ModelError, match="band 3 read at"):
            bare.value(edge + 1e3 * past)


def test_a_band_that_does_not_tune_is_refused():
    with pytest.raises(lm.ModelError):
        lm.Tuning(LEVELS, (560e6, 555e6, 550e6)).solve(556e6)


def test_frequency_interpolates_in_temperature():
    cold, hot = record(), record()
    hot["bands_hz"] = [[f * 0.9 for f in row] for row in hot["bands_hz"]]
    model = blocks(cold, hot)
    f_cold = model.frequency(44, LEVELS[1], -40)
    assert model.frequency(44, LEVELS[1], 125) == pytest.approx(0.9 * f_cold)
    assert model.frequency(44, LEVELS[1], 42.5) == pytest.approx(0.95 * f_cold)


# BLOCKS FILE
def test_blocks_round_trip(tmp_path):
    path = tmp_path / "blocks.json"
    model = blocks()
    model.generated = "made by the test"
    model.save(path)
    again = lm.Blocks.load(path)
    assert again.generated == "made by the test"
    assert again.at(27).r_ohm == pytest.approx(R)
    assert again.frequency(10, 0.71, 27) == pytest.approx(model.frequency(10, 0.71, 27))


def test_missing_field_fails(tmp_path):
    broken = record()
    del broken["ldo_pole_hz"]
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps({"corner": "tt", "vdd_v": 1.2, "at": {"27": broken}}))
    with pytest.raises(lm.ModelError, match="ldo_pole_hz"):
        lm.Blocks.load(path)


@pytest.mark.parametrize("value", ["nonsense", -1.0, float("nan")])
def test_garbled_field_fails(value):
    broken = record()
    broken["r_ohm"] = value
    with pytest.raises(lm.ModelError):
        blocks(broken)


def test_short_band_table_fails():
    broken = record()
    broken["bands_hz"] = broken["bands_hz"][:63]
    with pytest.raises(lm.ModelError):
        blocks(broken)


def test_a_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text("{ nothing")
    with pytest.raises(lm.ModelError):
        lm.Blocks.load(path)
    with pytest.raises(lm.ModelError):
        lm.Blocks.load(tmp_path / "absent.json")


# UNMEASURED BANDS
def partial_blocks(tmp_path, bands_left_out):
    cold, hot = record(), record()
    for band, level in bands_left_out:
        hot["bands_hz"][band][level] = None
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps({"version": lm.VERSION, "corner": "tt", "vdd_v": 1.2,
                                "at": {"-40": cold, "125": hot}}))
    return lm.Blocks.load(path)


def test_a_band_left_out_is_refused_and_its_neighbours_are_not(tmp_path):
    model = partial_blocks(tmp_path, [(30, 2)])
    assert model.frequency(31, LEVELS[1], 125) == pytest.approx(562.5e6 * 1.02 ** -13)
    assert model.curve(30, -40).solve(model.frequency(30, 0.71, -40)) == pytest.approx(0.71)
    with pytest.raises(lm.Unmeasured, match="band 30"):
        model.curve(30, 125)
    with pytest.raises(lm.Unmeasured, match="band 30"):
        model.curve(30, 42.5)
    with pytest.raises(lm.Unmeasured):
        lm.closed_loop(model, 11, 1, 1, 30, 125)


def test_reading_a_left_out_entry_raises_in_a_column_and_in_a_row(tmp_path):
    model = partial_blocks(tmp_path, [(20, 1)])
    middle = model.at(125).bands_hz[:, 1]
    assert middle[21] > middle[19] > 0
    with pytest.raises(lm.Unmeasured):
        middle[20] <= 500e6
    with pytest.raises(lm.Unmeasured):
        f_lo, f_pre, f_hi = model.at(125).bands_hz[20]


def test_a_partial_set_round_trips_with_its_gaps(tmp_path):
    model = partial_blocks(tmp_path, [(0, 0), (63, 2)])
    model.save(tmp_path / "again.json")
    saved = json.loads((tmp_path / "again.json").read_text())
    assert saved["version"] == lm.VERSION
    assert saved["at"]["125"]["bands_hz"][0][0] is None
    again = lm.Blocks.load(tmp_path / "again.json")
    assert np.isnan(np.asarray(again.measured[125.0].bands_hz)[63, 2])
    assert again.frequency(1, LEVELS[0], 125) == pytest.approx(model.frequency(1, LEVELS[0], 125))


@pytest.mark.parametrize("version", [None, 1, 2, 3, 5, "4"])
def test_a_record_of_another_version_fails_and_names_what_it_lacks(version):
    old = {name: value for name, value in record().items()
           if name not in ("dropout_v", "preset_ohm", "reach_v", "reach_hz")}
    with pytest.raises(lm.ModelError, match="version") as failure:
        lm.Blocks.from_dict({**({} if version is None else {"version": version}),
                             "corner": "tt", "vdd_v": 1.2, "at": {"27": old}})
    assert "preset_ohm, dropout_v" in str(failure.value)
    assert "reach_hz" in str(failure.value)


@pytest.mark.parametrize("name", ["dropout_v", "preset_ohm", "reach_v", "reach_hz",
                                  "compliance_up_a"])
def test_a_record_without_a_limit_fails(name):
    broken = record()
    del broken[name]
    with pytest.raises(lm.ModelError, match=name):
        blocks(broken)


def test_a_reach_that_does_not_top_out_at_the_dropout_fails():
    broken = record()
    broken["reach_v"] = [FLOOR, TOP + 0.01]
    with pytest.raises(lm.ModelError, match="dropout"):
        blocks(broken)


def test_a_compliance_short_of_the_rails_fails():
    broken = record()
    broken["compliance_v"] = [0.1] + list(COMPLIANCE[1:])
    with pytest.raises(lm.ModelError, match="compliance"):
        blocks(broken)
    inside = record()
    inside["compliance_v"] = list(COMPLIANCE[:4]) + [0.7] + list(COMPLIANCE[5:])
    with pytest.raises(lm.ModelError, match="compliance"):
        blocks(inside)


def test_a_negative_band_frequency_in_a_partial_set_fails(tmp_path):
    cold = record()
    cold["bands_hz"][5][1] = -1.0
    with pytest.raises(lm.ModelError, match="bands_hz"):
        lm.Blocks.from_dict({"version": lm.VERSION, "corner": "tt", "vdd_v": 1.2,
                             "at": {"27": cold}})


# LINEAR LOOP AGAINST CONTINUOUS TIME
@pytest.mark.parametrize("icp", [2e-6, 4e-6])
def test_bandwidth_matches_the_continuous_loop(icp):
    """Well below the reference, with the regulator's pole far out, the sampled loop is the
    continuous one. Setting 0 of the synthetic pump carries ICP."""
    model = blocks(icp=icp, pole=2e9)
    bandwidth, _ = lm.closed_loop(model, 11, 1, 0, 44, 27)
    assert bandwidth == pytest.approx(continuous_bandwidth(icp, KVCO, 11.25), rel=0.03)


def test_doubling_the_pump_current_moves_the_bandwidth_as_the_continuous_loop():
    model = blocks(icp=2e-6, pole=2e9)
    low, _ = lm.closed_loop(model, 11, 1, 0, 44, 27)
    high, _ = lm.closed_loop(model, 11, 1, 2, 44, 27)
    expected = continuous_bandwidth(4e-6, KVCO, 11.25) / continuous_bandwidth(2e-6, KVCO, 11.25)
    assert high / low == pytest.approx(expected, rel=0.03)
    assert 1.5 < high / low < 2.5


def test_regulator_pole_and_sampling_add_peaking():
    far, _ = blocks(pole=2e9), None
    near = blocks(pole=30e6)
    assert lm.closed_loop(near, 11, 1, 1, 44, 27)[1] > lm.closed_loop(far, 11, 1, 1, 44, 27)[1]


def test_higher_ratio_gives_lower_bandwidth():
    model = blocks()
    assert lm.closed_loop(model, 12, 0, 1, 44, 27)[0] < lm.closed_loop(model, 9, 0, 1, 44, 27)[0]


def test_excessive_gain_is_unstable():
    with pytest.raises(lm.ModelError):
        lm.closed_loop(blocks(icp=2e-3), 11, 1, 3, 44, 27)


# TIME-DOMAIN LOOP
def sine_gain(model, frequency, amplitude_ui=0.01, settle=600, count=1000):
    loop = lm.Loop(model, 27)
    loop.set_band(44)
    loop.place_in_lock()
    cycles = np.arange(1, settle + count + 1)
    refs = (cycles + amplitude_ui * np.sin(2 * np.pi * frequency * cycles * lm.T_REF)) * lm.T_REF
    divs = []
    for ref in refs:
        divs.extend(loop.advance(ref))
    divs = np.asarray(divs)
    nearest = divs[np.abs(divs[None, :] - refs[settle:, None]).argmin(axis=1)]
    output = nearest / lm.T_REF - cycles[settle:]
    angle = 2 * np.pi * frequency * cycles[settle:] * lm.T_REF
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(count)])
    sine, cosine, _ = np.linalg.lstsq(basis, output, rcond=None)[0]
    return math.hypot(sine, cosine) / amplitude_ui


@pytest.mark.parametrize("frequency", [1e6, 2.5e6])
def test_time_domain_loop_follows_the_linearised_response(frequency):
    model = blocks(mismatch=0.02)
    linear = lm.linearise(model, 11, 1, 1, 44, 27)
    assert sine_gain(model, frequency) == pytest.approx(linear.magnitude(frequency), rel=0.02)


def test_phase_step_starts_at_the_step_and_decays_with_its_sign():
    errors = lm.phase_step(blocks(), 11, 1, 1, 44, 27, 0.1, 150)
    assert errors[0] == pytest.approx(-0.1, abs=1e-6)
    assert np.all(errors[:8] < 0) and np.min(errors) > -0.1 - 1e-6
    assert abs(errors[-1]) < 0.01
    late = lm.phase_step(blocks(), 11, 1, 1, 44, 27, -0.1, 3)
    assert late[0] == pytest.approx(0.1, abs=1e-3)


def test_divider_period_is_the_ratio_in_ring_cycles():
    model = blocks()
    for n, m in [(9, 0), (10, 3), (12, 0)]:
        loop = lm.Loop(model, 27)
        loop.set_ratio(n, m)
        loop.set_band(44)
        loop.hold(True)
        loop.preset("pre")
        edges = []
        for k in range(1, 41):
            edges.extend(loop.advance(k * lm.T_REF))
        f_ring = model.frequency(44, LEVELS[1], 27)
        period = np.mean(np.diff(edges[-20:]))
        assert period == pytest.approx((n + m / 4) / f_ring, rel=1e-6)


def test_preset_levels_move_the_divider_count_once_settled():
    model = blocks()
    counts = {}
    for level in ("lo", "hi"):
        loop = lm.Loop(model, 27)
        loop.set_band(44)
        loop.hold(True)
        loop.preset(level)
        for k in range(1, 1025):
            loop.advance(k * lm.T_REF)
        counts[level] = sum(len(loop.advance(k * lm.T_REF)) for k in range(1025, 2049))
    assert counts["hi"] - counts["lo"] == pytest.approx(
        1024 / 11.25 * KVCO * (LEVELS[2] - LEVELS[0]) / 50e6, abs=3)


def settled_share(source, settle, cycles):
    """Share of a level step still missing at VCTRL, on average over a count. VCTRL takes
    R / (R + source) of the step at once, through C2, and the rest with C1's time constant."""
    tau = ((R + source) * C1 + source * C2) / lm.T_REF
    slow = source / (R + source)
    return slow * math.exp(-settle / tau) * tau / cycles * (1 - math.exp(-cycles / tau))


@pytest.mark.parametrize("source", [2e3, 12e3, 40e3])
def test_gain_counts_see_the_preset_settle(source):
    model = blocks(source=source)
    lo, hi = lm.level_counts(model, 44, 27, [("lo", 1024), ("hi", 1024)], settle=64)
    f_lo, _, f_hi = model.at(27).bands_hz[44]
    assert lo - f_lo == pytest.approx((f_hi - f_lo) * 0.5 * settled_share(source, 64, 1024),
                                      rel=0.1)
    # the count at VHI starts from about VLO, twice as far as VLO's count started from VPRE
    assert f_hi - hi == pytest.approx(2 * (lo - f_lo), rel=0.15)
    settled = lm.level_counts(model, 44, 27, [("lo", 1024)], settle=4000)[0]
    assert settled == pytest.approx(f_lo, rel=1e-6)


def test_gain_counts_refuse_an_unknown_level():
    with pytest.raises(lm.ModelError):
        lm.level_counts(blocks(), 44, 27, [("mid", 1024)])


def test_a_reference_edge_in_the_past_fails():
    loop = lm.Loop(blocks(), 27)
    loop.advance(lm.T_REF)
    with pytest.raises(lm.ModelError):
        loop.advance(lm.T_REF / 2)


def test_settings_out_of_range_fail():
    loop = lm.Loop(blocks(), 27)
    for call, value in [(loop.set_band, 64), (loop.set_icp, 4), (loop.preset, "mid")]:
        with pytest.raises(lm.ModelError):
            call(value)
    with pytest.raises(lm.ModelError):
        loop.set_ratio(12, 1)


def test_hold_keeps_the_pump_off_and_release_lets_it_act():
    loop = lm.Loop(blocks(), 27)
    loop.set_band(44)
    loop.hold(True)
    start = loop.vctrl
    for k in range(1, 21):
        loop.advance((k + 0.3) * lm.T_REF)
    assert loop.vctrl == pytest.approx(start, abs=1e-12)
    loop.hold(False)
    for k in range(21, 41):
        loop.advance((k + 0.3) * lm.T_REF)
    assert loop.vctrl != pytest.approx(start, abs=1e-4)


@pytest.mark.parametrize("source", [3e3, 30e3])
def test_preset_drives_vctrl_through_its_source_and_c1_follows(source):
    loop = lm.Loop(blocks(source=source), 27)
    loop.preset("hi")
    tau = (R + source) * (C1 + C2)
    cycles = round(tau / lm.T_REF)
    for k in range(1, cycles + 1):
        loop.advance(k * lm.T_REF)
    step = LEVELS[2] - LEVELS[1]
    assert loop.state[0] == pytest.approx(LEVELS[2] - step / math.e, abs=0.04 * step)
    assert LEVELS[1] < loop.state[0] < loop.vctrl < LEVELS[2]
    assert loop.vctrl - loop.state[0] == pytest.approx(
        (LEVELS[2] - loop.state[0]) * R / (R + source), rel=0.05)
    for k in range(cycles + 1, 12 * cycles):
        loop.advance(k * lm.T_REF)
    assert loop.vctrl == pytest.approx(LEVELS[2], abs=1e-6)
    assert loop.vreg == pytest.approx(GAIN * LEVELS[2], rel=1e-3)


def test_a_set_without_the_preset_refuses_a_preset():
    measured = blocks().at(27)
    model = lm.Blocks("tt", 1.2, {27.0: replace(measured, preset_ohm=float("nan"))})
    loop = lm.Loop(model, 27)
    with pytest.raises(lm.ModelError, match="preset"):
        loop.preset("lo")


# LIMITS OF THE BLOCKS
def test_pump_follows_its_compliance_between_the_measured_levels():
    measured = blocks().at(27)
    assert measured.pump(0, 0.70) == pytest.approx((ICP, ICP))
    assert measured.pump(0, 1.02) == pytest.approx((ICP * 0.6, ICP))
    assert measured.pump(0, 0.12) == pytest.approx((ICP, ICP * 0.4))
    assert measured.pump(2, 1.2) == pytest.approx((0.0, 2 * ICP))
    assert measured.pump(2, 0.0) == pytest.approx((2 * ICP, 0.0))


def test_vreg_stops_at_the_supply_less_the_dropout():
    loop = lm.Loop(blocks(), 27)
    loop.set_band(0)
    assert loop.tuning.value(TOP) < 562.5e6
    for k in range(1, 3000):
        loop.advance((k + 0.3) * lm.T_REF)
    assert loop.vctrl > TOP + 0.05
    assert loop.vreg == pytest.approx(1.2 - DROPOUT, abs=1e-9)
    assert loop.ring_hz == pytest.approx(loop.tuning.value(TOP))
    edges = loop.advance(3000.3 * lm.T_REF) + loop.advance(3001.3 * lm.T_REF)
    assert len(edges) <= 2


def test_a_ring_below_its_measured_range_fails():
    loop = lm.Loop(blocks(), 27)
    loop.set_band(60)
    with pytest.raises(lm.ModelError, match="band 60 read at"):
        for k in range(1, 3000):
            loop.advance((k + 0.7) * lm.T_REF)


def test_a_stopped_divider_gives_the_detector_no_edge():
    loop = lm.Loop(blocks(), 27)
    loop.set_band(44)
    loop.place_in_lock()
    start = loop.vctrl
    loop.run_divider(False)
    assert all(loop.advance(k * lm.T_REF) == [] for k in range(1, 11))
    assert loop.vctrl > start + 0.01
    loop.run_divider(True)
    assert sum(len(loop.advance(k * lm.T_REF)) for k in range(11, 21)) >= 9


def test_temperature_can_move_during_a_run():
    cold, hot = record(), record()
    hot["bands_hz"] = [[f * 0.9 for f in row] for row in hot["bands_hz"]]
    loop = lm.Loop(blocks(cold, hot), -40)
    loop.set_band(44)
    loop.place_in_lock()
    for k in range(1, 200):
        loop.temp = -40 + k * 0.1
        loop.advance(k * lm.T_REF)
    assert loop.vctrl > LEVELS[1]
    assert abs(loop.phase_error_ui) < 0.05


def test_a_step_needs_only_the_band_it_runs_in():
    blocks = lm.Blocks.load(Path(__file__).parent / "cases" / "blocks_tt.json")
    measured = blocks.at(-40.0)
    band = 40
    kept = np.full((lm.BANDS, 3), np.nan)
    kept[band] = np.asarray(measured.bands_hz)[band]
    only = lm.Blocks(blocks.corner, blocks.vdd_v, {-40.0: replace(measured, bands_hz=kept)})
    errors = lm.phase_step(only, 11, 1, 1, band, -40.0, 0.1, 40)
    assert errors == pytest.approx(lm.phase_step(blocks, 11, 1, 1, band, -40.0, 0.1, 40))
    with pytest.raises(lm.Unmeasured):
        lm.phase_step(only, 11, 1, 1, band + 1, -40.0, 0.1, 40)


def test_a_scaled_pump_widens_the_loop_and_a_bad_scale_fails():
    model = blocks()
    base, _ = lm.closed_loop(model, 11, 1, 1, 44, 27)
    double, _ = lm.closed_loop(model, 11, 1, 1, 44, 27, 2.0)
    assert 1.6 < double / base < 2.4
    assert lm.closed_loop(model, 11, 1, 1, 44, 27, 1.0)[0] == base
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(lm.ModelError, match="scale"):
            lm.closed_loop(model, 11, 1, 1, 44, 27, bad)


# RELEASE
def lock_state(model, band=44):
    vctrl = model.curve(band, 27).solve(562.5e6)
    return vctrl, vctrl, GAIN * vctrl


def test_a_release_in_lock_follows_the_step_from_lock():
    model = blocks()
    released = lm.released(model, 11, 1, 1, 44, 27, lock_state(model), -0.1, 150)
    assert released[0] == pytest.approx(-0.1, abs=1e-9)
    assert released == pytest.approx(lm.phase_step(model, 11, 1, 1, 44, 27, 0.1, 150), abs=1e-4)


def test_a_ring_released_fast_runs_ahead_by_its_frequency_error():
    model = blocks()
    vctrl = model.curve(45, 27).solve(562.5e6)
    assert vctrl == pytest.approx(0.7 - 0.02 * 562.5e6 / KVCO, rel=1e-6)
    errors = lm.released(model, 11, 1, 1, 45, 27, (0.7, 0.7, GAIN * 0.7), -0.01, 400)
    # 2 % fast: the first DIV period is a fiftieth of a cycle short, less the first pulse's pull
    assert errors[1] - errors[0] == pytest.approx(-0.02 / 1.02, abs=1.5e-3)
    assert abs(errors[-1]) < 1e-3


def test_c1_below_vctrl_pulls_the_ring_slower():
    model = blocks()
    v1, vctrl, vreg = lock_state(model)
    even = lm.released(model, 11, 1, 1, 44, 27, (v1, vctrl, vreg), -0.1, 20)
    low = lm.released(model, 11, 1, 1, 44, 27, (v1 - 10e-3, vctrl, vreg), -0.1, 20)
    assert np.all(low[2:] > even[2:])


def test_release_starts_a_down_pulse_until_the_first_reference_edge():
    model = blocks()
    loop = lm.Loop(model, 27, 44)
    start = lock_state(model)
    loop.release(*start)
    assert loop.dn and not loop.up
    loop.advance(0.37 * lm.T_REF)
    # setting 1 drives ICP times the square root of two, onto C2 at first, a little through R
    on_c2 = -ICP * math.sqrt(2) * 0.37 * lm.T_REF / C2
    assert 0.95 * on_c2 < loop.vctrl - start[1] < 0.8 * on_c2


@pytest.mark.parametrize("state, lag", [((0.7, 0.7, 0.93), 0.1), ((0.7, 0.7, 0.93), 0.0),
                                        ((0.7, 0.7, 0.93), -0.6), ((0.7, 0.7), -0.1),
                                        ((0.7, float("nan"), 0.93), -0.1), ((0.7, 1.5, 0.93), -0.1),
                                        ((0.7, 0.7, 0.93), float("nan"))])
def test_a_release_from_a_wrong_or_garbled_start_fails(state, lag):
    with pytest.raises(lm.ModelError):
        lm.released(blocks(), 11, 1, 1, 44, 27, state, lag, 10)


# TRACKED LEG
LEG_POLES = (3e6, 8e6)
LEG_THRESHOLD = 0.45
LEG_SLOPE = 40e-6


def leg_current(v):
    return max(LEG_SLOPE * (GAIN * v - LEG_THRESHOLD), 0.0)


def leg_share(v):
    return leg_current(v) / leg_current(LEVELS[1])


def tracked_record(leg=True, **values):
    """The synthetic set with a pump that follows a leg whose current is straight in VREG, as
    the pump table holds it with VCTRL and VREG settled together; LEG adds the leg's own fields."""
    found = record(**values)
    for name in ("pump_up_a", "pump_dn_a"):
        found[name] = [[current * leg_share(v) for current in row]
                       for v, row in zip(LEVELS, found[name])]
    for name in ("compliance_up_a", "compliance_dn_a"):
        found[name] = [[current * leg_share(v) for current in row]
                       for v, row in zip(COMPLIANCE, found[name])]
    if leg:
        found["leg_a"] = [leg_current(v) for v in LEVELS]
        found["compliance_leg_a"] = [leg_current(v) for v in COMPLIANCE]
        found["leg_pole_hz"] = list(LEG_POLES)
    return found


def tracked_blocks(leg=True, **values):
    return blocks(tracked_record(leg, **values))


def test_the_leg_follows_vreg_through_its_two_poles():
    measured = tracked_blocks().at(27)
    modes = lm.Modes(*lm.loop_matrix(measured))
    before, moved = GAIN * 0.70, 0.01
    vctrl = (before + moved) / GAIN
    slow, fast = (2 * math.pi * pole for pole in LEG_POLES)
    for t in (20e-9, 60e-9, 200e-9):
        state, _ = modes.step([vctrl, vctrl, before + moved, before, before], t, 0.0)
        expected = before + moved * (1 - (slow * math.exp(-fast * t) - fast * math.exp(-slow * t))
                                     / (slow - fast))
        assert state[2] == pytest.approx(before + moved, abs=1e-12)
        assert state[4] == pytest.approx(expected, abs=1e-9 * moved)
    assert state[3] > state[4]


def test_the_pump_reads_its_leg_at_the_lagging_vreg():
    loop = lm.Loop(tracked_blocks(), 27)
    loop.set_band(44)
    loop.place_in_lock()
    assert len(loop.state) == 5 and loop.state[4] == pytest.approx(loop.vreg)
    vctrl = loop.vctrl
    loop.up, loop.dn = True, False
    settled = ICP * 2 ** 0.5 * leg_share(vctrl)
    assert loop.pump_a == pytest.approx(settled)
    loop.state[4] = GAIN * (vctrl - 0.01)
    factor = leg_current(vctrl - 0.01) / leg_current(vctrl)
    assert factor == pytest.approx(1 - 0.01 * GAIN / (GAIN * vctrl - LEG_THRESHOLD))
    assert loop.pump_a == pytest.approx(settled * factor)
    loop.up, loop.dn = False, True
    assert loop.pump_a == pytest.approx(-settled * factor)


def pulse_move(model, direction, span=40e-9):
    loop = lm.Loop(model, 27)
    loop.set_band(44)
    loop.place_in_lock()
    start = loop.vctrl
    loop.up, loop.dn = direction == "up", direction == "dn"
    state, _ = loop._segment(span, loop._current())
    return state[1] - start


@pytest.mark.parametrize("direction", ["up", "dn"])
def test_a_long_up_pulse_runs_high_and_a_long_down_pulse_low(direction):
    tracked = pulse_move(tracked_blocks(), direction)
    fixed = pulse_move(tracked_blocks(leg=False), direction)
    if direction == "up":
        assert tracked > fixed > 0
    else:
        assert fixed < tracked < 0
    # the leg's lag leaves most of the pulse at the starting current
    assert abs(tracked - fixed) < 0.2 * abs(fixed)


@pytest.mark.parametrize("direction", ["up", "dn"])
def test_the_pulse_under_the_leg_agrees_with_fine_steps(direction, monkeypatch):
    coarse = pulse_move(tracked_blocks(), direction)
    monkeypatch.setattr(lm, "LEG_STEP_S", 0.05e-9)
    fine = pulse_move(tracked_blocks(), direction)
    fixed = pulse_move(tracked_blocks(leg=False), direction)
    assert coarse == pytest.approx(fine, abs=0.01 * abs(fine - fixed))
    assert abs(fine - fixed) > 1e-3 * abs(fixed)


def test_a_leg_that_stalls_near_the_bottom_leaves_the_table_alone():
    measured = tracked_blocks().at(27)
    assert measured.leg_factor(0.1, 0.05) == 1.0
    assert measured.leg_factor(0.70, 0.70) == pytest.approx(1.0)
    assert measured.leg_factor(1.2, TOP) == pytest.approx(1.0)
    assert measured.leg_factor(0.70, 0.71) > 1.0 > measured.leg_factor(0.70, 0.69)


def test_the_leg_round_trips_and_its_fields_come_together(tmp_path):
    model = tracked_blocks()
    model.save(tmp_path / "leg.json")
    again = lm.Blocks.load(tmp_path / "leg.json")
    assert again.at(27).tracked
    assert list(again.at(125).leg_pole_hz) == pytest.approx(LEG_POLES)
    partial = tracked_record()
    del partial["leg_pole_hz"]
    with pytest.raises(lm.ModelError, match="together"):
        blocks(partial)
    garbled = tracked_record()
    garbled["leg_a"] = [1e-6, 2e-6]
    with pytest.raises(lm.ModelError, match="leg_a"):
        blocks(garbled)
    still = tracked_record()
    still["leg_pole_hz"] = [3e6, 0.0]
    with pytest.raises(lm.ModelError, match="leg_pole_hz"):
        blocks(still)


def test_a_set_without_the_leg_keeps_three_states_and_the_linear_loop_reads_no_leg():
    loop = lm.Loop(tracked_blocks(leg=False), 27)
    assert len(loop.state) == 3 and not loop.measured.tracked
    assert lm.closed_loop(tracked_blocks(), 11, 1, 1, 44, 27) == pytest.approx(
        lm.closed_loop(tracked_blocks(leg=False), 11, 1, 1, 44, 27))
