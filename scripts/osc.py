import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "top" / "dravik_core.spice"
CELLS = ("dravik_bias", "dravik_icpbias", "dravik_ldo", "dravik_ring", "dravik_phsel", "dravik_counter", "dravik_outbuf")
LADDER = ["vlo", "vpre", "vhi"]
TAPS = ("p0", "p90", "p180", "p270")
PAIRS = tuple(f"n{k}" for k in range(1, 5))
RING_NODES = tuple(f"xring.{pair}{side}" for pair in PAIRS for side in ("", "b"))
# Nets of the core in this circuit, with the wire loads that the core puts on them
LOADED = ("P0", "P90", "P180", "P270", "PCLK", "CKSEL", "TC", "VREG", "VCTRL", "VLO", "VPRE", "VHI",
          "IB_CP", "IB_LDO", "IB_WC", "EN_LDO", "IBT")
START_BANDS = (0, 63)
# A start within the row's 50 ns still shows the four settled half cycles that the measurement
# asks for before the run ends at 60 ns; a later start gets no figure.
START_NS = 60
PROBE_NS = 30
EN_NS = 1
RELEASE_NS = 2
# Each pair must reach this difference, about two thirds of the lowest VREG, to count as started
START_SWING = 0.6
SPACING_RATIO = (11, 1)
# The counter leaves reset at 2 ns and gives its first rising DIV edge near 9.4 ns, and the selector
# takes the next tap at each falling DIV edge. A window to 40 periods after the run-in holds four
# rising DIV edges, and each of the four taps for at least eight periods.
SPACING_PERIODS = 40
SPACING_SKIP = 2
SPACING_RUN_IN_NS = 4
RUN_IN_NS = 10
SETTLE_PERIODS = 0.4
MEASURE_PERIODS = 1.3
FIRST_MARGIN = 1.15
NEXT_MARGIN = 1.08
# A 50 ps ceiling with trtol 4 reads about 0.8 % slow at 1 GHz and 0.15 % slow at 280 MHz
# against a 10 ps step, at half the cost of trtol 2. The error is smooth across bands, so the
# step and overlap rows barely see it, and it is on the safe side for fmax.
TMAX = "50p"
TRTOL = 4
OPTIONS = f"method=trap trtol={TRTOL}"
RETRIES = 3
# A code change of three bits or more (a carry into bit 2 and up) leaves the ring slow for about
# a period while the newly connected capacitors' floating plates discharge, so those bands settle
# for one more period for every bit past the second.
CARRY_PERIODS = 1.0


@dataclass(frozen=True)
class Timing:
    """Simulator options, step ceiling, and a band sweep's settling and measuring spans in periods."""

    options: str = OPTIONS
    tmax: str = TMAX
    settle: float = SETTLE_PERIODS
    measure: float = MEASURE_PERIODS
    carry: float = CARRY_PERIODS
    # With STEPS set, a sweep's ceiling is its shortest planned period over STEPS, at most TMAX.
    steps: float = 0.0
    # .nodeset lines that start the operating point near an earlier run's
    nodeset: str = ""
    # With RING set, a band is timed on the ring's eight phases, and each tap's duty on one high
    # interval, so its window needs 1.125 periods where the four taps' rising edges need 1.25.
    ring: bool = False


# A looser truncation error under a 30 ps ceiling runs the fast bands about twice as fast as trtol 4
# under 50 ps. Each sweep's ceiling keeps its fastest band at 30 steps a period, where the looser
# error alone would read band 63 2.5 % slow at tt.
QUICK = Timing("method=trap trtol=7 reltol=3e-3", "50p", settle=0.25, carry=0.5, steps=30)
SPACING_TMAX = "30p"
# The probes only plan the sweeps, and the start-up runs time a swing to a tenth of a
# nanosecond, so both take the looser error without the tighter ceiling.
PLAN = Timing(QUICK.options)
# Band 0 runs near 150 MHz at ss, 125 C and VLO, and its probe must hold three periods past the kick.
PLAN_PROBE_NS = {0: 30, 63: 15}
# Band 0's period is about 3.5 times band 63's, so its probe and start-up runs take twice the
# ceiling. Its start at tt and -40 C reads 19.75 ns under 100 ps, 19.67 ns under 50 ps and 19.69 ns
# under 25 ps.
PLAN_TMAX = {0: "100p", 63: PLAN.tmax}
PROBED_MARGIN = 1.02
# The VHI and VPRE plans come from measured periods and run 0.4 to 1.5 % long at tt.
MEASURED_MARGIN = 1.0
# VHI is planned from VLO's measured periods scaled to its own probe of band 63. The ratio of the
# two periods falls by about 2.5 % from band 0 to band 63, so the slow bands are planned long.
PROBES = (("VLO", 0), ("VLO", 63), ("VHI", 63))
# Each sweep runs in a slow and a fast part under ceilings of their fastest planned periods over
# 30, so the slow bands take fewer steps. The parts share a band, and every step and overlap is
# taken from a pair of bands in one part, since the ceiling's error jumps by up to 0.8 % between them.
PART_NAMES = ("slow", "fast")
# The slow part's ceiling may pass 50 ps, since the error follows the steps a period.
SWEEP = replace(QUICK, tmax="100p", measure=1.17, ring=True)
# Independent runs go side by side, one thread and one folder each. Bench model calls tuning
# with its own small pool, and this bench adds the start-up runs beside the sweeps.
TUNING_WORKERS = 2
BENCH_WORKERS = 3


