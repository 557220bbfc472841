import csv
from pathlib import Path

import numpy as np

BANDS = 64
TARGET_MHZ = 562.5


class BandError(ValueError):
    pass


def checked(controls, table):
    controls = np.asarray(controls, dtype=float)
    table = np.asarray(table, dtype=float)
    if controls.ndim != 1 or len(controls) < 2:
        raise BandError("at least two control voltages are needed")
    if table.shape != (BANDS, len(controls)):
        raise BandError(f"table is {table.shape}, expected {BANDS} bands x {len(controls)} controls")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(table))):
        raise BandError("table holds a value that is not finite")
    if np.any(np.diff(controls) <= 0):
        raise BandError("control voltages must increase")
    if np.any(table <= 0):
        raise BandError("every frequency must be positive")
    return controls, table


def fmin(controls, table):
    """The slowest band at the lowest control voltage, whichever band that is."""
    controls, table = checked(controls, table)
    return table[:, 0].min()


def fmax(controls, table):
    """The fastest band at the highest control voltage, whichever band that is."""
    controls, table = checked(controls, table)
    return table[:, -1].max()


def adjacent_steps(table):
    """Step from each band to the next at each control voltage, as a share of the slower band."""
    return np.abs(table[1:, :] - table[:-1, :]) / table[:-1, :]


def adjacent_overlaps(table):
    """Overlap of each band at the top of the window with the next band at its bottom."""
    top = table[:-1, -1]
    bottom = table[1:, 0]
    return (top - bottom) / bottom


def step_pct(controls, table):
    """Largest step between adjacent bands at the same control voltage, in % of the slower band."""
    controls, table = checked(controls, table)
    return 100 * adjacent_steps(table).max()


def overlap_pct(controls, table):
    """Smallest overlap of band k at the top of the window with band k+1 at its bottom."""
    controls, table = checked(controls, table)
    return 100 * adjacent_overlaps(table).min()


def kvco(controls, table, target=TARGET_MHZ):
    """Band nearest TARGET at the middle control voltage, and its slope (MHz/V) across the window."""
    controls, table = checked(controls, table)
    middle = table[:, len(controls) // 2]
    band = int(np.argmin(np.abs(middle - target)))
    return band, (table[band, -1] - table[band, 0]) / (controls[-1] - controls[0])


def figures(controls, table):
    return {
        "fmin_mhz": fmin(controls, table),
        "fmax_mhz": fmax(controls, table),
        "band_step_pct": step_pct(controls, table),
        "band_overlap_pct": overlap_pct(controls, table),
        "kvco_mhz_per_v": kvco(controls, table)[1],
    }


def _window_edges(t, v, level, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise BandError("a tap needs equal time and value vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise BandError("tap waveform is garbled")
    if not start < stop:
        raise BandError("window must end after it starts")
    above = v > level

    def when(index):
        return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])

    rise = when(np.nonzero(~above[:-1] & above[1:])[0])
    fall = when(np.nonzero(above[:-1] & ~above[1:])[0])
    return (rise[(rise >= start) & (rise <= stop)], fall[(fall >= start) & (fall <= stop)])


def duty_pct(t, v, level, start, stop):
    """Share of the period above LEVEL, from the whole high and low intervals inside START..STOP.

    A window of at least one and a half periods holds one of each whatever its phase.
    """
    rise, fall = _window_edges(t, v, level, start, stop)
    highs = [fall[fall > edge][0] - edge for edge in rise if np.any(fall > edge)]
    lows = [rise[rise > edge][0] - edge for edge in fall if np.any(rise > edge)]
    if not highs or not lows:
        raise BandError(f"no whole high and low interval between {start:.4e} and {stop:.4e} s")
    high, low = np.mean(highs), np.mean(lows)
    return 100 * high / (high + low)


def window_frequency(t, taps, level, start, stop):
    """Mean over the taps of each one's frequency from its own rising edges inside START..STOP.

    Each tap is timed against itself, so a spacing error between taps does not enter. Taps with
    fewer than two rising edges in the window are left out, and a window where every tap has
    fewer raises.
    """
    found = []
    for v in taps:
        rise, _ = _window_edges(t, v, level, start, stop)
        if len(rise) >= 2:
            found.append((len(rise) - 1) / (rise[-1] - rise[0]))
    if not found:
        raise BandError(f"no tap completes a cycle between {start:.4e} and {stop:.4e} s")
    return float(np.mean(found))


def write_table(path, controls, table):
    controls, table = checked(controls, table)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"{v:.4f}" for v in controls])
        for band, row in enumerate(table):
            writer.writerow([band] + [f"{f:.3f}" for f in row])


