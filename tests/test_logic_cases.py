import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from expect import CASES, corner_temps, expected_bands, load_blocks  # noqa: E402
from make_cases import CASE_SETS, made  # noqa: E402
from model import icp_table  # noqa: E402

TEMPS = corner_temps()


@pytest.mark.parametrize("name", CASE_SETS)
def test_committed_set_is_what_the_generator_writes(name):
    committed = json.loads((CASES / f"blocks_{name}.json").read_text())
    assert committed == json.loads(json.dumps(made(name).to_dict()))


def test_the_slow_set_misses_600_mhz_and_the_fast_set_450_mhz():
    for temp in (-40.0, 125.0):
        assert expected_bands(load_blocks("slow_bands"), 12, 0, temp) == set()
        assert expected_bands(load_blocks("fast_bands"), 9, 0, temp) == set()


def test_the_end_band_set_reaches_600_mhz_on_band_63_alone():
    assert expected_bands(load_blocks("end_band"), 12, 0, TEMPS["ss"]) == {63}


def test_the_gain_set_counts_on_a_threshold():
    blocks = load_blocks("gain_edge")
    measured = blocks.at(TEMPS["tt"])
    band = sorted(expected_bands(blocks, 11, 1, TEMPS["tt"]))[0]
    low = blocks.frequency(band, measured.vlo_v, TEMPS["tt"])
    high = blocks.frequency(band, measured.vhi_v, TEMPS["tt"])
    delta = (high - low) * icp_table.GAIN_CYCLES / icp_table.F_REF / 11.25
    assert min(abs(delta - threshold) for threshold in icp_table.THRESHOLDS) < 1