def corner():
    env = os.environ
    if "SIGNOFF_HEADER" in env:
        return (float(env["SIGNOFF_VDD"]), Path(env["SIGNOFF_DIR"]),
                Path(env["SIGNOFF_HEADER"]).read_text(), f".include {env['SIGNOFF_NETLIST']}\n")
    cells = "".join(f".include {ROOT}/cells/{name}.spice\n" for name in CELLS)
    folder = ROOT / "build/osc"
    return 1.2, folder, spice.corner_header("tt", 1.2, 27), cells


def core_loads(nets):
    """Wire loads of NETS, as top/dravik_core.spice places them."""
    found = {}
    for line in CORE.read_text().splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0].lower().startswith("cw_") and parts[1] in nets:
            found[parts[1]] = f"{parts[0]} {parts[1]} 0 {parts[3]}"
    missing = [net for net in nets if net not in found]
    if missing:
        raise spice.SpiceError(f"{CORE} has no wire load on {', '.join(missing)}")
    return "\n".join(found[net] for net in nets)


def static_input(name, high, vdd):
    """A level into NAME through a kit inverter."""
    return f"V{name}S {name}S 0 {0 if high else vdd}\nX{name} {name} {name}S VDD 0 sg13g2_inv_1"


def spine(start="OUT", sections=5):
    """The 1 pF clock spine as five RC sections."""
    lines, node = [], start
    for index in range(1, sections + 1):
        lines += [f"RSP{index} {node} SP{index} 20", f"CSP{index} SP{index} 0 200f"]
        node = f"SP{index}"
    return "\n".join(lines)


def circuit(vdd, header, cells, control, bits, kick, enable=None, divider=None, options=OPTIONS):
    """Bias, regulator and ring with the core's tap loads.

    ENABLE is a source for ENS, the input of the regulator's enable inverter, and DIVIDER a ratio
    (N, m) that runs the counter so the selector rotates as in the loop. Without it the selector
    holds pointer 0, as at an integer ratio.
    """
    stdcells = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    bit_lines = "\n".join(
        f"VBS{i} BS{i} 0 {bits[i]}\nXBD{i} B{i} BS{i} VDD 0 sg13g2_inv_1" for i in range(5, -1, -1))
    n, m = divider or (0, 0)
    # The counter's dynamic nodes stall the operating point unless it starts in reset.
    selector = [f"VRSTBS RSTBS 0 PWL(0 {vdd} {RELEASE_NS}n {vdd} {RELEASE_NS + 0.05}n 0)",
                "XRSTB RSTB RSTBS VDD 0 sg13g2_inv_1",
                static_input("M1", m >> 1 & 1, vdd), static_input("M0", m & 1, vdd)]
    if divider:
        selector += [static_input(f"N{i}", n >> i & 1, vdd) for i in range(3, -1, -1)]
        selector.append("xcount VDD 0 RSTB CKSEL N3 N2 N1 N0 TC DIV dravik_counter")
    else:
        selector.append(static_input("TC", False, vdd))
    loaded = LOADED + ("DIV",) if divider else LOADED
    return f"""* osc bench
{header}
.include {stdcells}
{cells}
* The MIM plates behind open band switches float at -40 C, where the switches barely leak, and
* stall the operating point. A 1 TOhm shunt on every node fixes them and is far too weak to matter.
.options {options} rshunt=1e12
VDD VDD 0 {vdd}
.nodeset v(VLO)={0.554 * vdd:.4f} v(VPRE)={0.583 * vdd:.4f} v(VHI)={0.6125 * vdd:.4f}

* BIAS
xbias VDD 0 VDD VLO VPRE VHI IB_CP IB_LDO IB_WC dravik_bias
XMDCP IB_CP IB_CP VDD VDD sg13_lv_pmos w=12u l=2u
XMDWC IB_WC IB_WC VDD VDD sg13_lv_pmos w=12u l=2u

* CONTROL
{control}
XRCT VSRC VCTRL 0 rppd w=1u l=38u
XCCT VCTRL 0 cap_cmim w=10u l=10u

* REGULATOR
{enable or "VENS ENS 0 0"}
XEN EN_LDO ENS VDD 0 sg13g2_inv_1
xldo VDD 0 EN_LDO IB_LDO VCTRL VREG dravik_ldo

* PUMP BIAS
* The tracked leg draws its 15 to 23 uA from VREG, as in the core, into the pump's tracked diode.
xicpbias VREG 0 IBT dravik_icpbias
XMDIBT IBT IBT VDD VDD sg13_lv_pmos w=4u l=8u m=41

* BAND INPUTS
{bit_lines}

* RING
xring VREG VDD 0 B5 B4 B3 B2 B1 B0 P0 P90 P180 P270 PCLK dravik_ring

* SELECTOR
{chr(10).join(selector)}
xphsel VDD 0 RSTB P0 P90 P180 P270 M1 M0 TC CKSEL dravik_phsel

* OUTPUT BUFFER AND SPINE
* The chain's gain stalls the operating point while PCLK sits near mid-rail, so it starts from a rail.
xout VDD 0 PCLK OUT dravik_outbuf
{spine()}
.nodeset v(PCLK)=0 v(xout.A1)={vdd} v(xout.A2)=0 v(xout.A3)={vdd} v(OUT)=0

* WIRE LOADS
{core_loads(loaded)}
{kick}
"""


