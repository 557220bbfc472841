#!/usr/bin/env python3
"""Logic bench: builds dravik_ctrl in Icarus, runs the cases around the model and prints failures."""

import argparse
import os
import resource
import sys
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT), str(ROOT / "scripts")]

from cocotb_tools.check_results import get_results  # noqa: E402
from cocotb_tools.runner import get_runner  # noqa: E402

from model.loop_model import T_REF  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "dravik_bench.sv"]
TOPLEVEL = "dravik_bench"


class BenchError(RuntimeError):
    pass


def work_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(module, folder, testcase=None, extra_env=None):
    """Build the wrapper and run MODULE's cases; returns (name, message or None) for each case."""
    runner = get_runner("icarus")
    build_dir = folder / "sim_build"
    runner.build(sources=SOURCES, includes=[ROOT / "rtl"], hdl_toplevel=TOPLEVEL,
                 parameters={"REF_HALF_NS": T_REF / 2 * 1e9}, timescale=("1ns", "1fs"),
                 build_dir=build_dir, always=True, log_file=folder / "build.log")
    env = {"COCOTB_TRUST_INERTIAL_WRITES": "1", "COCOTB_RANDOM_SEED": "1"}
    env.update(extra_env or {})
    xml = runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                      test_dir=folder, testcase=testcase, extra_env=env,
                      log_file=folder / f"{module}.log")
    total, _ = get_results(Path(xml))
    outcomes = case_outcomes(Path(xml))
    if total == 0 or len(outcomes) != total:
        raise BenchError(f"{xml} lists {total} cases but holds {len(outcomes)}")
    return outcomes


def case_outcomes(xml):
    outcomes = []
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        message = None
        if problem is not None:
            message = " ".join((problem.get("message") or problem.text or "failed").split())
        outcomes.append((case.get("name"), message))
    return outcomes


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args(argv)

    outcomes = simulate("cases", work_folder("logic"), testcase=args.case)
    for name, message in outcomes:
        print(f"case {name}: {'pass' if message is None else 'FAIL, ' + message}")
    failures = sum(message is not None for _, message in outcomes)
    print(f"logic bench: {len(outcomes)} cases, CPU time {cpu_seconds():.1f} s")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
