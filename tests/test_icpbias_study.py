import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import icpbias_study as study  # noqa: E402
import spice  # noqa: E402

GRID = np.array([0.85, 0.95, 1.05])


def table(scale=1.0):
    """Current 10*(VREG - 0.5) at -40 C and twice that at 125 C, at tt."""
    return {("tt", -40): (GRID, scale * 10 * (GRID - 0.5)),
            ("tt", 125): (GRID, scale * 20 * (GRID - 0.5))}


# INTERPOLATION
def test_interpolation_is_linear_in_vreg_and_temperature():
    assert study.interpolate(table(), "tt", -40, 0.90) == pytest.approx(4.0)
    assert study.interpolate(table(), "tt", 125, 0.90) == pytest.approx(8.0)
    assert study.interpolate(table(), "tt", 42.5, 0.90) == pytest.approx(6.0)


@pytest.mark.parametrize("corner, temp, vreg", [("tt", -41, 0.9), ("tt", 126, 0.9),
                                                ("tt", 27, 0.84), ("tt", 27, 1.06), ("ss", 27, 0.9)])
def test_interpolation_outside_the_runs_fails(corner, temp, vreg):
    with pytest.raises(study.StudyError):
        study.interpolate(table(), corner, temp, vreg)


# SPREAD
def test_need_proportional_to_current_has_no_spread():
    points = [["tt", -40, 9, 0.9, 4.0, 0.7], ["tt", 125, 9, 1.0, 10.0, 0.7]]
    spread, centre = study.spread(points, table(0.5))
    assert spread == pytest.approx(1.0)
    assert centre == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(4.0, 16.0), (16.0, 4.0)])
def test_spread_is_the_ratio_either_way(first, second):
    points = [["tt", -40, 9, 0.9, first, 0.7], ["tt", -40, 9, 0.9, second, 0.7]]
    spread, centre = study.spread(points, table())
    assert spread == pytest.approx(4.0)
    assert centre == pytest.approx(2.0)


def test_no_points_fail():
    with pytest.raises(study.StudyError):
        study.spread([], table())


def test_garbled_points_fail(tmp_path):
    path = tmp_path / "points.json"
    path.write_text('{"points": [["tt", -40, 9, 0.9]]}')
    with pytest.raises(study.StudyError):
        study.read_points(path)
    path.write_text("[[")
    with pytest.raises(study.StudyError):
        study.read_points(path)
    path.write_text('[["tt", -40, 9, 0.9, 1.2, 0.7]]')
    with pytest.raises(study.StudyError):
        study.read_points(path)
    with pytest.raises(study.StudyError):
        study.read_points(tmp_path / "missing.json")


# MISMATCH
def sweeps(dn_lo, dn_hi):
    up = np.array([4e-6, 8e-6])
    found = {}
    for level, down in zip(study.LEVELS, (dn_lo, up, dn_hi)):
        found["up", level] = (GRID[:2], up, up)
        found["dn", level] = (GRID[:2], np.array(down), up)
    return found


@pytest.mark.parametrize("low, high", [([3.92e-6, 8e-6], [4e-6, 7.6e-6]),
                                       ([4e-6, 7.6e-6], [3.92e-6, 8e-6])])
def test_mismatch_takes_the_worst_level(low, high):
    assert study.mismatch(sweeps(low, high)) == pytest.approx([2.0, 5.0])


# START-UP
def test_start_current_is_the_least_above_the_floor():
    start = (np.array([0.0, 0.7, 0.8, 0.9]), np.array([0.0, 0.0, 2e-6, 3e-6]))
    assert study.start_current(start) == pytest.approx(2e-6)
    assert study.start_current((start[0], start[1][::-1])) == pytest.approx(0.0)


def test_start_sweep_below_the_floor_fails():
    with pytest.raises(study.StudyError):
        study.start_current((np.array([0.0, 0.5]), np.array([0.0, 1e-6])))


# READING
def test_resistor_is_read_from_the_log():
    assert study.read_resistor("rfilter = 1.0e+04\n") == pytest.approx(1e4)
    for log in ("", "rfilter = -5\n", "rfilter = 1\nrfilter = 2\n", "rfilter = nan\n"):
        with pytest.raises(study.StudyError):
            study.read_resistor(log)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        study.read_sweeps(tmp_path)


