import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import counter_logic  # noqa: E402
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
PERIODS = 5
REF_FREQ = 50e6
REF_BEFORE = 1
RESET_REF = 2

# Time steps a tap period. The select margins are read from interpolated edges, so the ratio
# runs take more steps than the write and state runs, which only sample logic levels.
MARGIN_STEPS = 35
LOGIC_STEPS = 25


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
    """What is wrong with the counts of consecutive DIV periods for ratio N + m/4.

    The selector's pattern repeats every four periods, so the first four give
    the average and each later period must match the one four before it.
    """
    if len(counts) < 5:
        raise DividerError(f"{len(counts)} periods counted, five needed")
    problems = []
    average = sum(counts[:4]) / 4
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


# DECK PARTS

def _header(title, corner, vdd, temp, cells):
    stdcell = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return [
        title,
        spice.corner_header(corner, vdd, temp),
        f".include {stdcell}",
        *[f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in cells],
        ".options method=trap",
        "",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "xhigh tie_high VDD VSS sg13g2_tiehi",
        "xlow tie_low VDD VSS sg13g2_tielo",
        "",
    ]


def _clock(tag, node, freq, phase):
    """A sine squared by two kit inverters: real edges and no solver breakpoints."""
    return [
        f"vsrc{tag} sine{tag} 0 SIN({{vdd/2}} {{vdd/2}} {freq:.6e} 0 0 {phase})",
        f"xpre{tag} pre{tag} sine{tag} VDD VSS sg13g2_inv_1",
        f"xtap{tag} {node} pre{tag} VDD VSS sg13g2_inv_4",
    ]


def _steps(name, source, changes, vdd):
    """A kit buffer driving NAME from level steps (time, 0 or 1), 60 ps edges."""
    points = [(0.0, changes[0][1])]
    for when, level in changes[1:]:
        points += [(when, points[-1][1]), (when + 60e-12, level)]
    pwl = " ".join(f"{when:.6e} {level * vdd:g}" for when, level in points)
    return [f"v{source} {source} 0 PWL({pwl})", f"x{source} {name} {source} VDD VSS sg13g2_buf_1"]


def _pins(n, m):
    return [(n >> bit) & 1 for bit in (3, 2, 1, 0)] + [(m >> bit) & 1 for bit in (1, 0)]


def _control(stop, period, steps, waves):
    # The first Newton attempt at the operating point never converges on the latches, so the
    # solver goes straight to gmin stepping.
    return [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "option noopiter",
        f"tran 5p {stop:.6e} 0 {period / steps:.4e}",
        "wrdata waves.txt " + " ".join(waves),
        ".endc",
        ".end",
        "",
    ]


def _divider(n_pins, m_pins):
    return [
        "* DIVIDER",
        f"xphsel VDD VSS RSTB P0 P90 P180 P270 {m_pins} TC CKSEL dravik_phsel",
        f"xcount VDD VSS RSTB CKSEL {n_pins} TC DIV dravik_counter",
        "* CKSEL and TC run 20 um between selector and counter, DIV 60 um to the detector",
        "cw_cksel CKSEL VSS 4f",
        "cw_tc TC VSS 4f",
        "cw_div DIV VSS 12f",
        "xdetector det_q det_qb DIV tie_low tie_high VDD VSS sg13g2_dfrbp_1",
    ]


def _taps(freq):
    lines = ["* TAP BUFFERS",
             "* The sines start 45 degrees off their crossings, so that no tap inverter",
             "* sits at its threshold in the operating point, which fails at ss and -40 C.",
             "* Each tap carries 40 um of wire to the selector."]
    for index, name in enumerate(PHASES):
        lines += _clock(index, name, freq, -90 * index - 45) + [f"cw{index} {name} VSS 8f"]
    return lines + [""]


# RUN LENGTHS

def first_div(n, reset_cycles=2):
    """CKSEL rises from the release of RSTB up to the one that first raises DIV, at switch level."""
    samples = counter_logic.run(counter_logic.counter(), n, counter_logic.states()[0],
                                reset_cycles + 2 * n, reset_cycles)
    levels = [div for _, div in samples]
    for index in range(reset_cycles, len(levels)):
        if levels[index] and not levels[index - 1]:
            return index - reset_cycles + 1
    raise DividerError(f"DIV never rises after reset at N = {n}")


