import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import icp_table  # noqa: E402


def test_delta_count_known_answer():
    # 550 and 575 MHz at 11.25: 1001.2 and 1046.8 edges in 1024 REF cycles
    assert icp_table.delta_count(550e6, 575e6, 11, 1) == 45
    assert icp_table.delta_count(575e6, 550e6, 11, 1) == -45


def test_delta_count_follows_ratio():
    # same frequencies at 9.00 count 1.25 times the edges of 11.25
    assert icp_table.delta_count(550e6, 575e6, 9, 0) == 57


@pytest.mark.parametrize("args", [(550e6, 575e6, 12, 1), (550e6, 575e6, 8, 3),
                                  (0.0, 575e6, 11, 1), (550e6, float("nan"), 11, 1),
                                  (550e6, "575e6", 11, 1), (550e6, None, 11, 1)])
def test_delta_count_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        icp_table.delta_count(*args)


def test_settings_and_thresholds_ascend():
    assert len(icp_table.SETTINGS_UA) == 4
    assert list(icp_table.SETTINGS_UA) == sorted(set(icp_table.SETTINGS_UA))
    assert len(icp_table.THRESHOLDS) == 3
    assert all(isinstance(value, int) for value in icp_table.THRESHOLDS)
    assert list(icp_table.THRESHOLDS) == sorted(set(icp_table.THRESHOLDS))


def test_pick_at_thresholds():
    low, middle, high = icp_table.THRESHOLDS
    assert icp_table.pick(0) == 3
    assert icp_table.pick(low - 1) == 3
    assert icp_table.pick(low) == 2
    assert icp_table.pick(middle - 1) == 2
    assert icp_table.pick(middle) == 1
    assert icp_table.pick(high) == 0
    assert icp_table.pick(10 * high) == 0


def centre(setting):
    current = icp_table.SETTINGS_UA[setting] * icp_table.PUMP_GAIN_TT
    return round(icp_table.law_delta(icp_table.design_delta(current)))


def test_pick_centres_and_factor_of_two():
    assert [centre(setting) for setting in range(4)] == [476, 330, 221, 147]
    for setting in range(4):
        assert icp_table.pick(centre(setting)) == setting
    # twice the gain count must not keep the same current
    assert icp_table.pick(2 * centre(1)) == 0
    assert icp_table.pick(centre(1) // 2) == 3


def test_pick_law_corrects_half_the_count_in_log():
    assert icp_table.law_delta(icp_table.PIVOT_DELTA) == pytest.approx(icp_table.PIVOT_DELTA)
    assert icp_table.law_delta(1.1 * icp_table.PIVOT_DELTA) == pytest.approx(
        1.21 * icp_table.PIVOT_DELTA)
    assert icp_table.target_gain(4 * icp_table.PIVOT_DELTA) == pytest.approx(2)
    assert icp_table.target_gain(icp_table.PIVOT_DELTA / 4) == pytest.approx(0.5)
    assert icp_table.THRESHOLDS == (178, 267, 392)


@pytest.mark.parametrize("delta", [-1, 2.5, "200", None, True])
def test_pick_refuses_garbled_count(delta):
    with pytest.raises(ValueError):
        icp_table.pick(delta)


def test_loop_gain_known_answer():
    # 9 uA at 1 GHz/V and 11.25 is the design value, so setting 1 at that Kvco reads 4/9 of it
    vlo, vhi = 0.665, 0.735
    f_lo = 562.5e6 - 0.035e9
    f_hi = 562.5e6 + 0.035e9
    gain = icp_table.loop_gain(1, f_lo, f_hi, 11, 1, vlo, vhi, 1.2, pump_gain=1.0)
    assert gain == pytest.approx(icp_table.SETTINGS_UA[1] / 9, rel=1e-9)
    assert icp_table.loop_gain(1, f_lo, f_hi, 11, 1, vlo, vhi, 0.6, pump_gain=1.0) == pytest.approx(gain / 2)
    assert icp_table.loop_gain(1, f_lo, f_hi, 11, 1, vlo, vhi, 1.2, pump_gain=1.1) == pytest.approx(1.1 * gain)


def test_include_matches_generator():
    assert icp_table.INCLUDE.read_text() == icp_table.include_text()


# SURVEYED OSCILLATOR GAIN
SURVEY = Path(__file__).resolve().parent / "cases" / "kvco_survey.csv"


def survey_rows():
    lines = [line for line in SURVEY.read_text().splitlines() if not line.startswith("#")]
    header = lines[0].split(",")
    return [dict(zip(header, line.split(","))) for line in lines[1:]]


def test_survey_covers_every_corner_and_extreme():
    seen = {(row["corner"], float(row["temp"]), row["n"], row["m"]) for row in survey_rows()}
    assert len(seen) == 18
    assert {(corner, temp) for corner, temp, _, _ in seen} == {
        (corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40.0, 125.0)}


@pytest.mark.parametrize("row", survey_rows(), ids=lambda row: "{corner}_{temp}_{n}_{m}".format(**row))
def test_picked_setting_holds_the_loop_gain_at_the_law(row):
    n, m = int(row["n"]), int(row["m"])
    f_lo, f_hi = float(row["f_lo_mhz"]) * 1e6, float(row["f_hi_mhz"]) * 1e6
    delta = icp_table.delta_count(f_lo, f_hi, n, m)
    setting = icp_table.pick(delta)
    gain = icp_table.loop_gain(setting, f_lo, f_hi, n, m, float(row["vlo_v"]),
                               float(row["vhi_v"]), float(row["vdd"]))
    assert 0.89 <= gain / icp_table.target_gain(delta) <= 1.11


# GAIN CHECK
def test_check_holds_the_fixed_setting_inside_its_bounds():
    low, high = icp_table.CHECK_LOW, icp_table.CHECK_HIGH
    assert 0 < low < high
    for delta in (low, (low + high) // 2, high):
        assert icp_table.check(delta) == icp_table.FIXED_SETTING


def test_check_steps_one_setting_up_below_and_one_down_above():
    low, high = icp_table.CHECK_LOW, icp_table.CHECK_HIGH
    # a slow ring (small count) takes more current, a fast one less, in either order given
    assert [icp_table.check(d) for d in (low - 1, high + 1)] == [icp_table.FIXED_SETTING + 1,
                                                                   icp_table.FIXED_SETTING - 1]
    assert [icp_table.check(d) for d in (high + 1, low - 1)] == [icp_table.FIXED_SETTING - 1,
                                                                   icp_table.FIXED_SETTING + 1]
    assert icp_table.check(0) == icp_table.FIXED_SETTING + 1
    assert icp_table.check(2 * high) == icp_table.FIXED_SETTING - 1
    assert 0 <= icp_table.FIXED_SETTING - 1 and icp_table.FIXED_SETTING + 1 < len(icp_table.SETTINGS_UA)


@pytest.mark.parametrize("delta", [-1, 1.5, "200", None, True])
def test_check_refuses_garbled_count(delta):
    with pytest.raises(ValueError):
        icp_table.check(delta)


def test_include_carries_the_check():
    text = icp_table.include_text()
    assert f"localparam int ICP_FIXED_SETTING = {icp_table.FIXED_SETTING};" in text
    assert f"localparam int ICP_CHECK_LOW = {icp_table.CHECK_LOW};" in text
    assert f"localparam int ICP_CHECK_HIGH = {icp_table.CHECK_HIGH};" in text
    committed = (Path(__file__).resolve().parent.parent / "rtl" / "dravik_icp_table.svh").read_text()
    assert committed == text
