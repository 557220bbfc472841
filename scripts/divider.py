import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as waveform  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PHASES = ["P0", "P90", "P180", "P270"]
SELECTS = ["gray1", "gray0", "gray1_b", "gray0_b"]
WAVES = PHASES + ["CKSEL", "DIV"] + [f"xphsel.{name}" for name in SELECTS]
GRAY_TO_POINTER = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}

CORNERS = {
    "tt": dict(corner="tt", vdd=1.2, temp=27),
    "ss": dict(corner="ss", vdd=1.14, temp=125),
    "ff": dict(corner="ff", vdd=1.26, temp=-40),
    "ss_cold": dict(corner="ss", vdd=1.14, temp=-40),
    "ff_hot": dict(corner="ff", vdd=1.14, temp=125),
}

RATIOS = [(n, m) for n in range(9, 13) for m in range(4) if n + m / 4 <= 12.0]


class DividerError(RuntimeError):
    pass


# EDGES

def _checked(time, value):
    try:
        return waveform.checked(time, value)
    except waveform.MeasureError as garbled:
        raise DividerError(str(garbled)) from garbled


def edges(time, value, level, rising=True):
    """Times where VALUE crosses LEVEL upwards (or downwards), interpolated."""
    try:
        return waveform.crossings(time, value, level, "rise" if rising else "fall")
    except waveform.MeasureError as garbled:
        raise DividerError(str(garbled)) from garbled


# COUNTS

def cycles_per_period(vco_rises, div_rises):
    """Rising VCO edges inside each DIV period, one count per period."""
    vco_rises = np.asarray(vco_rises, dtype=float)
    div_rises = np.asarray(div_rises, dtype=float)
    if div_rises.size < 2:
        raise DividerError("fewer than two DIV edges, so no period to count")
    if vco_rises.size == 0:
        raise DividerError("no VCO edges")
    if vco_rises[0] > div_rises[0] or vco_rises[-1] < div_rises[-1]:
        raise DividerError("VCO edges do not cover the DIV periods")
    placed = np.searchsorted(vco_rises, div_rises, side="left")
    return [int(count) for count in np.diff(placed)]


def ratio_errors(counts, n, m):
    """What is wrong with the counts of consecutive DIV periods for ratio N + m/4."""
    if len(counts) < 8:
        raise DividerError(f"{len(counts)} periods counted, eight needed")
    problems = []
    average = sum(counts[:8]) / 8
    if abs(average - (n + m / 4)) > 1e-9:
        problems.append(f"average {average} VCO cycles, expected {n + m / 4}")
    for index in range(len(counts) - 4):
        if counts[index] != counts[index + 4]:
            problems.append(f"period {index + 4} counts {counts[index + 4]}, "
                            f"four periods earlier {counts[index]}")
            break
    return problems


# GLITCHES

