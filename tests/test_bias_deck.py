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


def pump_section():
    lines = (BENCHES / "bias.sp").read_text().splitlines()
    start = lines.index("* FILTER RESISTANCE")
    end = lines.index(".endc")
    return "\n".join(lines[start:end])


PUMP_FIGURES = ["icp_r_lo_mv", "icp_r_pre_mv", "icp_r_hi_mv", "vreg_lo_v", "vreg_pre_v",
                "vreg_hi_v", "ring_lo_ma", "ring_pre_ma", "ring_hi_ma", "ring_lo_v", "ring_pre_v",
                "ring_hi_v", "rfilt_ohm"]


def run_pump(tmp_path, up=10e-6, down=9e-6, down_sign=1, levels=(0.665, 0.7, 0.735), source=0,
             copy="rsc rsc 0 1k", figures=PUMP_FIGURES):
    """The bench's pump section around a pump whose UP current is UP per volt of VREG above
    0.5 V and whose DN current is DOWN per volt, with VREG at 4/3 of VCTRL behind SOURCE ohms,
    a 10 kOhm filter and, alone in stage 1, a ring copy COPY from node rsc on the VREG it is
    given. LEVELS of None leaves VHI out."""
    vhi = "" if levels[2] is None else f"vhis vhis 0 {levels[2]}"
    deck = f"""behavioural tracked pump
.param vdd=1.2 stage=0 vring=0.5
.csparam vddc={{vdd}}
.if (stage == 1)
vcopy vcopys 0 {{vring}}
vmrc vcopys rsc 0
{copy}
.else
vlos vlos 0 {levels[0]}
vpres vpres 0 {levels[1]}
{vhi}
vac top 0 dc 0 ac 1
rfilter top 0 10k
vhold vctrls 0 0.6
bregs ideal 0 v = v(vctrls)*4/3
rsource ideal vregs {source + 1e-3}
rrings vregs 0 1k
vup sup 0 1.2
vupb supb 0 0
vdn sdn 0 0
vdnb sdnb 0 1.2
bup 0 vctrls i = (v(sup) > 0.6) * {up} * (v(vregs) - 0.5)
bdown vctrls 0 i = {down_sign} * (v(sdn) > 0.6) * {down} * (v(vregs) - 0.5)
.endif
.control
set num_threads=1
{pump_section()}
.endc
.end
"""
    return run_figures(tmp_path, deck, figures, "pump.sp")


def expected_mv(level, up=10e-6, down=9e-6):
    return (up + down) / 2 * (level * 4 / 3 - 0.5) * 10e3 * 1e3


@pytest.mark.parametrize("up, down", [(10e-6, 9e-6), (9e-6, 10e-6)])
def test_icp_r_is_the_mean_of_up_and_down_times_r(tmp_path, up, down):
    found = run_pump(tmp_path, up, down)
    assert found["rfilt_ohm"] == pytest.approx(10e3, rel=1e-4)
    for name, level in (("lo", 0.665), ("pre", 0.7), ("hi", 0.735)):
        assert found[f"icp_r_{name}_mv"] == pytest.approx(expected_mv(level), rel=1e-3)
        assert found[f"vreg_{name}_v"] == pytest.approx(level * 4 / 3, rel=1e-4)
        assert found[f"ring_{name}_ma"] == pytest.approx(level * 4 / 3, rel=1e-3)
        assert found[f"ring_{name}_v"] == pytest.approx(level * 4 / 3, rel=1e-4)


def test_load_is_the_copy_current_at_the_default_load_vreg(tmp_path):
    found = run_pump(tmp_path, source=100, copy="rsc rsc 0 2k")
    for name, level in (("lo", 0.665), ("pre", 0.7), ("hi", 0.735)):
        read = level * 4 / 3 * 1e3 / 1.1e3
        loaded = level * 4 / 3 * 2e3 / 2.1e3
        assert found[f"ring_{name}_v"] == pytest.approx(read, rel=1e-4)
        assert found[f"ring_{name}_ma"] == pytest.approx(read / 2, rel=1e-3)
        assert found[f"vreg_{name}_v"] == pytest.approx(loaded, rel=1e-4)
        assert found[f"icp_r_{name}_mv"] == pytest.approx(9.5e-6 * (loaded - 0.5) * 10e3 * 1e3,
                                                           rel=1e-3)


def test_ring_copy_drawing_nothing_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_pump(tmp_path, copy="isc rsc 0 0")


def test_ring_copy_only_in_its_own_circuit():
    lines = (BENCHES / "bias.sp").read_text().splitlines()
    copy = lines[lines.index(".else"):lines.index(".endif")]
    bench = lines[lines.index(".if (stage == 0)"):lines.index(".else")]
    assert any("dravik_ring" in line for line in copy)
    assert not any("dravik_ring" in line for line in bench)


def test_levels_come_from_the_ladder(tmp_path):
    found = run_pump(tmp_path, levels=(0.6, 0.7, 0.8))
    assert found["icp_r_lo_mv"] == pytest.approx(expected_mv(0.6), rel=1e-3)
    assert found["icp_r_hi_mv"] == pytest.approx(expected_mv(0.8), rel=1e-3)


def test_down_current_of_the_wrong_sign_is_seen(tmp_path):
    found = run_pump(tmp_path, down_sign=-1)
    assert found["icp_r_pre_mv"] < 0.1 * expected_mv(0.7)


def test_missing_level_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_pump(tmp_path, levels=(0.665, 0.7, None))
