import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import counter_logic  # noqa: E402
import divider  # noqa: E402

WORKERS = int(os.environ.get("DIVIDER_WORKERS", "2"))
MARGIN_PS = {"ss": 100.0, "tt": 0.0}

# CASES
# Every ratio with an advance at ss, where the select margins are tightest, and
# the shortest and the longest rotation at tt. The counter alone runs from its
# starting states at ss, and the ratio writes end at 12.00, so every N counts
# at ss and 12.00 at both corners.
RATIO_CASES = [(n, m, "ss") for n, m in divider.RATIOS if m] + [(9, 1, "tt"), (11, 3, "tt")]
STATE_CASES = [(n, "ss") for n in counter_logic.LENGTHS]
CHANGE_CASES = [((9, 0), (12, 0), "ss"), ((10, 2), (12, 0), "tt")]


@pytest.fixture(scope="module")
def results():
    jobs = {("ratio",) + case: (divider.run_case, case) for case in RATIO_CASES}
    for n, corner in STATE_CASES:
        jobs[("states", n, corner)] = (divider.run_states, (n, divider.start_states(n), corner))
    for before, after, corner in CHANGE_CASES:
        jobs[("change", before, after, corner)] = (divider.run_change, (before, after, corner))
    return divider.run_all(jobs, workers=WORKERS)


def test_ratio_list():
    assert len(divider.RATIOS) == 13
    assert [n + m / 4 for n, m in divider.RATIOS] == [9 + step / 4 for step in range(13)]


@pytest.mark.parametrize("n, m, corner", RATIO_CASES,
                         ids=[f"{c}-{n}.{25 * m:02d}" for n, m, c in RATIO_CASES])
def test_divider_case(results, n, m, corner):
    result = divider.outcome(results, ("ratio", n, m, corner))
    assert result["problems"] == [], result["counts"]
    assert result["glitches"] == []
    assert result["advances"] == result["periods"] * m
    assert result["div_high_cycles"] >= 2
    if m:
        assert result["after_opening_ps"] >= MARGIN_PS[corner]
        assert result["before_closing_ps"] >= MARGIN_PS[corner]


@pytest.mark.parametrize("n, corner", STATE_CASES, ids=[f"{c}-{n}" for n, c in STATE_CASES])
def test_counter_from_each_state(results, n, corner):
    logic = counter_logic.counter()
    for start, result in zip(divider.start_states(n), divider.outcome(results, ("states", n, corner))):
        assert result["unclear"] == 0, start
        assert result["div_glitches"] == [], start
        assert result["first"] is not None and result["first"] <= n + 1, (start, result)
        assert result["spacing"] and set(result["spacing"]) == {n}, (start, result)
        assert result["div_runs"] and min(result["div_runs"]) >= 2, (start, result)
        drawn = counter_logic.survey(logic, n, start, periods=1)
        assert result["first"] == drawn["first"], (start, result, drawn)


@pytest.mark.parametrize("before, after, corner", CHANGE_CASES,
                         ids=[f"{c}-{b[0]}.{25 * b[1]:02d}-to-{a[0]}.{25 * a[1]:02d}"
                              for b, a, c in CHANGE_CASES])
def test_ratio_write_through_reset(results, before, after, corner):
    result = divider.outcome(results, ("change", before, after, corner))
    assert result["counts"] == [after[0] + after[1] / 4] * divider.PERIODS
    assert result["glitches"] == []
    assert result["div_glitches"] == []


def test_margins_per_corner(results, capsys):
    rows = [(key[3], key[1] + key[2] / 4, divider.outcome(results, key)) for key in results
            if key[0] == "ratio"]
    with capsys.disabled():
        print(f"\nselect margin to the both-low window at {587.5:.1f} MHz, schematic")
        print(f"{'corner':8}{'ratio':>7}{'counts':>24}{'after open ps':>15}{'before close ps':>17}")
        for corner, ratio, result in rows:
            opening = result["after_opening_ps"]
            closing = result["before_closing_ps"]
            print(f"{corner:8}{ratio:7.2f}{str(result['counts'][:4]):>24}"
                  f"{'-' if opening is None else f'{opening:.1f}':>15}"
                  f"{'-' if closing is None else f'{closing:.1f}':>17}")
    for corner, floor in MARGIN_PS.items():
        margins = [min(result["after_opening_ps"], result["before_closing_ps"])
                   for row_corner, _, result in rows
                   if row_corner == corner and result["after_opening_ps"] is not None]
        assert margins, corner
        assert min(margins) >= floor, corner
