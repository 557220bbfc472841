import time

import numpy as np
from scipy.optimize import minimize_scalar

import lock_figures
import loop
import measure
import spice

CYCLES = 10
POWER_CYCLES = 8
# REF starts this far behind the probe's DIV edge. A step of 0.3 UI holds the pump on for 6 ns,
# long enough for VREG's step to reach the pump through the leg's poles.
STEP_UI = 0.3
DETECTOR = ["v(xcore.up)", "v(xcore.dn)"]
SAVED = [*loop.SAVED, loop.LEG_SENSE, loop.PUMP_SENSE, *DETECTOR]
# The leg's lag is fitted over this range of time constants
LAG_RANGE = (10e-12, 10e-6)
LAG_GRID = 41
# VREG must move by at least this (rms, V) over the fitted span for the lag to be read
LAG_EXCITATION = 0.5e-3
LAG_BLOCK = 200
# Points a ring period on the grid of the fit
LAG_POINTS = 40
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
    vreg, ibt, pump = cycle_means(ref[:-1], t, data)
    return {
        "times": ref, "lags_ui": lags, "vctrl": vctrl, "counts": counts,
        "start": lock_figures.start_state(t, {name: data[name] for name in state}, matched[0], out),
        "wclk_rises": rises, "wclk_rise_delays": rise_delays, "wclk_fall_delays": fall_delays,
        "decisions": decided,
        "pattern_error": lock_figures.pattern_error(counts, n, m),
        "slips": lock_figures.slips(ref, div, first_ref),
        "correction": correction, "vctrl_change_mv": change,
        "power_mw": measure.average_power(t, data["i(vdd)"], vdd, start, stop) * 1e3,
        "vreg": vreg, "ibt": ibt, "pump_charge": pump,
        "leg": leg_lag(t, data["v(xcore.vreg)"], data[loop.LEG_SENSE], ref[0] - loop.T_REF / 2, t[-1],
                       float(np.median(np.diff(out)))),
    }


# LEG AND PUMP
def cycle_means(ref, t, data):
    """Mean VREG and leg current into IBT, and the pump's charge into VCTRL, over the reference
    period centred on each of REF, which holds the pump's pulse of that edge."""
    vreg, ibt = (cycle_charges(ref, t, data[name]) / reference_period(ref)
                 for name in ("v(xcore.vreg)", loop.LEG_SENSE))
    return vreg, ibt, cycle_charges(ref, t, data[loop.PUMP_SENSE])


def reference_period(ref):
    return np.median(np.diff(ref)) if len(ref) > 1 else loop.T_REF


def cycle_charges(ref, t, current):
    """CURRENT's integral over the reference period centred on each of REF."""
    period = reference_period(ref)
    return np.array([measure.window_mean(t, current, edge - period / 2, edge + period / 2) * period
                     for edge in ref])


def lagged(t, x, tau):
    """X through a first-order lag of time constant TAU from rest at X's first value, exact for X
    straight between points.

    Each step is y[k + 1] = a[k] y[k] + b[k]. The sum runs in blocks over which the decay stays
    within exp(-LAG_BLOCK), so that no term overflows.
    """
    dt = np.diff(t)
    decay = np.exp(-dt / tau)
    slope = np.diff(x) / dt
    drive = x[1:] - slope * tau - (x[:-1] - slope * tau) * decay
    elapsed = np.concatenate([[0.0], np.cumsum(dt / tau)])
    y = np.empty_like(x)
    y[0] = x[0]
    start = 0
    while start < len(dt):
        end = int(np.searchsorted(elapsed, elapsed[start] + LAG_BLOCK, side="right")) - 1
        end = min(max(end, start + 1), len(dt))
        since = elapsed[start + 1:end + 1] - elapsed[start]
        y[start + 1:end + 1] = np.exp(-since) * (y[start] + np.cumsum(drive[start:end] * np.exp(since)))
        start = end
    return y


def ring_means(t, x, period, grid):
    """X's mean over the ring PERIOD before each time of GRID, from its integral by the
    trapezoid rule on the simulator's points."""
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))])
    return (np.interp(grid, t, integral) - np.interp(grid - period, t, integral)) / period