def read_table(path):
    """Control voltages and frequencies (MHz) from a tuning.csv."""
    path = Path(path)
    if not path.is_file():
        raise BandError(f"no table {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2 or not rows[0] or rows[0][0] != "band":
        raise BandError(f"{path} has no band header")
    try:
        controls = [float(v) for v in rows[0][1:]]
        bands = [int(row[0]) for row in rows[1:]]
        table = [[float(f) for f in row[1:]] for row in rows[1:]]
    except (ValueError, IndexError) as garbled:
        raise BandError(f"{path} has a field that is not a number") from garbled
    if bands != list(range(BANDS)):
        raise BandError(f"{path} does not list bands 0 to {BANDS - 1} in order")
    if any(len(row) != len(controls) for row in table):
        raise BandError(f"{path} has ragged rows")
    return checked(controls, table)


def swing_time(t, v, level, since=0.0, settled=4):
    """Time from SINCE until the pair difference V reaches LEVEL volts in every half cycle after.

    The half cycles are the stretches between zero crossings. The start is the first point at
    LEVEL after the last half cycle that stayed under it, and at least SETTLED full half cycles
    must follow it, so a ring that never starts, stops again, or latches raises.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 10:
        raise BandError("start-up needs equal time and value vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise BandError("start-up waveform is garbled")
    if level <= 0:
        raise BandError("the swing level must be positive")
    first = int(np.searchsorted(t, since))
    sign = v[first:] > 0
    cuts = first + 1 + np.nonzero(sign[:-1] != sign[1:])[0]
    bounds = np.concatenate([[first], cuts, [len(t)]])
    # the last stretch is cut short by the end of the run
    peaks = np.array([np.abs(v[lo:hi]).max() for lo, hi in zip(bounds[:-2], bounds[1:-1])])
    weak = np.nonzero(peaks < level)[0]
    after = 0 if len(weak) == 0 else weak[-1] + 1
    if len(peaks) - after < settled:
        raise BandError(f"the pair never holds a swing of {level:.3f} V")
    lo, hi = bounds[after], bounds[after + 1]
    reached = lo + int(np.argmax(np.abs(v[lo:hi]) >= level))
    return t[reached] - since


def spacing_error_pct(t, taps, level, start, stop):
    """Largest error of a quarter spacing, as a share of the period, over the cycles in START..STOP.

    TAPS are P0, P90, P180 and P270 in that order. Each cycle runs from one rise of P0 to the next,
    and each other tap is timed by its first rise after the cycle starts, so a tap out of order
    shows as a spacing far from a quarter.
    """
    if len(taps) != 4:
        raise BandError(f"spacing needs four taps, not {len(taps)}")
    rises = [_window_edges(t, v, level, start, stop)[0] for v in taps]
    worst = None
    for begin, end in zip(rises[0][:-1], rises[0][1:]):
        edges = [begin]
        for rise in rises[1:]:
            later = rise[(rise > begin) & (rise < end)]
            if len(later) == 0:
                break
            edges.append(later[0])
        else:
            period = end - begin
            steps = np.diff(edges + [end])
            error = 100 * np.max(np.abs(steps - period / 4)) / period
            worst = error if worst is None else max(worst, error)
    if worst is None:
        raise BandError(f"no whole cycle of the four taps between {start:.4e} and {stop:.4e} s")
    return float(worst)


# SWITCHED CAPACITANCE
def carry_codes(bits=6):
    """Codes 0 and the top, and both codes of every carry 2^k - 1 to 2^k."""
    codes = {0, 2 ** bits - 1}
    for k in range(bits):
        codes |= {2 ** k - 1, 2 ** k}
    return sorted(codes)


def carry_dnl(capacitance, bits=6):
    """Step of every carry 2^k - 1 to 2^k in units of the average step, less one.

    CAPACITANCE maps codes to values. The average step is (C(top) - C(0)) / top, so the sign of
    the bank's slope cancels.
    """
    top = 2 ** bits - 1
    needed = carry_codes(bits)
    missing = [code for code in needed if code not in capacitance]
    if missing:
        raise BandError(f"no capacitance at codes {missing}")
    values = {code: float(capacitance[code]) for code in needed}
    if not all(np.isfinite(value) for value in values.values()):
        raise BandError("a capacitance is not finite")
    step = (values[top] - values[0]) / top
    if step == 0:
        raise BandError("the bank does not change between its end codes")
    return {k: (values[2 ** k] - values[2 ** k - 1]) / step - 1 for k in range(bits)}


def worst(values):
    """The value farthest from zero, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise BandError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise BandError("a value is not finite")
    return max(values, key=abs)