def code_levels(code, vdd):
    """Source levels ahead of the inverters, so B = code."""
    return [0 if code >> i & 1 else vdd for i in range(6)]


def record(deck, folder, name, stop, vectors, timeout=3600, tmax=TMAX):
    """Run DECK for STOP seconds in FOLDER/NAME, log its analysis time and iterations, and read
    back v() of each of VECTORS."""
    folder = Path(folder) / name
    deck += f"""
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:.4e} 0 {tmax}
wrdata {name}.txt {' '.join(f'v({vector})' for vector in vectors)}
rusage time traniter tranpoints
.endc
.end
"""
    log = spice.run(deck, folder, name, timeout=timeout)
    print(f"osc: {name} {run_cost(log)}", file=sys.stderr)
    return distinct_times(spice.read_wrdata(folder / f"{name}.txt", list(vectors)))


def run_cost(log):
    """The analysis time and iterations that a run's log gives.

    Runs go side by side, so the process's CPU time of its children would mix them. ngspice's
    own analysis time is its CPU time less the netlist's parsing.
    """
    seconds = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    iterations = re.search(r"Transient iterations = (\d+)", log)
    if not (seconds and iterations):
        raise spice.SpiceError("the run's log gives no analysis time or iterations")
    return f"took {float(seconds.group(1)):.1f} s of analysis and {iterations.group(1)} iterations"


def side_by_side(pool, jobs):
    """Results of JOBS, callables without arguments, in order: on POOL, or one after another
    without one."""
    if pool is None:
        return [job() for job in jobs]
    futures = [pool.submit(job) for job in jobs]
    return [future.result() for future in futures]


def distinct_times(wave):
    """WAVE with the last point of each run of equal time stamps.

    Where ngspice cuts its step below a femtosecond, wrdata's ten digits print the same time more
    than once. A time that goes backwards is still an error.
    """
    steps = np.diff(wave["time"])
    if np.any(steps < 0):
        raise spice.SpiceError("time goes backwards in the simulation's output")
    keep = np.append(steps > 0, True)
    return {name: values[keep] for name, values in wave.items()}


def kicked(control, vdd, prefix="", control_nodes=True):
    """Ring nodes held at one instant of a cycle, with the taps on the rails that follow.

    A kick on one pair alone leaves the other stages, the selector and the output chain near
    mid-rail, where the operating point stalls at -40 C. PREFIX names the instance that holds
    the ring and its taps, such as 'xcore.'.
    """
    high = 4 / 3 * control
    ring = {"n1": high, "n1b": 0, "n2": 0, "n2b": high, "n3": high, "n3b": 0, "n4": 0, "n4b": high}
    taps = {"P0": vdd, "P180": 0, "P90": vdd, "P270": 0}
    lines = [".ic " + " ".join(f"v({prefix}xring.{node})={level:.3f}" for node, level in ring.items()),
             ".nodeset " + " ".join(f"v({prefix}{tap})={level}" for tap, level in taps.items())]
    if control_nodes:
        lines.append(f".nodeset v({prefix}VCTRL)={control:.4f} v({prefix}VREG)={high:.4f}")
    return "\n".join(lines)


