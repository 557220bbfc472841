#!/usr/bin/env python3

import argparse
import math
import sys
from bisect import bisect_right
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "rtl" / "dravik_icp_table.svh"

F_REF = 50e6
GAIN_CYCLES = 1024
# REF cycles from a change of the preset level to the start of a gain count. The preset buffer
# brings VCTRL within 0.5 % of the window in 2.9 us at worst (ss, 125 C, bench cp_preset), and
# 256 cycles give 5.12 us.
LEVEL_SETTLE_CYCLES = 256
RATIOS = [(n, m) for n in range(9, 13) for m in range(4) if n + m / 4 <= 12]

# DESIGN VALUE
# The design loop gain is Icp*Kvco/(N + m/4) of 9 uA at 1 GHz/V over 11.25, held exactly at the
# pick law's pivot below. Icp follows VDD through the bias's V/R leg and the VLO-VHI window is a
# fixed fraction of VDD, so the count difference tracks Icp*Kvco/(N + m/4) at any supply.
DESIGN_ICP_KVCO = 9e-6 * 1e9
DESIGN_RATIO = 11.25
WINDOW_V = 0.07044  # VHI - VLO at 1.2 V, ladder at tt
NOMINAL_VDD = 1.2
GAIN_LIMITS = (0.89, 1.11)

# PUMP SETTINGS
# Each setting is a number of units of a 41-unit mirror fed by the bias's 10 uA.
BIAS_UA = 10.0
DIODE_UNITS = 41
SETTINGS_UNITS = (15, 18, 22, 27)
SETTINGS_UA = tuple(units * BIAS_UA / DIODE_UNITS for units in SETTINGS_UNITS)

# The pump's Icp*R runs above its design value by this factor at tt (mean of -40 and 125 C, row
# icp_r of the bias bench), so the thresholds are placed on the current it really gives.
PUMP_GAIN_TT = 1.028


def design_delta(setting_ua):
    """Count difference at which SETTING_UA gives exactly the design loop gain."""
    held = DESIGN_ICP_KVCO / DESIGN_RATIO
    return held * WINDOW_V * GAIN_CYCLES / (F_REF * setting_ua * 1e-6)


# PICK LAW
# Inside one band the ring's gain falls by about 1.5 times from -40 to 125 C, and the drift window
# spans more than the frequency move that goes with it, so a setting often runs at the other
# temperature extreme with no band step to renew it. The pick therefore corrects only half of the
# count's departure from PIVOT_DELTA, in log, which leaves room for the gain to move either way.
# PIVOT_DELTA lies between the 125 C counts of the ff and tt parameter sets, which need settings 3
# and 2 respectively.
CORRECTION = 0.5
PIVOT_DELTA = 198


def law_delta(design):
    """Count at which the pick law asks for the current that DESIGN counts would hold exactly."""
    return PIVOT_DELTA * (design / PIVOT_DELTA) ** (1 / CORRECTION)


def target_gain(delta):
    """Loop gain over its design value that the pick law aims at for count difference DELTA."""
    return (delta / PIVOT_DELTA) ** (1 - CORRECTION)


def _thresholds():
    """Counts where the settings on either side are equally far inside GAIN_LIMITS of the law."""
    low, high = GAIN_LIMITS
    centres = [design_delta(setting * PUMP_GAIN_TT) for setting in SETTINGS_UA]
    return tuple(round(law_delta(math.sqrt(centres[index] * centres[index + 1] * low * high)))
                 for index in range(len(centres) - 2, -1, -1))


THRESHOLDS = _thresholds()


# GAIN CHECK
# The pump runs at FIXED_SETTING from the tracked bias. The gain count stays as a check: a count
# below CHECK_LOW (a ring slower to tune than the tracked current allows for) takes the next
# setting up, and a count above CHECK_HIGH the next setting down. The bounds are the narrowest that
# leave every point of the committed sets at FIXED_SETTING with the count's error, 150 to 367 over
# the three corners (scripts/gain_law_survey.py --check --search, model). Inside them the count
# can't tell a slow ring from the hot ss ring's low count, so the check catches only a gain
# outside the range the corners reach.
FIXED_SETTING = 1
CHECK_LOW = 150
CHECK_HIGH = 368


def check(delta):
    """Setting for count difference DELTA under the gain check."""
    if isinstance(delta, bool) or not isinstance(delta, int) or delta < 0:
        raise ValueError(f"count difference {delta!r} must be a whole number of edges, 0 or more")
    if delta < CHECK_LOW:
        return FIXED_SETTING + 1
    if delta > CHECK_HIGH:
        return FIXED_SETTING - 1
    return FIXED_SETTING


def ratio_of(n, m):
    if (n, m) not in RATIOS:
        raise ValueError(f"N = {n}, m = {m} is not one of the 13 ratios")
    return n + m / 4


def delta_count(f_lo, f_hi, n, m):
    """DIV edges in GAIN_CYCLES REF cycles at VHI minus the same at VLO."""
    ratio = ratio_of(n, m)
    for frequency in (f_lo, f_hi):
        if not (isinstance(frequency, (int, float)) and math.isfinite(frequency)
                and frequency > 0):
            raise ValueError(f"frequency {frequency!r} must be a positive number of Hz")
    window = GAIN_CYCLES / F_REF
    return math.floor(f_hi * window / ratio) - math.floor(f_lo * window / ratio)


def pick(delta):
    """Setting for count difference DELTA: the lowest gain takes the largest current."""
    if isinstance(delta, bool) or not isinstance(delta, int) or delta < 0:
        raise ValueError(f"count difference {delta!r} must be a whole number of edges, 0 or more")
    return len(SETTINGS_UA) - 1 - bisect_right(THRESHOLDS, delta)


def loop_gain(setting, f_lo, f_hi, n, m, vlo, vhi, vdd, pump_gain=PUMP_GAIN_TT):
    """Icp*R*Kvco/(N + m/4) at SETTING over its design value, Icp*R following VDD."""
    kvco = (f_hi - f_lo) / (vhi - vlo)
    icp = SETTINGS_UA[setting] * pump_gain * 1e-6 * vdd / NOMINAL_VDD
    return icp * kvco / ratio_of(n, m) / (DESIGN_ICP_KVCO / DESIGN_RATIO)


# SYSTEMVERILOG INCLUDE
def include_text():
    lines = [
        "// Gain count timing and pump setting thresholds, generated by model/icp_table.py.",
        "",
        f"localparam int ICP_GAIN_CYCLES = {GAIN_CYCLES};",
        f"localparam int ICP_LEVEL_SETTLE = {LEVEL_SETTLE_CYCLES};",
        "",
        "// setting 3 below THRESHOLD0, 2 below THRESHOLD1, 1 below THRESHOLD2, else 0",
    ]
    for index, threshold in enumerate(THRESHOLDS):
        lines.append(f"localparam int ICP_THRESHOLD{index} = {threshold};")
    lines += [
        "",
        "// gain check: the fixed setting inside CHECK_LOW to CHECK_HIGH, one up below, one down above",
        f"localparam int ICP_FIXED_SETTING = {FIXED_SETTING};",
        f"localparam int ICP_CHECK_LOW = {CHECK_LOW};",
        f"localparam int ICP_CHECK_HIGH = {CHECK_HIGH};",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pump settings and the gain-count thresholds.")
    parser.add_argument("--out", default=str(INCLUDE))
    args = parser.parse_args(argv)
    Path(args.out).write_text(include_text())
    print(f"settings {SETTINGS_UA} uA, thresholds {THRESHOLDS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
