from pathlib import Path

import pytest

import counter_logic
from switch_level import Circuit, SwitchError

CASES = Path(__file__).resolve().parent / "cases"
JOHNSON = CASES / "johnson_counter.spice"


@pytest.fixture(scope="module")
def counter():
    return counter_logic.counter()


# SWITCH LEVEL

def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


INVERTER = """.subckt inverter VDD VSS A Y
XMa Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down
XMb Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; pull-up
.ends inverter
"""


def test_inverter_inverts(tmp_path):
    cell = Circuit(write(tmp_path, INVERTER), "inverter")
    for level in (0, 1):
        cell.drive(A=level)
        cell.settle()
        assert cell["Y"] == 1 - level


def test_fight_and_garbled_netlists_fail(tmp_path):
    fight = INVERTER.replace("XMb Y A VDD", "XMb Y VSS VDD")
    cell = Circuit(write(tmp_path, fight), "inverter")
    cell.drive(A=1)
    with pytest.raises(SwitchError):
        cell.settle()
    with pytest.raises(SwitchError):
        Circuit(write(tmp_path, INVERTER), "nothing")
    with pytest.raises(SwitchError):
        Circuit(write(tmp_path, INVERTER.replace("sg13_lv_nmos", "nokit_nmos")), "inverter")
    with pytest.raises(SwitchError):
        Circuit(write(tmp_path, INVERTER.replace("XMa Y A VSS VSS", "XMa Y A VSS")), "inverter")


def test_held_charge_stays_until_driven(tmp_path):
    latch = """.subckt pass VDD VSS EN D Q
XMa Q EN D VSS sg13_lv_nmos w=0.3u l=0.13u ; pass gate
.ends pass
"""
    cell = Circuit(write(tmp_path, latch), "pass")
    cell.drive(EN=0, D=0)
    cell.hold(Q=1)
    cell.settle()
    assert cell["Q"] == 1
    cell.drive(EN=1)
    cell.settle()
    assert cell["Q"] == 0


# COUNTER

@pytest.mark.parametrize("n", counter_logic.LENGTHS)
def test_every_state_reaches_the_count(counter, n):
    for start in counter_logic.states():
        result = counter_logic.survey(counter, n, start)
        assert result["first"] is not None and result["first"] <= n + 1, (start, result)
        assert set(result["spacing"]) == {n}, (start, result)
        assert len(result["spacing"]) >= 2
        assert set(result["div_runs"]) == {n - 4}, (start, result)


@pytest.mark.parametrize("n", counter_logic.LENGTHS)
def test_reset_clears_every_state(counter, n):
    for start in counter_logic.states():
        samples = counter_logic.run(counter, n, start, 3 + 2 * n, reset_cycles=3)
        assert samples[1:3] == [(0, 0), (0, 0)], start
        assert counter_logic.first_terminal(samples[3:]) == n, start


def test_survey_of_a_known_ring():
    # The Johnson ring of two-phase flip-flops, fed back for N = 12, traps
    # 52 of its 64 states in shorter cycles.
    ring = counter_logic.counter(JOHNSON, "johnson_counter")
    starts = counter_logic.states([f"slave{stage}" for stage in range(6)])
    trapped = [start for start in starts
               if set(counter_logic.survey(ring, 12, start)["spacing"]) != {12}]
    assert len(trapped) == 52


def test_survey_reads_samples():
    samples = [(0, 0), (0, 1), (1, 1), (0, 0), (0, 1), (1, 1), (0, 0), (0, 1), (0, 1)]
    assert counter_logic.first_terminal(samples) == 3
    assert counter_logic.terminal_spacing(samples) == [3]
    assert counter_logic.div_runs(samples, 2) == [2]
    assert counter_logic.first_terminal([(0, 0)] * 5) is None
