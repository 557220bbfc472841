#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bands  # noqa: E402

TARGETS = {450.0: (9, 0), 562.5: (11, 1), 600.0: (12, 0)}
COLUMNS = ["corner", "temp", "vdd", "n", "m", "band", "vlo_v", "vpre_v", "vhi_v",
           "f_lo_mhz", "f_pre_mhz", "f_hi_mhz", "kvco_ghz_per_v"]


class SurveyError(ValueError):
    pass


def run_conditions(folder):
    """Corner, temperature and supply of one osc run, from the header that signoff wrote."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise SurveyError(f"no header.spice in {folder}")
    text = header.read_text()
    corner = re.search(r"cornerMOSlv\.lib\s+mos_(\w+)", text)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.search(r"\bvdd\s*=\s*([0-9.eE+-]+)", text)
    if not (corner and temp and vdd):
        raise SurveyError(f"{header} names no corner, temperature or supply")
    return corner.group(1), float(temp.group(1)), float(vdd.group(1))


def survey(folder):
    """One row a target for the osc run in FOLDER."""
    corner, temp, vdd = run_conditions(folder)
    controls, table = bands.read_table(Path(folder) / "tuning.csv")
    if len(controls) != 3:
        raise SurveyError(f"{folder} holds {len(controls)} controls, expected VLO, VPRE and VHI")
    rows = []
    for target, (n, m) in TARGETS.items():
        band, slope = bands.kvco(controls, table, target)
        rows.append([corner, temp, vdd, n, m, band, *controls, *table[band], slope / 1e3])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description='oscillator gain from VLO to VHI in the band nearest each target at VPRE, from osc bench tables')
    parser.add_argument("runs", nargs="+", help="osc run folders, each with tuning.csv")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    lines = ["# written by scripts/kvco_survey.py from signoff sim osc runs, schematic",
             ",".join(COLUMNS)]
    for folder in args.runs:
        for row in survey(folder):
            lines.append(",".join(f"{value:.6g}" if isinstance(value, float) else str(value)
                                  for value in row))
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SurveyError, bands.BandError) as failure:
        print(f"kvco survey: {failure}", file=sys.stderr)
        sys.exit(1)
