#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402


def parse_cells(text):
    """Blocks taken from cells/; every other block is its stand-in."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    if names == ["all"]:
        return list(loop.BLOCKS)
    unknown = [name for name in names if name not in loop.BLOCKS]
    if unknown:
        raise loop.BenchError(f"unknown block {', '.join(unknown)}; "
                              f"blocks are {', '.join(loop.BLOCKS)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description='closed loop at the typical corner with a chosen mix of behavioural stand-ins and transistor cells')
    parser.add_argument("--cells", default="", help="blocks taken from cells/, e.g. pfd,cp or all")
    parser.add_argument("--name", help="run folder name under build/loop_swap/")
    parser.add_argument("--vctrl", type=float, default=0.70, help="preset control voltage")
    parser.add_argument("--band", type=int, default=32)
    parser.add_argument("--n", type=int, default=loop.N_INT)
    parser.add_argument("--m", type=int, default=loop.M_FRAC)
    parser.add_argument("--icp", type=int, default=loop.ICP_SETTING)
    parser.add_argument("--step-ui", type=float, default=loop.STEP_UI,
                        help="REF delay behind DIV at the start")
    parser.add_argument("--stop", type=float, default=6e-6, help="transient length in seconds")
    args = parser.parse_args(argv)
    cells = parse_cells(args.cells)
    standins = [block for block in loop.BLOCKS if block not in cells]
    name = args.name or ("_".join(cells) if cells else "behavioural")
    corner = loop.Corner("tt", ROOT / "build" / "loop_swap" / name, standins)
    setting = loop.Setting(args.band, args.vctrl, args.n, args.m, args.icp)

    result = loop.run_loop(corner, setting, args.step_ui, args.stop)
    loop.report(result)
    print(f"last {loop.WINDOW_CYCLES} cycles: phase error mean {result['late_mean_ui']:+.5f} UI, "
          f"spread {result['late_spread_ui']:.5f} UI")
    print(f"output {result['f_out'] / 1e6:.6f} MHz, {result['ppm']:+.1f} ppm against 562.5 MHz")
    print(f"transistor cells: {', '.join(cells) or 'none'}, wall {result['loop_wall_s']:.1f} s")
    return 0 if result["locked"] else 2


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, spice.SpiceError, measure.MeasureError) as failure:
        print(f"loop_swap failed: {failure}", file=sys.stderr)
        sys.exit(1)