def _stop(release, n, m, periods, period):
    """Run end: counted DIV periods, plus a period for CKSEL's phase and one for the last window."""
    return release + (first_div(n) + 2 + periods * (n + m / 4)) * period


# DECKS

def deck(n, m, corner="tt", vdd=1.2, temp=27, freq=587.5e6, periods=PERIODS, steps=MARGIN_STEPS):
    period = 1 / freq
    release = 2 * period
    stop = _stop(release, n, m, periods, period)
    level = {1: "tie_high", 0: "tie_low"}
    pins = [level[bit] for bit in _pins(n, m)]
    lines = _header(f"divider ratio {n}+{m}/4 at {corner}", corner, vdd, temp,
                    ["dravik_phsel", "dravik_counter"])
    lines += _taps(freq)
    lines += ["* CONTROLS", *_steps("RSTB", "reset_src", [(0, 0), (release, 1)], vdd), ""]
    lines += _divider(" ".join(pins[:4]), " ".join(pins[4:]))
    return "\n".join(lines + _control(stop, period, steps, WAVES)), release


def change_deck(before, after, corner="tt", vdd=1.2, temp=27, freq=587.5e6, periods=PERIODS,
                steps=LOGIC_STEPS):
    """Ratio BEFORE, then AFTER written as the control logic does it.

    The ratio pins change on a reference edge that also pulls RSTB low, and RSTB
    is released RESET_REF reference edges later.
    """
    period = 1 / freq
    write = (REF_BEFORE + 1) / REF_FREQ
    release = write + RESET_REF / REF_FREQ
    stop = _stop(release, *after, periods, period)
    first, second = _pins(*before), _pins(*after)
    names = ["N3", "N2", "N1", "N0", "M1", "M0"]
    lines = _header(f"divider ratio change {before} to {after} at {corner}", corner, vdd, temp,
                    ["dravik_phsel", "dravik_counter"])
    lines += _taps(freq)
    lines += ["* CONTROLS", "* Edges fall on the 50 MHz reference grid, as the control logic drives them."]
    lines += _steps("RSTB", "reset_src",
                    [(0, 0), (2 * period, 1), (write, 0), (release, 1)], vdd)
    for name, old, new in zip(names, first, second):
        lines += _steps(name, f"{name.lower()}_src", [(0, old), (write, new)], vdd)
    lines += [""] + _divider("N3 N2 N1 N0", "M1 M0")
    return "\n".join(lines + _control(stop, period, steps, WAVES)), write, release


def state_deck(n, starts, corner="tt", vdd=1.2, temp=27, freq=587.5e6, steps=LOGIC_STEPS):
    """One counter for each starting state, all clocked alike from their own CKSEL driver.

    Each counter starts from its state by .ic with CKSEL low and runs 2N + 3 cycles.
    """
    period = 1 / freq
    stop = (2 * n + 3.5) * period
    level = {1: "tie_high", 0: "tie_low"}
    pins = " ".join(level[bit] for bit in _pins(n, 0)[:4])
    lines = _header(f"counter from {len(starts)} states at N = {n} at {corner}", corner, vdd, temp,
                    ["dravik_counter"])
    lines += ["* COUNTERS",
              "* Kit inverters stand in for the selector's TC input and the detector's",
              "* clock pin. CKSEL and TC carry 20 um of wire, DIV 60 um."]
    waves = []
    for index, start in enumerate(starts):
        lines += _clock(f"c{index}", f"ck{index}", freq, -90)
        lines += [
            f"cw_ck{index} ck{index} VSS 4f",
            f"xcount{index} VDD VSS tie_high ck{index} {pins} tc{index} div{index} dravik_counter",
            f"xsel{index} sel{index} tc{index} VDD VSS sg13g2_inv_1",
            f"cw_tc{index} tc{index} VSS 4f",
            f"xdet{index} det{index} div{index} VDD VSS sg13g2_inv_1",
            f"cw_div{index} div{index} VSS 12f",
            ".ic " + " ".join(f"v(xcount{index}.{node})={bit * vdd:g}" for node, bit in start.items()),
        ]
        waves += [f"ck{index}", f"tc{index}", f"div{index}"]
    return "\n".join(lines + _control(stop, period, steps, waves)), waves


# CASES

