#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def figure(text, name):
    """The integer that TEXT reports once as 'NAME = N'."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise SimulationError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def simulate(testbench, name, work, rtl=ROOT / "rtl"):
    """Compile TESTBENCH with the RTL in Icarus, run it in WORK and return figure NAME."""
    testbench = Path(testbench).resolve()
    if not testbench.is_file():
        raise SimulationError(f"no testbench {testbench}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    rtl = Path(rtl).resolve()
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        raise SimulationError(f"no SystemVerilog sources in {rtl}")
    image = work / "sim.vvp"
    steps = [
        ["iverilog", "-g2012", "-I", str(rtl), "-I", str(ROOT / "tests" / "rtl"), "-o", str(image),
         str(testbench)]
        + [str(source) for source in sources],
        ["vvp", "-n", str(image)],
    ]
    log = []
    for command in steps:
        try:
            run = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=600)
        except FileNotFoundError as error:
            raise SimulationError(f"{command[0]} is not installed") from error
        log.append(run.stdout + run.stderr)
        (work / "sim.log").write_text("".join(log))
        if run.returncode != 0:
            raise SimulationError(f"{command[0]} exited with {run.returncode}, see {work / 'sim.log'}")
    return figure(log[-1], name)


def main():
    parser = argparse.ArgumentParser(description='run an Icarus testbench of dravik_ctrl and print the one figure it reports')
    parser.add_argument("testbench", type=Path)
    parser.add_argument("name", help="figure that the testbench prints as 'NAME = N'")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl_sim")))
    args = parser.parse_args()
    try:
        value = simulate(args.testbench, args.name, args.work)
    except SimulationError as error:
        sys.exit(f"rtl_sim: {error}")
    print(f"{args.name} = {value}")


if __name__ == "__main__":
    main()