def kick_lines(control, vdd, timing):
    """The kick, and the timing's nodesets for the other nodes."""
    return "\n".join(part for part in (kicked(control, vdd), timing.nodeset) if part)


def operating_point(log):
    """Node voltages (V) of the operating point that the log of a transient lists first."""
    if "Initial Transient Solution" not in log:
        raise spice.SpiceError("the log lists no operating point")
    levels = {}
    lines = log.split("Initial Transient Solution", 1)[1].splitlines()
    heading = next((index for index, line in enumerate(lines) if line.split()[:1] == ["Node"]), None)
    for line in lines[heading + 2:] if heading is not None else []:
        parts = line.split()
        if len(parts) != 2:
            break
        try:
            level = float(parts[1])
        except ValueError:
            break
        if not parts[0].endswith("#branch"):
            levels[parts[0]] = level
    if not levels:
        raise spice.SpiceError("the log's operating point lists no node")
    return levels


def held_nodes(deck):
    """Nodes that the .ic and .nodeset lines of DECK name, in lower case."""
    held = set()
    for line in deck.lower().splitlines():
        if line.startswith((".ic ", ".nodeset ")):
            held |= {term.split(")")[0] for term in line.split("v(")[1:]}
    return held


def nodesets(levels, held):
    """.nodeset lines for every node of LEVELS but HELD, eight nodes a line."""
    free = [f"v({node})={level:.6g}" for node, level in levels.items() if node not in held]
    return "\n".join(".nodeset " + " ".join(free[index:index + 8]) for index in range(0, len(free), 8))


def startup(vdd, folder, header, cells, band, timing=Timing()):
    """Start of the ring at BAND as the regulator's enable rises, VCTRL on VPRE.

    Returns the time from EN_LDO crossing half VDD until the last pair holds START_SWING.
    """
    nodes = list(RING_NODES)
    rest = ".ic " + " ".join(f"v({node})=0" for node in nodes)
    enable = f"VENS ENS 0 PWL(0 {vdd} {EN_NS}n {vdd} {EN_NS + 0.05}n 0)"
    deck = circuit(vdd, header, cells, ladder_control("VPRE"), code_levels(band, vdd),
                   rest, enable=enable, options=timing.options)
    wave = record(deck, folder, f"start{band}", START_NS * 1e-9, ["en_ldo", "vreg"] + nodes,
                  tmax=timing.tmax)
    enabled = measure.rising_edges(wave["time"], wave["en_ldo"], vdd / 2)
    if len(enabled) != 1:
        raise spice.SpiceError(f"EN_LDO rose {len(enabled)} times in the start-up run")
    return max(bands.swing_time(wave["time"], wave[f"xring.{pair}"] - wave[f"xring.{pair}b"],
                                START_SWING, enabled[0]) for pair in PAIRS)


def ladder_control(node):
    """VCTRL held on a ladder level through the filter's resistor, as PRESET holds it."""
    return f"XR{node[1:]} {node} VSRC 0 rppd w=1u l=0.5u"


def probe(vdd, folder, header, cells, band, ladder="VPRE", span=PROBE_NS, timing=Timing()):
    """Bias levels, and the frequency of BAND with VCTRL on the LADDER level, from the kicked ring."""
    deck = circuit(vdd, header, cells, ladder_control(ladder), code_levels(band, vdd),
                   kick_lines(0.583 * vdd, vdd, timing), options=timing.options)
    # The levels come from the first time point, because an operating point of its own would have
    # to find the ring's unstable balance, which stalls at ss and -40 C.
    wave = record(deck, folder, probe_name(band, ladder), span * 1e-9, ["p0"] + LADDER, tmax=timing.tmax)
    edges = measure.rising_edges(wave["time"], wave["p0"], vdd / 2)
    return [float(wave[name][0]) for name in LADDER], measure.frequency(edges, skip=1)


def probe_name(band, ladder):
    return f"probe{band}" if ladder == "VPRE" else f"probe{band}_{ladder.lower()}"


def first_periods(slow, fast):
    """Expected period of each band, straight between band 0's and band 63's measured frequencies."""
    return np.linspace(1 / slow, 1 / fast, bands.BANDS)


