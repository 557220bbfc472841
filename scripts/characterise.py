import copy
import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize, minimize_scalar
from scipy.signal import lfilter

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import bands  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402
from model import gain_estimate, icp_table, loop_model  # noqa: E402

F_REF = 50e6
RATIO = (11, 1)
F_TARGET = F_REF * (RATIO[0] + RATIO[1] / 4)
TEMPS = (-40.0, 125.0)
LEVEL_NODES = ("v(vlo)[0]", "v(vpre)[0]", "v(vhi)[0]")
BAND_BITS = 6
# The step on VCTRL is small against the window and large against the regulator's ripple
# after averaging over a ring period.
STEP_V = 5e-3
# Under the osc bench's quick options the fitted pole stays within 2.2 % of the one under the
# full options (tt, both temperatures) at about 0.55 of the CPU time, and the model's figures move
# by 0.6 % for 20 % in the pole. VCTRL and VREG settle for about 20 ns after the kick, so a shorter
# lead or span moves the pole by up to 30 %.
STEP_AT = 25e-9
STEP_SPAN = 35e-9
STEP_TIMING = osc.QUICK
# The pump is read from rail to rail outside the window, since a loop that loses the ring's
# range drives VCTRL to either rail.
COMPLIANCE_FRACTIONS = (0.0, 0.15, 0.3, 0.45, 0.7, 0.8, 0.9, 1.0)
# The pump deck's levels are written with five decimals.
HELD_ERROR_V = 1e-5
# A DC sweep's later points stop Newton at the default tolerance, which left the currents up to
# 7e-5 from the separate operating points' at tt and -40 C. At this tolerance they agree within
# 2e-7 at the same cost.
PUMP_RELTOL = 1e-6
# With VCTRL at the supply the regulator's pass device is fully on. VREG creeps up for tens
# of nanoseconds after the slew, so its final value is extrapolated from three equal windows
# at the end of the run, which must show a settling geometric tail.
DROPOUT_SPAN = 20e-9
DROPOUT_KICK = 0.97
DROPOUT_WINDOW = 5e-9
DROPOUT_REMAINING_V = 5e-3
DROPOUT_FLAT_V = 0.5e-3
# The preset step covers the first gain count and its settling at each level, which is the
# span the model's counts read. The fit must follow the step within this share of it.
PRESET_START = 0.2e-6
PRESET_SEGMENT = (icp_table.LEVEL_SETTLE_CYCLES + icp_table.GAIN_CYCLES) / F_REF
PRESET_FIT_ERROR = 0.05
# VCTRL settles within a few microseconds of each move and then sits flat, so the run's steps
# are set by the ceiling. A 100 ns ceiling in place of 20 ns moves the fitted source by 0.4 %
# at -40 C and 0.2 % at 125 C (tt) at a third of the CPU time. The fit's error barely changes
# within 1 % of the source, and each move fitted alone gives sources 1.7 % apart at -40 C.
PRESET_TMAX = 100e-9
# The leg's step. 20 mV on the regulator's input moves the pump's current by about 8 %, far above
# the solver's error, and keeps the leg near its operating point. The pump's own tracked diode,
# about 95 units of gate on IBT, makes the slowest pole (about 3 MHz at tt and -40 C, where the
# hand estimate of the leg alone gave 10 MHz), so the run follows the step for nine of its time
# constants.
LEG_STEP_V = 20e-3
LEG_STEP_AT = 20e-9
LEG_SPAN = 500e-9
LEG_TMAX = 0.2e-9
LEG_GRID = 0.1e-9
LEG_FIT_ERROR = 0.03
LEG_POLE_RANGE_HZ = (1e5, 2e9)
# The response fits two nearly equal poles best. They are held at least this ratio apart, which
# moves the fitted response by under 0.1 % of the step and keeps the model's modes distinct.
LEG_SPLIT = 1.2
# ngspice runs at once over both temperatures: the osc bench's sweeps and probes and the block
# decks share one pool of this many workers.
WORKERS = 3
ICPBIAS = Path(__file__).resolve().parent.parent / "cells" / "dravik_icpbias.spice"


class BenchError(RuntimeError):
    pass


# STIMULUS
def bits(prefix, value, width):
    return {f"{prefix}{bit}": bool(value >> bit & 1) for bit in range(width)}


def code_drivers(levels, vdd):
    """Static codes, each from a DC source through the 2 kOhm output resistance of a logic gate."""
    lines = []
    for net, high in levels.items():
        lines.append(f"vset_{net} set_{net} 0 {vdd if high else 0}")
        lines.append(f"rset_{net} set_{net} {net} 2k")
    return lines



# LOG VALUES
def run_deck(corner, title, lines, name):
    """A deck of LINES at the corner, run in a folder of its own; returns the log."""
    return spice.run(corner_deck(corner, title, lines), corner.folder / name, name)


def corner_deck(corner, title, lines):
    """The corner's deck of LINES, with the tracked leg's cell where a hand run's includes lack it."""
    body = "\n".join(lines)
    if "dravik_icpbias" in body and "dravik_icpbias" not in getattr(corner, "cells", ""):
        body = f".include {ICPBIAS}\n" + body
    return corner.deck(title, body)


def parse_values(log, names):
    """Values printed by ngspice as 'name = number' (print and meas lines)."""
    found = {}
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        for index, word in enumerate(words[:-2]):
            key = word.lower()
            if key in names and words[index + 1] == "=":
                try:
                    found[key] = float(words[index + 2])
                except ValueError:
                    pass
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


