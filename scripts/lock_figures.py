import math

import numpy as np

import measure

# Lock is judged over at least three R*C1 of the filter as measured, and never fewer than
# 135 reference cycles, three R*C1 of the design values
WINDOW_CYCLES = 135
WINDOW_TIME_CONSTANTS = 3
# REF cycles in each half of the comparator clock's period
CLOCK_HALF = 8
# guard about each threshold, the comparator's offset budget, inside which a decision is not judged
DECISION_GUARD = 5e-3
# VCTRL is read after the second reference cycle, before a fast loop can swing back past its start
CORRECTION_CYCLE = 1


class LockError(ValueError):
    pass


def edge_vector(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise LockError(f"{name} edges must be a vector of finite times")
    if np.any(np.diff(edges) <= 0):
        raise LockError(f"{name} edges must increase")
    return edges


def matched_lags(ref, div):
    """DIV edge nearest each REF edge and its lag (positive: DIV late); every REF edge needs one."""
    ref = edge_vector(ref, "REF")
    div = edge_vector(div, "DIV")
    if len(ref) < 2 or len(div) < 1:
        raise LockError("lags need two REF edges and a DIV edge")
    period = np.median(np.diff(ref))
    index = np.searchsorted(div, ref)
    before = div[np.clip(index - 1, 0, len(div) - 1)]
    after = div[np.clip(index, 0, len(div) - 1)]
    nearest = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    lags = nearest - ref
    lost = np.nonzero(np.abs(lags) > period / 2)[0]
    if len(lost):
        raise LockError(f"REF edges {lost[:5].tolist()} have no DIV edge within half a period")
    return nearest, lags / period


def window_cycles(r_ohm, c1_f, period):
    """Reference cycles of the judged window: WINDOW_TIME_CONSTANTS R*C1, at least WINDOW_CYCLES."""
    for name, value in (("R", r_ohm), ("C1", c1_f), ("the period", period)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise LockError(f"{name} {value!r} must be a positive number")
    return max(WINDOW_CYCLES, math.ceil(WINDOW_TIME_CONSTANTS * r_ohm * c1_f / period))


def window(ref, div, ratio, target, cycles=WINDOW_CYCLES):
    """Output frequency error against TARGET and phase-error statistics over the last CYCLES reference cycles.

    The output frequency is RATIO times the DIV frequency between the DIV edges matched to the
    window's first and last REF edges, which a run with a behavioural divider gives exactly.
    """
    ref = edge_vector(ref, "REF")
    if len(ref) < cycles + 1:
        raise LockError(f"{len(ref)} REF edges cannot hold a window of {cycles} cycles")
    if ratio <= 0:
        raise LockError("the ratio must be positive")
    last = ref[-cycles - 1:]
    matched, lags = matched_lags(last, div)
    f_div = cycles / (matched[-1] - matched[0])
    half = cycles // 2
    return {
        "start": last[0], "stop": last[-1],
        "ppm": measure.ppm_error(ratio * f_div, target),
        "mean_ui": float(np.mean(lags)),
        "spread_ui": float(np.ptp(lags)),
        "drift_ui": float(np.mean(lags[-half:]) - np.mean(lags[:half])),
    }


def wraps(ref, div, start):
    """REF edges from START (counted from 0 there) after which REF count minus DIV count has
    changed, read half a reference period after each REF edge.

    Reading between the edges keeps a DIV edge that falls just before or just after its REF edge
    from counting as a wrap.
    """
    ref = edge_vector(ref, "REF")
    div = edge_vector(div, "DIV")
    if len(ref) < 3:
        raise LockError("slips need three REF edges")
    period = np.median(np.diff(ref))
    reads = ref[ref >= start] + period / 2
    if len(reads) < 2:
        raise LockError("no REF edges after the start of the count")
    difference = (np.searchsorted(ref, reads) - np.searchsorted(div, reads))
    return np.nonzero(np.diff(difference))[0] + 1


def slips(ref, div, start):
    """Changes of REF count minus DIV count after START (see wraps)."""
    return len(wraps(ref, div, start))


def cycles_per_period(div, out):
    """Output rising edges in each interval between successive DIV rising edges."""
    div = edge_vector(div, "DIV")
    out = edge_vector(out, "output")
    if len(div) < 2:
        raise LockError("counting needs two DIV edges")
    if len(out) == 0 or out[0] > div[0] or out[-1] < div[-1]:
        raise LockError("output edges must cover every DIV period counted")
    return np.diff(np.searchsorted(out, div)).astype(int)


def pattern_error(counts, n, m):
    """Empty when COUNTS follow N + m/4: each N or N + 1, and every four in a row add to 4N + m."""
    counts = np.asarray(counts, dtype=int)
    if len(counts) < 4:
        return "fewer than four DIV periods were counted"
    allowed = {n, n + 1} if m else {n}
    odd = sorted(set(counts.tolist()) - allowed)
    if odd:
        return f"periods of {odd} cycles, where {sorted(allowed)} are allowed"
    sums = np.convolve(counts, np.ones(4, dtype=int), mode="valid")
    if np.any(sums != 4 * n + m):
        return f"four successive periods hold {sums.tolist()} cycles, not {4 * n + m}"
    return ""


def correction(lag_ui, vctrl_before, vctrl_after, resolution=1e-5):
    """+1 when VCTRL moved the way that takes out the phase error LAG_UI, -1 when the other way.

    A DIV edge early (negative lag) needs a slower ring, so VCTRL must fall. A move below
    RESOLUTION volts cannot be told from noise and fails.
    """
    change = vctrl_after - vctrl_before
    if not (np.isfinite(lag_ui) and np.isfinite(change)):
        raise LockError("correction needs a finite lag and VCTRL")
    if lag_ui == 0:
        raise LockError("a zero phase error has no correction to check")
    if abs(change) < resolution:
        raise LockError(f"VCTRL moved {change * 1e3:.4f} mV, too little to read a sign")
    return 1 if np.sign(change) == np.sign(lag_ui) else -1


def early_correction(lags, vctrl, vctrl_before):
    """Sign of the correction at CORRECTION_CYCLE and the VCTRL move that shows it (mV)."""
    after = vctrl[CORRECTION_CYCLE]
    return correction(lags[0], vctrl_before, after), (after - vctrl_before) * 1e3


def pulse_correction(lag_ui, t, vctrl, first_ref, until, period):
    """Sign of the first pump pulse's move of VCTRL and the move (mV), read from half a PERIOD
    before FIRST_REF to UNTIL.

    With DIV early (negative LAG_UI) the pulse ends at the REF edge and its reset, so a read just
    after the edge holds all of it, before anything later in the cycle can move VCTRL. With DIV
    late the pulse runs past the edge, and the read fails.
    """
    if not lag_ui < 0:
        raise LockError("the first pulse is read whole only when DIV leads REF")
    t, vctrl = measure.checked(t, vctrl)
    start = first_ref - period / 2
    if not (t[0] <= start and first_ref < until <= min(t[-1], first_ref + period / 4)):
        raise LockError("the first pulse's read must end within a quarter period after its REF edge")
    before, after = np.interp([start, until], t, vctrl)
    return correction(lag_ui, before, after), (after - before) * 1e3


def start_state(t, waves, edge, out=None, periods=4):
    """Each of WAVES at the DIV EDGE that starts a run, or, given the output's rising edges OUT,
    its mean over the last PERIODS whole output cycles before EDGE, which takes out a ripple
    at the ring's rate."""
    names = list(waves)
    if not names:
        raise LockError("the start state needs a waveform")
    checked = {name: measure.checked(t, waves[name]) for name in names}
    t = checked[names[0]][0]
    if not t[0] < edge <= t[-1]:
        raise LockError(f"the start at {edge:.4e} s lies outside the run")
    if out is None:
        return {name: float(np.interp(edge, *checked[name])) for name in names}
    out = edge_vector(out, "output")
    before = out[out <= edge]
    if len(before) < periods + 1:
        raise LockError(f"{len(before)} output edges before the start, {periods + 1} are needed")
    start, stop = before[-periods - 1], before[-1]
    return {name: measure.window_mean(*checked[name], start, stop) for name in names}


def mid_cycle(ref, t, v):
    """V half a reference period after each REF edge, clear of the pump's pulses."""
    ref = edge_vector(ref, "REF")
    period = np.median(np.diff(ref))
    t, v = measure.checked(t, v)
    reads = ref + period / 2
    if reads[-1] > t[-1] or ref[0] - period / 2 < t[0]:
        raise LockError("the waveform does not cover the reads")
    return np.interp(reads, t, v), np.interp(ref[0] - period / 2, t, v)


# COMPARATOR CLOCK
def clock_delays(ref, rises, falls, first_rise, end, half=CLOCK_HALF):
    """Delay (s) of each comparator clock edge after the REF rise that launched it.

    WCLK must rise after REF rise FIRST_RISE and after every 2 HALF rises from there, and fall
    HALF rises after each rise, each edge within a quarter period of its REF rise. Every edge
    due at a REF rise a quarter period or more before END must be there, and no other.
    """
    ref = edge_vector(ref, "REF")
    if len(ref) < 2:
        raise LockError("the comparator clock needs two REF edges")
    period = np.median(np.diff(ref))
    judged = ref <= end - period / 4
    delays = []
    for name, edges, offset in (("rise", rises, 0), ("fall", falls, half)):
        edges = edge_vector(edges, f"WCLK {name}")
        index = np.searchsorted(ref, edges) - 1
        if np.any(index < 0):
            raise LockError(f"a WCLK {name} comes before the first REF rise")
        kept = judged[index]
        index, late = index[kept], edges[kept] - ref[index[kept]]
        due = [i for i in np.nonzero(judged)[0]
               if i >= first_rise + offset and (i - first_rise - offset) % (2 * half) == 0]
        if index.tolist() != due:
            raise LockError(f"WCLK {name}s follow REF rises {index.tolist()}, the logic's follow {due}")
        if np.any(late > period / 4):
            raise LockError(f"a WCLK {name} comes {late.max() * 1e9:.2f} ns after its REF rise")
        delays.append(late)
    return delays[0], delays[1]


def decisions(t, vctrl, hi, lo, rises, period, vdd):
    """VCTRL half a reference PERIOD before each WCLK rise, before the clock can kick it, and HI
    and LO half a period after, as the logic's next REF rise samples them."""
    rises = edge_vector(rises, "WCLK rise")
    t, vctrl = measure.checked(t, vctrl)
    _, hi = measure.checked(t, hi)
    _, lo = measure.checked(t, lo)
    if len(rises) and (rises[0] - period / 2 < t[0] or rises[-1] + period / 2 > t[-1]):
        raise LockError("the waveforms do not cover the comparator's decisions")
    before = np.interp(rises - period / 2, t, vctrl)
    return (before, np.interp(rises + period / 2, t, hi) > vdd / 2,
            np.interp(rises + period / 2, t, lo) > vdd / 2)


def wrong_decisions(vctrl, hi, lo, vlo, vhi, guard=DECISION_GUARD):
    """Decisions where HI differs from VCTRL above VHI, or LO from VCTRL below VLO, with VCTRL
    more than GUARD from that threshold."""
    if not vlo < vhi:
        raise LockError(f"VLO ({vlo:.4f} V) must lie below VHI ({vhi:.4f} V)")
    vctrl = np.asarray(vctrl, dtype=float)
    hi, lo = np.asarray(hi, dtype=bool), np.asarray(lo, dtype=bool)
    if not len(vctrl) == len(hi) == len(lo):
        raise LockError("each decision needs VCTRL, HI and LO")
    wrong_hi = (np.abs(vctrl - vhi) > guard) & (hi != (vctrl > vhi))
    wrong_lo = (np.abs(vctrl - vlo) > guard) & (lo != (vctrl < vlo))
    return int(np.count_nonzero(wrong_hi | wrong_lo))