def test_deck_holds_setting_one_and_every_sweep(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path)
    text = study.deck("tt", 27, "* header")
    assert "vicp1 sicp1 0 0" in text and "vicp0 sicp0 0 {vdd}" in text
    assert "xleg vreg 0 ibt dravik_icpbias" in text
    assert "xcp vdd 0 ibcp ibt " in text and "xbd vdd 0 vdd vlo vpre vhi ibcp " in text
    for edge in ("up", "dn"):
        for level in study.LEVELS:
            assert f"wrdata {edge}_{level}.txt" in text
    assert "dc vreg 0.75 1.1 0.01" in text and "dc vreg 0.0 1.1 0.01" in text


def test_sweep_holds_the_window_with_room():
    assert study.SWEEP[0] <= 0.852 - 0.05 and study.SWEEP[1] >= 1.029 + 0.05
    assert study.SWEEP[1] < study.SUPPLY_RANGE[0]


# SUPPLIES
CORNER_TEXT = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
"""


def test_signoff_supplies_are_read_per_process(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(CORNER_TEXT)
    assert study.signoff_supplies(path) == {"tt": 1.2, "ss": 1.14, "ff": 1.26}


def test_signoff_supplies_of_the_project():
    assert study.signoff_supplies() == {"tt": 1.2, "ss": 1.14, "ff": 1.26}


@pytest.mark.parametrize("text", [CORNER_TEXT.replace('process = "ss"', 'process = "sf"'),
                                  CORNER_TEXT.replace("vdd = 1.14\n", ""),
                                  CORNER_TEXT.replace("vdd = 1.14", 'vdd = "low"'),
                                  CORNER_TEXT + '\n[[corner]]\nname = "ff2"\nprocess = "ff"\nvdd = 1.14\n',
                                  "[[corner]\n", ""])
def test_garbled_signoff_supplies_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.signoff_supplies(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(study.StudyError):
        study.signoff_supplies(tmp_path / "missing.toml")


def test_supply_is_parsed_in_order():
    assert study.parse_supply("ff=1.26,1.14") == ("ff", (1.26, 1.14))
    assert study.parse_supply("sf=1.14") == ("sf", (1.14,))


@pytest.mark.parametrize("text", ["nokit=1.2", "ff", "ff=", "ff=1.2,low", "ff=1.5", "ff=1.0",
                                  "ff=1.2,1.2", "=1.2"])
def test_garbled_supply_fails(text):
    with pytest.raises(study.StudyError):
        study.parse_supply(text)


def test_plan_runs_each_corner_at_its_own_supply_first():
    plan = study.supply_plan({"tt": 1.2, "ss": 1.14, "ff": 1.26})
    assert plan == {"tt": (1.2,), "ss": (1.14,), "ff": (1.26, 1.14), "fs": (1.2, 1.14),
                    "sf": (1.2, 1.14)}
    every, survey = study.runs(plan)
    assert len(every) == 8 * len(study.TEMPS)
    assert {(corner, vdd) for corner, vdd, _ in survey} == {("tt", 1.2), ("ss", 1.14), ("ff", 1.26)}


def test_chosen_supply_replaces_a_corner_and_its_first_feeds_the_survey():
    plan = study.supply_plan({"tt": 1.2, "ss": 1.14, "ff": 1.26}, [("ff", (1.14, 1.26)),
                                                                   ("fs", (1.26,))])
    assert plan["ff"] == (1.14, 1.26) and plan["fs"] == (1.26,) and plan["ss"] == (1.14,)
    _, survey = study.runs(plan)
    assert {vdd for corner, vdd, _ in survey if corner == "ff"} == {1.14}


def test_corner_without_supply_leaves_the_survey_short():
    plan = study.supply_plan({"tt": 1.2, "ss": 1.14, "ff": 1.26}, [("ss", ())])
    _, survey = study.runs(plan)
    assert len(survey) == 2 * len(study.TEMPS)


# HEADERS
def test_header_takes_the_corner_and_supply(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path)
    text = study.header("fs", 1.14, -40)
    assert "cornerMOSlv.lib mos_fs\n" in text and "cornerRES.lib res_typ\n" in text
    assert ".param vdd=1.14" in text and ".temp -40" in text
    assert "mismatch" not in text and "seed" not in text


def test_mismatch_header_switches_every_library(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path)
    text = study.header("ss", 1.14, 27, seed=7)
    libraries = [line for line in text.splitlines() if line.startswith(".lib")]
    assert len(libraries) == 3 and all(line.endswith("_mismatch") for line in libraries)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text
    assert ".option seed=7" in text


def test_mismatch_deck_probes_the_leg_at_one_vreg(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path)
    text = study.mismatch_deck(3, "* header", vreg=0.94)
    assert "vreg vreg 0 0.94" in text and "vib ibt ibtleg 0" in text
    assert "xleg vreg 0 ibtleg dravik_icpbias" in text and "dc vreg" not in text
    for name in ("pump_up", "pump_dn", "leg_up", "leg_dn", "rfilter"):
        assert f"print {name}" in text
    assert "let pump_up = i(vforce)" in text and "let pump_dn = -i(vforce)" in text


# SAMPLES
SAMPLE_LOG = "rfilter = 1.0e+04\npump_up = 5.5e-06\npump_dn = 5.4e-06\nleg_up = 1.2e-05\n" \
    "leg_dn = 1.2e-05\n"


def test_sample_is_read_from_the_log():
    assert study.read_sample(SAMPLE_LOG) == pytest.approx((5.5e-6, 5.4e-6, 1.2e-5, 1.2e-5, 1e4))


@pytest.mark.parametrize("log", [SAMPLE_LOG.replace("pump_dn = 5.4e-06\n", ""),
                                 SAMPLE_LOG.replace("5.4e-06", "-5.4e-06"),
                                 SAMPLE_LOG.replace("5.4e-06", "garbled"),
                                 SAMPLE_LOG + "pump_up = 5.6e-06\n", ""])
def test_garbled_sample_fails(log):
    with pytest.raises(study.StudyError):
        study.read_sample(log)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0]])
def test_spread_is_three_sample_deviations_over_the_mean(values):
    mean, sigma3 = study.sample_spread(values)
    assert mean == pytest.approx(2.0)
    assert sigma3 == pytest.approx(150.0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [-1.0, 0.5]])
def test_too_few_or_bad_samples_fail(values):
    with pytest.raises(study.StudyError):
        study.sample_spread(values)


# ICP R LIMITS
@pytest.mark.parametrize("points", [[(5.0, 4.0, 8.0), (10.0, 9.0, 20.0)],
                                    [(10.0, 9.0, 20.0), (5.0, 4.0, 8.0)]])
def test_scale_range_is_the_tightest_window_either_way(points):
    assert study.scale_range(points) == pytest.approx((0.9, 1.6))


@pytest.mark.parametrize("points", [[], [(5.0, 6.0, 8.0), (10.0, 4.0, 5.0)], [(0.0, 4.0, 8.0)],
                                    [(5.0, 8.0, 4.0)]])
def test_empty_or_garbled_scale_range_fails(points):
    with pytest.raises(study.StudyError):
        study.scale_range(points)


# LOCK ROOM
@pytest.mark.parametrize("low, high, room", [(0.76, 1.0, 0.01), (0.9, 1.09, 0.01),
                                             (0.85, 1.0, 0.1)])
def test_lock_room_is_the_nearer_end(low, high, room):
    points = [["tt", -40, 9, low, 1.0, 0.7], ["ff", 125, 9, high, 1.0, 0.7]]
    assert study.lock_room(points, np.arange(0.75, 1.1001, 0.01)) == pytest.approx(room)


def test_lock_room_without_points_fails():
    with pytest.raises(study.StudyError):
        study.lock_room([], GRID)


# COMMITTED TABLES
CASES = Path(__file__).resolve().parent / "cases"


def test_survey_table_covers_every_lock_point():
    table = study.gain_law_survey.read_tracking(CASES / "icpbias_study.csv")
    assert sorted(table) == sorted((corner, float(temp)) for corner in study.CORNERS
                                   for temp in study.TEMPS)
    points = study.read_points(CASES / "icpbias_lock_points.json")
    grid = next(iter(table.values()))[0]
    assert study.lock_room(points, grid) > 0.05
    for corner, temp, _, vreg, _, _ in points:
        assert study.interpolate(table, corner, temp, vreg) > 0


# CROSSINGS OF THE START DECK
def test_bench_deck_keeps_the_title_and_adds_the_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\nvsup vdd 0 {vdd}\n.end\n")
    text = study.bench_deck(deck, study.header("sf", 1.14, -40), cells=("dravik_cp",))
    lines = text.splitlines()
    assert lines[0] == "Title line" and "mos_sf" in text and ".param vdd=1.14" in text
    assert lines.index("vsup vdd 0 {vdd}") > max(index for index, line in enumerate(lines)
                                                 if line.startswith((".lib", ".include")))
    assert any(line.endswith("cells/dravik_cp.spice") for line in lines)


def test_start_crossings_are_the_skewed_corners_cold_at_low_supply():
    assert set(study.START_CROSSINGS) == {("fs", 1.14, -40), ("sf", 1.14, -40)}