def spacing(vdd, folder, header, cells, band, control, timing=Timing(), periods=SPACING_PERIODS,
            skip=SPACING_SKIP, run_in=SPACING_RUN_IN_NS):
    """Worst quarter spacing at the taps (% of the period), at BAND with the divider rotating.

    The window runs from SKIP periods after RUN_IN ns to PERIODS periods after it.
    """
    deck = circuit(vdd, header, cells, f"VCT VSRC 0 {control:.5f}", code_levels(band, vdd),
                   kicked(control, vdd), divider=SPACING_RATIO, options=timing.options)
    period = 1 / (bands.TARGET_MHZ * 1e6)
    # the band nearest the target runs within half a step of it
    stop = run_in * 1e-9 + periods * period * 1.05
    wave = record(deck, folder, "spacing", stop, list(TAPS) + ["div"], tmax=timing.tmax)
    begin = run_in * 1e-9 + skip * period
    turns = measure.rising_edges(wave["time"], wave["div"], vdd / 2)
    turns = turns[turns > begin]
    if len(turns) < 4:
        raise spice.SpiceError(f"the divider gave {len(turns)} DIV edges in the window, "
                               "too few to rotate the selector through every tap")
    error = bands.spacing_error_pct(wave["time"], [wave[tap] for tap in TAPS], vdd / 2,
                                    begin, wave["time"][-1])
    frequency = bands.window_frequency(wave["time"], [wave["p0"]], vdd / 2, begin, wave["time"][-1])
    return error, frequency


def band_sources(codes, dwell, vdd, run_in):
    """PWL sources stepping through CODES, one per bit, with 50 ps edges."""
    starts = np.concatenate([[0.0], np.cumsum(dwell)[:-1]]) + run_in
    lines = []
    for i in range(6):
        points = [(0.0, code_levels(codes[0], vdd)[i])]
        for code, start in zip(codes, starts):
            level = code_levels(code, vdd)[i]
            points.append((start, points[-1][1]))
            points.append((start + 50e-12, level))
        text = " ".join(f"{t:.4e} {v:g}" for t, v in points)
        lines.append(f"VBS{i} BS{i} 0 PWL({text})")
    return starts, lines


def settle_periods(codes, timing=Timing()):
    """Settling time of each band in its own periods, longer after a carry."""
    before = [codes[0]] + list(codes[:-1])
    changed = np.array([bin(code ^ last).count("1") for last, code in zip(before, codes)])
    return timing.settle + timing.carry * np.maximum(changed - 2, 0)


def sweep(vdd, folder, header, cells, name, control, codes, periods, margin, timing=Timing()):
    """CODES in turn at one control voltage.

    Returns the frequency (MHz) of each band measured, the bands whose window held no whole cycle
    with a longer period for them, the worst duty error (%) and the taps that gave a duty.
    """
    settle = settle_periods(codes, timing)
    dwell = (settle + timing.measure) * margin * periods[codes]
    run_in = RUN_IN_NS * 1e-9
    starts, sources = band_sources(codes, dwell, vdd, run_in)
    stop = starts[-1] + dwell[-1]
    deck = circuit(vdd, header, cells, f"VCT VSRC 0 {control:.5f}", code_levels(codes[0], vdd),
                   kick_lines(control, vdd, timing), options=timing.options)
    lines = deck.splitlines()
    for i, source in enumerate(sources):
        lines = [source if line.startswith(f"VBS{i} ") else line for line in lines]
    vectors = list(TAPS) + list(RING_NODES) if timing.ring else list(TAPS)
    wave = record("\n".join(lines), folder, name, stop, vectors, timeout=3000, tmax=timing.tmax)
    taps = [wave[tap] for tap in TAPS]
    phases, level = (ring_phases(wave), 0.0) if timing.ring else (taps, vdd / 2)
    frequencies = {}
    duty_error = 0.0
    short = {}
    timed = set()
    for index, (code, start) in enumerate(zip(codes, starts)):
        begin = start + settle[index] * margin * periods[code]
        end = start + dwell[index]
        try:
            frequency = bands.window_frequency(wave["time"], phases, level, begin, end)
            duties = (high_shares(wave, vdd, begin, end, frequency) if timing.ring
                      else tap_duties(wave, vdd, begin, end))
            frequencies[code] = frequency / 1e6
        except bands.BandError:
            short[code] = seen_period(wave, vdd, start, end, periods[code])
            continue
        duty_error = max(duty_error, max(abs(duty - 50) for duty in duties.values()))
        timed.update(duties)
    return frequencies, short, duty_error, timed


def tap_duties(wave, vdd, begin, end):
    """Duty of every tap with a whole high and low interval in the window, at least one tap.

    The window is a little over a period, and the taps' edges are an eighth of a period apart,
    so some tap always has both intervals.
    """
    duties = {}
    for tap in TAPS:
        try:
            duties[tap] = bands.duty_pct(wave["time"], wave[tap], vdd / 2, begin, end)
        except bands.BandError:
            continue
    if not duties:
        raise bands.BandError(f"no tap has a whole cycle between {begin:.4e} and {end:.4e} s")
    return duties


