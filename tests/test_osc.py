import threading
from pathlib import Path
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import bands
import measure
import osc
import spice

LEVELS = [0.665, 0.70, 0.735]


OPERATING_POINT = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xbias.ng                              0.381115
vsrc                                   0.66493
xrlo.dt                                      0
p0                                         1.2
xring.n1                              0.886646
vdd#branch                         -0.00204217

No. of Data Rows : 633
"""


class Probes:
    """Stand-in for osc.probe with a frequency for each ladder level and band."""

    def __init__(self, frequencies, levels=LEVELS):
        self.frequencies = frequencies
        self.levels = levels
        self.calls = []

    def __call__(self, vdd, folder, header, cells, band, ladder="VPRE", span=osc.PROBE_NS,
                 timing=osc.Timing()):
        self.calls.append((band, ladder, span, timing))
        name = osc.probe_name(band, ladder)
        (folder / name).mkdir(exist_ok=True)
        (folder / name / f"{name}.log").write_text(OPERATING_POINT)
        (folder / name / f"{name}.sp").write_text(".ic v(xring.n1)=0.887\n.nodeset v(P0)=1.2\n")
        return list(self.levels), self.frequencies[ladder, band]


FREQUENCIES = {("VLO", 0): 250e6, ("VLO", 63): 900e6, ("VHI", 0): 330e6, ("VHI", 63): 1200e6}


def test_plan_probes_both_ends_at_vlo_and_the_fast_end_at_vhi(monkeypatch, tmp_path):
    probes = Probes(FREQUENCIES)
    monkeypatch.setattr(osc, "probe", probes)
    levels, periods, fast, hint = osc.plan(1.2, tmp_path, "", "")
    assert levels == LEVELS
    assert periods[0] == pytest.approx(1 / 250e6)
    assert periods[-1] == pytest.approx(1 / 900e6)
    assert np.all(np.diff(periods) < 0)
    assert fast == 1200e6
    assert sorted((band, ladder) for band, ladder, _, _ in probes.calls) == [
        (0, "VLO"), (63, "VHI"), (63, "VLO")]
    for band, _, span, timing in probes.calls:
        assert span == osc.PLAN_PROBE_NS[band] and timing.options == osc.PLAN.options
        assert timing.tmax == osc.PLAN_TMAX[band]
    assert osc.PLAN_PROBE_NS[0] > osc.PLAN_PROBE_NS[63]
    assert hint == ".nodeset v(vdd)=1.2 v(xbias.ng)=0.381115"


def test_probes_after_the_first_start_from_its_operating_point(monkeypatch, tmp_path):
    probes = Probes(FREQUENCIES)
    monkeypatch.setattr(osc, "probe", probes)
    *_, hint = osc.plan(1.2, tmp_path, "", "")
    assert [timing.nodeset for *_, timing in probes.calls] == ["", hint, hint]


def test_operating_point_reads_node_voltages_and_skips_currents():
    levels = osc.operating_point("Circuit: osc bench\n\n" + OPERATING_POINT)
    assert levels == {"vdd": 1.2, "xbias.ng": 0.381115, "vsrc": 0.66493, "xrlo.dt": 0.0, "p0": 1.2,
                      "xring.n1": 0.886646}


@pytest.mark.parametrize("log", ["", "Initial Transient Solution\n---\n\nNo. of Data Rows : 3\n",
                                 OPERATING_POINT.replace("vdd                                        1.2",
                                                         "vdd  garbled")])
def test_operating_point_missing_or_garbled_fails(log):
    with pytest.raises(spice.SpiceError):
        osc.operating_point(log)


def test_held_nodes_come_from_ic_and_nodeset_lines():
    deck = osc.circuit(1.2, "* header", "", "VCT VSRC 0 0.7", osc.code_levels(5, 1.2), osc.kicked(0.7, 1.2))
    held = osc.held_nodes(deck)
    assert {"xring.n1", "xring.n4b", "p0", "p270", "vctrl", "vreg", "vlo", "pclk", "xout.a1"} <= held
    assert "vdd" not in held and "xbias.ng" not in held


def test_nodesets_leave_held_nodes_out_and_fold_every_eight():
    levels = {f"n{index}": index / 10 for index in range(10)}
    lines = osc.nodesets(levels, {"n3"}).splitlines()
    assert len(lines) == 2
    first = (0, 1, 2, 4, 5, 6, 7, 8)
    assert lines[0] == ".nodeset " + " ".join(f"v(n{index})={index / 10:g}" for index in first)
    assert lines[1] == ".nodeset v(n9)=0.9"


def test_kick_lines_add_the_nodesets_after_the_kick():
    plain = osc.kick_lines(0.7, 1.2, osc.Timing())
    assert plain == osc.kicked(0.7, 1.2)
    hinted = osc.kick_lines(0.7, 1.2, osc.Timing(nodeset=".nodeset v(n1)=0.5"))
    assert hinted == plain + "\n.nodeset v(n1)=0.5"


@pytest.mark.parametrize("levels", [[0.70, 0.665, 0.735], [0.665, 0.735, 0.70], [0.70, 0.70, 0.735]])
def test_plan_with_levels_out_of_order_fails(monkeypatch, tmp_path, levels):
    monkeypatch.setattr(osc, "probe", Probes(FREQUENCIES, levels))
    with pytest.raises(spice.SpiceError, match="out of order"):
        osc.plan(1.2, tmp_path, "", "")


def test_scaled_periods_keep_the_shape_and_meet_the_fast_probe():
    measured = np.linspace(4e-9, 1e-9, 64)
    scaled = osc.scaled_periods(measured, 1250e6)
    assert scaled[-1] == pytest.approx(0.8e-9)
    assert scaled[0] == pytest.approx(3.2e-9)
    assert scaled / measured == pytest.approx(np.full(64, 0.8))


def test_split_band_lies_at_the_geometric_mean_of_the_ends():
    periods = np.linspace(4e-9, 1e-9, 64)
    split = osc.split_band(periods)
    assert split == 42
    assert periods[split] == pytest.approx(2e-9, rel=0.03)
    assert osc.split_band(periods[::-1]) == 21


def test_split_band_leaves_two_bands_in_each_part():
    assert osc.split_band(np.array([1.0] * 63 + [1e-6])) >= 1
    assert osc.split_band(np.array([1e6] + [1.0] * 63)) <= 62


def test_parts_share_the_split_band_and_cover_every_code():
    slow, fast = osc.sweep_parts(42)
    assert slow == list(range(43)) and fast == list(range(42, 64))


def fake_tables(split=42, jump=1.0):
    """Parts of a tuning table whose fast part reads JUMP times the slow part's scale."""
    codes = np.arange(64)
    table = np.outer(250 * 1.02 ** codes, [1.0, 1.1, 1.2])
    parts = osc.sweep_parts(split)
    return parts, [table[parts[0]], table[parts[1]] * jump], table


