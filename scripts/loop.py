#!/usr/bin/env python3
import argparse
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from lock_figures import CLOCK_HALF  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402
from characterise import (BenchError, bits, code_drivers, filter_values,  # noqa: E402,F401
                          locked_setting, parse_values, pump_current)
from model import icp_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "top" / "dravik_core.spice"
BLOCKS = ["bias", "icpbias", "pfd", "cp", "lpf", "ldo", "ring", "phsel", "counter", "outbuf", "wcomp"]
F_REF = 50e6
T_REF = 1 / F_REF
N_INT, M_FRAC = 11, 1
F_TARGET = F_REF * (N_INT + M_FRAC / 4)
ICP_SETTING = 1
EDGE = 100e-12
RESET_RELEASE = 10e-9
HOLD_SPAN = 3e-9
STEP_UI = 0.1
# two DIV edges after the held span, whatever the counter's phase at reset
PROBE_CYCLES = 3
ANCHOR_AFTER = RESET_RELEASE + HOLD_SPAN + 1e-9
SETTLE = 2.5e-6
WINDOW_CYCLES = 32
LOCK_PPM = 100
FILTER_NODE = "xcore.xlpf.nz"
SAVED = ["v(ref)", "v(div)", "v(spine5)", "v(xcore.vctrl)", "v(xcore.vreg)", "v(wclk)", "v(hi)",
         "v(lo)", "i(vdd)", f"v({FILTER_NODE})"]
# Zero-volt sources that a sensed core puts in series with the leg's output into the pump's IBT,
# positive as the leg sinks, and with the pump's output into VCTRL, positive as the pump sources
LEG_SENSE = "i(v.xcore.vsense_ibt)"
PUMP_SENSE = "i(v.xcore.vsense_pump)"
SENSES = (("dravik_icpbias", "IBT", "vsense_ibt IBT {net} 0"),
          ("dravik_cp", "VCTRL", "vsense_pump {net} VCTRL 0"))


@dataclass
class Setting:
    band: int
    vctrl: float
    n: int = N_INT
    m: int = M_FRAC
    icp: int = ICP_SETTING


# NETLISTS
def block_includes(standins=()):
    """Leaf netlists for a hand run: cells/, or benches/behavioural/ for the blocks named."""
    unknown = [name for name in standins if name not in BLOCKS]
    if unknown:
        raise BenchError(f"unknown block {', '.join(unknown)}; blocks are {', '.join(BLOCKS)}")
    lines = []
    for block in BLOCKS:
        folder = ROOT / "benches" / "behavioural" if block in standins else ROOT / "cells"
        path = folder / f"dravik_{block}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


class Corner:
    """Models, cells and run folder: signoff's when it runs the bench, else a hand run's."""

    def __init__(self, name="tt", folder=None, standins=()):
        env = os.environ
        stdcells = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        if "SIGNOFF_HEADER" in env:
            if standins:
                raise BenchError("stand-ins are for hand runs only")
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.folder = Path(env["SIGNOFF_DIR"])
            self.header = Path(env["SIGNOFF_HEADER"]).read_text()
            self.cells = f".include {env['SIGNOFF_NETLIST']}\n"
        else:
            self.name = name
            self.vdd = {"tt": 1.2, "ss": 1.14, "ff": 1.26}[name]
            self.temp = {"tt": 27, "ss": 125, "ff": -40}[name]
            self.folder = Path(folder or ROOT / "build" / f"loop_{name}")
            self.header = spice.corner_header(name, self.vdd, self.temp)
            self.cells = block_includes(standins)
        # drivers and loads of the benches are kit cells; a second copy is only warned about
        self.cells = f".include {stdcells}\n" + self.cells
        self.standins = list(standins)
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, title, body, options="", core=None):
        """A deck of BODY with the core, or with the core's text CORE in its place."""
        core = f".include {CORE}\n" if core is None else core.rstrip("\n") + "\n"
        return (f"{title}\n{self.header}\n{self.cells}{core}"
                f".options {' '.join(['method=trap', options]).strip()}\n\n"
                f"{body}\n.end\n")


# SENSED CORE
def sensed_core(text):
    """The core's text with a zero-volt source in series with the leg's IBT output and one with
    the pump's VCTRL output, each on a net of its own between the block and the core's net.

    The core's wire loads stay on the core's nets. An instance or a net that is not there once
    fails.
    """
    lines = text.splitlines()
    for cell, port, source in SENSES:
        found = [index for index, line in enumerate(lines)
                 if line.split(";")[0].split()[-1:] == [cell] and line[:1].lower() == "x"]
        if len(found) != 1:
            raise BenchError(f"the core holds {len(found)} instances of {cell}, one is sensed")
        words = lines[found[0]].split(";")[0].split()
        if words.count(port) != 1:
            raise BenchError(f"the {cell} instance has {words.count(port)} nets {port}, one is sensed")
        net = f"{port}_SENSED"
        words[words.index(port)] = net
        lines[found[0]] = " ".join(words)
        lines.insert(found[0] + 1, source.format(net=net))
    return "\n".join(lines) + "\n"


