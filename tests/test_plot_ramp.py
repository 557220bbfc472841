import pytest

import plot_ramp

HEADER = ("n,m,search_c,searched_band,count_delta,temp_c,band,held_count,icp,picked,bandwidth_mhz,"
          "peaking_db\n")


def test_the_ramp_keeps_only_the_picked_settings_in_order(tmp_path):
    table = tmp_path / "ramp.csv"
    table.write_text(HEADER + "10,1,-40,37,270,-40,37,270,1,1,1.95,1.09\n"
                              "10,1,-40,37,270,-40,37,270,2,0,2.37,1.01\n"
                              "10,1,-40,37,270,-39,37,270,1,1,1.94,1.10\n"
                              "10,1,125,42,196,125,42,196,2,1,1.79,1.13\n")
    ramps = plot_ramp.read_ramp(table)
    assert ramps[(10, 1, -40.0)] == [(-40.0, 1.95, 1.09), (-39.0, 1.94, 1.10)]
    assert ramps[(10, 1, 125.0)] == [(125.0, 1.79, 1.13)]


def test_a_missing_or_garbled_ramp_fails(tmp_path):
    with pytest.raises(plot_ramp.PlotError, match="no ramp"):
        plot_ramp.read_ramp(tmp_path / "none.csv")
    table = tmp_path / "ramp.csv"
    table.write_text(HEADER + "10,1,-40,37,270,hot,37,270,1,1,1.95,1.09\n")
    with pytest.raises(plot_ramp.PlotError, match="garbled"):
        plot_ramp.read_ramp(table)
    table.write_text(HEADER + "10,1,-40,37,270,-40,37,270,2,0,2.37,1.01\n")
    with pytest.raises(plot_ramp.PlotError, match="no picked"):
        plot_ramp.read_ramp(table)
