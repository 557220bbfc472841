"""Lock figures from REF, DIV and output edge times: window, slips, count pattern and correction sign."""

import numpy as np

import measure

WINDOW_CYCLES = 32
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


def slips(ref, div, start):
    """Changes of REF count minus DIV count after START, read half a reference period after each REF edge.

    Reading between the edges keeps a DIV edge that falls just before or just after its REF edge
    from counting as a slip.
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
    return int(np.count_nonzero(np.diff(difference)))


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


def mid_cycle(ref, t, v):
    """V half a reference period after each REF edge, clear of the pump's pulses."""
    ref = edge_vector(ref, "REF")
    period = np.median(np.diff(ref))
    t, v = measure.checked(t, v)
    reads = ref + period / 2
    if reads[-1] > t[-1] or ref[0] - period / 2 < t[0]:
        raise LockError("the waveform does not cover the reads")
    return np.interp(reads, t, v), np.interp(ref[0] - period / 2, t, v)
