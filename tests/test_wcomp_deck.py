import re

import pytest
from deck_control import BENCHES, control, run_figures

FIGURES = ["hi_offset_mv", "lo_offset_mv", "decision_ns", "kick_vctrl_mv", "kick_ladder_mv",
           "wrong_decisions"]


STIMULUS = (".param slot", "vcharge ", "vtrim ", "vpushup ", "vpushdown ", "vtrimup ",
            "vtrimdown ", "bpush ", "vclks ", "vrefs ", "vmark ")
SLOT = float(re.search(r"^\.param slot=([\d.]+)u$", (BENCHES / "wcomp.sp").read_text(),
                        re.M).group(1)) * 1e-6
RISE = SLOT - 240e-9
FALL = SLOT - 80e-9


LOAD = """let ring_load_ohm = @rring[resistance]
print ring_load_ohm
"""


def stimulus():
    lines = (BENCHES / "wcomp.sp").read_text().splitlines()
    kept = []
    for start, line in enumerate(lines):
        if line.startswith(STIMULUS):
            end = start + 1
            while end < len(lines) and lines[end].startswith("+"):
                end += 1
            kept.extend(lines[start:end])
    return "\n".join(kept)


def run_bench(tmp_path, trip_hi=1.6e-3, trip_lo=-2.3e-3, tau_hi=1e-9, tau_lo=1e-9, hi_sign=1,
              kick_up=0.0, kick_down=0.0, kick_hi=0.0, kick_lo=0.0, drift=0.0, hi_ceiling=1.0,
              copy="rsc rsc 0 1.5k", figures=FIGURES):
    """The bench's control section around behavioural comparators with known trips and kicks.

    Each output tracks its decision with time constant TAU for the first 10 ns that WCLK is high
    and holds otherwise, and each flip-flop output tracks its comparator while REF is low. HI is
    set only while VCTRL lies less than HI_CEILING above VHI. A kick is a charge of 1 ns at an
    edge that flows back 5 ns later, KICK_UP and KICK_DOWN on VCTRL at WCLK's rise and fall,
    KICK_HI and KICK_LO on the taps at its rise, each given as the peak move in volts. VCTRL has
    the filter's 5 pF, 10 kOhm and 90 pF, held at VPRE for the first nanosecond only. DRIFT is a
    steady current into VCTRL from 100 ns before each WCLK rise to 60 ns after its fall, in volts
    a microsecond on the 95 pF. The pushes, clocks and time marks are the bench's own lines. The
    ring copy is COPY from node rsc, alone in stage 1 on the VREG of stage 0, 0.95 V, and the
    load in stage 0 is printed as ring_load_ohm after the decisions.
    """
    def charge(name, node, move, capacitance, delay):
        current = move * capacitance / 1e-9
        return (f"v{name} {name} 0 pulse(0 1 {delay} 10p 10p 1n {SLOT})\n"
                f"v{name}b {name}b 0 pulse(0 1 {delay + 5e-9} 10p 10p 1n {SLOT})\n"
                f"b{name} 0 {node} i = {current}*(v({name}) - v({name}b))\n")

    deck = f"""behavioural window comparators
.param vdd=1.2 stage=0 vring=0.5 rload=1k
vsup vdd 0 1.2
.if (stage == 1)
vcopy vcopys 0 {{vring}}
vmrc vcopys rsc 0
{copy}
.else
vmwc vdd vddwc 0
rwc vddwc 0 40k
vhis his 0 0.735
rhi his vhi 10k
chi vhi 0 2p
vlos los 0 0.665
rlo los vlo 10k
clo vlo 0 2p
vpre vpre 0 0.7
bhold vctrl vpre i = 1m*(v(vctrl) - v(vpre))*(time < 1n)
cctrl vctrl 0 5p
rzero vctrl zero 10k
cintegral zero 0 90p
vdrifting drifting 0 pulse(0 1 {RISE - 100e-9} 1n 1n {FALL - RISE + 160e-9} {SLOT})
bdrift 0 vctrl i = {drift * 95e-12 / 1e-6}*v(drifting)
{stimulus()}
bwclk wclk 0 v = 1.2 - v(clks)
bref ref 0 v = 1.2 - v(refs)
vdecide decide 0 pulse(0 1.2 {RISE} 100p 100p 9.9n {SLOT})
{charge("kup", "vctrl", kick_up, 5e-12, RISE + 0.1e-9)}
{charge("kdown", "vctrl", kick_down, 5e-12, FALL + 0.1e-9)}
{charge("khi", "vhi", kick_hi, 2e-12, RISE + 0.1e-9)}
{charge("klo", "vlo", kick_lo, 2e-12, RISE + 0.1e-9)}
bhi 0 hi i = 1m*(v(decide) > 0.6)*(1.2*({hi_sign}*(v(vctrl) - v(vhi)) > {hi_sign}*{trip_hi})*(v(vctrl) - v(vhi) < {hi_ceiling}) - v(hi))
chi_out hi 0 {tau_hi * 1e-3}
blo 0 lo i = 1m*(v(decide) > 0.6)*(1.2*(v(vctrl) - v(vlo) < {trip_lo}) - v(lo))
clo_out lo 0 {tau_lo * 1e-3}
bfqh 0 fqh i = 1m*(v(ref) < 0.6)*(v(hi) - v(fqh))
cfqh fqh 0 0.1p
bfql 0 fql i = 1m*(v(ref) < 0.6)*(v(lo) - v(fql))
cfql fql 0 0.1p
vreg vreg 0 0.95
rring vreg 0 {{rload}}
.endif
{control("wcomp.sp").replace(".endc", LOAD + ".endc")}
.end
"""
    return run_figures(tmp_path, deck, figures, "search.sp")