# STIMULUS
def instant(when):
    """A time in a deck. Twelve digits, since six would round the edges past 1 us to 10 ps."""
    return f"{when:.12g}"


def step_source(name, start_high, when, vdd):
    """One step at WHEN through a kit inverter, which turns the source over."""
    before, after = (0, vdd) if start_high else (vdd, 0)
    return [f"v{name} {name}_src 0 pwl(0 {before} {instant(when)} {before} {instant(when + EDGE)} "
            f"{after})",
            f"xdrv_{name} {name} {name}_src vdd_drv 0 sg13g2_inv_1"]


def reference_source(first_rise, stop, vdd):
    """REF from a PWL source with 100 ps edges through a kit inverter, first rising at FIRST_RISE."""
    points = [(0.0, vdd)]
    rise = first_rise
    while rise < stop:
        for when, level in ((rise - EDGE / 2, vdd), (rise + EDGE / 2, 0),
                            (rise + T_REF / 2 - EDGE / 2, 0), (rise + T_REF / 2 + EDGE / 2, vdd)):
            if when > points[-1][0]:
                points.append((when, level))
        rise += T_REF
    body = " ".join(f"{instant(when)} {level:g}" for when, level in points)
    return [f"vref ref_src 0 pwl({body})", "xdrv_ref ref ref_src vdd_drv 0 sg13g2_inv_1"]


def spine(start="out", sections=5):
    """The 1 pF clock spine as five RC sections."""
    lines, node = [], start
    for index in range(1, sections + 1):
        lines.append(f"rspine{index} {node} spine{index} 20")
        lines.append(f"cspine{index} spine{index} 0 200f")
        node = f"spine{index}"
    return lines


def comparator_clock(first_ref, first_rise, stop, vdd):
    """WCLK from a kit flip-flop on REF, as the logic's register makes it, and a kit flip-flop on
    HI and on LO, as the logic samples them.

    WCLK is low as the run starts, rises one flip-flop delay after REF rise FIRST_RISE (counted
    from FIRST_REF) and turns over every CLOCK_HALF REF rises after. The flip-flop's D changes at
    the REF fall before. FIRST_REF None holds REF, so WCLK stays low.
    """
    if first_rise < 0:
        raise BenchError("the comparator clock's first rise must be a REF rise of the run")
    points = [(0.0, vdd)]
    if first_ref is not None:
        change = first_ref + (first_rise - 0.5) * T_REF
        high = True
        while change < stop:
            before, after = (vdd, 0) if high else (0, vdd)
            points += [(change - EDGE / 2, before), (change + EDGE / 2, after)]
            change += CLOCK_HALF * T_REF
            high = not high
    body = " ".join(f"{instant(when)} {level:g}" for when, level in points)
    source = f"pwl({body})" if len(points) > 1 else f"{vdd}"
    return [
        f"vwclk wclk_src 0 {source}",
        "xdrv_wclk wclk_d wclk_src vdd_drv 0 sg13g2_inv_1",
        "xdrv_ref_logic ref_logic ref_src vdd_drv 0 sg13g2_inv_1",
        "xlogic_wclk wclk wclk_n ref_logic wclk_d rstb vdd_drv 0 sg13g2_dfrbp_1",
        "xlogic_hi hi_sync hi_sync_n ref_logic hi rstb vdd_drv 0 sg13g2_dfrbp_1",
        "xlogic_lo lo_sync lo_sync_n ref_logic lo rstb vdd_drv 0 sg13g2_dfrbp_1",
    ]


def loop_sources(corner, setting, first_ref, hold_release, stop, wclk_rise=0):
    """Supplies, codes, RSTB, HOLD, REF and the comparator clock of a loop run; FIRST_REF None holds
    REF. WCLK first rises after REF rise WCLK_RISE of the run."""
    vdd = corner.vdd
    levels = {"en": True, "en_ldo": True, "preset": False, "vset_sel1": False,
              "vset_sel0": True,
              **bits("icp", setting.icp, 2), **bits("b", setting.band, 6),
              **bits("n", setting.n, 4), **bits("m", setting.m, 2)}
    ref = (reference_source(first_ref, stop, vdd) if first_ref is not None
           else [f"vref ref_src 0 {vdd}", "xdrv_ref ref ref_src vdd_drv 0 sg13g2_inv_1"])
    return [
        "* SUPPLIES",
        f"vdd vdd 0 {vdd}",
        f"vdd_drv vdd_drv 0 {vdd}",
        "",
        "* CODES AND CONTROLS",
        *code_drivers(levels, vdd),
        *step_source("rstb", False, RESET_RELEASE, vdd),
        *step_source("hold", True, hold_release, vdd),
        *ref,
        "",
        "* COMPARATOR CLOCK AND SAMPLES",
        *comparator_clock(first_ref, wclk_rise, stop, vdd),
    ]


