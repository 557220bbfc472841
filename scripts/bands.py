"""Band figures of the oscillator from its table of frequencies (band x control voltage)."""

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
    """Band 0 at the lowest control voltage."""
    controls, table = checked(controls, table)
    return table[0, 0]


def fmax(controls, table):
    """Band 63 at the highest control voltage."""
    controls, table = checked(controls, table)
    return table[-1, -1]


def step_pct(controls, table):
    """Largest step between adjacent bands at the same control voltage, in % of the slower band."""
    controls, table = checked(controls, table)
    steps = np.abs(table[1:, :] - table[:-1, :]) / table[:-1, :]
    return 100 * steps.max()


def overlap_pct(controls, table):
    """Smallest overlap of band k at the top of the window with band k+1 at its bottom."""
    controls, table = checked(controls, table)
    top = table[:-1, -1]
    bottom = table[1:, 0]
    return 100 * np.min((top - bottom) / bottom)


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


def startup_time(t, v, since=0.0, fraction=0.9, least=0.2, tail=0.2):
    """Time from SINCE until |V| first reaches FRACTION of its swing over the last TAIL of the record.

    V is the difference of a node pair. A ring that never starts, whose final swing stays
    under LEAST volts, raises.
    """
    t = np.asarray(t, dtype=float)
    v = np.abs(np.asarray(v, dtype=float))
    if t.ndim != 1 or t.shape != v.shape or len(t) < 10:
        raise BandError("start-up needs equal time and value vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise BandError("start-up waveform is garbled")
    final = v[t >= t[-1] - tail * (t[-1] - t[0])].max()
    if final < least:
        raise BandError(f"the ring never started (swing {final:.3f} V)")
    later = (t >= since) & (v >= fraction * final)
    return t[np.argmax(later)] - since
