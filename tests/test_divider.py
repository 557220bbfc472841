import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import divider  # noqa: E402

CORNERS = ["tt", "ss"]
WORKERS = int(os.environ.get("DIVIDER_WORKERS", "2"))
CASES = [(n, m, corner) for corner in CORNERS for n, m in divider.RATIOS]


@pytest.fixture(scope="module")
def results():
    return divider.run_all(CASES, workers=WORKERS)


def test_ratio_list():
    assert len(divider.RATIOS) == 13
    assert [n + m / 4 for n, m in divider.RATIOS] == [9 + step / 4 for step in range(13)]


@pytest.mark.parametrize("n, m, corner", CASES, ids=[f"{c}-{n}.{25 * m:02d}" for n, m, c in CASES])
def test_divider_case(results, n, m, corner):
    result = results[(n, m, corner)]
    assert result["problems"] == [], result["counts"]
    assert result["glitches"] == []
    assert result["advances"] == 8 * m
    assert result["div_high_cycles"] >= 2
    if m:
        assert result["after_opening_ps"] > 0
        assert result["before_closing_ps"] > 0


def test_print_margins(results, capsys):
    with capsys.disabled():
        print("\nselect margin to the both-low window at 587.5 MHz, schematic")
        print(f"{'corner':8}{'ratio':>7}{'counts':>28}{'after open ps':>15}{'before close ps':>17}")
        for (n, m, corner), result in results.items():
            opening = result["after_opening_ps"]
            closing = result["before_closing_ps"]
            print(f"{corner:8}{n + m / 4:7.2f}{str(result['counts'][:4]):>28}"
                  f"{'-' if opening is None else f'{opening:.1f}':>15}"
                  f"{'-' if closing is None else f'{closing:.1f}':>17}")
