import numpy as np
import pytest

import spice
from conftest import fake_tools

CLEAN = "Circuit: deck\nNote: Simulation executed from .control section\nfreq = 5.625e+08\n"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in that prints a chosen log and exits with a chosen code, and a kit with OSDI files."""
    fake_tools(tmp_path, monkeypatch, 'cat "$FAKE_LOG"\nexit "${FAKE_EXIT:-0}"\n')

    def run(log, code=0):
        path = tmp_path / "log.txt"
        path.write_text(log)
        monkeypatch.setenv("FAKE_LOG", str(path))
        monkeypatch.setenv("FAKE_EXIT", str(code))
        return spice.run("title\n.end\n", tmp_path / "run", "deck")

    return run


# RUN
def test_a_clean_log_passes(fake_ngspice):
    assert "freq = 5.625e+08" in fake_ngspice(CLEAN)


def test_an_error_line_fails(fake_ngspice):
    with pytest.raises(spice.SpiceError, match="no such vector"):
        fake_ngspice(CLEAN + "Error: no such vector v(xcore.nothing)\n")


def test_a_failed_measurement_fails(fake_ngspice):
    log = CLEAN + " meas tran tbad trig v(a) val=2 rise=1 targ v(a) val=0.5 fall=1 failed!\n"
    with pytest.raises(spice.SpiceError, match="failed"):
        fake_ngspice(log)


def test_a_step_too_small_fails(fake_ngspice):
    with pytest.raises(spice.SpiceError):
        fake_ngspice(CLEAN + "doAnalyses: TRAN:  Timestep too small; time = 3.2e-07\n")


def test_a_nonzero_exit_fails(fake_ngspice):
    with pytest.raises(spice.SpiceError, match="exit 1"):
        fake_ngspice(CLEAN, code=1)


def test_a_recovered_warning_passes(fake_ngspice):
    log = CLEAN + "Warning: singular matrix:  check node n.xldo.xrdb1.nr1#i2\n"
    assert fake_ngspice(log)


# WRDATA
def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_columns_are_read_by_name(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    data = spice.read_wrdata(path, ["v(a)", "v(b)"])
    assert np.allclose(data["time"], [0, 1e-9, 2e-9])
    assert np.allclose(data["v(a)"], [1, 3, 5])
    assert np.allclose(data["v(b)"], [2, 4, 6])


def test_garbled_wrdata_fails(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a)\n 0 1\n 1e-9 nonsense\n 2e-9 5\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path, ["v(a)"])


def test_ragged_wrdata_fails(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a)\n 0 1\n 1e-9\n 2e-9 5\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path, ["v(a)"])


def test_wrdata_with_other_columns_fails(tmp_path):
    path = write(tmp_path / "a.dat", " time v(a)\n 0 1\n 1e-9 2\n 2e-9 5\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path, ["v(a)", "v(b)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no data file"):
        spice.read_wrdata(tmp_path / "absent.dat", ["v(a)"])


# FIGURES
def test_figure_line_is_name_equals_number():
    assert spice.figure_line("lock_ppm", 1.5) == "lock_ppm = 1.5"


@pytest.mark.parametrize("value", [None, float("nan"), float("inf")])
def test_a_figure_without_a_value_fails(value):
    with pytest.raises(spice.SpiceError):
        spice.figure_line("lock_ppm", value)
