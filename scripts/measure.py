import numpy as np


class MeasureError(ValueError):
    pass


def checked(t, v):
    """Time and value as float vectors, after the checks that every measurement needs."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError("time and value must be equal-length vectors")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which V crosses LEVEL, interpolated linearly between points."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t, v = checked(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def rising_edges(t, v, level):
    return crossings(t, v, level, "rise")


def falling_edges(t, v, level):
    return crossings(t, v, level, "fall")


def frequency(edges, skip=0):
    """Mean frequency over rising-edge times, leaving out the first SKIP edges."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if len(edges) < 2:
        raise MeasureError("frequency needs at least two edges")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasureError("edges must increase")
    return (len(edges) - 1) / span


def ppm_error(measured, target):
    if target <= 0:
        raise MeasureError("target frequency must be positive")
    return (measured - target) / target * 1e6


def phase_errors(ref_edges, div_edges):
    """For each reference edge, the nearest divider edge's lag behind it (positive: DIV late).

    Reference edges with no divider edge within half a reference period either side
    are left out, and they are counted in the second value returned.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if len(ref) < 2 or len(div) < 1:
        raise MeasureError("phase error needs two reference edges and a divider edge")
    period = np.median(np.diff(ref))
    if period <= 0:
        raise MeasureError("reference edges must increase")
    pos = np.searchsorted(div, ref)
    errors, times, missing = [], [], 0
    for when, index in zip(ref, pos):
        near = [div[k] for k in (index - 1, index) if 0 <= k < len(div)]
        lag = min((d - when for d in near), key=abs)
        if abs(lag) <= period / 2:
            errors.append(lag)
            times.append(when)
        else:
            missing += 1
    return np.array(times), np.array(errors), missing


def window_mean(t, v, start, stop):
    """Time average of V between START and STOP, by the trapezoid rule on the simulator's points."""
    t, v = checked(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("averaging window lies outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start)


def average_power(t, current, vdd, start, stop):
    """Power that a supply of VDD delivers between START and STOP.

    CURRENT is the ngspice branch current of the voltage source, which is negative
    when the source delivers power, so the sign is turned here.
    """
    return -vdd * window_mean(t, current, start, stop)
