#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gain_law_survey  # noqa: E402
import spice  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
LEVELS = ("vlo", "vpre", "vhi")
SWEEP = (0.85, 1.05, 0.01)
START_SWEEP = (0.0, 1.05, 0.01)
START_FLOOR = 0.8
SETTING_ZERO_UA = 3.66
R_DESIGN = 10e3
CELLS = ("dravik_bias", "dravik_cp", "dravik_icpbias")
COLUMNS = ["corner", "temp_c", "vreg_v"] + [f"{edge}_{level}_ua" for level in LEVELS
                                            for edge in ("up", "dn")] \
    + ["vreg_supply_ua", "r_filter_kohm", "mismatch_pct"]


class StudyError(RuntimeError):
    pass


# DECK
def deck(corner, temp, header):
    """The leg driving the real pump at setting 1, VREG swept by a DC source, VCTRL forced."""
    stdcells = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [f"Pump current from the threshold leg, {corner} {temp} C", header,
             f".include {stdcells}",
             *[f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS],
             "",
             "vsup vdd 0 {vdd}",
             "vreg vreg 0 0.95",
             "",
             "* LADDER",
             "* The bias cell gives VLO, VPRE and VHI; its pump output feeds a copy of the pump's diode.",
             "xbd vdd 0 vdd vlo vpre vhi ibcp ibldo ibwc dravik_bias",
             "xrcp ibcp ibcp vdd vdd sg13_lv_pmos w=4u l=8u m=41",
             "xrld ibldo ibldo vdd vdd sg13_lv_pmos w=12u l=2u",
             "xrwd ibwc ibwc vdd vdd sg13_lv_pmos w=12u l=2u",
             "",
             "* PUMP AT SETTING 1",
             "xleg vreg 0 ib dravik_icpbias",
             "cwib ib 0 20f",
             "vup sup 0 0",
             "vupb supb 0 {vdd}",
             "vdn sdn 0 0",
             "vdnb sdnb 0 {vdd}",
             "vicp1 sicp1 0 0",
             "vicp0 sicp0 0 {vdd}",
             "vforce vforced 0 {vdd/2}",
             "xcp vdd 0 ib sup supb sdn sdnb sicp1 sicp0 0 0 0 vlo vpre vhi vforced dravik_cp",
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


def _steer(up):
    high, low = "const.vhigh", "0"
    return [f"let vsw = {high if up else low}", "alter vup dc = $&vsw",
            f"let vsw = {low if up else high}", "alter vupb dc = $&vsw",
            f"let vsw = {low if up else high}", "alter vdn dc = $&vsw",
            f"let vsw = {high if up else low}", "alter vdnb dc = $&vsw"]


# READING
def read_resistor(log):
    found = re.findall(r"^rfilter\s*=\s*(\S+)", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise StudyError("the log holds no single filter resistor value")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"filter resistor {found[0]} is not a resistance")
    return value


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


# RUNS
def simulate(corner, temp, work):
    folder = Path(work) / f"{corner}_{temp}"
    log = spice.run(deck(corner, temp, spice.corner_header(corner, temp=temp)), folder, "icpbias")
    vreg, sweeps, start = read_sweeps(folder)
    return {"vreg": vreg, "sweeps": sweeps, "start": start, "rfilter": read_resistor(log)}


def rows(results):
    table = []
    for (corner, temp), result in sorted(results.items()):
        worst = mismatch(result["sweeps"])
        for index, vreg in enumerate(result["vreg"]):
            row = [corner, temp, round(float(vreg), 4)]
            for level in LEVELS:
                for edge in ("up", "dn"):
                    row.append(round(result["sweeps"][edge, level][1][index] * 1e6, 4))
            supply = max(sweep[2][index] for sweep in result["sweeps"].values())
            row += [round(supply * 1e6, 3), round(result["rfilter"] / 1e3, 4),
                    round(float(worst[index]), 3)]
            table.append(row)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pump current from the threshold leg against VREG")
    parser.add_argument("--points", default=str(ROOT / "tests/cases/icpbias_lock_points.json"))
    parser.add_argument("--work", default=str(ROOT / "build/icpbias_study"))
    parser.add_argument("--write", help="CSV of UP and DN currents")
    args = parser.parse_args(argv)

    points = read_points(args.points)
    runs = [(corner, temp) for corner in CORNERS for temp in TEMPS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(lambda run: simulate(*run, args.work), runs))
    results = dict(zip(runs, done))

    design = {key: (result["vreg"], result["sweeps"]["up", "vpre"][1] * 1e6 / SETTING_ZERO_UA)
              for key, result in results.items()}
    scaled = {key: (result["vreg"], result["sweeps"]["up", "vpre"][1] * 1e6 / SETTING_ZERO_UA
                    * result["rfilter"] / R_DESIGN) for key, result in results.items()}
    raw_spread, raw_centre = spread(points, design)
    product_spread, product_centre = spread(points, scaled)

    print(spice.figure_line("spread_current", raw_spread))
    print(spice.figure_line("centre_current", raw_centre))
    print(spice.figure_line("spread_current_r", product_spread))
    print(spice.figure_line("centre_current_r", product_centre))
    for (corner, temp), result in sorted(results.items()):
        up = result["sweeps"]["up", "vpre"][1] * 1e6
        dn = result["sweeps"]["dn", "vpre"][1] * 1e6
        supply = max(sweep[2].max() for sweep in result["sweeps"].values()) * 1e6
        print(f"{corner} {temp:>4} C  UP {up.min():.3f}..{up.max():.3f} uA  "
              f"DN {dn.min():.3f}..{dn.max():.3f} uA  mismatch {mismatch(result['sweeps']).max():.3f} %  "
              f"VREG supply {supply:.2f} uA  start {start_current(result['start']) * 1e6:.3f} uA")

    if args.write:
        command = "python3 benches/icpbias_study.py " + " ".join(argv if argv is not None
                                                                 else sys.argv[1:])
        with open(args.write, "w", newline="") as handle:
            handle.write(f"# {command.strip()}\n")
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows(results))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, spice.SpiceError) as failed:
        print(f"icpbias_study: {failed}", file=sys.stderr)
        sys.exit(1)
