import numpy as np
import pytest

import bands

CONTROLS = [0.665, 0.6825, 0.70, 0.7175, 0.735]


def geometric(ratio=1.02, tune=0.12, base=300.0):
    """Every band 2 % above the one below, each tuned 12 % across the window."""
    band = base * ratio ** np.arange(bands.BANDS)
    spread = 1 + tune * np.linspace(0, 1, len(CONTROLS))
    return np.outer(band, spread)


def test_known_answers():
    table = geometric()
    assert bands.fmin(CONTROLS, table) == pytest.approx(300.0)
    assert bands.fmax(CONTROLS, table) == pytest.approx(300.0 * 1.02 ** 63 * 1.12)
    assert bands.step_pct(CONTROLS, table) == pytest.approx(2.0)
    assert bands.overlap_pct(CONTROLS, table) == pytest.approx(100 * (1.12 / 1.02 - 1))


def test_fmin_and_fmax_take_the_window_ends():
    table = geometric()
    assert bands.fmin(CONTROLS, table) < table[0, 1]
    assert bands.fmax(CONTROLS, table) > table[63, 3]
    assert bands.fmin(CONTROLS, table) == table.min()
    assert bands.fmax(CONTROLS, table) == table.max()


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_step_in_both_orders(first, second):
    table = geometric(ratio=1.01)
    table[11:, :] *= (1 + first / 100) / 1.01
    table[41:, :] *= (1 + second / 100) / 1.01
    assert bands.step_pct(CONTROLS, table) == pytest.approx(5.0)


def test_step_seen_at_one_control_only():
    table = geometric(ratio=1.01)
    table[30:, 4] *= 1.05
    assert bands.step_pct(CONTROLS, table) == pytest.approx(100 * (1.01 * 1.05 - 1))


@pytest.mark.parametrize("first, second", [(2.0, 6.0), (6.0, 2.0)])
def test_worst_overlap_in_both_orders(first, second):
    table = geometric(ratio=1.01)
    table[20:, :] *= (1 + first / 100) / 1.01
    table[50:, :] *= (1 + second / 100) / 1.01
    assert bands.overlap_pct(CONTROLS, table) == pytest.approx(100 * (1.12 / 1.06 - 1))


def test_gap_between_bands_is_negative_overlap():
    table = geometric(ratio=1.2, tune=0.1)
    assert bands.overlap_pct(CONTROLS, table) == pytest.approx(100 * (1.1 / 1.2 - 1))
    assert bands.overlap_pct(CONTROLS, table) < 0


def test_swapped_control_order_raises():
    with pytest.raises(bands.BandError):
        bands.overlap_pct(CONTROLS[::-1], geometric())


@pytest.mark.parametrize("bad", [
    lambda t: t[:63],
    lambda t: t[:, :4],
    lambda t: np.where(np.arange(64)[:, None] == 7, np.nan, t),
    lambda t: -t,
])
def test_garbled_table_raises(bad):
    with pytest.raises(bands.BandError):
        bands.figures(CONTROLS, bad(geometric()))


def test_table_round_trip(tmp_path):
    table = geometric()
    path = tmp_path / "tuning.csv"
    bands.write_table(path, CONTROLS, table)
    controls, back = bands.read_table(path)
    assert np.allclose(controls, CONTROLS)
    assert np.allclose(back, table, rtol=1e-5)


def test_missing_table_raises(tmp_path):
    with pytest.raises(bands.BandError):
        bands.read_table(tmp_path / "tuning.csv")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:40],
    lambda lines: [lines[0]] + [lines[2], lines[1]] + lines[3:],
    lambda lines: lines[:5] + ["5,300.0,abc,310.0,320.0,330.0"] + lines[6:],
    lambda lines: lines[:5] + ["4,300.0,310.0"] + lines[6:],
    lambda lines: ["freq"] + lines[1:],
])
def test_garbled_file_raises(tmp_path, edit):
    path = tmp_path / "tuning.csv"
    bands.write_table(path, CONTROLS, geometric())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(bands.BandError):
        bands.read_table(path)


def ring_difference(start=20e-9, stop=60e-9, swing=0.7, period=2e-9):
    t = np.linspace(0, stop, 20001)
    envelope = swing / (1 + np.exp(-(t - start) / 1e-9))
    return t, envelope * np.sin(2 * np.pi * t / period)


def test_startup_known_answer():
    t, v = ring_difference(start=20e-9)
    assert bands.startup_time(t, v) == pytest.approx(20e-9 + 1e-9 * np.log(9), abs=0.6e-9)


def test_startup_measured_from_since():
    t, v = ring_difference(start=30e-9)
    late = bands.startup_time(t, v, since=10e-9)
    assert late == pytest.approx(20e-9 + 1e-9 * np.log(9), abs=0.6e-9)
    assert bands.startup_time(t, -v) == pytest.approx(late + 10e-9, abs=0.6e-9)


def test_ring_that_never_starts_raises():
    t = np.linspace(0, 60e-9, 2001)
    with pytest.raises(bands.BandError):
        bands.startup_time(t, 1e-6 * np.sin(2 * np.pi * t / 2e-9))


def test_garbled_startup_wave_raises():
    t, v = ring_difference()
    with pytest.raises(bands.BandError):
        bands.startup_time(t[::-1], v)
    with pytest.raises(bands.BandError):
        bands.startup_time(t, v[:-5])