def _setting(corner_name):
    if corner_name not in CORNERS:
        raise DividerError(f"no corner {corner_name}")
    return CORNERS[corner_name]


def run_case(n, m, corner_name="tt", freq=587.5e6, folder=None):
    """Simulate one ratio at one corner and measure it."""
    setting = _setting(corner_name)
    folder = Path(folder or ROOT / "build/divider" / f"{corner_name}_{n}_{m}")
    text, release = deck(n, m, setting["corner"], setting["vdd"], setting["temp"], freq)
    spice.run(text, folder, "divider")
    waves = spice.read_wrdata(folder / "waves.txt", WAVES)
    return measure(waves, n, m, setting["vdd"], freq, release)


def run_change(before, after, corner_name="tt", freq=587.5e6, folder=None):
    """Simulate a ratio write through RSTB and count the periods after the release."""
    setting = _setting(corner_name)
    name = f"{corner_name}_{before[0]}_{before[1]}_to_{after[0]}_{after[1]}"
    folder = Path(folder or ROOT / "build/divider" / name)
    text, _, release = change_deck(before, after, setting["corner"], setting["vdd"],
                                   setting["temp"], freq)
    spice.run(text, folder, "divider")
    waves = spice.read_wrdata(folder / "waves.txt", WAVES)
    return measure_change(waves, setting["vdd"], freq, release)


def run_states(n, starts, corner_name="tt", freq=587.5e6, folder=None):
    """Simulate the counter alone from each starting state and read TC and DIV each cycle."""
    setting = _setting(corner_name)
    folder = Path(folder or ROOT / "build/divider" / f"states_{corner_name}_{freq / 1e6:.0f}_{n}")
    text, waves_names = state_deck(n, starts, setting["corner"], setting["vdd"],
                                   setting["temp"], freq)
    spice.run(text, folder, "counter")
    waves = spice.read_wrdata(folder / "waves.txt", waves_names)
    return [measure_states(waves, index, n, setting["vdd"], freq) for index in range(len(starts))]


