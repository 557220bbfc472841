import math
from types import SimpleNamespace

import pytest

import characterise
import pll
from model import icp_table
from model import loop_model as lm
from test_loop_model import blocks, record, settled_share


def case(bandwidth, peaking, n=11):
    calibration = pll.gain_estimate.Calibration(44, 900, 1170, 270, 3)
    found = pll.Case(n, 1, -40, 125, calibration, (44, 45), 200, 1, True)
    found.bandwidth_hz, found.peaking_db = bandwidth, peaking
    return found


# WORST CASE
@pytest.mark.parametrize("order", [1, -1])
def test_worst_finds_the_extremes_in_either_order(order):
    found = [case(1.6e6, 1.9, n=9), case(2.9e6, 0.8, n=10), case(2.2e6, 1.2, n=12)][::order]
    figures = pll.figures(found)
    assert figures["bw_min_mhz"][0] == pytest.approx(1.6)
    assert figures["bw_min_mhz"][1].n == 9
    assert figures["bw_max_mhz"][0] == pytest.approx(2.9)
    assert figures["bw_max_mhz"][1].n == 10
    assert figures["peaking_db"][0] == pytest.approx(1.9)
    assert figures["peaking_db"][1].n == 9


def test_worst_of_nothing_or_of_a_missing_value_fails():
    with pytest.raises(pll.BenchError):
        pll.worst([], "peaking_db", largest=True)
    with pytest.raises(pll.BenchError):
        pll.worst([case(2e6, 1.0), case(math.nan, 1.0)], "bandwidth_hz", largest=False)


# LOGIC'S CHOICES
def calibrated(delta):
    return pll.gain_estimate.Calibration(44, 900, 900 + delta, delta, 3)


def test_count_error_covers_the_settings_either_side_of_a_check_bound():
    low, high = icp_table.CHECK_LOW, icp_table.CHECK_HIGH
    near_low = pll.count_settings(calibrated(low))
    assert near_low == [icp_table.FIXED_SETTING, icp_table.FIXED_SETTING + 1]
    near_high = pll.count_settings(calibrated(high), (44, 45, 46))
    assert near_high == [icp_table.FIXED_SETTING - 1, icp_table.FIXED_SETTING]
    middle = round((low * high) ** 0.5)
    assert pll.count_settings(calibrated(middle)) == [icp_table.FIXED_SETTING]


def test_count_error_is_five_percent_and_two_edges_either_way():
    assert pll.count_range(calibrated(200)) == (188, 212)
    assert pll.count_range(calibrated(200), (44, 45, 46)) == (188, 212)
    assert pll.count_range(calibrated(1)) == (0, 4)


def test_band_steps_leave_the_setting_of_the_calibration():
    cold = record()
    hot = record()
    hot["bands_hz"] = [[f * 0.88 for f in row] for row in hot["bands_hz"]]
    model = blocks(cold, hot)
    found = [c for c in pll.cases(model, step=5, ratios=[(11, 1)]) if c.picked and c.pick_temp == -40]
    assert len(found[-1].path) > 2
    assert {c.icp for c in found} == {icp_table.check(found[0].calibration.delta)}
    assert {c.count for c in found} == {found[0].calibration.delta}


def test_search_ends_on_the_band_nearest_the_target():
    model = blocks()
    for n, m in [(9, 0), (11, 1), (12, 0)]:
        target = (n + m / 4) * lm.F_REF
        band = pll.search(model, n, m, 27).band
        middle = model.at(27).bands_hz[:, 1]
        assert abs(middle[band] - target) == pytest.approx(min(abs(middle - target)))


@pytest.mark.parametrize("source", [20e3, 60e3])
def test_the_gain_count_sees_the_preset_settle(source):
    settled = pll.search(blocks(source=1.0), 11, 1, 27)
    slow = pll.search(blocks(source=source), 11, 1, 27)
    assert slow.band == settled.band
    assert slow.count_lo >= settled.count_lo and slow.count_hi < settled.count_hi
    # the count at VLO misses its share of half the window, the count at VHI of all of it
    share = settled_share(source, icp_table.LEVEL_SETTLE_CYCLES, 1024)
    assert settled.delta - slow.delta == pytest.approx(1.5 * share * settled.delta, abs=2)


def test_search_out_of_reach_fails():
    slow = record()
    slow["bands_hz"] = [[f * 0.5 for f in row] for row in slow["bands_hz"]]
    with pytest.raises(pll.BenchError, match="CAL_FAIL"):
        pll.search(blocks(slow), 12, 0, 27)