def ring_phases(wave):
    """The ring's eight phases, each a pair difference or its negative, rising through 0 V once a cycle."""
    phases = []
    for pair in PAIRS:
        difference = wave[f"xring.{pair}"] - wave[f"xring.{pair}b"]
        phases += [difference, -difference]
    return phases


def high_shares(wave, vdd, begin, end, frequency):
    """Duty (%) of every tap with a whole high interval in the window, at least one tap, from its
    high intervals there and the band's FREQUENCY (Hz).
    """
    duties = {}
    for tap in TAPS:
        rises = measure.rising_edges(wave["time"], wave[tap], vdd / 2)
        falls = measure.falling_edges(wave["time"], wave[tap], vdd / 2)
        falls = falls[falls <= end]
        highs = [falls[falls > rise][0] - rise for rise in rises[(rises >= begin) & (rises <= end)]
                 if np.any(falls > rise)]
        if highs:
            duties[tap] = 100 * np.mean(highs) * frequency
    if not duties:
        raise bands.BandError(f"no tap has a whole high interval between {begin:.4e} and {end:.4e} s")
    return duties


def seen_period(wave, vdd, start, end, planned):
    """Period of a band whose window was too short, from the P0 edges of its whole dwell."""
    edges = measure.rising_edges(wave["time"], wave["p0"], vdd / 2)
    edges = edges[(edges > start) & (edges < end)]
    if len(edges) >= 2:
        return max(1.1 * np.diff(edges).max(), 1.5 * planned)
    return 2 * planned


def ceiling(periods, timing):
    """The time step ceiling of a sweep whose bands are planned at PERIODS."""
    if not timing.steps:
        return timing.tmax
    limit = float(timing.tmax.rstrip("p"))
    return f"{min(limit, np.min(periods) * 1e12 / timing.steps):.1f}p"


def sweep_whole(vdd, folder, header, cells, name, control, codes, periods, margin, timing):
    """Sweep CODES at one control voltage, then sweep again the bands that ran slower than planned.

    Returns the frequency (MHz) of every code, the worst duty error (%) and the taps that gave a
    duty.
    """
    periods = np.array(periods, dtype=float)
    found = {}
    duty_error = 0.0
    timed = set()
    for attempt in range(RETRIES + 1):
        frequencies, short, error, seen = sweep(vdd, folder, header, cells, f"{name}_{attempt}",
                                                control, codes, periods, margin, timing)
        found.update(frequencies)
        duty_error = max(duty_error, error)
        timed |= seen
        if not short:
            return found, duty_error, timed
        for code, period in short.items():
            periods[code] = period
        codes = sorted(short)
        print(f"osc: {len(short)} bands at {control:.3f} V ran slower than planned, sweeping them again",
              file=sys.stderr)
    raise spice.SpiceError(f"bands {codes} at {control:.3f} V show no whole cycle")


def split_band(periods):
    """The band that a sweep's two parts share, planned nearest the geometric mean of the end periods."""
    periods = np.asarray(periods, dtype=float)
    middle = int(np.argmin(np.abs(periods - np.sqrt(periods[0] * periods[-1]))))
    return min(max(middle, 1), bands.BANDS - 2)


def sweep_parts(split):
    """The codes of a sweep's slow and fast parts, which share band SPLIT."""
    return list(range(split + 1)), list(range(split, bands.BANDS))


def characterise(vdd, folder, header, cells, point, control, periods, margin, parts, timing=SWEEP,
                 pool=None):
    """Every band at one control voltage, each part of PARTS swept under its own ceiling until each
    band shows a whole cycle, the parts side by side on POOL.

    A band far off the plan (a wrong capacitor weight, for one) must still be measured, so that the
    step row rather than the bench reports it. Returns the frequency (MHz) of every band, where a
    band in two parts takes the faster part's, each part's own frequencies, and the worst duty
    error (%).
    """
    periods = np.asarray(periods, dtype=float)
    column = np.zeros(bands.BANDS)
    own = []
    duty_error = 0.0
    timed = set()
    jobs = []
    for index, codes in enumerate(parts):
        name = f"sweep{point}_{PART_NAMES[index]}" if len(parts) > 1 else f"sweep{point}"
        part_timing = replace(timing, tmax=ceiling(periods[codes], timing), steps=0.0)
        jobs.append(lambda name=name, codes=codes, part_timing=part_timing: sweep_whole(
            vdd, folder, header, cells, name, control, codes, periods, margin, part_timing))
    for index, (codes, (found, error, seen)) in enumerate(zip(parts, side_by_side(pool, jobs))):
        own.append(np.array([found[code] for code in codes]))
        if index:
            print(f"osc: band {codes[0]} at {control:.3f} V reads {column[codes[0]]:.2f} MHz in the "
                  f"{PART_NAMES[index - 1]} part and {own[-1][0]:.2f} MHz in the {PART_NAMES[index]}",
                  file=sys.stderr)
        column[codes] = own[-1]
        duty_error = max(duty_error, error)
        timed |= seen
    if timed != set(TAPS):
        raise spice.SpiceError(f"taps {sorted(set(TAPS) - timed)} never gave a whole cycle")
    return column, own, duty_error


