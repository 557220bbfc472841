import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

SUPPLY = {"tt": 1.2, "ss": 1.14, "ff": 1.26}
TEMPERATURES = (-40, 125)


def one(corner, temp, band, out):
    vdd = SUPPLY[corner]
    header = spice.corner_header(corner, vdd, temp)
    cells = "".join(f".include {osc.ROOT}/cells/{name}.spice\n" for name in osc.CELLS)
    folder = out / f"{corner}_{temp}_{band}"
    try:
        return osc.startup(vdd, folder, header, cells, band) * 1e9
    except bands.BandError:
        return None


def main():
    parser = argparse.ArgumentParser(description="start-up of the ring from the regulator's enable, alone, at each corner and temperature")
    parser.add_argument("--corner", choices=sorted(SUPPLY), action="append")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=osc.ROOT / "build/startup")
    args = parser.parse_args()

    runs = [(corner, temp, band) for corner in args.corner or ("tt", "ss", "ff")
            for temp in TEMPERATURES for band in osc.START_BANDS]
    with ThreadPoolExecutor(args.jobs) as pool:
        found = list(pool.map(lambda run: one(*run, args.out), runs))
    for (corner, temp, band), start in zip(runs, found):
        text = f"over {osc.START_NS}" if start is None else f"{start:.1f}"
        print(f"{corner} {temp:4d} C band {band:2d}: {text} ns")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice used {used.ru_utime + used.ru_stime:.0f} CPU seconds", file=sys.stderr)
    return 0 if all(start is not None for start in found) else 1


if __name__ == "__main__":
    sys.exit(main())