# OSCILLATOR, PUMP AND FILTER AT THE CORNER
class Oscillator:
    """Frequency of one band at one control voltage, on the osc bench's circuit.

    FLOORS holds (band, vctrl, frequency) rows from other runs, such as the bias ladder's probe.
    They only plan how long a run must be.
    """

    # The frequency comes from rises 4 to 12 of P0 after the kick. The first rise comes within
    # a period and the early periods run about 1.5 % long, so two spare periods hold them.
    FIRST_RISE, LAST_RISE = 4, 12
    SPARE_PERIODS = 2
    FULL_RUN = 40 / F_TARGET

    def __init__(self, corner, floors=()):
        self.corner = corner
        self.runs = 0
        self.known = {}
        self.floors = {(band, round(vctrl, 5)): frequency for band, vctrl, frequency in floors}

    def frequency(self, band, vctrl):
        key = (band, round(vctrl, 5))
        if key not in self.known:
            self.known[key] = self.simulate(band, vctrl)
        return self.known[key]

    def simulate(self, band, vctrl):
        """The planned run, and a run of the full length when that one holds too few rises."""
        planned = self.run_length(band, vctrl, {**self.floors, **self.known})
        for stop in dict.fromkeys([planned, self.FULL_RUN]):
            self.runs += 1
            edges = self.rises(band, vctrl, stop)
            if len(edges) >= self.LAST_RISE:
                first, last = edges[self.FIRST_RISE - 1], edges[self.LAST_RISE - 1]
                return (self.LAST_RISE - self.FIRST_RISE) / (last - first)
        raise BenchError(f"band {band} at {vctrl:.4f} V gave {len(edges)} rising edges in "
                         f"{self.FULL_RUN * 1e9:.0f} ns, {self.LAST_RISE} are needed")

    def rises(self, band, vctrl, stop):
        vdd = self.corner.vdd
        step = 1 / F_TARGET / 50
        deck = osc.circuit(vdd, self.corner.header, self.corner.cells, f"VCT VSRC 0 {vctrl:.5f}",
                           osc.code_levels(band, vdd), osc.kicked(vctrl, vdd))
        deck += "\n".join([
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            "wrdata p0.txt v(p0)",
            ".endc",
            ".end",
        ]) + "\n"
        folder = self.corner.folder / "osc" / f"run{self.runs:02d}"
        spice.run(deck, folder, "osc")
        wave = spice.read_wrdata(folder / "p0.txt", ["v(p0)"])
        return measure.rising_edges(wave["time"], wave["v(p0)"], vdd / 2)

    def search(self, vctrl):
        """Six-step successive approximation on the band, then the nearer neighbour."""
        band = 0
        for bit in range(5, -1, -1):
            trial = band | 1 << bit
            if self.frequency(trial, vctrl) <= F_TARGET:
                band = trial
        return self.nearer(band, vctrl)

    def nearer(self, band, vctrl):
        """BAND or the band above, whichever runs nearer 562.5 MHz."""
        below = self.frequency(band, vctrl)
        if band < 63:
            above = self.frequency(band + 1, vctrl)
            if abs(above - F_TARGET) < abs(below - F_TARGET):
                return band + 1, above
        return band, below

    def nearest(self, vctrl):
        """The band that search() ends at on a ring whose frequency rises with the band, from fewer runs.

        The search ends at the highest band at or below 562.5 MHz (band 0 when there is none) and
        takes the nearer of it and the band above, so only that pair has to be found. After band
        32, the search's own first step, each run goes where the period, taken as straight in the
        band between the known bands nearest 562.5 MHz, meets it. Should the runs show a band
        slower than one below it, the search itself runs instead.
        """
        level = round(vctrl, 5)
        self.frequency(32, vctrl)
        while True:
            measured = {band: f for (band, at), f in self.known.items() if at == level}
            low = max([band for band, f in measured.items() if f <= F_TARGET], default=-1)
            high = min([band for band, f in measured.items() if f > F_TARGET], default=64)
            if high < low:
                return self.search(vctrl)
            if high == low + 1:
                break
            self.frequency(self.guess(level, low, high), vctrl)
        return self.nearer(max(low, 0), vctrl)

    def guess(self, level, low, high):
        """The band strictly between LOW and HIGH where the straight period meets 562.5 MHz."""
        known = {band: f for (band, at), f in {**self.floors, **self.known}.items() if at == level}
        slower = sorted(band for band, f in known.items() if f <= F_TARGET)
        faster = sorted(band for band, f in known.items() if f > F_TARGET)
        pair = ([slower[-1], faster[0]] if slower and faster
                else slower[-2:] if len(slower) >= 2 else faster[:2])
        if len(pair) < 2:
            estimate = (low + high) / 2
        else:
            (b1, f1), (b2, f2) = [(band, known[band]) for band in pair]
            if f1 == f2:
                estimate = (low + high) / 2
            else:
                estimate = b1 + (1 / F_TARGET - 1 / f1) / (1 / f2 - 1 / f1) * (b2 - b1)
        return int(min(max(math.floor(estimate), low + 1), high - 1))

    @classmethod
    def run_length(cls, band, vctrl, known):
        """Length of a run that holds LAST_RISE rises of BAND at VCTRL.

        A band runs faster than every band below it, so the fastest lower band known at the same
        control voltage bounds its period. Without one the run takes the full length.
        """
        lower = [frequency for (other, level), frequency in known.items()
                 if other < band and level == round(vctrl, 5)]
        if not lower:
            return cls.FULL_RUN
        if max(lower) <= 0:
            raise BenchError(f"a known frequency below band {band} is not positive")
        return min((cls.LAST_RISE + cls.SPARE_PERIODS) / max(lower), cls.FULL_RUN)


def compliance_levels(vdd):
    return [fraction * vdd for fraction in COMPLIANCE_FRACTIONS]


def pump_current(corner, vctrl, icp):
    """Up and down currents of the pump at setting ICP into a source held at VCTRL."""
    up, down = pump_table(corner, [vctrl])
    return up[0][icp], down[0][icp]


def filter_values(corner):
    """R, C1 and C2 of the filter from its admittance at 1 kHz and 100 MHz."""
    lines = [
        "vac top 0 dc 0 ac 1",
        "xlpf top 0 dravik_lpf",
        ".control",
        "set num_threads=1",
        "ac lin 1 1k 1k",
        "let c_low = imag(-i(vac)) / (2 * pi * 1e3)",
        "print c_low",
        "ac lin 1 100meg 100meg",
        "let g_high = real(-i(vac))",
        "let c_high = imag(-i(vac)) / (2 * pi * 1e8)",
        "print g_high c_high",
        ".endc",
    ]
    log = run_deck(corner, "filter values from its admittance", lines, "filter")
    values = parse_values(log, ["c_low", "g_high", "c_high"])
    if values["g_high"] <= 0 or values["c_high"] <= 0 or values["c_low"] <= values["c_high"]:
        raise BenchError(f"filter admittance makes no sense: {values}")
    return 1 / values["g_high"], values["c_low"] - values["c_high"], values["c_high"]


def locked_setting(corner):
    """Band nearest 562.5 MHz at VPRE, the VCTRL that gives 562.5 MHz in it, and the pump setting."""
    (vlo, vpre, vhi), found = start_probes(corner)
    slowest = found[min(found)]
    osc_bench = Oscillator(corner, [(0, vpre, slowest)])
    band, f_pre = osc_bench.search(vpre)
    f_lo = osc_bench.frequency(band, vlo)
    f_hi = osc_bench.frequency(band, vhi)
    gain = (f_hi - f_lo) / (vhi - vlo)
    if gain <= 0:
        raise BenchError(f"band {band} does not tune: {f_lo:.4g} Hz at VLO, {f_hi:.4g} Hz at VHI")
    vctrl = vlo + (F_TARGET - f_lo) / gain
    vctrl += (F_TARGET - osc_bench.frequency(band, vctrl)) / gain
    if not vlo - 0.02 <= vctrl <= vhi + 0.02:
        raise BenchError(f"band {band} needs {vctrl:.4f} V for 562.5 MHz, outside the window")
    delta, icp = gain_setting(f_lo, f_hi)
    return band, vctrl, icp, {"vlo_v": vlo, "vpre_v": vpre, "vhi_v": vhi,
                              "kvco_mhz_per_v": gain / 1e6, "gain_count_delta": delta,
                              "icp_setting": icp, "osc_runs": osc_bench.runs}