def paired_figures(parts, tables):
    """Largest step (%) and smallest overlap (%) of adjacent bands, each pair from one part's runs.

    PARTS holds each part's codes in order, and TABLES its frequencies, a row a code and a column
    a control voltage, lowest first. Every pair of adjacent bands must lie in some part.
    """
    steps, overlaps, pairs = [], [], set()
    for codes, table in zip(parts, tables):
        table = np.asarray(table, dtype=float)
        if table.ndim != 2 or table.shape[0] != len(codes) or table.shape[0] < 2 or table.shape[1] < 2:
            raise bands.BandError(f"a part of {len(codes)} bands has a table of shape {table.shape}")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise bands.BandError("a part's table holds a frequency that is not finite and positive")
        if np.any(np.diff(codes) != 1):
            raise bands.BandError(f"a part's codes {codes[0]}..{codes[-1]} are not consecutive")
        steps.append(bands.adjacent_steps(table).max())
        overlaps.append(bands.adjacent_overlaps(table).min())
        pairs |= set(codes[:-1])
    missing = sorted(set(range(bands.BANDS - 1)) - pairs)
    if missing:
        raise bands.BandError(f"no part holds bands {missing[0]} and {missing[0] + 1} together")
    return {"band_step_pct": 100 * max(steps), "band_overlap_pct": 100 * min(overlaps)}


def plan(vdd, folder, header, cells, pool=None):
    """Ladder levels, the expected periods at VLO from probes of bands 0 and 63 there, the
    frequency of band 63 at VHI, and nodesets from the first probe's operating point.

    The period is straight in the band code within about 1.5 %, so two probes plan the sweep at
    VLO. The probes after the first run side by side on POOL.
    """
    def run(ladder, band, timing):
        return probe(vdd, folder, header, cells, band, ladder, PLAN_PROBE_NS[band],
                     replace(timing, tmax=PLAN_TMAX[band]))

    (ladder, band), rest = PROBES[0], PROBES[1:]
    probed = {(ladder, band): side_by_side(pool, [lambda: run(ladder, band, PLAN)])[0]}
    # The ladder's resistor and VSRC are not in the sweeps' circuits.
    name = probe_name(band, ladder)
    source = ladder_control(ladder).split()[0].lower()
    solved = operating_point((folder / name / f"{name}.log").read_text())
    levels = {node: level for node, level in solved.items() if not node.startswith(f"{source}.")}
    hint = nodesets(levels, held_nodes((folder / name / f"{name}.sp").read_text()) | {"vsrc"})
    timing = replace(PLAN, nodeset=hint)
    found = side_by_side(pool, [lambda ladder=ladder, band=band: run(ladder, band, timing)
                                for ladder, band in rest])
    probed.update(zip(rest, found))
    levels = probed["VLO", START_BANDS[0]][0]
    if np.any(np.diff(levels) <= 0):
        raise spice.SpiceError(f"bias levels out of order: {levels}")
    periods = first_periods(probed["VLO", START_BANDS[0]][1], probed["VLO", START_BANDS[-1]][1])
    return levels, periods, probed["VHI", START_BANDS[-1]][1], timing.nodeset


def scaled_periods(measured, fast):
    """MEASURED periods scaled so the last band runs at FAST."""
    measured = np.asarray(measured, dtype=float)
    return measured / (measured[-1] * fast)