def test_paired_figures_match_the_whole_table():
    parts, tables, table = fake_tables()
    figures = osc.paired_figures(parts, tables)
    assert figures["band_step_pct"] == pytest.approx(2.0)
    assert figures["band_overlap_pct"] == pytest.approx((1.2 / 1.02 - 1) * 100)
    whole = bands.figures([0.66, 0.70, 0.74], table)
    assert figures["band_step_pct"] == pytest.approx(whole["band_step_pct"])
    assert figures["band_overlap_pct"] == pytest.approx(whole["band_overlap_pct"])


@pytest.mark.parametrize("jump", [0.99, 1.01])
def test_paired_figures_skip_the_jump_between_parts(jump):
    parts, tables, _ = fake_tables(jump=jump)
    figures = osc.paired_figures(parts, tables)
    assert figures["band_step_pct"] == pytest.approx(2.0)
    assert figures["band_overlap_pct"] == pytest.approx((1.2 / 1.02 - 1) * 100)


@pytest.mark.parametrize("order", [0, 1])
def test_paired_figures_find_the_worst_in_either_part(order):
    parts, tables, _ = fake_tables()
    part = tables[order]
    part[5, 1] *= 1.04
    part[9, 0] *= 1.01
    figures = osc.paired_figures(parts, tables)
    assert figures["band_step_pct"] == pytest.approx((1.04 * 1.02 - 1) * 100)
    assert figures["band_overlap_pct"] == pytest.approx((1.2 / (1.02 * 1.01) - 1) * 100)


