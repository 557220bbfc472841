#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gain_law_survey  # noqa: E402
import spice  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SKEWED = ("fs", "sf")
TEMPS = (-40, 27, 125)
LEVELS = ("vlo", "vpre", "vhi")
SWEEP = (0.75, 1.1, 0.01)
START_SWEEP = (0.0, 1.1, 0.01)
START_FLOOR = 0.8
SETTING_ZERO_UA = 3.66
R_DESIGN = 10e3
CELLS = ("dravik_bias", "dravik_cp", "dravik_icpbias")
LIMITS = ROOT / "signoff/dravik.limits.toml"
SUPPLY_RANGE = (1.14, 1.26)
CROSSINGS = {"ff": (1.14,), "fs": (1.2, 1.14), "sf": (1.2, 1.14)}
MISMATCH_TEMP = 27
MISMATCH_VREG = 0.94
SAMPLES = 20
SKEW_POINTS = (0.85, 0.94, 1.0)
START_CELLS = ("dravik_bias", "dravik_cp", "dravik_lpf", "dravik_ldo", "dravik_icpbias",
               "dravik_ring")
START_CROSSINGS = (("fs", 1.14, -40), ("sf", 1.14, -40))
GAIN_BAND = 43
GAIN_RUNS = tuple((corner, vdd, temp) for vdd in (1.2, 1.14) for corner in ("tt", "fs", "sf")
                  for temp in (-40, 125))
LIMIT_GRID_UA = tuple(float(value) for value in np.geomspace(1.5, 30.0, 16))
FIRST_SEED = 1
COLUMNS = ["corner", "temp_c", "vreg_v"] + [f"{edge}_{level}_ua" for level in LEVELS
                                            for edge in ("up", "dn")] \
    + ["vreg_supply_ua", "r_filter_kohm", "mismatch_pct"]
CROSSING_COLUMNS = COLUMNS[:1] + ["vdd_v"] + COLUMNS[1:]
SAMPLE_COLUMNS = ["corner", "seed", "up_vpre_ua", "dn_vpre_ua", "ibt_up_ua", "ibt_dn_ua",
                  "r_filter_kohm"]


class StudyError(RuntimeError):
    pass


# SUPPLIES
def signoff_supplies(path=LIMITS):
    """{process: VDD} of the sign-off corners in a limits file."""
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
        found = {}
        for corner in corners:
            process, vdd = corner["process"], float(corner["vdd"])
            if found.setdefault(process, vdd) != vdd:
                raise StudyError(f"{path} gives {process} two supplies")
    except (OSError, ValueError, KeyError, TypeError) as bad:
        raise StudyError(f"the corners of {path} are unreadable: {bad}") from bad
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise StudyError(f"{path} has no corner for {', '.join(missing)}")
    return {corner: found[corner] for corner in CORNERS}


def parse_supply(text):
    """'ff=1.26,1.14' as ('ff', (1.26, 1.14)); the first supply of tt, ss or ff feeds the survey."""
    corner, _, values = text.partition("=")
    corner = corner.strip()
    if corner not in CORNERS + SKEWED:
        raise StudyError(f"supply '{text}' names no corner of {CORNERS + SKEWED}")
    try:
        supplies = tuple(float(value) for value in values.split(","))
    except ValueError as garbled:
        raise StudyError(f"supply '{text}' is not CORNER=VDD[,VDD]") from garbled
    for vdd in supplies:
        if not SUPPLY_RANGE[0] - 1e-9 <= vdd <= SUPPLY_RANGE[1] + 1e-9:
            raise StudyError(f"supply {vdd} V lies outside {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")
    if len(set(supplies)) != len(supplies):
        raise StudyError(f"supply '{text}' names one supply twice")
    return corner, supplies


def supply_plan(signoff, chosen=()):
    """{corner: supplies}: each sign-off corner at its own supply first, then the crossings,
    with any CHOSEN (corner, supplies) in place of a corner's list."""
    plan = {corner: (vdd,) + tuple(extra for extra in CROSSINGS.get(corner, ()) if extra != vdd)
            for corner, vdd in signoff.items()}
    plan.update({corner: CROSSINGS[corner] for corner in SKEWED})
    plan.update(dict(chosen))
    return plan


