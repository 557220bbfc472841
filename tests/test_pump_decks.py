import math
import subprocess
from pathlib import Path

import pytest
from deck_control import run_figures

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def section(deck, first, stop):
    """Lines of DECK from the line FIRST up to the line starting with STOP."""
    lines = (BENCHES / deck).read_text().splitlines()
    start = lines.index(first)
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(stop))
    return "\n".join(lines[start:end])


def run_control(tmp_path, vectors, body, names):
    """BODY under vectors given as name -> list, in a deck with one resistor; printed NAMES."""
    lets = "\n".join(f"compose {name} values {' '.join(repr(float(x)) for x in values)}"
                     for name, values in vectors.items())
    prints = "\n".join(f"print {name}" for name in names)
    deck = f"control section\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n{lets}\n{body}\n{prints}\n.endc\n.end\n"
    path = tmp_path / "section.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "rror" in log:
        raise RuntimeError(log)
    found = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            found[words[0].strip()] = float(words[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"no {missing} in {log}")
    return found


# CHARGE PUMP MISMATCH
CP_NAMES = ["mismatch_pct", "mismatch_signed_pct", "mismatch_level", "mismatch_lo_pct",
            "mismatch_pre_pct", "mismatch_hi_pct", "icp1_ua", "idle_lo_na", "idle_pre_na",
            "idle_hi_na", "vreg_lo", "vreg_pre", "vreg_hi", "vlo", "vpre", "vhi"]


def cp_control():
    """The deck's vectors and its measurement, without the ring copy's run."""
    lines = (BENCHES / "cp.sp").read_text().splitlines()
    start = lines.index(".control")
    ring = lines.index("* RING LOAD")
    measure = lines.index("* UP AND DN CURRENTS AT VLO, VPRE AND VHI")
    return "\n".join(lines[start:ring] + lines[measure:lines.index(".endc") + 1])


def run_cp(tmp_path, up, down, idle=(0.0, 0.0, 0.0), meter=True):
    """The deck's sweep over a current source that gives, with VCTRL's idle current IDLE, the
    UP current UP[level] in state 0 and draws DOWN[level] in state 1."""
    table = [up[level] + idle[level] for level in range(3)]
    table += [idle[level] - down[level] for level in range(3)]
    table += list(idle)
    choice = repr(table[8])
    for index in reversed(range(8)):
        level, state = index % 3, index // 3
        choice = (f"(abs(v(level) - {level}) < 0.5 && abs(v(state) - {state}) < 0.5)"
                  f" ? {table[index]!r} : ({choice})")
    measured = "vmeas vctrl force 0" if meter else "rmeas vctrl force 1"
    deck = f"""known pump currents
.csparam vddc=1.2
vlevel level 0 0
vstate state 0 0
vlo vlo 0 0.665
vpre vpre 0 0.700
vhi vhi 0 0.735
vreg vreg 0 0.93
vset force 0 0.7
{measured}
bpump 0 vctrl i = {choice}
{cp_control()}
.end
"""
    return run_figures(tmp_path, deck, CP_NAMES, "cp.sp")


def test_cp_known_mismatch_and_its_sign(tmp_path):
    found = run_cp(tmp_path, up=[5.10e-6, 5.00e-6, 4.90e-6], down=[5.00e-6, 5.02e-6, 5.05e-6])
    assert found["icp1_ua"] == pytest.approx(5.0, rel=1e-6)
    assert found["mismatch_lo_pct"] == pytest.approx(2.0, rel=1e-6)
    assert found["mismatch_pre_pct"] == pytest.approx(-0.4, rel=1e-6)
    assert found["mismatch_hi_pct"] == pytest.approx(-3.0, rel=1e-6)
    assert found["mismatch_signed_pct"] == pytest.approx(-3.0, rel=1e-6)
    assert found["mismatch_pct"] == pytest.approx(3.0, rel=1e-6)
    assert found["mismatch_level"] == 2
    assert (found["vlo"], found["vpre"], found["vhi"]) == pytest.approx((0.665, 0.700, 0.735))


@pytest.mark.parametrize("up, down, level, signed", [
    ([5.15e-6, 5.00e-6, 4.98e-6], [5.00e-6, 5.00e-6, 5.03e-6], 0, 3.0),
    ([4.98e-6, 5.00e-6, 5.15e-6], [5.03e-6, 5.00e-6, 5.00e-6], 2, 3.0),
    ([4.85e-6, 5.00e-6, 5.02e-6], [5.00e-6, 5.00e-6, 4.97e-6], 0, -3.0),
    ([5.02e-6, 5.00e-6, 4.85e-6], [4.97e-6, 5.00e-6, 5.00e-6], 2, -3.0),
])
def test_cp_worst_level_in_both_orders(tmp_path, up, down, level, signed):
    found = run_cp(tmp_path, up, down)
    assert found["mismatch_level"] == level
    assert found["mismatch_signed_pct"] == pytest.approx(signed, rel=1e-6)
    assert found["mismatch_pct"] == pytest.approx(abs(signed), rel=1e-6)


def test_cp_idle_current_is_not_mismatch(tmp_path):
    up = [5.0e-6] * 3
    found = run_cp(tmp_path, up, up, idle=(-50e-9, -40e-9, -30e-9))
    assert found["mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["icp1_ua"] == pytest.approx(5.0, rel=1e-6)
    assert (found["idle_lo_na"], found["idle_hi_na"]) == pytest.approx((-50.0, -30.0), rel=1e-6)


def test_cp_swapped_currents_change_the_sign(tmp_path):
    found = run_cp(tmp_path, up=[5.0e-6] * 3, down=[10.0e-6] * 3)
    assert found["mismatch_signed_pct"] == pytest.approx(-100.0, rel=1e-6)
    found = run_cp(tmp_path, up=[10.0e-6] * 3, down=[5.0e-6] * 3)
    assert found["mismatch_signed_pct"] == pytest.approx(50.0, rel=1e-6)


def test_cp_missing_meter_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_cp(tmp_path, [5e-6] * 3, [5e-6] * 3, meter=False)


# PRESET SPAN
SPAN_FIGURES = ["preset_span_pct", "preset_lo_start_pct", "preset_hi_start_pct",
                "preset_settle_lo_us", "preset_settle_hi_us", "preset_settle_pre_us",
                "preset_settle_us", "preset_release_mv", "preset_release_peak_mv",
                "preset_window_mv"]


def span_section():
    lines = (BENCHES / "cp_preset.sp").read_text().splitlines()
    start = lines.index("* SPAN RUN")
    return "\n".join(lines[start:lines.index(".endc")])


def run_span(tmp_path, offset_lo=0.0, offset_hi=0.0, tau_lo=0.5e-6, tau_hi=0.5e-6, kick=0.0,
             sources=("vrefs", "vdivs", "vsel1s", "vsel0s", "vpresets")):
    """The span run around a preset that settles exponentially on each selected level.

    Each level is the ladder's plus its OFFSET, reached with time constant TAU from the
    selects' inverted codes, and held once PRESET falls. KICK volts across 1 pF into the 1 nF
    on VCTRL at the release moves VCTRL by KICK/1001.
    """
    drives = {
        "vrefs": "vrefs refs 0 pulse(1.2 0 5n 100p 100p 9.9n 20n)",
        "vdivs": "vdivs divs 0 pulse(1.2 0 7n 100p 100p 11.264n 22.727n)",
        "vsel1s": "vsel1s sel1s 0 pwl(0 1.2 1 1.2)",
        "vsel0s": "vsel0s sel0s 0 pwl(0 1.2 1 1.2)",
        "vpresets": "vpresets presets 0 pwl(0 0 1 0)",
    }
    netlist = "\n".join(drives[name] for name in sources)
    deck = f"""behavioural preset
.param vdd=1.2
.csparam vddc={{vdd}}
{netlist}
rrefs refs 0 1k
rdivs divs 0 1k
vlo vlo 0 0.665
vpre vpre 0 0.700
vhi vhi 0 0.735
bsel1 sel1 0 v = v(sel1s) < 0.6
bsel0 sel0 0 v = v(sel0s) < 0.6
bheld held 0 v = v(presets) < 0.6
btarget target 0 v = v(sel1) > 0.5 ? v(vhi) + {offset_hi} : (v(sel0) > 0.5 ? v(vpre) : v(vlo) + {offset_lo})
btau tau 0 v = v(sel1) > 0.5 ? {tau_hi} : (v(sel0) > 0.5 ? {tau_lo} : {tau_lo})
bpreset 0 vctrl i = v(held)*(v(target) - v(vctrl))*1n/v(tau)
cctrl vctrl 0 1n
bkick kick 0 v = {kick}*(v(presets) > 0.6)
ckick kick vctrl 1p
.ic v(vctrl)=0.700
.control
{span_section()}
.endc
.end
"""
    return run_figures(tmp_path, deck, SPAN_FIGURES, "span.sp")


def test_span_error_known_answer(tmp_path):
    found = run_span(tmp_path, offset_hi=0.7e-3)
    assert found["preset_span_pct"] == pytest.approx(1.0, rel=0.01)
    assert found["preset_hi_start_pct"] == pytest.approx(1.0, rel=0.01)
    assert found["preset_lo_start_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["preset_window_mv"] == pytest.approx(70.0, rel=1e-6)


def test_span_error_sign_follows_the_low_level(tmp_path):
    found = run_span(tmp_path, offset_lo=0.7e-3)
    assert found["preset_span_pct"] == pytest.approx(-1.0, rel=0.01)
    assert found["preset_lo_start_pct"] == pytest.approx(1.0, rel=0.01)


def test_span_common_offset_cancels(tmp_path):
    found = run_span(tmp_path, offset_lo=0.7e-3, offset_hi=0.7e-3)
    assert found["preset_span_pct"] == pytest.approx(0.0, abs=0.01)


# A step of S settles into the 0.35 mV band after tau ln(S/0.35 mV): 35 mV from VPRE to VLO,
# 70 mV from VLO to VHI and 35 mV back to VPRE. Time points are at most 20 ns apart.
@pytest.mark.parametrize("tau_lo, tau_hi, worst", [(0.5e-6, 0.25e-6, "lo"), (0.25e-6, 0.5e-6, "hi")])
def test_settle_times_and_the_worst_in_both_orders(tmp_path, tau_lo, tau_hi, worst):
    found = run_span(tmp_path, tau_lo=tau_lo, tau_hi=tau_hi)
    settle_lo = tau_lo * math.log(100) * 1e6
    settle_hi = tau_hi * math.log(200) * 1e6
    assert found["preset_settle_lo_us"] == pytest.approx(settle_lo, abs=0.03)
    assert found["preset_settle_hi_us"] == pytest.approx(settle_hi, abs=0.03)
    assert found["preset_settle_pre_us"] == pytest.approx(tau_lo * math.log(100) * 1e6, abs=0.03)
    expected = {"lo": settle_lo, "hi": settle_hi}[worst]
    assert found["preset_settle_us"] == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("kick", [1.2, -1.2])
def test_release_step_known_answer(tmp_path, kick):
    found = run_span(tmp_path, kick=kick)
    assert found["preset_release_mv"] == pytest.approx(kick / 1001 * 1e3, rel=0.01)
    assert found["preset_release_peak_mv"] == pytest.approx(abs(kick) / 1001 * 1e3, rel=0.01)


def test_span_fails_without_a_select_source(tmp_path):
    with pytest.raises(RuntimeError):
        run_span(tmp_path, sources=("vrefs", "vdivs", "vsel1s", "vpresets"))


def test_span_timing_follows_the_logic():
    import re
    import sys
    sys.path.insert(0, str(BENCHES.parent / "model"))
    import icp_table
    text = (BENCHES / "cp_preset.sp").read_text()
    rtl = (BENCHES.parent / "rtl" / "dravik_ctrl.sv").read_text()
    release = int(re.search(r"RELEASE_SETTLE\s*=\s*(\d+);", rtl).group(1))
    assert f"let level_settle = {icp_table.LEVEL_SETTLE_CYCLES}" in text
    assert f"let count_cycles = {icp_table.GAIN_CYCLES}" in text
    assert f"let release_settle = {release}" in text


# PRESET HOLD
HOLD_FIGURES = ["preset_err_mv", "preset_lo_mv", "preset_pre_mv", "preset_hi_mv"]


def run_hold(tmp_path, offsets, levels=("vlo", "vpre", "vhi"), ladder=True):
    """The hold runs around a preset that sits at LEVELS[code] plus OFFSETS[code] volts."""
    taps = "vlo vlo 0 0.665\nvpre vpre 0 0.700\nvhi vhi 0 0.735" if ladder else "vlo vlo 0 0.665"
    lines = (BENCHES / "cp_preset.sp").read_text().splitlines()
    hold = "\n".join(lines[lines.index(".control"):lines.index("* RING LOAD")]
                     + lines[lines.index("* PRESET WITH THE PUMP HELD"):lines.index("* SPAN RUN")])
    deck = f"""behavioural hold
.param vdd=1.2
.csparam vddc={{vdd}}
vrefs refs 0 pulse(1.2 0 5n 100p 100p 9.9n 20n)
vdivs divs 0 pulse(1.2 0 7n 100p 100p 11.264n 22.727n)
vsel1s sel1s 0 pwl(0 1.2 1 1.2)
vsel0s sel0s 0 pwl(0 1.2 1 1.2)
rrefs refs 0 1k
rdivs divs 0 1k
{taps}
bsel1 sel1 0 v = v(sel1s) < 0.6
bsel0 sel0 0 v = v(sel0s) < 0.6
bctrl vctrl 0 v = v(sel1) > 0.5 ? v({levels[2]}) + {offsets[2]} : (v(sel0) > 0.5 ? v({levels[1]}) + {offsets[1]} : v({levels[0]}) + {offsets[0]})
{hold}
.endc
.end
"""
    return run_figures(tmp_path, deck, HOLD_FIGURES, "hold.sp")


@pytest.mark.parametrize("offsets, worst", [((0.1e-3, -0.2e-3, 0.3e-3), 0.3),
                                            ((0.3e-3, 0.2e-3, -0.1e-3), 0.3)])
def test_hold_levels_and_the_worst_in_both_orders(tmp_path, offsets, worst):
    found = run_hold(tmp_path, offsets)
    assert found["preset_lo_mv"] == pytest.approx(abs(offsets[0]) * 1e3, rel=1e-3)
    assert found["preset_pre_mv"] == pytest.approx(abs(offsets[1]) * 1e3, rel=1e-3)
    assert found["preset_hi_mv"] == pytest.approx(abs(offsets[2]) * 1e3, rel=1e-3)
    assert found["preset_err_mv"] == pytest.approx(worst, rel=1e-3)


def test_hold_sees_a_swapped_level(tmp_path):
    found = run_hold(tmp_path, (0, 0, 0), levels=("vpre", "vpre", "vhi"))
    assert found["preset_lo_mv"] == pytest.approx(35.0, rel=1e-3)
    assert found["preset_err_mv"] == pytest.approx(35.0, rel=1e-3)


def test_hold_fails_without_the_ladder(tmp_path):
    with pytest.raises(RuntimeError):
        run_hold(tmp_path, (0, 0, 0), levels=("vlo", "vlo", "vlo"), ladder=False)