def transient_lines(step, stop, saved, data="loop.dat", halt=""):
    """Control block of a loop run: one thread, full digits, the SAVED vectors to DATA.

    HALT is a 'stop when' line that ends the run early when its condition is met.
    """
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"save {' '.join(saved)}",
        *([halt] if halt else []),
        f"tran {step:.4g} {instant(stop)} 0 {step:.4g}",
        f"wrdata {data} {' '.join(saved)}",
        "rusage all",
        ".endc",
    ]


def loop_deck(corner, setting, first_ref, hold_release, stop, options="", halt="", wclk_rise=0,
              saved=SAVED, core=None):
    """The whole loop from preset codes and VCTRL; FIRST_REF None holds REF and the loop open.
    CORE is the core's text in place of top/dravik_core.spice, and SAVED the vectors written."""
    lines = [
        *loop_sources(corner, setting, first_ref, hold_release, stop, wclk_rise),
        "",
        "* CORE AND LOAD",
        "xcore vdd 0 en en_ldo rstb ref hold preset vset_sel1 vset_sel0 icp1 icp0 b5 b4 b3 b2 b1 b0 "
        "n3 n2 n1 n0 m1 m0 div out wclk hi lo dravik_core",
        *spine(),
        "* the ring is held at one instant of a cycle, since its balanced state stalls the operating point at -40 C",
        f".ic v(xcore.vctrl)={setting.vctrl:.5f} v({FILTER_NODE})={setting.vctrl:.5f}",
        osc.kicked(setting.vctrl, corner.vdd, prefix="xcore.", control_nodes=False),
        "",
        *transient_lines(1 / F_TARGET / 50, stop, saved, halt=halt),
    ]
    title = (f"whole loop at band {setting.band}, N {setting.n} m {setting.m}, "
             f"stand-ins: {', '.join(corner.standins) or 'none'}")
    return corner.deck(title, "\n".join(lines), options, core)


# ANALYSIS
def analyse(ref_edges, div_edges, out_edges, first_ref):
    """Phase error of every reference cycle, and lock over the last 32 reference cycles."""
    ref = np.asarray(ref_edges, dtype=float)
    ref = ref[ref >= first_ref - 1e-12]
    if len(ref) < WINDOW_CYCLES + 2:
        raise BenchError(f"only {len(ref)} reference edges in the run")
    times, errors, missing = measure.phase_errors(ref, div_edges)
    stop, start = ref[-1], ref[-1 - WINDOW_CYCLES]
    out = np.asarray(out_edges, dtype=float)
    window = out[(out >= start) & (out <= stop)]
    if len(window) < 2:
        raise BenchError("no output edges in the last 32 reference cycles")
    f_out = measure.frequency(window)
    late = errors[times >= start] / T_REF
    late_missing = WINDOW_CYCLES + 1 - len(late)
    ppm = measure.ppm_error(f_out, F_TARGET)
    return {
        "times": times, "errors_ui": errors / T_REF, "missing": missing,
        "window": (start, stop), "f_out": f_out, "ppm": ppm,
        "late_mean_ui": float(np.mean(late)) if len(late) else float("nan"),
        "late_spread_ui": float(np.ptp(late)) if len(late) else float("nan"),
        "late_missing": late_missing,
        "locked": abs(ppm) <= LOCK_PPM and late_missing == 0,
    }


# RUNS
def first_div_halt(vdd):
    """A 'stop when' line for the first time point after the held span where DIV is high."""
    return f"stop when time > {ANCHOR_AFTER:.6g} when v(div) > {vdd / 2:g}"


