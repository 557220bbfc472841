import math
from dataclasses import dataclass

from model import icp_table

F_REF = icp_table.F_REF
BANDS = 64
COUNT_BITS = 12
COUNT_MAX = (1 << COUNT_BITS) - 1
SLOPE_MAX = 255
SEARCH_CYCLES = 128
TARGET = SEARCH_CYCLES
GAIN_CYCLES = icp_table.GAIN_CYCLES


class EstimateError(ValueError):
    pass


def _whole(value, name, top):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise EstimateError(f"{name} {value!r} must be a whole number from 0 to {top}")
    return value


# COUNTS
def edges(frequency, n, m, cycles):
    """DIV edges of a ring at FREQUENCY in CYCLES REF cycles, as a 12-bit count."""
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise EstimateError(f"frequency {frequency!r} must be a positive number of Hz")
    count = math.floor(frequency * cycles / F_REF / icp_table.ratio_of(n, m))
    return count & COUNT_MAX


def _distance(count):
    return abs(count - TARGET)


@dataclass(frozen=True)
class Calibration:
    band: int
    count_lo: int
    count_hi: int
    delta: int
    slope: int

    @property
    def setting(self):
        return icp_table.pick(self.delta)


LEVEL_INDEX = {"lo": 0, "pre": 1, "hi": 2}
GAIN_PLAN = (("lo", GAIN_CYCLES), ("hi", GAIN_CYCLES))
END_PLANS = {BANDS - 1: (("hi", SEARCH_CYCLES),) + GAIN_PLAN,
             0: (("lo", SEARCH_CYCLES),) + GAIN_PLAN}


def calibrate(bands_hz, n, m, counted=None):
    """Band, gain counts and bracket slope that the search and gain count hold.

    BANDS_HZ gives each band's frequency at VLO, VPRE and VHI. COUNTED(band, plan) gives the
    mean frequency that each count of PLAN, a list of (level, REF cycles) taken after the preset
    moves to the level, sees; without it each count sees the table's value at its level.
    Returns None where the logic raises CAL_FAIL.
    """
    if len(bands_hz) != BANDS or any(len(row) != 3 for row in bands_hz):
        raise EstimateError(f"band table must hold {BANDS} rows of VLO, VPRE and VHI frequencies")
    if counted is None:
        def counted(band, plan):
            return [float(bands_hz[band][LEVEL_INDEX[level]]) for level, _ in plan]

    def count(band, level, cycles=SEARCH_CYCLES):
        return edges(float(bands_hz[band][level]), n, m, cycles)

    def level_counts(band, plan):
        frequencies = counted(band, plan)
        if len(frequencies) != len(plan):
            raise EstimateError(f"{len(frequencies)} frequencies for a plan of {len(plan)} counts")
        return [edges(float(frequency), n, m, cycles)
                for frequency, (_, cycles) in zip(frequencies, plan)]

    # Six trials at VPRE from bit 5
    band = 0
    last = None
    for bit in range(5, -1, -1):
        trial = band | 1 << bit
        last = count(trial, 1)
        if last < TARGET:
            band = trial
    trial_band = band | 1
    kept = last < TARGET

    # Bracket, or an end band at VHI or VLO
    if kept and trial_band == BANDS - 1:
        return _end_band(BANDS - 1, level_counts(BANDS - 1, END_PLANS[BANDS - 1]))
    lower = trial_band if kept else trial_band - 1
    other = count(lower + 1 if kept else lower, 1)
    count_band, count_above = (last, other) if kept else (other, last)
    if not kept and lower == 0 and other > TARGET:
        return _end_band(0, level_counts(0, END_PLANS[0]))
    slope = (count_above - count_band) & SLOPE_MAX if count_above > count_band else 0
    chosen = lower + 1 if _distance(count_above) < _distance(count_band) else lower
    return _gain_counts(chosen, level_counts(chosen, GAIN_PLAN), slope)


def _end_band(band, counts):
    recount, count_lo, count_hi = counts
    reached = recount >= TARGET if band == BANDS - 1 else recount <= TARGET
    return _gain_counts(band, [count_lo, count_hi], 0) if reached else None


def _gain_counts(band, counts, slope):
    count_lo, count_hi = counts
    delta = count_hi - count_lo if count_hi > count_lo else 0
    return Calibration(band, count_lo, count_hi, delta, slope)