def tuning(vdd, folder, header, cells, timing=SWEEP, whole=False, dwell=1.0, pool=None):
    """Every band at VLO, VPRE and VHI: the levels, the table (MHz, a column a level), each part's
    own columns, the parts, the worst duty error (%), and the timing with the first probe's nodesets.

    Independent runs go side by side on POOL, or on a pool of TUNING_WORKERS without one. Benches
    model and drift take their tables from this too.
    """
    if pool is None:
        with ThreadPoolExecutor(max_workers=TUNING_WORKERS) as own_pool:
            return tuning(vdd, folder, header, cells, timing, whole, dwell, own_pool)
    controls, planned, fast, hint = plan(vdd, folder, header, cells, pool)
    # Every sweep's operating point starts from the first probe's, which saves the gmin steps
    # that most of them would take.
    timing = replace(timing, nodeset=hint)
    parts = (list(range(bands.BANDS)),) if whole else sweep_parts(split_band(planned))

    # VLO runs first from its probes, then VHI from VLO's measured periods, and VPRE from the
    # geometric mean of the two, which is within about 0.9 % of its own.
    table = np.zeros((bands.BANDS, len(controls)))
    own = [np.zeros((len(codes), len(controls))) for codes in parts]
    duty_error = 0.0
    for point, margin in ((0, PROBED_MARGIN), (2, MEASURED_MARGIN), (1, MEASURED_MARGIN)):
        if point == 0:
            periods = planned
        elif point == 2:
            periods = scaled_periods(1 / (table[:, 0] * 1e6), fast)
        else:
            periods = 1e-6 / np.sqrt(table[:, 0] * table[:, 2])
        table[:, point], columns, error = characterise(
            vdd, folder, header, cells, point, controls[point], periods, margin * dwell, parts, timing,
            pool)
        for part, column in zip(own, columns):
            part[:, point] = column
        duty_error = max(duty_error, error)
    return controls, table, own, parts, duty_error, timing


def main():
    parser = argparse.ArgumentParser(description="oscillator bench: bias, regulator and ring over 64 bands at VLO, VPRE and VHI, with the core's tap loads")
    parser.add_argument("--dwell", type=float, default=1.0,
                        help="scale on every band's dwell, to check that the short dwell has settled")
    parser.add_argument("--options", default=QUICK.options,
                        help="simulator options of every run, to check against tighter ones")
    parser.add_argument("--tmax", default=SWEEP.tmax, help="the highest time step ceiling of a sweep")
    parser.add_argument("--whole", action="store_true",
                        help="sweep every band in one run under the fast part's ceiling, to check the parts")
    parser.add_argument("--workers", type=int, default=BENCH_WORKERS,
                        help="ngspice runs side by side")
    args = parser.parse_args()
    if args.workers < 1:
        parser.error("--workers must be 1 or more")

    vdd, folder, header, cells = corner()
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        measured(vdd, folder, header, cells, args, pool)


def measured(vdd, folder, header, cells, args, pool):
    """The sweeps, the spacing run and the start-up runs, independent runs side by side on POOL."""
    # The start-up runs hold the ring at rest and the spacing run has the counter, so both find
    # their own operating points. The start-up runs need nothing from the sweeps.
    starts = {band: pool.submit(startup, vdd, folder, header, cells, band,
                                replace(PLAN, tmax=PLAN_TMAX[band])) for band in START_BANDS}
    controls, table, own, parts, duty_error, timing = tuning(
        vdd, folder, header, cells, replace(SWEEP, options=args.options, tmax=args.tmax), args.whole,
        args.dwell, pool)
    bands.write_table(folder / "tuning.csv", controls, table)

    band, _ = bands.kvco(controls, table)
    spacing_timing = replace(timing, tmax=SPACING_TMAX, nodeset="")
    spacing_error, spacing_frequency = side_by_side(pool, [
        lambda: spacing(vdd, folder, header, cells, band, controls[1], spacing_timing)])[0]

    figures = bands.figures(controls, table)
    figures.update(paired_figures(parts, own))
    figures["duty_err_pct"] = duty_error
    figures["spacing_err_pct"] = spacing_error
    for name, value in figures.items():
        print(spice.figure_line(name, value))
    print(f"osc: band {band} is nearest {bands.TARGET_MHZ} MHz, "
          f"{table[band, 0]:.1f} to {table[band, -1]:.1f} MHz over the window; "
          f"spacing taken at {spacing_frequency / 1e6:.1f} MHz", file=sys.stderr)

    # A ring that has not started by the end of its run gets no start-up figure, so that row
    # fails while the others keep theirs.
    settle = {}
    for start_band, job in starts.items():
        try:
            settle[start_band] = job.result()
        except bands.BandError as late:
            print(f"osc: band {start_band} did not start within {START_NS} ns of EN_LDO: {late}",
                  file=sys.stderr)
    if len(settle) == len(START_BANDS):
        print(spice.figure_line("startup_ns", max(settle.values()) * 1e9))
    print("osc: start-up " + ", ".join(f"band {b} {s * 1e9:.1f} ns" for b, s in settle.items()),
          file=sys.stderr)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, bands.BandError, measure.MeasureError) as failure:
        print(f"osc: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"osc: ngspice used {cpu_seconds():.0f} CPU seconds", file=sys.stderr)