def probe_edges(corner, setting, cycles=PROBE_CYCLES, options="", first=False, core=None):
    """DIV edges after the held span, from a probe of CYCLES reference cycles past the reset with
    the loop held open and the run's simulator OPTIONS.

    With FIRST the probe ends at the first time point after the held span where DIV is above
    half VDD. That is the first rising edge, unless DIV was already high when the held span ended.
    """
    probe_stop = RESET_RELEASE + cycles * T_REF
    halt = first_div_halt(corner.vdd) if first else ""
    deck = loop_deck(corner, setting, None, probe_stop + 1e-9, probe_stop, options, halt, core=core)
    spice.run(deck, corner.folder / "probe", "probe", timeout=4 * 3600)
    data = spice.read_wrdata(corner.folder / "probe" / "loop.dat", SAVED)
    div = measure.rising_edges(data["time"], data["v(div)"], corner.vdd / 2)
    return div[div > ANCHOR_AFTER]


def probe(corner, setting):
    """DIV edge that starts a run, from a probe with the loop held open, and the next edge's gap in UI."""
    div = probe_edges(corner, setting)
    if len(div) < 2:
        raise BenchError(f"the open-loop probe gave {len(div)} divider edges")
    return div[0], (div[1] - div[0]) / T_REF


def run_loop(corner, setting, step_ui=STEP_UI, stop=SETTLE):
    """A probe with the loop held open finds the DIV edge, then REF starts STEP_UI behind it."""
    anchor, gap = probe(corner, setting)
    first_ref = anchor + step_ui * T_REF
    deck = loop_deck(corner, setting, first_ref, anchor - HOLD_SPAN, stop)
    started = time.time()
    spice.run(deck, corner.folder / "loop", "loop", timeout=4 * 3600)
    wall = time.time() - started
    data = spice.read_wrdata(corner.folder / "loop" / "loop.dat", SAVED)
    t = data["time"]
    result = analyse(measure.rising_edges(t, data["v(ref)"], corner.vdd / 2),
                     measure.rising_edges(t, data["v(div)"], corner.vdd / 2),
                     measure.rising_edges(t, data["v(spine5)"], corner.vdd / 2), first_ref)
    start, end = result["window"]
    result["power_mw"] = measure.average_power(t, data["i(vdd)"], corner.vdd, start, end) * 1e3
    result["vctrl"] = np.interp(result["times"], t, data["v(xcore.vctrl)"])
    result["probe_gap_ui"] = gap
    result["loop_wall_s"] = wall
    return result


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write_cycles(path, result):
    with open(path, "w") as table:
        table.write("time_s,phase_error_ui,vctrl_v\n")
        for when, error, volts in zip(result["times"], result["errors_ui"], result["vctrl"]):
            table.write(f"{when:.6e},{error:.6f},{volts:.6f}\n")


def report(result):
    print("cycle  time_us  phase_error_ui  vctrl_v")
    for index, (when, error, volts) in enumerate(
            zip(result["times"], result["errors_ui"], result["vctrl"])):
        print(f"{index:5d}  {when * 1e6:7.4f}  {error:+.5f}  {volts:.5f}")
    print(f"reference edges with no divider edge within half a period: {result['missing']}")
    print("LOCKED" if result["locked"] else "NOT LOCKED")


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole transistor loop at 562.5 MHz")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--out", help="run folder of a hand run")
    parser.add_argument("--standins", default="",
                        help="blocks taken from benches/behavioural/ in a hand run, e.g. ring,phsel")
    parser.add_argument("--settle-us", type=float, default=SETTLE * 1e6, help="loop run length")
    args = parser.parse_args(argv)
    standins = [name.strip() for name in args.standins.split(",") if name.strip()]
    corner = Corner(args.corner, args.out, standins)

    band, vctrl, _, osc_figures = locked_setting(corner)
    # the logic's fixed setting under its gain check
    icp = osc_figures["icp_setting"] = icp_table.check(osc_figures["gain_count_delta"])
    setting = Setting(band, vctrl, icp=icp)
    icp_up, icp_dn = pump_current(corner, setting.vctrl, setting.icp)
    resistance, c1, c2 = filter_values(corner)
    result = run_loop(corner, setting, stop=args.settle_us * 1e-6)
    write_cycles(corner.folder / "phase_error.csv", result)
    report(result)
    if result["late_missing"]:
        raise BenchError(f"not locked: {result['late_missing']} reference edges of the last "
                         f"{WINDOW_CYCLES} cycles have no divider edge near them")

    figures = {
        "band": setting.band, "vctrl_lock_v": setting.vctrl, **osc_figures,
        "icp_up_ua": icp_up * 1e6, "icp_dn_ua": icp_dn * 1e6, "r_kohm": resistance / 1e3,
        "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "probe_gap_ui": result["probe_gap_ui"],
        "initial_phase_ui": result["errors_ui"][0], "f_out_mhz": result["f_out"] / 1e6,
        "lock_ppm": abs(result["ppm"]), "power_mw": result["power_mw"],
        "loop_wall_s": result["loop_wall_s"], "bench_cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        print(spice.figure_line(name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