def test_paired_figures_with_a_pair_in_no_part_fail():
    parts, tables, table = fake_tables()
    parts = (parts[0], parts[1][1:])
    with pytest.raises(bands.BandError, match="bands 42 and 43"):
        osc.paired_figures(parts, [tables[0], tables[1][1:]])


@pytest.mark.parametrize("garble", ["nan", "shape", "zero", "gap"])
def test_paired_figures_with_a_garbled_part_fail(garble):
    parts, tables, _ = fake_tables()
    parts = list(parts)
    if garble == "nan":
        tables[1][3, 2] = np.nan
    elif garble == "shape":
        tables[1] = tables[1][:-1]
    elif garble == "zero":
        tables[0][7, 0] = 0.0
    else:
        parts[0] = parts[0][:10] + parts[0][11:]
        tables[0] = np.delete(tables[0], 10, axis=0)
    with pytest.raises(bands.BandError):
        osc.paired_figures(parts, tables)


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



def oscillating(stop, period, duty=50.0, vdd=1.2):
    """Taps a quarter period apart with 20 ps edges and DUTY, and the ring's four pairs an eighth apart."""
    time = np.arange(0.0, stop + 2e-12, 2e-12)
    wave = {"time": time}
    offset = np.cos(np.pi * duty / 100)
    for index, tap in enumerate(osc.TAPS):
        phase = 2 * np.pi * (time / period - index / 4)
        wave[tap] = vdd / 2 * (1 + np.clip(10 * (np.sin(phase) + offset), -1, 1))
    for index, pair in enumerate(osc.PAIRS):
        difference = 0.8 * np.sin(2 * np.pi * (time / period - index / 8))
        wave[f"xring.{pair}"] = 0.45 + difference / 2
        wave[f"xring.{pair}b"] = 0.45 - difference / 2
    return wave


def short_sweep(monkeypatch, tmp_path, ring, period=1.01e-9, duty=50.0):
    runs = []

    def record(deck, folder, name, stop, vectors, timeout=3600, tmax=osc.TMAX):
        runs.append(list(vectors))
        return oscillating(stop, period, duty)

    monkeypatch.setattr(osc, "record", record)
    timing = osc.Timing(osc.QUICK.options, settle=0.25, measure=1.13, carry=0.0, ring=ring)
    periods = np.full(64, 1e-9)
    return osc.sweep(1.2, tmp_path, "", "", "sweep", 0.7, list(range(16)), periods, 1.02, timing), runs


def test_ring_phases_time_every_band_in_a_short_window(monkeypatch, tmp_path):
    (found, short, duty_error, timed), runs = short_sweep(monkeypatch, tmp_path, True)
    assert runs == [list(osc.TAPS) + list(osc.RING_NODES)]
    assert not short and sorted(found) == list(range(16))
    assert np.array(list(found.values())) == pytest.approx(1e3 / 1.01, rel=1e-3)
    assert duty_error < 0.2
    assert timed == set(osc.TAPS)


def test_taps_alone_miss_bands_in_the_same_window(monkeypatch, tmp_path):
    (found, short, _, _), runs = short_sweep(monkeypatch, tmp_path, False)
    assert runs == [list(osc.TAPS)]
    assert short
    assert np.array(list(found.values())) == pytest.approx(1e3 / 1.01, rel=1e-3)


@pytest.mark.parametrize("duty", [46.0, 53.0])
def test_ring_timing_reads_the_taps_duty(monkeypatch, tmp_path, duty):
    (found, _, duty_error, _), _ = short_sweep(monkeypatch, tmp_path, True, duty=duty)
    assert duty_error == pytest.approx(abs(duty - 50), abs=0.1)
    (_, _, tap_error, _), _ = short_sweep(monkeypatch, tmp_path, False, period=0.95e-9, duty=duty)
    assert tap_error == pytest.approx(abs(duty - 50), abs=0.1)