def test_trips_found_in_half_millivolt_brackets(tmp_path):
    found = run_bench(tmp_path)
    assert found["hi_offset_mv"] == pytest.approx(1.75, abs=0.02)
    assert found["lo_offset_mv"] == pytest.approx(-2.25, abs=0.02)
    assert found["wrong_decisions"] == 0


def test_ring_load_is_the_copy_current_at_vreg(tmp_path):
    found = run_bench(tmp_path, figures=FIGURES + ["ring_ma", "ring_v", "ring_load_ohm"])
    assert found["ring_v"] == pytest.approx(0.95, rel=1e-6)
    assert found["ring_ma"] == pytest.approx(0.95 / 1.5, rel=1e-3)
    assert found["ring_load_ohm"] == pytest.approx(1.5e3, rel=1e-3)


def test_ring_load_follows_a_nonlinear_copy(tmp_path):
    copy = "bsc rsc 0 i = 2m*(v(rsc) - 0.45)^2"
    found = run_bench(tmp_path, copy=copy, figures=FIGURES + ["ring_ma", "ring_load_ohm"])
    assert found["ring_ma"] == pytest.approx(0.5, rel=1e-3)
    assert found["ring_load_ohm"] == pytest.approx(1.9e3, rel=1e-3)


def test_ring_copy_drawing_nothing_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, copy="isc rsc 0 0")


def test_ring_copy_only_in_its_own_circuit():
    lines = (BENCHES / "wcomp.sp").read_text().splitlines()
    copy = lines[lines.index(".else"):lines.index(".endif")]
    bench = lines[lines.index(".if (stage == 0)"):lines.index(".else")]
    assert any("dravik_ring" in line for line in copy)
    assert not any("dravik_ring" in line for line in bench)
    assert "rring vreg 0 {rload}" in bench


def test_comparators_draw_before_the_regulator_and_the_copy():
    lines = (BENCHES / "wcomp.sp").read_text().splitlines()
    first = {name: next(i for i, line in enumerate(lines) if line.startswith(name + " "))
             for name in ("xdut", "xfh", "xfl", "xbr", "xldo", "xicp", "xringc")}
    assert max(first["xdut"], first["xfh"], first["xfl"]) < min(first["xbr"], first["xldo"],
                                                                 first["xicp"], first["xringc"])


def test_trips_of_opposite_sign(tmp_path):
    found = run_bench(tmp_path, -3.1e-3, 3.4e-3)
    assert found["hi_offset_mv"] == pytest.approx(-3.25, abs=0.02)
    assert found["lo_offset_mv"] == pytest.approx(3.25, abs=0.02)


def test_trips_beyond_the_bisection_found_by_widening(tmp_path):
    found = run_bench(tmp_path, 6.4e-3, -5.6e-3)
    assert found["hi_offset_mv"] == pytest.approx(6.0, abs=0.02)
    assert found["lo_offset_mv"] == pytest.approx(-6.0, abs=0.02)


@pytest.mark.parametrize("tau_hi, tau_lo", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_decision_time_is_the_slower_output(tmp_path, tau_hi, tau_lo):
    found = run_bench(tmp_path, tau_hi=tau_hi, tau_lo=tau_lo)
    assert found["decision_ns"] == pytest.approx(2 * 0.693, rel=0.1)


@pytest.mark.parametrize("kick_up, kick_down", [(0.2e-3, 0.1e-3), (0.1e-3, 0.2e-3)])
def test_vctrl_kick_is_the_larger_edge(tmp_path, kick_up, kick_down):
    found = run_bench(tmp_path, kick_up=kick_up, kick_down=kick_down)
    assert found["kick_vctrl_mv"] == pytest.approx(0.2, rel=0.05)


def test_vctrl_kick_has_the_drift_removed(tmp_path):
    found = run_bench(tmp_path, kick_up=0.2e-3, drift=1e-3)
    assert found["kick_vctrl_mv"] == pytest.approx(0.2, rel=0.05)


@pytest.mark.parametrize("kick_hi, kick_lo", [(1.0e-3, 0.4e-3), (0.4e-3, 1.0e-3)])
def test_ladder_kick_is_the_larger_tap(tmp_path, kick_hi, kick_lo):
    found = run_bench(tmp_path, kick_hi=kick_hi, kick_lo=kick_lo)
    assert found["kick_ladder_mv"] == pytest.approx(1.0, rel=0.1)
    assert found["kick_vctrl_mv"] < 0.02


def test_decision_on_the_wrong_side_is_counted(tmp_path):
    found = run_bench(tmp_path, hi_ceiling=5e-3)
    assert found["wrong_decisions"] == 1


def test_inverted_comparator_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, hi_sign=-1)


def test_trip_out_of_reach_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, 20e-3)
