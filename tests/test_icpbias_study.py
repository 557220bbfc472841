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
    assert "xleg vreg 0 ib dravik_icpbias" in text
    for edge in ("up", "dn"):
        for level in study.LEVELS:
            assert f"wrdata {edge}_{level}.txt" in text
    assert "dc vreg 0.85 1.05 0.01" in text and "dc vreg 0.0 1.05 0.01" in text