def test_ring_phases_rise_an_eighth_of_a_period_apart():
    wave = oscillating(4e-9, 1e-9)
    rises = sorted(measure.rising_edges(wave["time"], phase, 0.0)[0] for phase in osc.ring_phases(wave))
    assert np.diff(rises) == pytest.approx(np.full(7, 0.125e-9), abs=2e-12)


def test_high_shares_without_a_whole_high_interval_fail():
    wave = oscillating(4e-9, 1e-9)
    with pytest.raises(bands.BandError, match="high interval"):
        osc.high_shares(wave, 1.2, 1.0e-9, 1.2e-9, 1e9)
    shares = osc.high_shares(wave, 1.2, 1.0e-9, 2.0e-9, 1e9)
    assert 2 <= len(shares) <= 3
    assert np.array(list(shares.values())) == pytest.approx(50, abs=0.2)


def test_the_bench_alone_times_bands_on_the_ring():
    assert osc.SWEEP.ring and not osc.QUICK.ring and not osc.Timing().ring
    assert osc.SWEEP.options == osc.QUICK.options and osc.SWEEP.steps == osc.QUICK.steps


class PartSweeps:
    """Stand-in for osc.sweep_whole that reads each part a little differently."""

    def __init__(self, taps=osc.TAPS):
        self.calls = []
        self.taps = set(taps)

    def __call__(self, vdd, folder, header, cells, name, control, codes, periods, margin, timing):
        self.calls.append((name, list(codes), timing.tmax, margin))
        scale = 1.0 if len(self.calls) == 1 else 1.007
        return {code: scale * 1e-6 / periods[code] for code in codes}, 1.0, self.taps


def test_characterise_sweeps_each_part_under_its_own_ceiling(monkeypatch, tmp_path):
    sweeps = PartSweeps()
    monkeypatch.setattr(osc, "sweep_whole", sweeps)
    periods = np.linspace(4e-9, 1e-9, 64)
    parts = osc.sweep_parts(osc.split_band(periods))
    column, own, duty_error = osc.characterise(1.2, tmp_path, "", "", 0, 0.66, periods, 1.02, parts)
    assert [name for name, *_ in sweeps.calls] == ["sweep0_slow", "sweep0_fast"]
    assert [codes for _, codes, _, _ in sweeps.calls] == [list(range(43)), list(range(42, 64))]
    assert [tmax for _, _, tmax, _ in sweeps.calls] == ["66.7p", "33.3p"]
    assert column[41] == pytest.approx(1e-6 / periods[41])
    assert column[42] == pytest.approx(1.007e-6 / periods[42])
    assert own[0][-1] == pytest.approx(1e-6 / periods[42])
    assert own[1][0] == pytest.approx(1.007e-6 / periods[42])
    assert duty_error == 1.0


def test_characterise_in_one_run_keeps_the_old_name(monkeypatch, tmp_path):
    sweeps = PartSweeps()
    monkeypatch.setattr(osc, "sweep_whole", sweeps)
    periods = np.linspace(4e-9, 1e-9, 64)
    osc.characterise(1.2, tmp_path, "", "", 2, 0.74, periods, 1.0, (list(range(64)),))
    assert [(name, tmax) for name, _, tmax, _ in sweeps.calls] == [("sweep2", "33.3p")]


def test_characterise_with_a_tap_never_timed_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(osc, "sweep_whole", PartSweeps(osc.TAPS[:3]))
    periods = np.linspace(4e-9, 1e-9, 64)
    with pytest.raises(spice.SpiceError, match="p270"):
        osc.characterise(1.2, tmp_path, "", "", 0, 0.66, periods, 1.02, osc.sweep_parts(42))


# RUNS SIDE BY SIDE
class NamedPartSweeps(PartSweeps):
    """PartSweeps that reads the fast part high whatever order the parts run in, and that waits
    at a barrier, so it passes only when both parts run at once."""

    def __init__(self, barrier=None):
        super().__init__()
        self.barrier = barrier

    def __call__(self, vdd, folder, header, cells, name, control, codes, periods, margin, timing):
        if self.barrier:
            self.barrier.wait()
        self.calls.append((name, list(codes), timing.tmax, margin))
        scale = 1.007 if name.endswith("fast") else 1.0
        return {code: scale * 1e-6 / periods[code] for code in codes}, 1.0, self.taps


