import numpy as np
import pytest

import bands
import kvco_survey

HEADER = """* ss temp=125.0
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.temp 125.0
.param vdd=1.14
"""


def write_run(folder, header=HEADER, slope_mhz_per_v=2000.0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    controls = [0.63, 0.665, 0.70]
    middle = np.linspace(300.0, 930.0, bands.BANDS)
    table = np.array([[f + slope_mhz_per_v * (v - controls[1]) for v in controls] for f in middle])
    bands.write_table(folder / "tuning.csv", controls, table)
    return middle


def test_conditions_from_header(tmp_path):
    write_run(tmp_path)
    assert kvco_survey.run_conditions(tmp_path) == ("ss", 125.0, 1.14)


def test_rows_take_band_nearest_each_target(tmp_path):
    middle = write_run(tmp_path)
    rows = kvco_survey.survey(tmp_path)
    assert [(row[3], row[4]) for row in rows] == [(9, 0), (11, 1), (12, 0)]
    for row, target in zip(rows, (450.0, 562.5, 600.0)):
        assert row[5] == int(np.argmin(np.abs(middle - target)))
        assert row[-1] == pytest.approx(2.0, rel=1e-3)
        assert row[9] < row[10] < row[11]


def test_falling_gain_keeps_its_sign(tmp_path):
    write_run(tmp_path, slope_mhz_per_v=-500.0)
    assert all(row[-1] == pytest.approx(-0.5, rel=1e-3) for row in kvco_survey.survey(tmp_path))


@pytest.mark.parametrize("header", ["", ".temp 125\n.param vdd=1.14\n", "mos_ss\n.param vdd=1.14\n"])
def test_header_without_conditions_fails(tmp_path, header):
    write_run(tmp_path, header=header)
    with pytest.raises(kvco_survey.SurveyError):
        kvco_survey.survey(tmp_path)


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(kvco_survey.SurveyError):
        kvco_survey.survey(tmp_path)
    write_run(tmp_path)
    (tmp_path / "tuning.csv").unlink()
    with pytest.raises(bands.BandError):
        kvco_survey.survey(tmp_path)