def runs(plan):
    """(corner, VDD, temperature) of every run, and those that feed the survey's table."""
    every = [(corner, vdd, temp) for corner, supplies in plan.items() for vdd in supplies
             for temp in TEMPS]
    survey = [(corner, plan[corner][0], temp) for corner in CORNERS if plan.get(corner)
              for temp in TEMPS]
    return every, survey


# DECK
def header(corner, vdd, temp, seed=None):
    """The kit's corner, and with SEED the same corner with the kit's mismatch switched on."""
    text = spice.corner_header(corner, vdd=vdd, temp=temp)
    if seed is None:
        return text
    lines = [line + "_mismatch" if line.startswith(".lib ") else line
             for line in text.splitlines()]
    return "\n".join(lines + [f".option seed={seed}", ""])


def _circuit(title, model_lines, vreg, probe):
    stdcells = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    leg = ["xleg vreg 0 ibtleg dravik_icpbias", "vib ibt ibtleg 0"] if probe \
        else ["xleg vreg 0 ibt dravik_icpbias"]
    return [title, model_lines,
            f".include {stdcells}",
            *[f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS],
            "",
            "vsup vdd 0 {vdd}",
            f"vreg vreg 0 {vreg}",
            "",
            "* LADDER AND FIXED BIAS",
            "* The bias cell gives VLO, VPRE and VHI and the pump's IB, as in the core.",
            "xbd vdd 0 vdd vlo vpre vhi ibcp ibldo ibwc dravik_bias",
            "cwibcp ibcp 0 20f",
            "xrld ibldo ibldo vdd vdd sg13_lv_pmos w=12u l=2u",
            "xrwd ibwc ibwc vdd vdd sg13_lv_pmos w=12u l=2u",
            "",
            "* PUMP AT SETTING 1",
            "* The legs copy IBT from the threshold leg on VREG.",
            *leg,
            "cwibt ibt 0 20f",
            "vup sup 0 0",
            "vupb supb 0 {vdd}",
            "vdn sdn 0 0",
            "vdnb sdnb 0 {vdd}",
            "vicp1 sicp1 0 0",
            "vicp0 sicp0 0 {vdd}",
            "vforce vforced 0 {vdd/2}",
            "xcp vdd 0 ibcp ibt sup supb sdn sdnb sicp1 sicp0 0 0 0 vlo vpre vhi vforced dravik_cp",
            "",
            "* FILTER RESISTOR PROBE",
            "xrt rt 0 0 rppd w=1u l=38.65u",
            "vrt rt 0 1",
            "",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "setplot const",
            "let levels = vector(3)",
            "let vhigh = 0",
            "op",
            "let rfilter = 1/abs(i(vrt))",
            "print rfilter",
            "let const.vhigh = v(vdd)",
            "let const.levels[0] = v(vlo)",
            "let const.levels[1] = v(vpre)",
            "let const.levels[2] = v(vhi)",
            "setplot const"]


