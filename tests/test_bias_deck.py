import math

import pytest
from deck_control import BENCHES, run_figures


def start_section():
    lines = (BENCHES / "bias.sp").read_text().splitlines()
    start = lines.index("* START")
    end = next(i for i in range(start, len(lines)) if lines[i].startswith("print start_us"))
    return "\n".join(lines[start:end + 1])


def run_start(tmp_path, settle, final=0.6, swing=0.3, enable=0.22e-6, overshoot=False):
    """The bench's start measurement on a bias node that settles exponentially to FINAL.

    EN rises at ENABLE. From 0.3 us the node starts SWING away from FINAL (above it, or below
    it with OVERSHOOT so that it crosses FINAL) and decays with time constant SETTLE.
    """
    sign = -1 if overshoot else 1
    deck = f"""behavioural bias start
vsup vdd 0 1.2
vmwc vdd swc 0
rwc swc 0 100k
vlo vlo 0 0.665
vpre vpre 0 0.7
vhi vhi 0 0.735
ven en 0 pwl(0 0 {enable - 1e-9} 0 {enable + 1e-9} 1.2)
bnode ib_cp 0 v = time < 0.3u ? 1.2 : {final} + {sign * swing}*exp(-(time - 0.3u)/{settle})
.control
set num_threads=1
tran 1n 4u 0 10n
{start_section()}
.endc
.end
"""
    return run_figures(tmp_path, deck, ["start_us"], "start.sp")["start_us"]


@pytest.mark.parametrize("settle", [0.1e-6, 0.2e-6])
def test_start_is_the_last_exit_from_the_band(tmp_path, settle):
    expected = 0.3e-6 + settle * math.log(0.3 / (0.01 * 0.6)) - 0.22e-6
    assert run_start(tmp_path, settle) == pytest.approx(expected * 1e6, rel=0.03)


def test_start_counts_an_approach_from_below(tmp_path):
    expected = 0.3e-6 + 0.2e-6 * math.log(0.3 / (0.01 * 0.6)) - 0.22e-6
    assert run_start(tmp_path, 0.2e-6, overshoot=True) == pytest.approx(expected * 1e6, rel=0.03)


def test_start_is_timed_from_enable(tmp_path):
    early = run_start(tmp_path, 0.2e-6, enable=0.12e-6)
    late = run_start(tmp_path, 0.2e-6, enable=0.22e-6)
    assert early - late == pytest.approx(0.1, rel=0.05)


def test_enable_that_never_rises_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_start(tmp_path, 0.2e-6, enable=5e-6)
