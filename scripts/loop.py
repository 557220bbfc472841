#!/usr/bin/env python3
"""Characterise the blocks at one corner, then run the whole transistor loop from its locked codes."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
N_INT, M_FRAC = 11, 1
RATIO = N_INT + M_FRAC / 4
F_TARGET = F_REF * RATIO
ICP_SETTING = 1
STEP_UI = 0.1
SETTLE_S = 3.0e-6
WINDOW_CYCLES = 32
CELLS = ["dravik_bias", "dravik_pfd", "dravik_cp", "dravik_lpf", "dravik_ldo", "dravik_ring",
         "dravik_phsel", "dravik_counter", "dravik_outbuf"]


class BenchError(RuntimeError):
    pass


# CORNER AND NETLISTS
class Corner:
    def __init__(self, args):
        env = os.environ
        if "SIGNOFF_HEADER" in env:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.folder = Path(env["SIGNOFF_DIR"])
            self.header = Path(env["SIGNOFF_HEADER"]).read_text()
            self.cells = f".include {env['SIGNOFF_NETLIST']}\n"
        else:
            self.name = args.corner
            self.vdd = {"tt": 1.2, "ss": 1.14, "ff": 1.26}[args.corner]
            self.temp = {"tt": 27, "ss": 125, "ff": -40}[args.corner]
            self.folder = Path(args.out or ROOT / "build" / f"loop_{args.corner}")
            self.header = spice.corner_header(self.name, self.vdd, self.temp)
            stdcells = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
            self.cells = f".include {stdcells}\n" + "".join(
                f".include {ROOT / 'cells' / name}.spice\n" for name in CELLS)
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, title, body, core=False):
        top = f".include {ROOT / 'top' / 'dravik_core.spice'}\n" if core else ""
        return f"{title}\n{self.header}\n{self.cells}{top}\n{body}\n.end\n"


def logic_drivers(vdd, levels):
    """Static control inputs, each from a DC source through a 10 kOhm rppd, as a logic output drives them."""
    lines = []
    for net, high in levels.items():
        lines.append(f"vset_{net} set_{net} 0 {vdd if high else 0}")
        lines.append(f"xrset_{net} set_{net} {net} 0 rppd w=1u l=38u")
    return lines


def code_levels(prefix, value, width):
    return {f"{prefix}{bit}": bool(value >> bit & 1) for bit in range(width)}


# OSCILLATOR AT THE CORNER
def oscillator_deck(corner, band, vctrl):
    vdd = corner.vdd
    period = 1 / F_TARGET
    stop = 40 * period
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vdd_drv vdd_drv 0 {vdd}",
        *logic_drivers(vdd, {"en": True, **code_levels("b", band, 6)}),
        "xbias vdd 0 en vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias",
        f"vctl ctl_src 0 {vctrl}",
        "* control through the filter resistor's rppd",
        "xrs ctl_src vctrl 0 rppd w=1u l=38u",
        "xldo vdd 0 en ib_ldo vctrl vreg dravik_ldo",
        "xring vreg vdd 0 b5 b4 b3 b2 b1 b0 p0 p90 p180 p270 dravik_ring",
        *[f"xload_{tap} {tap}_l {tap} vdd 0 sg13g2_inv_2" for tap in ("p0", "p90", "p180", "p270")],
        ".ic v(xring.n1)=0.6 v(xring.n1b)=0.05",
        ".control",
        "set num_threads=1",
        f"tran {period / 50:.4g} {stop:.4g}",
        f"meas tran tspan trig v(p0) val={vdd / 2} rise=10 targ v(p0) val={vdd / 2} rise=30",
        "let freq = 20 / tspan",
        "print freq",
        "print v(vlo)[0] v(vpre)[0] v(vhi)[0]",
        ".endc",
    ]
    return corner.deck(f"oscillator at band {band}, vctrl {vctrl:.4f}", "\n".join(lines))


def parse_values(log, names):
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


class Oscillator:
    def __init__(self, corner):
        self.corner = corner
        self.runs = 0
        self.ladder = None

    def frequency(self, band, vctrl):
        self.runs += 1
        log = spice.run(oscillator_deck(self.corner, band, vctrl),
                        self.corner.folder / "osc", f"osc{self.runs:02d}")
        values = parse_values(log, ["freq", "v(vlo)[0]", "v(vpre)[0]", "v(vhi)[0]"])
        self.ladder = (values["v(vlo)[0]"], values["v(vpre)[0]"], values["v(vhi)[0]"])
        return values["freq"]

    def search(self, vctrl):
        """Six-step successive approximation on the band, then the nearer neighbour."""
        band = 0
        for bit in range(5, -1, -1):
            trial = band | 1 << bit
            if self.frequency(trial, vctrl) <= F_TARGET:
                band = trial
        low = self.frequency(band, vctrl)
        if band < 63:
            high = self.frequency(band + 1, vctrl)
            if abs(high - F_TARGET) < abs(low - F_TARGET):
                return band + 1, high
        return band, low


# PUMP AND FILTER AT THE CORNER
def pump_deck(corner, vctrl):
    vdd = corner.vdd
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vdd_drv vdd_drv 0 {vdd}",
        *logic_drivers(vdd, {"en": True, "hold": True, "preset": False, "vsel1": False,
                             "vsel0": True, "up": True, "upb": False, "dn": False, "dnb": True,
                             **code_levels("icp", ICP_SETTING, 2)}),
        "xbias vdd 0 en vlo vpre vhi ib_cp ib_ldo ib_wc dravik_bias",
        "xcp vdd 0 ib_cp up upb dn dnb icp1 icp0 preset vsel1 vsel0 vlo vpre vhi vctrl dravik_cp",
        f"vhold vctrl 0 {vctrl}",
        ".control",
        "set num_threads=1",
        "op",
        "let icp_up = i(vhold)",
        "print icp_up",
        "alter vset_up dc=0",
        f"alter vset_upb dc={vdd}",
        f"alter vset_dn dc={vdd}",
        "alter vset_dnb dc=0",
        "op",
        "let icp_dn = -i(vhold)",
        "print icp_dn",
        ".endc",
    ]
    return corner.deck("pump current at the locked control", "\n".join(lines))


def filter_deck(corner):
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
    return corner.deck("filter values from its admittance", "\n".join(lines))


def pump_current(corner, vctrl):
    log = spice.run(pump_deck(corner, vctrl), corner.folder / "pump", "pump")
    values = parse_values(log, ["icp_up", "icp_dn"])
    if values["icp_up"] <= 0 or values["icp_dn"] <= 0:
        raise BenchError(f"pump currents have the wrong sign: {values}")
    return values["icp_up"], values["icp_dn"]


def filter_values(corner):
    log = spice.run(filter_deck(corner), corner.folder / "filter", "filter")
    values = parse_values(log, ["c_low", "g_high", "c_high"])
    resistance = 1 / values["g_high"]
    c2 = values["c_high"]
    return resistance, values["c_low"] - c2, c2


# WHOLE LOOP
def loop_deck(corner, band, vctrl, first_div, settle):
    vdd = corner.vdd
    t_ref = 1 / F_REF
    ref_delay = first_div + STEP_UI * t_ref
    while ref_delay - t_ref > 4e-9:
        ref_delay -= t_ref
    edge = 100e-12
    hold_release = ref_delay - 5e-9 if ref_delay > 8e-9 else ref_delay + t_ref - 5e-9
    levels = {"en": True, "preset": False, "vsel1": False, "vsel0": True,
              **code_levels("icp", ICP_SETTING, 2), **code_levels("b", band, 6),
              **code_levels("n", N_INT, 4), **code_levels("m", M_FRAC, 2)}
    ring_kick = ring_start_conditions(vdd)
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vdd_drv vdd_drv 0 {vdd}",
        *logic_drivers(vdd, levels),
        "* reference: square through two kit inverters",
        f"vref ref_src 0 pulse(0 {vdd} {ref_delay - edge / 2:.6g} {edge} {edge} "
        f"{t_ref / 2 - edge:.6g} {t_ref:.6g})",
        "xref1 ref_n ref_src vdd_drv 0 sg13g2_inv_1",
        "xref2 ref ref_n vdd_drv 0 sg13g2_inv_2",
        "* divider reset and detector hold, released before the first edges",
        f"vrst rstb_src 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + edge:.6g} {vdd})",
        "xrst1 rstb_n rstb_src vdd_drv 0 sg13g2_inv_1",
        "xrst2 rstb rstb_n vdd_drv 0 sg13g2_inv_1",
        f"vhold hold_src 0 pwl(0 {vdd} {hold_release:.6g} {vdd} {hold_release + edge:.6g} 0)",
        "xhold1 hold_n hold_src vdd_drv 0 sg13g2_inv_1",
        "xhold2 hold hold_n vdd_drv 0 sg13g2_inv_1",
        "xcore vdd 0 en rstb ref hold preset vsel1 vsel0 icp1 icp0 b5 b4 b3 b2 b1 b0 "
        "n3 n2 n1 n0 m1 m0 div out dravik_core",
        "* clock spine: 1 pF in five sections",
        *spine_lines("out", "spine"),
        f".ic v(xcore.vctrl)={vctrl:.5f} {filter_ic(vctrl)} {ring_kick}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save v(ref) v(div) v(out) v(spine5) v(xcore.vctrl) v(xcore.vreg) i(vdd)",
        f"tran {1 / F_TARGET / 50:.4g} {settle:.4g} 0 {1 / F_TARGET / 50:.4g}",
        "wrdata loop.dat v(ref) v(div) v(out) v(spine5) v(xcore.vctrl) v(xcore.vreg) i(vdd)",
        "rusage totaltime",
        ".endc",
    ]
    return corner.deck(f"whole loop at band {band}, N {N_INT} m {M_FRAC}", "\n".join(lines),
                       core=True)


RESET_RELEASE = 10e-9


def spine_lines(start, name, sections=5):
    lines, node = [], start
    for index in range(1, sections + 1):
        lines.append(f"rs_{name}{index} {node} {name}{index} 20")
        lines.append(f"cs_{name}{index} {name}{index} 0 200f")
        node = f"{name}{index}"
    return lines


def filter_ic(vctrl):
    return FILTER_IC.format(v=vctrl) if FILTER_IC else ""


def ring_start_conditions(vdd):
    return RING_KICK.format(vdd=vdd) if RING_KICK else ""


FILTER_IC = "v(xcore.xlpf.nz)={v:.5f}"
RING_KICK = "v(xcore.xring.n1)=0.6 v(xcore.xring.n1b)=0.05"


def analyse_loop(data, vdd, first_ref):
    """Phase error of every reference cycle, and frequency and power over the last 32 cycles."""
    t = data["time"]
    ref = measure.rising_edges(t, data["v(ref)"], vdd / 2)
    div = measure.rising_edges(t, data["v(div)"], vdd / 2)
    out = measure.rising_edges(t, data["v(spine5)"], vdd / 2)
    ref = ref[ref >= first_ref - 1e-12]
    if len(ref) < WINDOW_CYCLES + 2:
        raise BenchError(f"only {len(ref)} reference edges in the run")
    times, errors, missing = measure.phase_errors(ref, div)
    stop = ref[-1]
    start = ref[-1 - WINDOW_CYCLES]
    _, _, window_missing = measure.phase_errors(ref[-1 - WINDOW_CYCLES:], div)
    window = out[(out >= start) & (out <= stop)]
    f_out = measure.frequency(window)
    power = measure.average_power(t, data["i(vdd)"], vdd, start, stop)
    return {
        "ref": ref, "times": times, "errors": errors, "missing": missing,
        "window_missing": window_missing,
        "f_out": f_out, "lock_ppm": abs(measure.ppm_error(f_out, F_TARGET)),
        "power_mw": power * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--out", help="run folder for a hand run")
    parser.add_argument("--settle-us", type=float, default=SETTLE_S * 1e6,
                        help="length of the loop run")
    args = parser.parse_args(argv)
    corner = Corner(args)
    started = time.process_time()

    osc = Oscillator(corner)
    band, f_pre = osc.search(0.583 * corner.vdd)
    vlo, vpre, vhi = osc.ladder
    f_lo = osc.frequency(band, vlo)
    f_hi = osc.frequency(band, vhi)
    kvco = (f_hi - f_lo) / (vhi - vlo)
    if kvco <= 0:
        raise BenchError(f"band {band} does not tune: {f_lo:.4g} Hz at VLO, {f_hi:.4g} Hz at VHI")
    vctrl = vpre + (F_TARGET - f_pre) / kvco
    f_check = osc.frequency(band, vctrl)
    vctrl += (F_TARGET - f_check) / kvco
    if not (vlo - 0.02 <= vctrl <= vhi + 0.02):
        raise BenchError(f"no band reaches {F_TARGET / 1e6} MHz inside the window: "
                         f"band {band} needs {vctrl:.4f} V")

    icp_up, icp_dn = pump_current(corner, vctrl)
    resistance, c1, c2 = filter_values(corner)

    first_div = RESET_RELEASE + FIRST_DIV_LATENCY + RATIO / F_TARGET
    deck = loop_deck(corner, band, vctrl, first_div, args.settle_us * 1e-6)
    loop_started = time.time()
    spice.run(deck, corner.folder / "loop", "loop", timeout=3 * 3600)
    loop_cpu = time.time() - loop_started
    data = spice.read_wrdata(corner.folder / "loop" / "loop.dat",
                             ["v(ref)", "v(div)", "v(out)", "v(spine5)", "v(xcore.vctrl)",
                              "v(xcore.vreg)", "i(vdd)"])
    result = analyse_loop(data, corner.vdd, first_div)
    write_cycles(corner.folder / "phase_error.csv", result, data)

    print("cycle  time_us  phase_error_ui")
    for index, (when, error) in enumerate(zip(result["times"], result["errors"])):
        print(f"{index:5d}  {when * 1e6:7.4f}  {error * F_REF:+.5f}")
    print(f"reference edges with no divider edge near them: {result['missing']}")
    figures = {
        "band": band, "vctrl_lock_v": vctrl, "vlo_v": vlo, "vpre_v": vpre, "vhi_v": vhi,
        "kvco_mhz_per_v": kvco / 1e6, "icp_up_ua": icp_up * 1e6, "icp_dn_ua": icp_dn * 1e6,
        "r_kohm": resistance / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
        "initial_phase_ui": result["errors"][0] * F_REF if len(result["errors"]) else float("nan"),
        "f_out_mhz": result["f_out"] / 1e6, "lock_ppm": result["lock_ppm"],
        "power_mw": result["power_mw"], "loop_wall_s": loop_cpu,
        "bench_cpu_s": time.process_time() - started + loop_cpu,
    }
    for name, value in figures.items():
        print(spice.figure_line(name, value))
    return 0


FIRST_DIV_LATENCY = 0.5e-9


def write_cycles(path, result, data):
    vctrl = np.interp(result["times"], data["time"], data["v(xcore.vctrl)"])
    with open(path, "w") as out:
        out.write("time_s,phase_error_ui,vctrl_v\n")
        for when, error, volts in zip(result["times"], result["errors"], vctrl):
            out.write(f"{when:.6e},{error * F_REF:.6f},{volts:.6f}\n")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