def gain_setting(f_lo, f_hi):
    """The logic's gain count difference at 11.25 from the band's frequencies at VLO and VHI,
    and the pump setting that it picks."""
    if not f_hi > f_lo > 0:
        raise BenchError(f"the band must run faster at VHI ({f_hi:.4g} Hz) than at VLO ({f_lo:.4g} Hz)")
    delta = icp_table.delta_count(float(f_lo), float(f_hi), *RATIO)
    return delta, icp_table.pick(delta)


# CORNER AT EACH TEMPERATURE
def heated(corner, temp):
    """The corner with its .temp overridden and a run folder of its own."""
    copied = copy.copy(corner)
    # In place of the corner's own .temp, so that a deck here reads as the osc bench's at TEMP
    lines = [f".temp {temp:g}" if line.lower().startswith(".temp") else line
             for line in corner.header.splitlines()]
    if f".temp {temp:g}" not in lines:
        lines.append(f".temp {temp:g}")
    copied.header = "\n".join(lines) + "\n"
    copied.folder = Path(corner.folder) / f"temp_{temp:g}"
    copied.folder.mkdir(parents=True, exist_ok=True)
    return copied


def bias_loads():
    """The regulator's and the comparators' receiving diodes on the bias's other sinks."""
    return ["xdldo ib_ldo ib_ldo vdd vdd sg13_lv_pmos w=12u l=2u",
            "xdwc ib_wc ib_wc vdd vdd sg13_lv_pmos w=12u l=2u"]


def pump_supply(ring_ohm, control="vctrl"):
    """The bias, and the tracked leg on the VREG of a regulator that follows CONTROL, as the core
    wires them. The ring is a resistor that draws its measured mean current at VREG, since a DC
    sweep can't run it. Without RING_OHM only the regulator's own divider loads VREG. VIBT reads
    the leg's current into the pump's tracked diode."""
    lines = [
        "xbias vdd 0 en vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias",
        "xdwc ib_wc ib_wc vdd vdd sg13_lv_pmos w=12u l=2u",
        f"xldo vdd 0 en_ldo ib_ldo {control} vreg dravik_ldo",
        "xicpbias vreg 0 ibt_leg dravik_icpbias",
        "vibt ibt ibt_leg 0",
        "* wire loads as in the core netlist",
        "cwvreg vreg 0 20f",
        "cwibt ibt 0 20f",
        "cwibldo ib_ldo 0 20f",
    ]
    if ring_ohm is not None:
        if not (math.isfinite(ring_ohm) and ring_ohm > 0):
            raise BenchError(f"the ring's load of {ring_ohm!r} Ohm makes no sense")
        lines.insert(4, f"rring vreg 0 {ring_ohm:.6g}")
    return lines


PUMP = "xcp vdd 0 ib_cp ibt up upb dn dnb icp1 icp0 preset vsel1 vsel0 vlo vpre vhi {out} dravik_cp"


# PUMP
def pump_table(corner, levels, checked=None, ring_ohm=None):
    """Up and down currents at every setting into VCTRL held at each of LEVELS.

    The first CHECKED levels (all without it) must give currents that rise with the setting.
    """
    up, down, _ = pump_leg_table(corner, levels, checked, ring_ohm)
    return up, down


def pump_leg_table(corner, levels, checked=None, ring_ohm=None):
    """Up and down currents at every setting, and the tracked leg's current, into VCTRL held at
    each of LEVELS, the regulator following VCTRL. The first CHECKED levels (all without it) must
    give currents that rise with the setting."""
    vdd = corner.vdd
    codes = {"en": True, "en_ldo": True, "preset": False, "vsel1": False, "vsel0": True,
             "up": False, "upb": True, "dn": False, "dnb": True, "icp1": False, "icp0": False}
    order = sorted(range(len(levels)), key=lambda index: levels[index])
    lines = [
        f"vdd vdd 0 {vdd}",
        *code_drivers(codes, vdd),
        *pump_supply(ring_ohm),
        PUMP.format(out="vctrl"),
        *held_levels([levels[index] for index in order]),
        f".options reltol={PUMP_RELTOL:g}",
        ".control",
        "set num_threads=1",
    ]
    for setting in range(loop_model.SETTINGS):
        for bit, high in bits("icp", setting, 2).items():
            lines.append(f"alter vset_{bit} dc={vdd if high else 0}")
        for direction, sign in (("up", ""), ("dn", "-")):
            on = {"up": direction == "up", "dn": direction == "dn"}
            for switch in ("up", "dn"):
                lines.append(f"alter vset_{switch} dc={vdd if on[switch] else 0}")
                lines.append(f"alter vset_{switch}b dc={0 if on[switch] else vdd}")
            lines.append(f"dc vstep 0 {len(levels)} 1")
            for point, level_index in enumerate(order):
                name = f"{direction}_{level_index}_{setting}"
                lines += [f"let {name} = {sign}i(vhold)[{point}]",
                          f"let at_{name} = v(vctrl)[{point}]",
                          f"print {name} at_{name}"]
                if setting == 0 and direction == "up":
                    lines += [f"let leg_{level_index} = i(vibt)[{point}]", f"print leg_{level_index}"]
    lines.append(".endc")
    log = run_deck(corner, "pump currents at every setting and level", lines, "pump")
    up, down = read_pump(log, levels, checked)
    return up, down, read_leg(log, levels)


def read_leg(log, levels):
    """The tracked leg's current at each of LEVELS; it must flow into the leg's sink."""
    names = [f"leg_{index}" for index in range(len(levels))]
    values = parse_values(log, names)
    currents = np.array([values[name] for name in names])
    if np.any(currents < 0):
        raise BenchError(f"the leg's current flows the wrong way: {currents}")
    return currents


def held_levels(levels):
    """VCTRL held at LEVELS (rising) in turn as a DC sweep of VSTEP runs over 0, 1, 2 and on.

    Each point of the sweep starts from the last one's solution, so only its first point is a
    cold operating point. The last level is repeated, since a table needs two points and a sweep
    of one point gives scalars that can't be indexed.
    """
    steps = list(enumerate(levels)) + [(len(levels), levels[-1])]
    table = ", ".join(f"{step}, {level:.5f}" for step, level in steps)
    return ["vstep step 0 0",
            f"bhold held 0 v = pwl(v(step), {table})",
            "vhold vctrl held 0"]