def start_states(n):
    """Starting states of the counter for the simulated cases at N.

    The Johnson count plus the high count index a Latin square, so each N takes
    one state of every high count and the four lengths together take all 16.
    The cleared state, which is furthest from its terminal count, is added at
    every N.
    """
    chosen = [state for index, state in enumerate(counter_logic.states())
              if index == 0 or (index % 4 + index // 4) % 4 == n - 9]
    return chosen


def measure(waves, n, m, vdd, freq, release, periods=PERIODS):
    """Counts, CKSEL glitches, select margins and DIV high time after reset."""
    level = vdd / 2
    period = 1 / freq
    time = waves["time"]
    rises = [edges(time, waves[name], level, True) for name in PHASES]
    falls = [edges(time, waves[name], level, False) for name in PHASES]

    div_rises = edges(time, waves["DIV"], level, True)
    div_rises = div_rises[div_rises > release]
    if div_rises.size < periods + 1:
        raise DividerError(f"only {div_rises.size} DIV edges after reset, {periods + 1} needed")
    window = div_rises[:periods + 1]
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
        steps = [step for step in advances(time, high_wave, low_wave, level)
                 if release < step[0] < window[-1]]
        steps_in_window += sum(window[0] < step[0] < window[-1] for step in steps)
        margins += window_margins(steps, rises, falls) if steps else []

    return dict(n=n, m=m, periods=periods, counts=counts, problems=ratio_errors(counts, n, m),
                glitches=glitches, advances=steps_in_window // 2,
                after_opening_ps=min(a for a, _ in margins) * 1e12 if margins else None,
                before_closing_ps=min(b for _, b in margins) * 1e12 if margins else None,
                div_high_cycles=min(high_times) / period)


def measure_change(waves, vdd, freq, release, periods=PERIODS):
    """Counts of the first PERIODS DIV periods after RSTB rises, and the glitches on the way."""
    level = vdd / 2
    period = 1 / freq
    time = waves["time"]
    vco = edges(time, waves["P0"], level, True)
    div_rises = edges(time, waves["DIV"], level, True)
    div_falls = edges(time, waves["DIV"], level, False)
    after = div_rises[div_rises > release]
    if after.size < periods + 1:
        raise DividerError(f"only {after.size} DIV edges after the release, {periods + 1} needed")
    cksel_rises = edges(time, waves["CKSEL"], level, True)
    cksel_falls = edges(time, waves["CKSEL"], level, False)
    return dict(counts=cycles_per_period(vco, after[:periods + 1]),
                first_cycles=(after[0] - release) / period,
                glitches=short_pulses(cksel_rises[cksel_rises > release],
                                      cksel_falls[cksel_falls > release], period / 4),
                div_glitches=short_pulses(after, div_falls[div_falls > release], 2 * period))


# STATE RUNS

def sample_bits(time, wave, moments, vdd):
    """Logic levels of WAVE at MOMENTS, and how many lay within 0.2 VDD of VDD/2."""
    time, wave = _checked(time, wave)
    moments = np.asarray(moments, dtype=float)
    if moments.size == 0:
        raise DividerError("no moments to sample")
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise DividerError("a sample lies outside the waveform")
    values = np.interp(moments, time, wave)
    unclear = int(np.sum(np.abs(values - vdd / 2) < 0.2 * vdd))
    return [int(value > vdd / 2) for value in values], unclear


def measure_states(waves, index, n, vdd, freq):
    """TC as each CKSEL rise samples it and DIV at the fall after, for counter INDEX."""
    level = vdd / 2
    time = waves["time"]
    rises = edges(time, waves[f"ck{index}"], level, True)
    falls = edges(time, waves[f"ck{index}"], level, False)
    rises = rises[rises < falls[-1]] if falls.size else rises[:0]
    if rises.size < 2 * n + 1:
        raise DividerError(f"only {rises.size} clock cycles, {2 * n + 1} needed")
    middles = [falls[falls > rise][0] for rise in rises]
    terminal, unclear_tc = sample_bits(time, waves[f"tc{index}"], rises, vdd)
    div, unclear_div = sample_bits(time, waves[f"div{index}"], middles, vdd)
    samples = list(zip(terminal, div))
    first = counter_logic.first_terminal(samples)
    div_rises = edges(time, waves[f"div{index}"], level, True)
    div_falls = edges(time, waves[f"div{index}"], level, False)
    return dict(first=first, spacing=counter_logic.terminal_spacing(samples),
                div_runs=counter_logic.div_runs(samples, first - 1) if first else [],
                unclear=unclear_tc + unclear_div, cycles=len(samples),
                div_glitches=short_pulses(div_rises, div_falls, 2 / freq))


def run_all(jobs, workers=2):
    """Run {key: (function, arguments)} jobs, at most WORKERS ngspice processes at once.

    Each key maps to its result, or to the exception its job raised, so that one
    failed deck fails only its own cases.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in jobs.items()}
        outcomes = {}
        for key, future in futures.items():
            try:
                outcomes[key] = future.result()
            except Exception as failure:  # noqa: BLE001
                outcomes[key] = failure
        return outcomes


def outcome(outcomes, key):
    """The result of KEY from run_all, raising what its job raised."""
    value = outcomes[key]
    if isinstance(value, Exception):
        raise value
    return value


def main():
    import argparse

    parser = argparse.ArgumentParser(description='divider benches: the selector and counter at each ratio, from each counter state, and across a ratio write')
    parser.add_argument("kind", choices=["ratio", "states", "change"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--freq", type=float, default=587.5e6)
    parser.add_argument("--n", type=int, nargs="*", default=list(counter_logic.LENGTHS))
    parser.add_argument("--ratio", type=float, nargs="*", default=[])
    options = parser.parse_args()
    tag = f"{options.corner}_{options.freq / 1e6:.0f}"
    if options.kind == "ratio":
        wanted = set(options.ratio)
        for n, m in RATIOS:
            if not wanted or n + m / 4 in wanted:
                folder = ROOT / "build/divider" / f"{tag}_{n}_{m}"
                print(n, m, run_case(n, m, options.corner, options.freq, folder))
    elif options.kind == "states":
        for n in options.n:
            folder = ROOT / "build/divider" / f"states_{tag}_{n}"
            for start, result in zip(start_states(n), run_states(n, start_states(n), options.corner,
                                                                 options.freq, folder)):
                print(n, start, result)
    else:
        before, after = (divmod(round(4 * ratio), 4) for ratio in options.ratio)
        print(before, after, run_change(before, after, options.corner, options.freq))


if __name__ == "__main__":
    main()