def leg_lag(t, vreg, ibt, start, stop, period):
    """The leg's current IBT against VREG as a gain through one pole, fitted between START and STOP.

    IBT is taken as a + g times VREG through a first-order lag of time constant tau, from rest at
    the run's start as the circuit starts, plus c times VREG's slope, the current that the leg's
    capacitances pass straight through. The ring's ripple reaches IBT that way, so IBT and the
    terms are all averaged over the ring's PERIOD before they are compared. Returns g (A/V), tau
    (s), c (F), the fit's rms residual and the rms of IBT about its mean over the span (A), both of
    the averaged waveforms.
    """
    t, vreg = measure.checked(t, vreg)
    _, ibt = measure.checked(t, ibt)
    if not (np.isfinite(period) and 0 < period < (stop - start) / 10):
        raise lock_figures.LockError(f"a ring period of {period!r} s cannot average the leg's fit")
    if not (t[0] + period <= start < stop <= t[-1]):
        raise lock_figures.LockError("the leg's fit must lie inside the run, a ring period past its start")
    grid = np.arange(t[0] + period, t[-1], period / LAG_POINTS)
    inside = (grid >= start) & (grid <= stop)
    moved = np.std(ring_means(t, vreg, period, grid)[inside])
    if moved < LAG_EXCITATION:
        raise lock_figures.LockError(f"VREG moves {moved * 1e3:.3f} mV rms, too little to read the "
                                     "leg's lag")
    ibt = ring_means(t, ibt, period, grid)
    # the mean of VREG's slope over a period is its rise over the period
    slope = ((np.interp(grid, t, vreg) - np.interp(grid - period, t, vreg)) / period)[inside]

    def fitted(log_tau):
        y = ring_means(t, lagged(t, vreg, np.exp(log_tau)), period, grid)[inside]
        basis = np.column_stack([np.ones_like(y), y, slope])
        coefficients, *_ = np.linalg.lstsq(basis, ibt[inside], rcond=None)
        residual = ibt[inside] - basis @ coefficients
        return float(np.sqrt(np.mean(residual ** 2))), coefficients

    logs = np.linspace(*np.log(LAG_RANGE), LAG_GRID)
    residuals = [fitted(value)[0] for value in logs]
    best = int(np.argmin(residuals))
    if best in (0, LAG_GRID - 1):
        raise lock_figures.LockError(f"the leg's lag lies at the fit's bound, "
                                     f"{np.exp(logs[best]) * 1e9:.3g} ns")
    refined = minimize_scalar(lambda value: fitted(value)[0], bounds=(logs[best - 1], logs[best + 1]),
                              method="bounded", options={"xatol": 1e-4})
    residual, (_, gain, through) = fitted(refined.x)
    return {"gain_a_per_v": float(gain), "tau_s": float(np.exp(refined.x)),
            "through_f": float(through), "residual_a": residual,
            "spread_a": float(np.std(ibt[inside]))}


def model_pump(t, data, vdd, pump, factor, poles_hz):
    """The pump's current into VCTRL that the model gives at each point of the run: the table's
    UP and DN currents at the run's VCTRL while the run's detector holds UP or DN, times the
    leg's FACTOR of VCTRL and of VREG through the leg's two POLES_HZ.

    PUMP(vctrl) gives the table's UP and DN currents, and FACTOR(vctrl, vreg) the pump's current
    over the table's with the leg at VREG.
    """
    t, vreg = measure.checked(t, data["v(xcore.vreg)"])
    _, vctrl = measure.checked(t, data["v(xcore.vctrl)"])
    poles = np.asarray(poles_hz, dtype=float)
    if poles.shape != (2,) or not np.all(np.isfinite(poles)) or np.any(poles <= 0):
        raise lock_figures.LockError(f"the leg needs two positive poles, not {poles_hz}")
    tracked = vreg
    for pole in poles:
        tracked = lagged(t, tracked, 1 / (2 * np.pi * pole))
    up_on = measure.checked(t, data[DETECTOR[0]])[1] > vdd / 2
    dn_on = measure.checked(t, data[DETECTOR[1]])[1] > vdd / 2
    current = np.zeros_like(t)
    for index in np.nonzero(up_on | dn_on)[0]:
        up, dn = pump(vctrl[index])
        scale = factor(vctrl[index], tracked[index])
        current[index] = scale * (up * up_on[index] - dn * dn_on[index])
    return current


def charge_difference(run, model):
    """Largest difference of the model's charge a cycle from the run's, in % of the run's first."""
    run = np.asarray(run, dtype=float)
    model = np.asarray(model, dtype=float)
    if run.shape != model.shape or len(run) < 2 or not (np.all(np.isfinite(run))
                                                         and np.all(np.isfinite(model))):
        raise lock_figures.LockError("the charges must be two or more finite values a side")
    if run[0] == 0:
        raise lock_figures.LockError("the run's first cycle holds no charge")
    return 100 * float(np.max(np.abs(run - model))) / abs(run[0])


def anchor(corner, setting, core):
    """First DIV edge after the held span, from the probe that stops at it or, failing that, the long one."""
    for cycles, first in ((ANCHOR_CYCLES, True), (loop.PROBE_CYCLES, False)):
        div = loop.probe_edges(corner, setting, cycles, OPTIONS, first, core)
        if len(div):
            return div[0]
    raise lock_figures.LockError("the open-loop probe gave no divider edge")


def run(corner, setting, step_ui=STEP_UI):
    """Probe for the DIV edge with the loop held, then ten cycles with REF STEP_UI behind it, on
    the core with the leg's and the pump's currents sensed."""
    started = time.time()
    core = loop.sensed_core(loop.CORE.read_text())
    first_div = anchor(corner, setting, core)
    first_ref = first_div + step_ui * loop.T_REF
    stop = first_ref + (CYCLES + TAIL) * loop.T_REF
    deck = loop.loop_deck(corner, setting, first_ref, first_div - loop.HOLD_SPAN, stop, OPTIONS,
                          wclk_rise=WCLK_RISE, saved=SAVED, core=core)
    folder = corner.folder / "transistor"
    spice.run(deck, folder, "transistor", timeout=4 * 3600)
    data = spice.read_wrdata(folder / "loop.dat", SAVED)
    result = analyse(data["time"], data, corner.vdd, first_ref, setting.n, setting.m)
    result["wave"] = (data["time"], data)
    result["wall_s"] = time.time() - started
    return result