def read_pump(log, levels, checked=None):
    """Up and down currents [level][setting] from the pump deck's log; each must have been read
    with VCTRL at its level, and the first CHECKED levels must give currents of the right sign
    that rise with the setting."""
    count = len(levels)
    names = [f"{direction}_{level}_{setting}" for level in range(count)
             for setting in range(loop_model.SETTINGS) for direction in ("up", "dn")]
    values = parse_values(log, names + [f"at_{name}" for name in names])
    for name in names:
        level = levels[int(name.split("_")[1])]
        if abs(values[f"at_{name}"] - level) > HELD_ERROR_V:
            raise BenchError(f"{name} was read at {values[f'at_{name}']:.5f} V, not {level:.5f} V")
    table = {direction: np.array([[values[f"{direction}_{level}_{setting}"]
                                   for setting in range(loop_model.SETTINGS)]
                                  for level in range(count)])
             for direction in ("up", "dn")}
    for direction, currents in table.items():
        currents = currents[:checked]
        if np.any(currents <= 0):
            raise BenchError(f"pump {direction} currents have the wrong sign: {currents}")
        if np.any(np.diff(currents, axis=1) <= 0):
            raise BenchError(f"pump {direction} currents do not rise with the setting: {currents}")
    return table["up"], table["dn"]


# DETECTOR
def reset_pulse(corner, vctrl, ring_ohm=None):
    """UP and DN widths with REF and DIV in phase, into the pump and filter."""
    vdd = corner.vdd
    codes = {"en": True, "en_ldo": True, "hold": False, "preset": False, "vsel1": False,
             "vsel0": True, "icp1": False, "icp0": True}
    clock = f"pulse({vdd} 0 2n 100p 100p 9.9n 20n)"
    half = vdd / 2
    lines = [
        f"vdd vdd 0 {vdd}",
        *code_drivers(codes, vdd),
        f"vrefs refs 0 {clock}",
        f"vdivs divs 0 {clock}",
        "xdref ref refs vdd 0 sg13g2_inv_1",
        "xddiv div divs vdd 0 sg13g2_inv_1",
        "xpfd vdd 0 ref div hold up upb dn dnb dravik_pfd",
        *pump_supply(ring_ohm),
        PUMP.format(out="vctrl"),
        "xlpf vctrl 0 dravik_lpf",
        f".ic v(vctrl)={vctrl:.5f}",
        "* wire loads as in the core netlist",
        "cwref ref 0 12f",
        "cwdiv div 0 12f",
        *[f"cw{net} {net} 0 3f" for net in ("up", "upb", "dn", "dnb")],
        "cwib ib_cp 0 20f",
        "cwvctrl vctrl 0 16f",
        ".control",
        "set num_threads=1",
        "tran 20p 24n",
        "* the flip-flops may power up either way, so the widths are taken from the second pair of",
        "* edges, after the first has reset both",
        f"meas tran tur when v(up)={half} rise=1 from=20n",
        f"meas tran tuf when v(up)={half} fall=1 from=20n",
        f"meas tran tdr when v(dn)={half} rise=1 from=20n",
        f"meas tran tdf when v(dn)={half} fall=1 from=20n",
        "let up_width = tuf - tur",
        "let dn_width = tdf - tdr",
        "print up_width dn_width",
        ".endc",
    ]
    return read_reset(run_deck(corner, "detector reset pulse in phase", lines, "pfd"))


def read_reset(log):
    values = parse_values(log, ["up_width", "dn_width"])
    widths = values["up_width"], values["dn_width"]
    if not all(0 < width < 2e-9 for width in widths):
        raise BenchError(f"reset pulse widths make no sense: {widths}")
    return widths


# REGULATOR
def cycle_average(t, v, period, step):
    """V on a uniform grid, averaged over one ring period, which takes out the ring's ripple."""
    grid = np.arange(t[0], t[-1], step)
    values = np.interp(grid, t, v)
    width = max(int(round(period / step)), 1)
    kernel = np.ones(width) / width
    averaged = np.convolve(values, kernel, mode="valid")
    return grid[width - 1:] - (width - 1) * step / 2, averaged


def first_order_fit(t, vctrl, vreg, start):
    """Gain and pole of VREG' = (gain VCTRL - VREG) / tau, by least squares on the integrated
    equation from START, so no derivative of a rippled waveform is taken."""
    keep = t >= start
    t, vctrl, vreg = t[keep], vctrl[keep] - vctrl[keep][0], vreg[keep] - vreg[keep][0]
    if len(t) < 20:
        raise BenchError("the regulator's step response is too short to fit")
    step = np.diff(t)
    drive = np.concatenate([[0], np.cumsum((vctrl[1:] + vctrl[:-1]) / 2 * step)])
    decay = np.concatenate([[0], np.cumsum((vreg[1:] + vreg[:-1]) / 2 * step)])
    (a, b), residual, _, _ = np.linalg.lstsq(np.column_stack([drive, -decay]), vreg, rcond=None)
    if not (a > 0 and b > 0):
        raise BenchError(f"the regulator's step response is not a first-order rise (a {a}, b {b})")
    return a / b, b / (2 * math.pi)


def regulator(corner, band, level):
    """VREG against a small VCTRL step, the ring running at BAND as its load."""
    gain, pole, _ = regulator_and_load(corner, band, level)
    return gain, pole


def regulator_and_load(corner, band, level):
    """The regulator's gain and pole from a small VCTRL step, the ring running at BAND as its
    load, and the ring's load as the resistance that draws its mean current at VREG before the step."""
    vdd = corner.vdd
    control = (f"VCT VSRC 0 pwl(0 {level:.5f} {STEP_AT:.4g} {level:.5f} "
               f"{STEP_AT + 50e-12:.4g} {level + STEP_V:.5f})")
    wave = ring_wave(corner, ("ldo", "step"), control, band, osc.kicked(level, vdd),
                     STEP_AT + STEP_SPAN, ["vctrl", "vreg", "p0"], ring_current=True)
    gain, pole = regulator_fit(wave["time"], wave["vctrl"], wave["vreg"], wave["p0"], vdd)
    return gain, pole, ring_load(wave["time"], wave["vreg"], wave["i_ring"], wave["p0"], vdd)


# An ammeter between the regulator's output and the ring's supply pin; the wire load stays on VREG.
RING_LINE = "xring VREG VDD 0 "
RING_METERED = "VRING VREG VRINGS 0\nxring VRINGS VDD 0 "


