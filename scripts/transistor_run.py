import time

import lock_figures
import loop
import measure
import spice

CYCLES = 10
POWER_CYCLES = 8
# The run starts three REF cycles before a comparator clock rise (the logic's window count at 13),
# so the correction is read before the clock moves VCTRL and the power window of the last eight
# cycles holds the rise. The fall would come after REF rise 11, past the run's end.
WCLK_RISE = 3
# The first DIV edge after the held span comes within a DIV period, about one reference period,
# so a probe of 1.5 reference cycles past the reset holds it. The probe stops at that edge, and
# when DIV was high as the held span ended, or the ring is slower, the longer probe runs.
ANCHOR_CYCLES = 1.5
# reltol 3e-3 takes a fifth of the Newton iterations out of the run and moves power_mw by 0.01 % at
# tt, where the default reltol is itself 0.5 % from a run at 1e-4. Both gmin steppings fail on the
# operating point at tt and ff before source stepping finds it, so the run goes to source stepping
# at once, which finds the same point in a third of the iterations. The probe runs with the same
# options, so that its DIV edge is the run's.
OPTIONS = "reltol=3e-3 gminsteps=0"
# The run ends 0.3 of a reference period past its last REF edge, which holds a DIV edge lagging
# that edge by up to 0.3 UI and leaves the edge inside the span where the comparator clock is
# judged (a quarter period before the end).
TAIL = 0.3


def analyse(t, data, vdd, first_ref, n, m):
    ref = measure.rising_edges(t, data["v(ref)"], vdd / 2)
    ref = ref[ref >= first_ref - 1e-12]
    if len(ref) < CYCLES + 1:
        raise lock_figures.LockError(f"the run holds {len(ref)} REF edges, {CYCLES + 1} are needed")
    div = measure.rising_edges(t, data["v(div)"], vdd / 2)
    out = measure.rising_edges(t, data["v(spine5)"], vdd / 2)
    matched, lags = lock_figures.matched_lags(ref, div)
    counts = lock_figures.cycles_per_period(matched, out)
    vctrl, vctrl_before = lock_figures.mid_cycle(ref[:-1], t, data["v(xcore.vctrl)"])
    correction, change = lock_figures.early_correction(lags, vctrl, vctrl_before)
    start, stop = ref[-1 - POWER_CYCLES], ref[-1]
    rises = measure.rising_edges(t, data["v(wclk)"], vdd / 2)
    falls = measure.falling_edges(t, data["v(wclk)"], vdd / 2)
    rise_delays, fall_delays = lock_figures.clock_delays(ref, rises, falls, WCLK_RISE, t[-1])
    decided = lock_figures.decisions(t, data["v(xcore.vctrl)"], data["v(hi)"], data["v(lo)"],
                                     rises, loop.T_REF, vdd)
    state = [f"v({loop.FILTER_NODE})", "v(xcore.vctrl)", "v(xcore.vreg)"]
    return {
        "times": ref, "lags_ui": lags, "vctrl": vctrl, "counts": counts,
        "start": lock_figures.start_state(t, {name: data[name] for name in state}, matched[0], out),
        "wclk_rises": rises, "wclk_rise_delays": rise_delays, "wclk_fall_delays": fall_delays,
        "decisions": decided,
        "pattern_error": lock_figures.pattern_error(counts, n, m),
        "slips": lock_figures.slips(ref, div, first_ref),
        "correction": correction, "vctrl_change_mv": change,
        "power_mw": measure.average_power(t, data["i(vdd)"], vdd, start, stop) * 1e3,
    }


def anchor(corner, setting):
    """First DIV edge after the held span, from the probe that stops at it or, failing that, the long one."""
    for cycles, first in ((ANCHOR_CYCLES, True), (loop.PROBE_CYCLES, False)):
        div = loop.probe_edges(corner, setting, cycles, OPTIONS, first)
        if len(div):
            return div[0]
    raise lock_figures.LockError("the open-loop probe gave no divider edge")


def run(corner, setting, step_ui=loop.STEP_UI):
    """Probe for the DIV edge with the loop held, then ten cycles with REF STEP_UI behind it."""
    started = time.time()
    first_div = anchor(corner, setting)
    first_ref = first_div + step_ui * loop.T_REF
    stop = first_ref + (CYCLES + TAIL) * loop.T_REF
    deck = loop.loop_deck(corner, setting, first_ref, first_div - loop.HOLD_SPAN, stop, OPTIONS,
                          wclk_rise=WCLK_RISE)
    folder = corner.folder / "transistor"
    spice.run(deck, folder, "transistor", timeout=4 * 3600)
    data = spice.read_wrdata(folder / "loop.dat", loop.SAVED)
    result = analyse(data["time"], data, corner.vdd, first_ref, setting.n, setting.m)
    result["wall_s"] = time.time() - started
    return result