def test_characterise_runs_its_parts_side_by_side_with_the_same_figures(monkeypatch, tmp_path):
    periods = np.linspace(4e-9, 1e-9, 64)
    parts = osc.sweep_parts(osc.split_band(periods))
    monkeypatch.setattr(osc, "sweep_whole", NamedPartSweeps())
    alone = osc.characterise(1.2, tmp_path, "", "", 0, 0.66, periods, 1.02, parts)
    monkeypatch.setattr(osc, "sweep_whole", NamedPartSweeps(threading.Barrier(2, timeout=10)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        together = osc.characterise(1.2, tmp_path, "", "", 0, 0.66, periods, 1.02, parts, pool=pool)
    assert together[0] == pytest.approx(alone[0], rel=1e-15)
    assert together[0][42] == pytest.approx(1.007e-6 / periods[42])
    for mine, theirs in zip(together[1], alone[1]):
        assert mine == pytest.approx(theirs, rel=1e-15)


def test_side_by_side_keeps_the_order_of_its_jobs():
    def job(value, wait):
        time.sleep(wait)
        return value

    jobs = [lambda: job("slow", 0.2), lambda: job("fast", 0.0)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        assert osc.side_by_side(pool, jobs) == ["slow", "fast"]
    assert osc.side_by_side(None, jobs) == ["slow", "fast"]


def test_a_failed_job_fails_its_caller():
    def broken():
        raise spice.SpiceError("no data")

    with ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(spice.SpiceError, match="no data"):
            osc.side_by_side(pool, [lambda: 1, broken])


def test_plan_runs_the_later_probes_side_by_side(monkeypatch, tmp_path):
    probes = Probes(FREQUENCIES)
    barrier = threading.Barrier(2, timeout=10)

    def probe(vdd, folder, header, cells, band, ladder="VPRE", span=osc.PROBE_NS, timing=osc.Timing()):
        if timing.nodeset:
            barrier.wait()
        return probes(vdd, folder, header, cells, band, ladder, span, timing)

    monkeypatch.setattr(osc, "probe", probe)
    with ThreadPoolExecutor(max_workers=2) as pool:
        levels, periods, fast, hint = osc.plan(1.2, tmp_path, "", "", pool)
    assert fast == 1200e6 and periods[0] == pytest.approx(1 / 250e6)
    assert probes.calls[0][:2] == (0, "VLO") and probes.calls[0][3].nodeset == ""


LOG = """Total analysis time (seconds) = 12.31
Transient iterations = 4711
Transient timepoints = 1200
"""


def test_record_runs_each_deck_in_its_own_folder(monkeypatch, tmp_path):
    folders = []

    def run(deck, folder, name, timeout=3600):
        folders.append((Path(folder), name))
        assert "rusage time traniter" in deck
        return LOG

    def read(path, names):
        assert Path(path).parent == tmp_path / "sweep0_slow_0"
        return {"time": np.array([0.0, 1e-12, 2e-12]), **{name: np.zeros(3) for name in names}}

    monkeypatch.setattr(osc.spice, "run", run)
    monkeypatch.setattr(osc.spice, "read_wrdata", read)
    osc.record("* deck\n", tmp_path, "sweep0_slow_0", 1e-9, ["p0"])
    assert folders == [(tmp_path / "sweep0_slow_0", "sweep0_slow_0")]


def test_run_cost_reads_the_analysis_time_and_iterations():
    assert osc.run_cost(LOG) == "took 12.3 s of analysis and 4711 iterations"


@pytest.mark.parametrize("log", ["", LOG.replace("Transient iterations = 4711", ""),
                                 LOG.replace("12.31", "twelve")])
def test_run_cost_of_a_log_without_them_fails(log):
    with pytest.raises(spice.SpiceError):
        osc.run_cost(log)