def ring_wave(corner, run, control, band, kick, stop, nodes, ring_current=False):
    """NODES over STOP seconds of the ring at BAND with its regulator under the quick options,
    VCTRL from the CONTROL source, and the ring's supply current as i_ring with RING_CURRENT;
    RUN names the folder and the deck."""
    vdd = corner.vdd
    deck = osc.circuit(vdd, corner.header, corner.cells, control, osc.code_levels(band, vdd), kick,
                       options=STEP_TIMING.options)
    vectors = [f"v({node})" for node in nodes]
    if ring_current:
        if deck.count(RING_LINE) != 1:
            raise BenchError("the osc bench's circuit has no single ring on VREG to meter")
        deck = deck.replace(RING_LINE, RING_METERED)
        vectors.append("i(vring)")
    deck += "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {stop:.4g} 0 {STEP_TIMING.tmax}",
        f"wrdata {run[1]}.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]) + "\n"
    folder = corner.folder / run[0]
    spice.run(deck, folder, run[1])
    return spice.read_wrdata(folder / f"{run[1]}.txt", list(nodes) + (["i_ring"] if ring_current
                                                                      else []))


def ring_load(t, vreg, current, tap, vdd):
    """VREG over the ring's supply current, each averaged over the whole periods before the step."""
    edges = measure.rising_edges(t, tap, vdd / 2)
    before = edges[(edges > STEP_AT - 10e-9) & (edges < STEP_AT)]
    if len(before) < 3:
        raise BenchError("the ring does not run ahead of the regulator's step")
    start, stop = before[0], before[-1]
    grid = np.linspace(start, stop, 4000)
    mean_v = float(np.mean(np.interp(grid, t, vreg)))
    mean_i = float(np.mean(np.interp(grid, t, current)))
    if not (mean_i > 0 and 0 < mean_v < vdd):
        raise BenchError(f"the ring draws {mean_i:.4g} A at {mean_v:.4g} V, which makes no sense")
    return mean_v / mean_i


def regulator_fit(t, vctrl, vreg, tap, vdd):
    edges = measure.rising_edges(t, tap, vdd / 2)
    before = edges[(edges > STEP_AT - 10e-9) & (edges < STEP_AT)]
    if len(before) < 3:
        raise BenchError("the ring does not run ahead of the regulator's step")
    period = float(np.mean(np.diff(before)))
    grid, control = cycle_average(t, vctrl, period, period / 40)
    _, supply = cycle_average(t, vreg, period, period / 40)
    return first_order_fit(grid, control, supply, STEP_AT - 2 * period)


def dropout(corner, band):
    """Supply less VREG with VCTRL at the supply, the ring running at BAND as its load.

    The ring starts from a kick at about the VREG it will reach, so only the regulator's own
    creep is left to wait for.
    """
    vdd = corner.vdd
    kick = osc.kicked(DROPOUT_KICK * vdd * 3 / 4, vdd, control_nodes=False)
    wave = ring_wave(corner, ("dropout", "top"), f"VCT VSRC 0 {vdd:.5f}", band, kick, DROPOUT_SPAN,
                     ["vreg", "p0"])
    return dropout_fit(wave["time"], wave["vreg"], wave["p0"], vdd)


def dropout_fit(t, vreg, tap, vdd):
    """Supply less the final VREG, extrapolated from its means over three windows at the end."""
    end = t[-1]
    edges = measure.rising_edges(t, tap, vdd / 2)
    late = edges[edges > end - DROPOUT_WINDOW]
    if len(late) < 3:
        raise BenchError("the ring does not run with VCTRL at the supply")
    period = float(np.mean(np.diff(late)))
    grid, supply = cycle_average(t, vreg, period, period / 40)
    first, middle, last = (np.mean(supply[(grid > end - k * DROPOUT_WINDOW)
                                          & (grid <= end - (k - 1) * DROPOUT_WINDOW)])
                           for k in (3, 2, 1))
    rise, then = middle - first, last - middle
    if abs(then) <= DROPOUT_FLAT_V:
        final = last
    elif not 0 < then / rise < 1:
        raise BenchError(f"VREG does not settle with VCTRL at the supply: window means {first:.4f},"
                         f" {middle:.4f} and {last:.4f} V")
    else:
        final = last + then * then / (rise - then)
    if final - last > DROPOUT_REMAINING_V:
        raise BenchError(f"VREG is still {(final - last) * 1e3:.1f} mV from its final value at the end")
    if not 0 <= vdd - final < vdd / 2:
        raise BenchError(f"VREG of {final:.4f} V at the supply of {vdd:.4f} V makes no sense")
    return float(vdd - final)


# TRACKED LEG
def leg_step(corner, level, ring_ohm):
    """The pump's UP current at setting 1 into the filter, against a step of LEG_STEP_V on the
    regulator's input at LEVEL, with the leg on VREG: the leg's two poles, VREG to current."""
    vdd = corner.vdd
    codes = {"en": True, "en_ldo": True, "preset": False, "vsel1": False, "vsel0": True,
             "up": True, "upb": False, "dn": False, "dnb": True, "icp1": False, "icp0": True}
    stop = LEG_STEP_AT + LEG_SPAN
    lines = [
        f"vdd vdd 0 {vdd}",
        *code_drivers(codes, vdd),
        f"vstep control 0 pwl(0 {level:.5f} {LEG_STEP_AT:.4g} {level:.5f} "
        f"{LEG_STEP_AT + 100e-12:.4g} {level + LEG_STEP_V:.5f})",
        *pump_supply(ring_ohm, control="control"),
        PUMP.format(out="pump"),
        "* the step moves the regulator's input alone, so only VREG reaches the leg",
        "vpump pump vctrl 0",
        "xlpf vctrl 0 dravik_lpf",
        f".ic v(vctrl)={level:.5f}",
        "cwib ib_cp 0 20f",
        "cwvctrl vctrl 0 16f",
        *[f"cw{net} {net} 0 20f" for net in ("vlo", "vpre", "vhi")],
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {stop:.6g} 0 {LEG_TMAX:.4g}",
        "wrdata leg.txt v(vreg) i(vpump)",
        ".endc",
    ]
    folder = corner.folder / "leg"
    spice.run(corner_deck(corner, "pump current through the tracked leg against a VREG step", lines),
              folder, "leg")
    wave = spice.read_wrdata(folder / "leg.txt", ["vreg", "pump"])
    return leg_fit(wave["time"], wave["vreg"], wave["pump"], LEG_STEP_AT)


def two_poles(x, step, slow, fast):
    """X (on a grid of STEP) through two first-order lags of time constants SLOW and FAST."""
    for tau in (slow, fast):
        k = step / (2 * tau)
        x = lfilter([k / (1 + k), k / (1 + k)], [1, -(1 - k) / (1 + k)], x)
    return x


def leg_response(t, vreg, current, at):
    """VREG's move and the current on a uniform grid from 5 ns before AT, each from its mean
    over those 5 ns."""
    t, vreg, current = (np.asarray(values, dtype=float) for values in (t, vreg, current))
    if len(t) < 20 or np.any(np.diff(t) < 0) or t[0] > at - 5e-9 or t[-1] < at + 50e-9:
        raise BenchError("the leg's step holds too few time points")
    grid = np.arange(at - 5e-9, t[-1], LEG_GRID)
    x, y = np.interp(grid, t, vreg), np.interp(grid, t, current)
    before = grid < at
    return grid, x - np.mean(x[before]), y