def short_pulses(rises, falls, shortest):
    """Pulses, high or low, narrower than SHORTEST, as (start, width) pairs."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size == 0 or falls.size == 0:
        raise DividerError("the clock never toggles")
    merged = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    for (_, first), (_, second) in zip(merged, merged[1:]):
        if first == second:
            raise DividerError("two rises or two falls in a row")
    return [(start, end - start) for (start, _), (end, _) in zip(merged, merged[1:])
            if end - start < shortest]


# SELECT MARGINS

def advances(time, high, low, level):
    """Pointer steps from one Gray select pair, as (time, from, to).

    HIGH and LOW are the two select bits (pointer 0..3 is 00, 01, 11, 10). Each
    crossing of either bit is one step. The other bit is read at the crossing.
    """
    time, high = _checked(time, high)
    _, low = _checked(time, low)
    steps = []
    for moving, still, moving_is_low in ((low, high, True), (high, low, False)):
        for rising in (True, False):
            for when in edges(time, moving, level, rising):
                other = int(np.interp(when, time, still) > level)
                before = 0 if rising else 1
                bits = (other, before) if moving_is_low else (before, other)
                after_bits = (other, 1 - before) if moving_is_low else (1 - before, other)
                steps.append((float(when), GRAY_TO_POINTER[bits], GRAY_TO_POINTER[after_bits]))
    steps.sort()
    for when, old, new in steps:
        if new != (old + 1) % 4:
            raise DividerError(f"pointer steps from {old} to {new} at {when:.4e} s")
    return steps


def window_margins(steps, rises, falls):
    """Time from the window opening to each step, and from the step to the window closing.

    The window of a step from k is the fall of P(k+1) to the next rise of Pk.
    RISES and FALLS hold the edge times of P0, P90, P180, P270 in that order.
    A negative value means the step left its window.
    """
    if len(rises) != 4 or len(falls) != 4:
        raise DividerError("four phases needed")
    if not steps:
        raise DividerError("no pointer step to measure")
    margins = []
    for when, old, _ in steps:
        opening = np.asarray(falls[(old + 1) % 4], dtype=float)
        closing = np.asarray(rises[old], dtype=float)
        earlier = opening[opening <= when]
        if earlier.size == 0:
            raise DividerError(f"no window opening before the step at {when:.4e} s")
        start = earlier[-1]
        later = closing[closing > start]
        if later.size == 0:
            raise DividerError(f"no window closing after {start:.4e} s")
        margins.append((when - start, later[0] - when))
    return margins


# DECK

def deck(n, m, corner="tt", vdd=1.2, temp=27, freq=587.5e6):
    period = 1 / freq
    release = 2 * period
    stop = release + (n + 3) * period + 9 * (n + m / 4) * period
    stdcell = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    ratio_pins = [(n >> bit) & 1 for bit in (3, 2, 1, 0)] + [(m >> bit) & 1 for bit in (1, 0)]
    level = {1: "tie_high", 0: "tie_low"}
    n3, n2, n1, n0, m1, m0 = (level[bit] for bit in ratio_pins)
    lines = [
        f"divider ratio {n}+{m}/4 at {corner}",
        spice.corner_header(corner, vdd, temp),
        f".include {stdcell}",
        f".include {ROOT / 'cells/dravik_phsel.spice'}",
        f".include {ROOT / 'cells/dravik_counter.spice'}",
        ".options method=trap",
        "",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "",
        "* TAP BUFFERS",
        "* Sine sources squared by two kit inverters give the taps real edges and",
        "* leave the solver no breakpoints, which would triple the time points.",
    ]
    for index, name in enumerate(PHASES):
        lines += [
            f"vsrc{index} sine{index} 0 SIN({{vdd/2}} {{vdd/2}} {freq:.6e} 0 0 {-90 * index})",
            f"xpre{index} pre{index} sine{index} VDD VSS sg13g2_inv_1",
            f"xtap{index} {name} pre{index} VDD VSS sg13g2_inv_4",
            f"cw{index} {name} VSS 8f",
        ]
    lines += [
        "",
        "* CONTROLS",
        f"vreset reset_src 0 PWL(0 0 {release:.6e} 0 {release + 60e-12:.6e} {{vdd}})",
        "xreset RSTB reset_src VDD VSS sg13g2_buf_1",
        "xhigh tie_high VDD VSS sg13g2_tiehi",
        "xlow tie_low VDD VSS sg13g2_tielo",
        "",
        "* DIVIDER",
        f"xphsel VDD VSS RSTB P0 P90 P180 P270 {m1} {m0} TC CKSEL dravik_phsel",
        f"xcount VDD VSS RSTB CKSEL {n3} {n2} {n1} {n0} TC DIV dravik_counter",
        "cw_cksel CKSEL VSS 4f",
        "cw_div DIV VSS 12f",
        "xdetector det_q det_qb DIV tie_low tie_high VDD VSS sg13g2_dfrbp_1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran 5p {stop:.6e} 0 {period / 50:.4e}",
        "wrdata waves.txt " + " ".join(WAVES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), release


# CASES

def run_case(n, m, corner_name="tt", freq=587.5e6, folder=None):
    """Simulate one ratio at one corner and measure it."""
    setting = CORNERS[corner_name]
    folder = Path(folder or ROOT / "build/divider" / f"{corner_name}_{n}_{m}")
    text, release = deck(n, m, setting["corner"], setting["vdd"], setting["temp"], freq)
    spice.run(text, folder, "divider")
    waves = spice.read_wrdata(folder / "waves.txt", WAVES)
    return measure(waves, n, m, setting["vdd"], freq, release)


def measure(waves, n, m, vdd, freq, release):
    """Counts, CKSEL glitches, select margins and DIV high time after reset."""
    level = vdd / 2
    period = 1 / freq
    time = waves["time"]
    rises = [edges(time, waves[name], level, True) for name in PHASES]
    falls = [edges(time, waves[name], level, False) for name in PHASES]

    div_rises = edges(time, waves["DIV"], level, True)
    div_rises = div_rises[div_rises > release]
    if div_rises.size < 10:
        raise DividerError(f"only {div_rises.size} DIV edges after reset, ten needed")
    window = div_rises[1:10]
    counts = cycles_per_period(rises[0], window)

    div_falls = edges(time, waves["DIV"], level, False)
    high_times = [div_falls[div_falls > rise][0] - rise for rise in window[:-1]]

    cksel_rises = edges(time, waves["CKSEL"], level, True)
    cksel_falls = edges(time, waves["CKSEL"], level, False)
    glitches = short_pulses(cksel_rises[cksel_rises > release],
                            cksel_falls[cksel_falls > release], period / 4)

    margins = []
    steps_in_window = 0
    for high_name, low_name in (("gray1", "gray0"), ("gray1_b", "gray0_b")):
        high_wave = waves[f"xphsel.{high_name}"]
        low_wave = waves[f"xphsel.{low_name}"]
        if high_name.endswith("_b"):
            high_wave, low_wave = vdd - high_wave, vdd - low_wave
        steps = [step for step in advances(time, high_wave, low_wave, level) if step[0] > release]
        steps_in_window += sum(window[0] < step[0] < window[-1] for step in steps)
        margins += window_margins(steps, rises, falls) if steps else []

    return dict(n=n, m=m, counts=counts, problems=ratio_errors(counts, n, m),
                glitches=glitches, advances=steps_in_window // 2,
                after_opening_ps=min(a for a, _ in margins) * 1e12 if margins else None,
                before_closing_ps=min(b for _, b in margins) * 1e12 if margins else None,
                div_high_cycles=min(high_times) / period)


def run_all(cases, workers=2):
    """Run (n, m, corner) cases, at most WORKERS ngspice processes at once."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {case: pool.submit(run_case, *case) for case in cases}
        return {case: future.result() for case, future in futures.items()}


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    freq = float(sys.argv[2]) if len(sys.argv) > 2 else 587.5e6
    wanted = {float(ratio) for ratio in sys.argv[3:]}
    picked = [(n, m) for n, m in RATIOS if not wanted or n + m / 4 in wanted]
    for n, m in picked:
        result = run_case(n, m, corner, freq, ROOT / "build/divider" / f"{corner}_{freq / 1e6:.0f}_{n}_{m}")
        print(n, m, result)
