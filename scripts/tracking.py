import numpy as np

from measure import MeasureError, phase_errors


def edge_times(edges, name, least=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least:
        raise MeasureError(f"{name} needs at least {least} edge times in a vector")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} holds a time that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must increase")
    return edges


def count_slips(ref_edges, div_edges):
    """Changes of the DIV count less the REF count, both read halfway between REF edges.

    This is the logic's own definition of a slip, so a phase error past half a reference
    period counts as one even if it comes back.
    """
    ref = edge_times(ref_edges, "REF", least=3)
    div = edge_times(div_edges, "DIV", least=0)
    middles = 0.5 * (ref[1:] + ref[:-1])
    difference = np.searchsorted(div, middles) - np.searchsorted(ref, middles)
    return int(np.count_nonzero(np.diff(difference)))


def step_peaks(ref_edges, div_edges, steps, cycles):
    """Peak phase error (reference UI) over CYCLES reference edges from each band step."""
    ref = edge_times(ref_edges, "REF", least=3)
    div = edge_times(div_edges, "DIV", least=1)
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or not np.all(np.isfinite(steps)):
        raise MeasureError("band step times must be a vector of finite times")
    if cycles < 1:
        raise MeasureError("a step window needs at least one reference cycle")
    period = np.median(np.diff(ref))
    times, errors, _ = phase_errors(ref, div)
    peaks = []
    for step in steps:
        if not ref[0] <= step <= ref[-1] - cycles * period:
            raise MeasureError(f"band step at {step:.4g} s has no full window of reference edges")
        window = (ref >= step) & (ref < step + cycles * period)
        seen = (times >= step) & (times < step + cycles * period)
        peak = np.max(np.abs(errors[seen]), initial=0.0) / period

        # a REF edge with no DIV edge within half a period had at least half a UI of error
        if np.count_nonzero(seen) < np.count_nonzero(window):
            peak = max(peak, 0.5)
        peaks.append(float(peak))
    return peaks


def count_rises(samples):
    """Assertions of a flag sampled once a cycle; one already high at the start counts."""
    values = np.asarray(samples)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError("a flag needs a vector of at least one sample")
    if not np.all(np.isin(values, (0, 1))) or values.dtype.kind not in "biu":
        raise MeasureError("a flag sample must be 0 or 1")
    values = values.astype(int)
    return int(values[0] + np.count_nonzero(np.diff(values) == 1))


def window_misses(vctrl, vlo, vhi, allowed):
    """Hold-offs that end with VCTRL still outside VLO to VHI, from one sample a reference cycle.

    A stretch outside the window may last ALLOWED cycles, the comparator samples that agree on
    a step and the hold-off after it. Every further ALLOWED cycles of the same stretch count
    again, so a loop whose tracking never steps misses once for each hold-off it lets pass.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl.ndim != 1 or len(vctrl) == 0 or not np.all(np.isfinite(vctrl)):
        raise MeasureError("VCTRL needs a vector of finite samples")
    bounds = []
    for name, level in (("VLO", vlo), ("VHI", vhi)):
        level = np.broadcast_to(np.asarray(level, dtype=float), vctrl.shape) \
            if np.ndim(level) == 0 or np.shape(level) == vctrl.shape else None
        if level is None or not np.all(np.isfinite(level)):
            raise MeasureError(f"{name} needs a finite level or one a VCTRL sample")
        bounds.append(level)
    low, high = bounds
    if np.any(low >= high):
        raise MeasureError("VLO must lie below VHI")
    if isinstance(allowed, bool) or not isinstance(allowed, int) or allowed < 1:
        raise MeasureError(f"the allowance {allowed!r} must be a whole number of cycles, 1 or more")
    outside = np.concatenate([[False], (vctrl < low) | (vctrl > high), [False]])
    changes = np.flatnonzero(np.diff(outside.astype(int)))
    lengths = changes[1::2] - changes[::2]
    return int(np.sum(lengths // allowed))