def leg_fit(t, vreg, current, at):
    """The two poles (Hz, slower first) through which the current follows VREG, and its gain
    (A/V), by least squares on the time constants with the gain and offset solved at each."""
    grid, x, y = leg_response(t, vreg, current, at)
    if abs(x[-1]) < 1e-3:
        raise BenchError(f"VREG moved by only {x[-1] * 1e3:.2f} mV in the leg's step")

    def constants(values):
        middle, apart = values
        spread = math.log(LEG_SPLIT) + abs(apart)
        return math.exp(middle + spread / 2), math.exp(middle - spread / 2)

    def solved(values):
        basis = np.column_stack([np.ones_like(grid), two_poles(x, LEG_GRID, *constants(values))])
        coefficients, _, _, _ = np.linalg.lstsq(basis, y, rcond=None)
        return coefficients, float(np.sqrt(np.mean((basis @ coefficients - y) ** 2)))

    starts = [(math.log(12e-9), 0.5), (math.log(40e-9), 2.0), (math.log(4e-9), 1.0),
              (math.log(60e-9), 0.0)]
    best = min((minimize(lambda v: solved(v)[1], np.array(start), method="Nelder-Mead",
                         options={"xatol": 1e-5, "fatol": 1e-15, "maxiter": 4000})
                for start in starts), key=lambda result: result.fun)
    (offset, gain), error = solved(best.x)
    slow, fast = constants(best.x)
    poles = (1 / (2 * math.pi * slow), 1 / (2 * math.pi * fast))
    moved = gain * x[-1]
    if not gain > 0:
        raise BenchError(f"the pump's current falls as VREG rises (gain {gain:.4g} A/V)")
    if error > LEG_FIT_ERROR * abs(moved):
        raise BenchError(f"the current does not follow VREG through two poles: the best fit is off "
                         f"by {error * 1e9:.2f} nA rms against a {moved * 1e9:.1f} nA move")
    low, high = LEG_POLE_RANGE_HZ
    if not all(low <= pole <= high for pole in poles):
        raise BenchError(f"the leg's poles {poles[0]:.4g} and {poles[1]:.4g} Hz lie outside "
                         f"{low:g} to {high:g} Hz")
    return poles, gain


# PRESET
def preset_step(corner, filter_parts, ring_ohm=None):
    """Source resistance behind the preset, fitted to VCTRL's settling from VPRE to VLO and then
    to VHI, with the pump and bias on transistors driving the filter."""
    vdd = corner.vdd
    first, second = PRESET_START, PRESET_START + PRESET_SEGMENT
    stop = second + PRESET_SEGMENT

    def select(name, levels):
        points = " ".join(f"{when:.6g} {value}" for when, value in levels)
        return [f"vsel{name}s sel{name}s 0 pwl({points})",
                f"xdsel{name} vsel{name} sel{name}s vdd 0 sg13g2_inv_1"]

    codes = {"en": True, "en_ldo": True, "preset": True, "up": False, "upb": True, "dn": False,
             "dnb": True, "icp1": False, "icp0": True}
    # the selects pass through inverters, so the sources hold the inverted code: PRE, LO, HI
    lines = [
        f"vdd vdd 0 {vdd}",
        *code_drivers(codes, vdd),
        *select(1, [(0, vdd), (second, vdd), (second + 1e-10, 0)]),
        *select(0, [(0, 0), (first, 0), (first + 1e-10, vdd)]),
        *pump_supply(ring_ohm),
        PUMP.format(out="vctrl"),
        "xlpf vctrl 0 dravik_lpf",
        "cwib ib_cp 0 20f",
        "cwvctrl vctrl 0 16f",
        *[f"cw{net} {net} 0 20f" for net in ("vlo", "vpre", "vhi")],
        *[f"cwsel{bit} vsel{bit} 0 3f" for bit in (1, 0)],
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1n {stop:.6g} 0 {PRESET_TMAX:.4g}",
        "wrdata preset.txt v(vctrl) v(vlo) v(vpre) v(vhi)",
        ".endc",
    ]
    deck = corner_deck(corner, "preset step from VPRE to VLO to VHI", lines)
    folder = corner.folder / "preset"
    spice.run(deck, folder, "preset")
    wave = spice.read_wrdata(folder / "preset.txt", ["vctrl", "vlo", "vpre", "vhi"])
    rest = [float(wave[name][0]) for name in ("vlo", "vpre", "vhi")]
    return preset_fit(wave["time"], wave["vctrl"], rest, [first, second], *filter_parts)


def preset_trajectory(times, source, rest, moves, r, c1, c2):
    """VCTRL at TIMES behind SOURCE ohms, from VPRE settled, moving to VLO and then VHI."""
    modes = loop_model.Modes(*loop_model.preset_system(r, c1, c2, source, 1.0, 1e9))
    state = [rest[1], rest[1], rest[1]]
    now = 0.0
    found = []
    for when in times:
        level = rest[1] if when < moves[0] else rest[0] if when < moves[1] else rest[2]
        for edge in moves:
            if now < edge <= when:
                previous = rest[1] if edge == moves[0] else rest[0]
                state, _ = modes.step(state, edge - now, previous)
                now = edge
        if when > now:
            state, _ = modes.step(state, when - now, level)
            now = when
        found.append(state[1])
    return np.array(found)


def preset_fit(t, vctrl, rest, moves, r, c1, c2):
    """Source resistance whose trajectory follows VCTRL best, by least squares on log R."""
    t, vctrl = np.asarray(t, dtype=float), np.asarray(vctrl, dtype=float)
    if len(t) < 20 or t[-1] <= moves[1] or np.any(np.diff(t) < 0):
        raise BenchError("the preset step holds too few time points")
    if not rest[0] < rest[1] < rest[2]:
        raise BenchError(f"the ladder's levels are out of order: {rest}")
    grid = np.linspace(t[0], t[-1], 2000)
    seen = np.interp(grid, t, vctrl)

    def error(log_source):
        return float(np.sqrt(np.mean((preset_trajectory(grid, math.exp(log_source), rest, moves,
                                                        r, c1, c2) - seen) ** 2)))

    best = minimize_scalar(error, bounds=(math.log(10.0), math.log(1e7)), method="bounded",
                           options={"xatol": 1e-3})
    step = rest[2] - rest[0]
    if best.fun > PRESET_FIT_ERROR * step:
        raise BenchError(f"the preset's settling is not a source resistance: the best fit is off "
                         f"by {best.fun * 1e3:.2f} mV rms against a {step * 1e3:.1f} mV step")
    return math.exp(best.x)