def test_drift_steps_the_band_until_vctrl_is_in_the_window():
    cold = record()
    hot = record()
    hot["bands_hz"] = [[f * 0.88 for f in row] for row in hot["bands_hz"]]
    model = blocks(cold, hot)
    band = pll.search(model, 11, 1, -40).band
    path = pll.tracked(model, 11, 1, band, 125)
    assert path[0] == band and path == list(range(band, path[-1] + 1)) and len(path) > 1
    running = pll.tracked(model, 11, 1, band, 125)[-1]
    assert running == path[-1]
    vctrl = model.curve(running, 125).solve(562.5e6)
    assert model.at(125).vlo_v <= vctrl <= model.at(125).vhi_v
    reverse = blocks(hot, cold)
    band = pll.search(reverse, 11, 1, -40).band
    assert pll.tracked(reverse, 11, 1, band, 125)[-1] < band


# WHOLE EVALUATION
def test_the_ramp_runs_either_way_in_whole_steps():
    assert pll.ramp(-40, 125) == [float(temp) for temp in range(-40, 126)]
    assert pll.ramp(125, -40) == [float(temp) for temp in range(125, -41, -1)]
    assert pll.ramp(-40, 125, 55) == [-40, 15, 70, 125]
    with pytest.raises(pll.BenchError, match="whole number"):
        pll.ramp(-40, 125, 50)
    with pytest.raises(pll.BenchError, match="positive"):
        pll.ramp(-40, 125, 0)


def test_every_ratio_is_held_over_the_ramp_from_either_end():
    found = pll.evaluate(blocks(), pll.cases(blocks(), step=55))
    pairs = {(c.n, c.m, c.pick_temp, c.eval_temp) for c in found}
    assert len(pairs) == 13 * 2 * 4
    assert {c.pick_temp for c in found} == {-40, 125}
    assert all(c.eval_temp >= c.pick_temp if c.pick_temp == -40 else c.eval_temp <= c.pick_temp
               for c in found)
    assert all(sum(c.picked for c in found if (c.n, c.m, c.pick_temp, c.eval_temp) == pair) == 1
               for pair in pairs)
    figures = pll.figures(found)
    assert figures["bw_min_mhz"][0] <= figures["bw_max_mhz"][0]
    assert all(math.isfinite(c.bandwidth_hz) for c in found)


def test_the_ramp_holds_the_tracked_pump_inside_the_rows_at_tt():
    # the committed tt set carries the pump on the tracked leg, so setting 1 follows the ring's
    # gain over the ramp where a fixed current left the band at 1.324 MHz (N 10 m 1)
    model = lm.Blocks.load(lm.Path(__file__).resolve().parent / "cases" / "blocks_tt.json")
    found = pll.evaluate(model, [c for c in pll.cases(model, step=5, ratios=[(10, 1)])
                                 if c.picked])
    assert {c.icp for c in found} == {icp_table.FIXED_SETTING}
    narrowest = pll.worst(found, "bandwidth_hz", largest=False)
    widest = pll.worst(found, "bandwidth_hz", largest=True)
    assert 1.58e6 <= narrowest.bandwidth_hz <= widest.bandwidth_hz <= 2.85e6
    assert widest.bandwidth_hz / narrowest.bandwidth_hz < 1.3


# COMMITTED PARAMETER SETS
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_parameter_sets_say_how_they_were_made_and_load(corner):
    path = lm.Path(__file__).resolve().parent / "cases" / f"blocks_{corner}.json"
    model = lm.Blocks.load(path)
    assert model.corner == corner
    assert f"scripts/pll.py model --corner {corner} --write tests/cases/blocks_{corner}.json" \
        in model.generated
    assert model.temps == [-40.0, 125.0]
    band = pll.search(model, 11, 1, 125).band
    assert model.at(125).vlo_v < model.curve(band, 125).solve(562.5e6) < model.at(125).vhi_v


# BANDS THE BENCH MEASURES
def test_a_model_that_reads_a_band_left_out_fails():
    model = blocks()
    record = model.to_dict()
    record["version"] = lm.VERSION
    record["at"]["125"]["bands_hz"][44][1] = None
    partial = lm.Blocks.from_dict(record)
    with pytest.raises(lm.Unmeasured):
        pll.evaluate(partial, pll.cases(partial))


def test_the_bench_asks_for_its_own_bands_and_a_written_set_for_every_band(monkeypatch, tmp_path):
    asked = []

    def characterised(corner, log, needs, whole, workers):
        asked.append((needs, whole))
        return blocks()

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(pll.characterise, "characterise", characterised)
    monkeypatch.setattr(pll.loop, "Corner",
                        lambda name, out: SimpleNamespace(name=name, folder=tmp_path))
    assert pll.main(["model"]) == 0
    assert pll.main(["model", "--write", str(tmp_path / "written.json")]) == 0
    assert asked == [(characterise.RATIO_NEEDS, False), (None, True)]
    assert lm.Blocks.load(tmp_path / "written.json").corner == "tt"
