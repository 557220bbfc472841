import math

import pytest
from deck_control import control, run_figures


def run_start(tmp_path, settle, enable=0.2e-6, window=0.07, overshoot=False, offset=0.0,
              figures=("vctrl_start_us", "ring_ma")):
    """The bench's control section around a VCTRL that settles exponentially to VPRE.

    EN_LDO rises at ENABLE. From there VCTRL moves from 0 V (or from twice VPRE with OVERSHOOT)
    to VPRE + OFFSET with time constant SETTLE. VLO and VHI lie WINDOW apart about VPRE, and the
    ring copy draws VREG over 1 kOhm at 4/3 of VCTRL.
    """
    start = 1.4 if overshoot else 0.0
    deck = f"""behavioural start of the regulator
vsup vdd 0 1.2
vlo vlo 0 {0.7 - window / 2}
vpre vpre 0 0.7
vhi vhi 0 {0.7 + window / 2}
vens en_ldo 0 pwl(0 0 {enable - 1e-9} 0 {enable + 1e-9} 1.2)
bctrl vctrl 0 v = time < {enable} ? {start} : {0.7 + offset} + {start - 0.7 - offset}*exp(-(time - {enable})/{settle})
ven venc 0 1.2
rven venc 0 1k
vcopy ctlc 0 0.35
bregc vregc 0 v = v(ctlc)*4/3
vmrc vregc rsc 0
rsc rsc 0 1k
vreg vreg 0 0.93
rring vreg 0 1k
{control("start.sp")}
.end
"""
    found = run_figures(tmp_path, deck, list(figures), "start.sp")
    return found if len(figures) > 1 else found[figures[0]]


@pytest.mark.parametrize("settle", [0.4e-6, 0.8e-6])
def test_start_is_the_last_exit_from_the_band(tmp_path, settle):
    expected = settle * math.log(0.7 / (0.005 * 0.07))
    found = run_start(tmp_path, settle)
    assert found["vctrl_start_us"] == pytest.approx(expected * 1e6, rel=0.02)


def test_ring_copy_is_read_at_vpre(tmp_path):
    assert run_start(tmp_path, 0.4e-6)["ring_ma"] == pytest.approx(0.7 * 4 / 3, rel=1e-3)


def test_band_follows_the_window(tmp_path):
    expected = 0.4e-6 * math.log(0.7 / (0.005 * 0.14))
    assert run_start(tmp_path, 0.4e-6, window=0.14, figures=("vctrl_start_us",)) \
        == pytest.approx(expected * 1e6, rel=0.02)


def test_start_counts_an_approach_from_above(tmp_path):
    expected = 0.4e-6 * math.log(0.7 / (0.005 * 0.07))
    assert run_start(tmp_path, 0.4e-6, overshoot=True, figures=("vctrl_start_us",)) \
        == pytest.approx(expected * 1e6, rel=0.02)


def test_start_is_timed_from_enable(tmp_path):
    early = run_start(tmp_path, 0.4e-6, enable=0.1e-6, figures=("vctrl_start_us",))
    late = run_start(tmp_path, 0.4e-6, enable=0.5e-6, figures=("vctrl_start_us",))
    assert early == pytest.approx(late, rel=0.01)


def test_vctrl_outside_the_band_at_the_end_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_start(tmp_path, 0.4e-6, offset=1e-3, figures=("vctrl_start_us",))


def test_enable_that_never_rises_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_start(tmp_path, 0.4e-6, enable=11e-6, figures=("vctrl_start_us",))