# BANDS
def start_probes(corner, probed=osc.START_BANDS):
    """Ladder levels, from the probe of the first of PROBED, and the frequency at VPRE of each band
    in PROBED, from the osc bench's planning probes.

    The frequencies only plan the sweeps. The levels come from the first time point, which the
    looser options leave unchanged to the last digit printed (tt, -40 C).
    """
    found = {band: osc.probe(corner.vdd, corner.folder / "start", corner.header, corner.cells, band,
                             span=osc.PLAN_PROBE_NS[band], timing=osc.PLAN)
             for band in probed}
    levels = found[probed[0]][0]
    if not levels[0] < levels[1] < levels[2]:
        raise BenchError(f"bias levels out of order: {levels}")
    return levels, {band: frequency for band, (_, frequency) in found.items()}


@dataclass
class Needs:
    """What the table's readers ask of it: the frequencies the loop locks to, the error of the
    search's comparisons (relative), the temperatures where the band is searched (every one when
    empty), and whether the bands it tracks through are read beyond the window."""

    targets: tuple
    tolerance: float = 0.0
    search_temps: tuple = ()
    reach: bool = False


# The model bench searches as the logic does, on whole counts of DIV edges in 128 REF cycles, so
# a band within one count of the target may fall on either side of it.
RATIO_NEEDS = Needs(tuple(loop_model.check_ratio(n, m) * loop_model.F_REF
                          for n, m in loop_model.RATIOS), 1 / gain_estimate.SEARCH_CYCLES)
LO, PRE, HI = range(3)


def search_reads(column, target, tolerance=0.0):
    """Bands that the six-step search and its nearer-band choice read at VPRE, and the bands it
    may end on.

    A comparison within TOLERANCE of the target may go either way, so both branches are followed.
    A branch that reads an unmeasured band (NaN) stops there, and no end is given.
    """
    reads, ends = set(), set()
    branches = {0}
    for bit in range(BAND_BITS - 1, -1, -1):
        taken = set()
        for band in branches:
            trial = band | 1 << bit
            reads.add(trial)
            frequency = column[trial]
            if frequency <= target * (1 + tolerance):
                taken.add(trial)
            if frequency > target * (1 - tolerance):
                taken.add(band)
        branches = taken
    for band in branches:
        pair = [band, band + 1] if band < bands.BANDS - 1 else [band]
        reads.update(pair)
        distance = np.abs(np.asarray(column)[pair] - target)
        if len(pair) == 1:
            ends.add(band)
            continue
        if distance[1] < distance[0] + tolerance * target:
            ends.add(band + 1)
        if distance[1] >= distance[0] - tolerance * target:
            ends.add(band)
    if np.any(np.isnan(np.asarray(column)[sorted(reads)])):
        return reads, set()
    return reads, ends


def walk(table, start, target):
    """The bands that drift tracking at one temperature visits from band START, as far as TABLE
    tells (a band with a level unmeasured, NaN, ends the walk)."""
    visited = []
    band = start
    for _ in range(bands.BANDS):
        visited.append(band)
        low, _, high = table[band]
        if high < target and band < bands.BANDS - 1:
            band += 1
        elif low > target and band > 0:
            band -= 1
        else:
            break
    return visited


def reach_bands(tables, needs):
    """Bands whose curves are read beyond the window: every band measured whole without NEEDS,
    else the bands that drift tracking passes through from each search's ends, where NEEDS
    asks for the reach."""
    if needs is None:
        return {temp: set(np.nonzero(np.all(~np.isnan(table), axis=1))[0].tolist())
                for temp, table in tables.items()}
    reached = {temp: set() for temp in tables}
    if not needs.reach:
        return reached
    for target, pick in itertools.product(needs.targets, needs.search_temps or tables):
        _, ends = search_reads(tables[pick][:, PRE], target, needs.tolerance)
        for start, temp in itertools.product(ends, tables):
            visited = walk(tables[temp], start, target)
            for other in tables:
                reached[other].update(visited)
    return reached


def reach_levels(levels, vdd, dropout_v, gain):
    """Floor and top of the tuning curves: half a window below VLO, and the VCTRL at which VREG
    meets the supply less the dropout.

    A band step moves the frequency by at most about half the window's span (band_step against
    the window's 12 %), so after a step VCTRL settles inside the window, and the floor leaves
    as much again for the loop's transient. A whole window below VLO the sweep found no whole
    cycle in bands 52 to 63 at ss and -40 C.
    """
    vlo, _, vhi = levels
    return vlo - (vhi - vlo) / 2, (vdd - dropout_v) / gain


def sweep_reach(corner, table, levels, reach, codes, pool=None):
    """Each band of CODES at the reach levels, planned straight from VLO and VHI, each level's
    sweep run on POOL."""
    found = np.full((bands.BANDS, 2), np.nan)
    codes = sorted(codes)
    if not codes:
        return found
    vlo, _, vhi = levels
    slope = (table[:, HI] - table[:, LO]) / (vhi - vlo)
    plans = []
    for level, edge in zip(reach, (LO, HI)):
        planned = table[:, edge] + slope * (level - levels[edge])
        if np.any(planned[codes] <= 0):
            raise BenchError(f"the plan at {level:.4f} V gives a band no frequency")
        plans.append((level, planned))
    run = on(pool)
    swept = concurrently(lambda index: run(sweep_bands, corner, f"{loop_model.REACH[index]}",
                                           plans[index][0], codes, 1 / plans[index][1],
                                           osc.FIRST_MARGIN), [0, 1])
    for index, frequencies in enumerate(swept):
        found[list(frequencies), index] = list(frequencies.values())
    return found


# The osc bench's quick sweep. Its shorter settling holds for a sparse sweep in rising order too.
# Against 2 periods of settling and 1 more a bit past the second, 24 bands at VPRE (tt, -40 C)
# read within 0.21 % (0.10 % rms), against 0.15 % (0.07 % rms) with the full settling, at 0.73 of
# its CPU time. An order that changes fewer bits but jumps across 16 bands left two bands 1.4 %
# slow, so the bands keep their rising order. The flat 50 ps ceiling keeps 30 steps a period up
# to about 670 MHz, where the bands that the loop locks in and tracks lie; the faster bands enter
# only the search's comparisons, far from their target.
SWEEP_TIMING = replace(osc.QUICK, steps=0.0)


def sweep_bands(corner, name, control, codes, periods, margin):
    """Frequency (Hz) of each of CODES at CONTROL on the osc bench's sweep."""
    found, _, _ = osc.sweep_whole(corner.vdd, corner.folder / "bands", corner.header, corner.cells,
                                  name, control, codes, periods, margin, SWEEP_TIMING)
    return {code: frequency * 1e6 for code, frequency in found.items()}