def deck(corner, temp, model_lines):
    """The leg driving the real pump at setting 1, VREG swept by a DC source, VCTRL forced."""
    lines = _circuit(f"Pump current from the threshold leg, {corner} {temp} C", model_lines, 0.95,
                     probe=False)
    for index, level in enumerate(LEVELS):
        lines += [f"let vset = const.levels[{index}]",
                  "alter vforce dc = $&vset",
                  *_steer(up=True), f"dc vreg {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                  f"wrdata up_{level}.txt i(vforce) i(vreg)", "setplot const",
                  *_steer(up=False), f"dc vreg {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                  f"wrdata dn_{level}.txt i(vforce) i(vreg)", "setplot const"]
    lines += ["let vset = const.levels[1]", "alter vforce dc = $&vset", *_steer(up=True),
              f"dc vreg {START_SWEEP[0]} {START_SWEEP[1]} {START_SWEEP[2]}",
              "wrdata start.txt i(vforce) i(vreg)", ".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(seed, model_lines, vreg=MISMATCH_VREG):
    """One mismatch sample: UP and DN at VPRE and the leg's IB, at one VREG."""
    lines = _circuit(f"Pump current from the threshold leg, mismatch sample {seed}", model_lines,
                     vreg, probe=True)
    lines += ["let vset = const.levels[1]", "alter vforce dc = $&vset"]
    for edge in ("up", "dn"):
        sign = "" if edge == "up" else "-"
        lines += [*_steer(up=edge == "up"), "op",
                  f"let pump_{edge} = {sign}i(vforce)", f"print pump_{edge}",
                  f"let leg_{edge} = i(vib)", f"print leg_{edge}", "setplot const"]
    return "\n".join(lines + [".endc", ".end", ""])


def _steer(up):
    high, low = "const.vhigh", "0"
    return [f"let vsw = {high if up else low}", "alter vup dc = $&vsw",
            f"let vsw = {low if up else high}", "alter vupb dc = $&vsw",
            f"let vsw = {low if up else high}", "alter vdn dc = $&vsw",
            f"let vsw = {high if up else low}", "alter vdnb dc = $&vsw"]


# READING
def read_value(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"the log holds no single value of {name}")
    try:
        value = float(found[0])
    except ValueError as garbled:
        raise StudyError(f"{name} = {found[0]} is not a number") from garbled
    if not math.isfinite(value):
        raise StudyError(f"{name} = {found[0]} is not finite")
    return value


def read_resistor(log):
    value = read_value(log, "rfilter")
    if value <= 0:
        raise StudyError(f"filter resistor {value} is not a resistance")
    return value


def read_sample(log):
    """Pump UP and DN at VPRE, the leg's IB with each, and the filter resistor (A, A, A, A, Ohm)."""
    values = [read_value(log, name) for name in ("pump_up", "pump_dn", "leg_up", "leg_dn")]
    if any(value <= 0 for value in values):
        raise StudyError("a sample's pump or leg current is not positive")
    return (*values, read_resistor(log))


def read_sweeps(folder):
    """UP and DN currents (A) and VREG supply current against VREG, per level."""
    sweeps = {}
    for edge in ("up", "dn"):
        for level in LEVELS:
            data = spice.read_wrdata(Path(folder) / f"{edge}_{level}.txt", ["i(vforce)", "i(vreg)"])
            sign = 1 if edge == "up" else -1
            sweeps[edge, level] = (data["time"], sign * data["i(vforce)"], -data["i(vreg)"])
    vreg = sweeps["up", "vpre"][0]
    if any(not np.array_equal(sweep[0], vreg) for sweep in sweeps.values()):
        raise StudyError(f"the sweeps in {folder} do not share one VREG scale")
    start = spice.read_wrdata(Path(folder) / "start.txt", ["i(vforce)", "i(vreg)"])
    return vreg, sweeps, (start["time"], start["i(vforce)"])


def mismatch(sweeps):
    """Worst |UP - DN| over the levels, in % of the UP current at VPRE, at each VREG."""
    reference = sweeps["up", "vpre"][1]
    if np.any(reference <= 0):
        raise StudyError("the UP current at VPRE is not positive")
    worst = np.zeros_like(reference)
    for level in LEVELS:
        worst = np.maximum(worst, 100 * np.abs(sweeps["up", level][1] - sweeps["dn", level][1])
                           / reference)
    return worst


def start_current(start, floor=START_FLOOR):
    """Smallest pump current with VREG at or above FLOOR; zero means the leg can sit off there."""
    vreg, current = start
    above = vreg >= floor - 1e-9
    if not np.any(above):
        raise StudyError(f"the start sweep never reaches {floor} V")
    return float(np.min(current[above]))


# SPREAD
def interpolate(table, corner, temp, vreg):
    """Current of TABLE[(corner, temp)] = (vreg, current) at VREG, linear in temperature."""
    try:
        return gain_law_survey.tracked_current(table, corner, temp, vreg)
    except gain_law_survey.SurveyError as outside:
        raise StudyError(str(outside)) from outside


def spread(points, table):
    """max(need/I) / min(need/I) over the lock points, and the geometric mean of need/I."""
    ratios = []
    for corner, temp, _, vreg, need, *_ in points:
        current = interpolate(table, corner, temp, vreg)
        if current <= 0:
            raise StudyError(f"no pump current at {corner} {temp} C and {vreg:.4f} V")
        ratios.append(need / current)
    if not ratios:
        raise StudyError("no lock points")
    ratios = np.array(ratios)
    return float(ratios.max() / ratios.min()), float(np.exp(np.mean(np.log(ratios))))


def sample_spread(values):
    """Mean and 3 sigma of the samples (sample deviation), the latter in % of the mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise StudyError("a spread needs at least two finite samples")
    mean = float(values.mean())
    if mean <= 0:
        raise StudyError("the samples' mean is not positive")
    return mean, float(300 * values.std(ddof=1) / mean)


def lock_room(points, vreg):
    """Least distance (V) of a lock point's VREG from either end of the swept VREG."""
    if not points:
        raise StudyError("no lock points")
    locked = np.array([point[3] for point in points])
    return float(min(locked.min() - vreg[0], vreg[-1] - locked.max()))


def read_points(path):
    """Lock points of a record written by scripts/gain_law_survey.py --lock-points."""
    try:
        record = json.loads(Path(path).read_text())
        points = record["points"]
    except (OSError, ValueError, KeyError, TypeError) as bad:
        raise StudyError(f"lock points {path} are unreadable: {bad}") from bad
    if not points or any(len(point) != 6 or point[0] not in CORNERS for point in points):
        raise StudyError(f"lock points {path} are not [corner, temp, ratio, vreg, need, vctrl]")
    return points


# ICP R LIMITS
def scale_range(points):
    """Least and largest common scale of the tracked current that keeps every point inside its
    bandwidth window, from (tracked current, current at the low edge, current at the high edge)."""
    if not points:
        raise StudyError("no lock points")
    if any(current <= 0 or low <= 0 or high <= low for current, low, high in points):
        raise StudyError("a lock point holds no positive current window")
    least = max(low / current for current, low, _ in points)
    largest = min(high / current for current, _, high in points)
    if least >= largest:
        raise StudyError(f"no common scale holds every point ({least:.3f} above {largest:.3f})")
    return least, largest


def icp_r_limits(paths, table_path, temps=(-40, 125), edges=(1.58e6, 2.85e6), step=5.0):
    """{(corner, temp): (scale range, {level: nominal Icp R in V})} from the model's lock points
    at each temperature end, the bandwidth window EDGES and the study's table at setting 1."""
    from model import loop_model
    table = gain_law_survey.read_tracking(table_path)
    found = {}
    for path in paths:
        blocks = loop_model.Blocks.load(path)
        points = [ramp_point(blocks, *held) for held in gain_law_survey.pll.held(blocks, step)
                  if any(abs(held[4] - temp) < 1e-6 for temp in temps)]
        for temp in temps:
            measured = blocks.at(temp)
            windows = []
            for known, vctrl, vreg, bandwidths in points:
                if abs(known - temp) > 1e-6:
                    continue
                unit = sum(measured.pump(0, vctrl)) / 2 / gain_law_survey.SETTING0_UA
                current = interpolate(table, blocks.corner, temp, vreg)
                windows.append((current, needed(bandwidths, edges[0]) * unit,
                                needed(bandwidths, edges[1]) * unit))
            nominal = {level: interpolate(table, blocks.corner, temp,
                                          measured.ldo_gain * measured.level(level)) * measured.r_ohm
                       for level in ("lo", "pre", "hi")}
            found[blocks.corner, temp] = (scale_range(windows), nominal)
    return found


def ramp_point(blocks, n, m, start, calibration, temp, path):
    """(temperature, VCTRL, VREG, bandwidth at each of LIMIT_GRID_UA) of one point of the survey's
    ramp, the currents given as setting 0's design current times its measured scale."""
    from model import loop_model
    measured = blocks.at(temp)
    vctrl = gain_law_survey.locked_vctrl(blocks, n, m, path[-1], temp)
    bandwidths = [loop_model.closed_loop(blocks, n, m, 0, path[-1], temp,
                                         current / gain_law_survey.SETTING0_UA)[0]
                  for current in LIMIT_GRID_UA]
    return temp, vctrl, vctrl * measured.ldo_gain, np.array(bandwidths)


def needed(bandwidths, bandwidth_hz, grid=LIMIT_GRID_UA):
    """Current on GRID that gives BANDWIDTH_HZ, log-linear between the grid's bandwidths."""
    values = np.log(np.asarray(bandwidths, dtype=float))
    if values.size != len(grid) or not np.all(np.diff(values) > 0):
        raise StudyError("the bandwidth does not rise with the pump current")
    if not values[0] <= math.log(bandwidth_hz) <= values[-1]:
        raise StudyError(f"{bandwidth_hz / 1e6:.3f} MHz lies outside the grid's bandwidths")
    return float(np.exp(np.interp(math.log(bandwidth_hz), values, np.log(grid))))


def print_limits(found):
    for (corner, temp), ((least, largest), nominal) in sorted(found.items()):
        levels = "  ".join(f"{level} {least * value * 1e3:.1f} to {largest * value * 1e3:.1f} mV "
                           f"(nominal {value * 1e3:.1f})" for level, value in nominal.items())
        print(f"{corner} {temp:>4} C  scale {least:.3f} to {largest:.3f}  {levels}")


# START AT THE SKEWED CROSSINGS
def bench_deck(path, model_lines, cells=START_CELLS):
    """A project deck with the kit's corner and the cells included, as signoff feeds it."""
    lines = Path(path).read_text().splitlines()
    stdcells = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return "\n".join([lines[0], model_lines, f".include {stdcells}",
                      *[f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in cells],
                      *lines[1:], ""])


def start_crossings(work, crossings=START_CROSSINGS):
    """{(corner, VDD, temperature): time (us) from EN_LDO to VCTRL at VPRE} of benches/start.sp."""
    def one(run):
        corner, vdd, temp = run
        folder = Path(work) / f"start_{corner}_{vdd:.2f}_{temp}"
        log = spice.run(bench_deck(ROOT / "benches/start.sp", header(corner, vdd, temp)), folder,
                        "start")
        return read_value(log, "vctrl_start_us")
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(crossings, pool.map(one, crossings)))


# RING GAIN AT THE SKEWED CORNERS
def ring_gain(work, runs=GAIN_RUNS, band=GAIN_BAND):
    """{(corner, VDD, temperature): (MHz at VLO, MHz at VHI, gain in MHz/V)} of the ring at BAND,
    VCTRL on each ladder level, from the oscillator bench's probe."""
    import osc

    def one(job):
        (corner, vdd, temp), ladder = job
        folder = Path(work) / f"gain_{corner}_{vdd:.2f}_{temp}"
        cells = "".join(f".include {ROOT / 'cells' / (name + '.spice')}\n" for name in osc.CELLS)
        levels, frequency = osc.probe(vdd, folder, header(corner, vdd, temp), cells, band,
                                      ladder=ladder, timing=osc.PLAN)
        return levels, frequency
    jobs = [(run, ladder) for run in runs for ladder in ("VLO", "VHI")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = dict(zip(jobs, pool.map(one, jobs)))
    found = {}
    for run in runs:
        (levels, low), (_, high) = done[run, "VLO"], done[run, "VHI"]
        found[run] = (low / 1e6, high / 1e6, (high - low) / (levels[2] - levels[0]) / 1e6)
    return found


# RUNS
def simulate(corner, vdd, temp, work):
    folder = Path(work) / f"{corner}_{vdd:.2f}_{temp}"
    log = spice.run(deck(corner, temp, header(corner, vdd, temp)), folder, "icpbias")
    vreg, sweeps, start = read_sweeps(folder)
    return {"vreg": vreg, "sweeps": sweeps, "start": start, "rfilter": read_resistor(log)}


def simulate_sample(corner, vdd, seed, work):
    folder = Path(work) / f"mismatch_{corner}_{seed}"
    log = spice.run(mismatch_deck(seed, header(corner, vdd, MISMATCH_TEMP, seed=seed)), folder,
                    "icpbias")
    return read_sample(log)


def rows(results, with_supply=False):
    table = []
    for (corner, vdd, temp), result in sorted(results.items()):
        worst = mismatch(result["sweeps"])
        for index, vreg in enumerate(result["vreg"]):
            row = [corner] + ([vdd] if with_supply else []) + [temp, round(float(vreg), 4)]
            for level in LEVELS:
                for edge in ("up", "dn"):
                    row.append(round(result["sweeps"][edge, level][1][index] * 1e6, 4))
            supply = max(sweep[2][index] for sweep in result["sweeps"].values())
            row += [round(supply * 1e6, 3), round(result["rfilter"] / 1e3, 4),
                    round(float(worst[index]), 3)]
            table.append(row)
    return table


def write_table(path, command, columns, table):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by `{command}` from the schematic; not edited by hand.\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(table)


def report(results, survey, points):
    """Figures of the survey's table, one line a run, and the skewed corners against tt."""
    table = {(corner, temp): results[corner, vdd, temp] for corner, vdd, temp in survey}
    design = {key: (result["vreg"], result["sweeps"]["up", "vpre"][1] * 1e6 / SETTING_ZERO_UA)
              for key, result in table.items()}
    scaled = {key: (result["vreg"], result["sweeps"]["up", "vpre"][1] * 1e6 / SETTING_ZERO_UA
                    * result["rfilter"] / R_DESIGN) for key, result in table.items()}
    raw_spread, raw_centre = spread(points, design)
    product_spread, product_centre = spread(points, scaled)
    print(spice.figure_line("spread_current", raw_spread))
    print(spice.figure_line("centre_current", raw_centre))
    print(spice.figure_line("spread_current_r", product_spread))
    print(spice.figure_line("centre_current_r", product_centre))
    print(spice.figure_line("lock_room_v", lock_room(points, next(iter(table.values()))["vreg"])))

    for (corner, vdd, temp), result in sorted(results.items()):
        up = result["sweeps"]["up", "vpre"][1] * 1e6
        dn = result["sweeps"]["dn", "vpre"][1] * 1e6
        supply = max(sweep[2].max() for sweep in result["sweeps"].values()) * 1e6
        locked = ""
        if (corner, vdd, temp) in survey:
            near = [point[3] for point in points if point[0] == corner
                    and abs(point[1] - temp) <= 2.5]
            currents = [np.interp(vreg, result["vreg"], up) for vreg in near]
            locked = f"  at lock {min(currents):.3f}..{max(currents):.3f} uA" if near else ""
        print(f"{corner} {vdd:.2f} V {temp:>4} C  UP {up.min():.3f}..{up.max():.3f} uA{locked}  "
              f"DN {dn.min():.3f}..{dn.max():.3f} uA  mismatch {mismatch(result['sweeps']).max():.3f} %  "
              f"VREG supply {supply:.2f} uA  start {start_current(result['start']) * 1e6:.3f} uA")

    for (corner, vdd, temp), result in sorted(results.items()):
        reference = results.get(("tt", vdd, temp))
        if corner == "tt" or reference is None:
            continue
        ratios = []
        for vreg in SKEW_POINTS:
            own = up_at(result, vreg)
            ratios.append(f"{vreg:.2f} V {own * 1e6:.3f} uA ({own / up_at(reference, vreg):.3f} of tt)")
        print(f"{corner} against tt at {vdd:.2f} V {temp:>4} C  " + "  ".join(ratios))


def up_at(result, vreg):
    """UP current at VPRE (A) of one run at VREG."""
    return float(np.interp(vreg, result["vreg"], result["sweeps"]["up", "vpre"][1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pump current from the threshold leg against VREG")
    parser.add_argument("--points", default=str(ROOT / "tests/cases/icpbias_lock_points.json"))
    parser.add_argument("--limits", default=str(LIMITS), help="sign-off corners and their supplies")
    parser.add_argument("--supply", action="append", default=[], type=_supply_argument,
                        help="CORNER=VDD[,VDD] in place of that corner's supplies; the first of "
                        "tt, ss or ff feeds the survey's table")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help=f"mismatch samples at each of tt, ss and ff at its own supply, "
                        f"{MISMATCH_TEMP} C, {MISMATCH_VREG} V, seeds from {FIRST_SEED}; 0 runs none")
    parser.add_argument("--icp-r-limits", nargs="+", metavar="BLOCKS",
                        help="print the Icp R limits that hold the bandwidth on these saved "
                        "parameter sets with the table of --table, and run nothing")
    parser.add_argument("--start-crossings", action="store_true",
                        help="run benches/start.sp at the skewed crossings, and nothing else")
    parser.add_argument("--ring-gain", action="store_true",
                        help=f"the ring's gain at band {GAIN_BAND} at tt, mos_fs and mos_sf, "
                        "and nothing else")
    parser.add_argument("--table", default=str(ROOT / "tests/cases/icpbias_study.csv"))
    parser.add_argument("--work", default=str(ROOT / "build/icpbias_study"))
    parser.add_argument("--write", help="CSV of UP and DN currents at the sign-off supplies")
    parser.add_argument("--write-crossings", help="CSV of the other supplies and skewed corners")
    parser.add_argument("--write-samples", help="CSV of the mismatch samples")
    args = parser.parse_args(argv)
    if args.samples == 1 or args.samples < 0:
        raise StudyError("a mismatch spread needs 0 or at least 2 samples")

    if args.start_crossings:
        for (corner, vdd, temp), time in start_crossings(args.work).items():
            print(f"start {corner} {vdd:.2f} V {temp} C  vctrl_start_us {time:.3f}")
        return 0
    if args.ring_gain:
        found = ring_gain(args.work)
        for (corner, vdd, temp), (low, high, gain) in found.items():
            reference = found.get(("tt", vdd, temp))
            versus = f"  {gain / reference[2]:.3f} of tt" if reference else ""
            print(f"ring {corner} {vdd:.2f} V {temp} C band {GAIN_BAND}  {low:.1f} MHz at VLO  "
                  f"{high:.1f} MHz at VHI  {gain:.0f} MHz/V{versus}")
        return 0
    if args.icp_r_limits:
        print_limits(icp_r_limits(args.icp_r_limits, args.table))
        return 0
    points = read_points(args.points)
    supplies = signoff_supplies(args.limits)
    plan = supply_plan(supplies, args.supply)
    every, survey = runs(plan)
    if len(survey) != len(CORNERS) * len(TEMPS):
        raise StudyError("the survey's table needs a supply at tt, ss and ff")
    seeds = list(range(FIRST_SEED, FIRST_SEED + args.samples))
    drawn = [(corner, supplies[corner], seed) for corner in CORNERS for seed in seeds]
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(lambda run: simulate(*run, args.work), every))
        samples = list(pool.map(lambda run: simulate_sample(*run, args.work), drawn))
    results = dict(zip(every, done))
    report(results, survey, points)

    for corner in CORNERS if samples else ():
        columns = np.array([sample for run, sample in zip(drawn, samples) if run[0] == corner])
        for name, index in (("pump_up", 0), ("pump_dn", 1), ("leg_ibt", 2)):
            mean, sigma3 = sample_spread(columns[:, index])
            print(spice.figure_line(f"{corner}_{name}_mean_ua", mean * 1e6))
            print(spice.figure_line(f"{corner}_{name}_3sigma_pct", sigma3))
        mean, sigma3 = sample_spread((columns[:, 0] + columns[:, 1]) / 2)
        print(spice.figure_line(f"{corner}_pump_3sigma_pct", sigma3))
        print(spice.figure_line(f"{corner}_pump_low_factor", 1 - sigma3 / 100))
        mean, sigma3 = sample_spread((columns[:, 0] + columns[:, 1]) / 2 * columns[:, 4])
        print(spice.figure_line(f"{corner}_pump_r_3sigma_pct", sigma3))

    command = "python3 benches/icpbias_study.py " + " ".join(argv if argv is not None
                                                             else sys.argv[1:])
    if args.write:
        write_table(args.write, command.strip(), COLUMNS,
                    rows({run: results[run] for run in survey}))
    if args.write_crossings:
        write_table(args.write_crossings, command.strip(), CROSSING_COLUMNS,
                    rows({run: result for run, result in results.items() if run not in survey},
                         with_supply=True))
    if args.write_samples:
        write_table(args.write_samples, command.strip(), SAMPLE_COLUMNS,
                    [[corner, seed] + [round(value * 1e6, 4) for value in sample[:4]]
                     + [round(sample[4] / 1e3, 4)]
                     for (corner, _, seed), sample in zip(drawn, samples)])
    return 0


def _supply_argument(text):
    try:
        return parse_supply(text)
    except StudyError as bad:
        raise argparse.ArgumentTypeError(str(bad)) from bad


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, spice.SpiceError) as failed:
        print(f"icpbias_study: {failed}", file=sys.stderr)
        sys.exit(1)