def tuning(corner, pool=None):
    """Ladder levels and every band's frequency (Hz) at each, from the osc bench's own sweeps,
    their independent runs on POOL (the osc bench's own pool without it)."""
    controls, table, _, _, _, _ = osc.tuning(corner.vdd, corner.folder / "bands", corner.header,
                                             corner.cells, pool=pool)
    return list(controls), table * 1e6


def locked_band(table):
    """The band the search ends on for 562.5 MHz, in which the regulator is measured."""
    _, ends = search_reads(table[:, PRE], F_TARGET)
    if len(ends) != 1:
        raise BenchError(f"the search for {F_TARGET / 1e6:g} MHz ends on bands {sorted(ends)}")
    return ends.pop()


# WHOLE CHARACTERISATION
def on(pool):
    """A call of a deck's function on POOL, waited for, or in this thread without one."""
    if pool is None:
        return lambda function, *args, **named: function(*args, **named)
    return lambda function, *args, **named: pool.submit(function, *args, **named).result()


def measure_temperature(hot, temp, compliance, whole, log, pool=None):
    """Every deck at one temperature that needs no other temperature's results, each run on POOL.

    WHOLE adds what only the time-domain model reads: the reset pulse, the dropout and the leg's
    poles. Without it they are left unmeasured (NaN, and no leg poles).
    """
    run = on(pool)
    levels, table = tuning(hot, pool)
    log(f"{temp:g} C: VLO {levels[0]:.4f} V, VPRE {levels[1]:.4f} V, VHI {levels[2]:.4f} V")
    band = locked_band(table)
    gain, pole, ring_ohm = run(regulator_and_load, hot, band, levels[1])
    up, down, leg = run(pump_leg_table, hot, list(levels) + compliance, checked=len(levels),
                        ring_ohm=ring_ohm)
    parts = run(filter_values, hot)
    source = run(preset_step, hot, parts, ring_ohm)
    found = {"levels": levels, "table": table, "band": band, "gain": gain, "pole": pole,
             "ring_ohm": ring_ohm, "up": up, "down": down, "leg": leg, "filter": parts,
             "source": source, "reset": (math.nan, math.nan), "dropout": math.nan,
             "leg_poles": None}
    if whole:
        found["reset"] = run(reset_pulse, hot, levels[1], ring_ohm)
        found["dropout"] = run(dropout, hot, band)
        found["leg_poles"], leg_gain = run(leg_step, hot, levels[1], ring_ohm)
        log(f"{temp:g} C: leg poles {found['leg_poles'][0] / 1e6:.2f} and "
            f"{found['leg_poles'][1] / 1e6:.2f} MHz, {leg_gain * 1e6:.2f} uA/V from VREG")
    return found


def concurrently(work, items, workers=None):
    """WORK on each of ITEMS, WORKERS at a time (all at once without it); the results in ITEMS'
    order."""
    count = len(items) if workers is None else workers
    with ThreadPoolExecutor(max_workers=max(1, min(count, len(items)))) as pool:
        return list(pool.map(work, items))


def characterise(corner, temps=TEMPS, log=print, needs=None, whole=True, workers=WORKERS):
    """Blocks at the corner's process and supply, at each temperature of TEMPS.

    Every band is measured at the three levels by the osc bench's sweeps. NEEDS limits the
    reach sweeps to the bands its readers use (every band without it). The temperatures run side
    by side, and their ngspice runs share a pool of WORKERS, each run in a folder of its own.
    """
    compliance = compliance_levels(corner.vdd)
    corners = {temp: heated(corner, temp) for temp in temps}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        found = dict(zip(temps, concurrently(
            lambda temp: measure_temperature(corners[temp], temp, compliance, whole, log, pool),
            temps)))
        tables = {temp: found[temp]["table"] for temp in temps}
        reached = reach_bands(tables, needs)

        def reach(temp):
            values = found[temp]
            lost = values["dropout"]
            top = reach_levels(values["levels"], corner.vdd, lost, values["gain"])
            if math.isnan(lost):
                return top, np.full((bands.BANDS, 2), np.nan)
            return top, sweep_reach(corners[temp], values["table"], values["levels"], top,
                                    reached[temp], pool)

        reaches = dict(zip(temps, concurrently(reach, temps)))
    measured = {}
    for temp in temps:
        values = found[temp]
        levels, table = values["levels"], values["table"]
        resistance, c1, c2 = values["filter"]
        reset_up, reset_down = values["reset"]
        count = len(levels)
        up, down, leg = values["up"], values["down"], values["leg"]
        reach, reach_table = reaches[temp]
        counted = np.sum(~np.isnan(table), axis=0)
        log(f"{temp:g} C: bands measured {counted[0]} at VLO, {counted[1]} at VPRE,"
            f" {counted[2]} at VHI, {len(reached[temp])} at {reach[0]:.4f} and {reach[1]:.4f} V")
        log(f"{temp:g} C: pump setting 1 {up[1][1] * 1e6:.3f} uA up, {down[1][1] * 1e6:.3f} uA down,"
            f" leg {leg[1] * 1e6:.3f} uA at VPRE; ring load {values['ring_ohm']:.0f} Ohm;"
            f" R {resistance / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF;"
            f" reset {reset_up * 1e12:.0f}/{reset_down * 1e12:.0f} ps; regulator"
            f" {values['gain']:.4f}, pole {values['pole'] / 1e6:.1f} MHz, dropout"
            f" {values['dropout'] * 1e3:.1f} mV at band {values['band']};"
            f" preset source {values['source'] / 1e3:.2f} kOhm")
        log(f"{temp:g} C: pump setting 1 at " + ", ".join(
            f"{level:.3f} V {u * 1e6:.3f}/{d * 1e6:.3f} uA"
            for level, u, d in zip(compliance, up[count:, 1], down[count:, 1])))
        leg_fields = {}
        if values["leg_poles"] is not None:
            leg_fields = {"leg_a": leg[:count], "compliance_leg_a": leg[count:],
                          "leg_pole_hz": np.array(values["leg_poles"])}
        measured[temp] = loop_model.Measured(
            vlo_v=levels[0], vpre_v=levels[1], vhi_v=levels[2], pump_up_a=up[:count],
            pump_dn_a=down[:count], compliance_v=compliance, compliance_up_a=up[count:],
            compliance_dn_a=down[count:], r_ohm=resistance, c1_f=c1, c2_f=c2,
            preset_ohm=values["source"], ldo_gain=values["gain"], ldo_pole_hz=values["pole"],
            dropout_v=values["dropout"], reset_up_s=reset_up, reset_dn_s=reset_down,
            bands_hz=table, reach_v=reach, reach_hz=reach_table, **leg_fields)
    return loop_model.Blocks(corner.name, corner.vdd, measured)
