#!/usr/bin/env python3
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

RTL = ROOT / "rtl"
TOPLEVEL = "dravik_bench"


class BenchError(RuntimeError):
    pass


def work_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sources(rtl):
    found = sorted(Path(rtl).glob("*.sv"))
    if not found:
        raise BenchError(f"no SystemVerilog sources in {rtl}")
    return found + [HERE / "dravik_bench.sv"]


def simulate(module, folder, testcase=None, extra_env=None, rtl=RTL):
    """Build the wrapper and run MODULE's cases; returns (name, message or None) for each case."""
    runner = get_runner("icarus")
    build_dir = folder / "sim_build"
    runner.build(sources=sources(rtl), includes=[Path(rtl)], hdl_toplevel=TOPLEVEL,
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
    parser = argparse.ArgumentParser(description="logic bench: dravik_ctrl in Icarus around the "
                                                 "loop model, printing its failed cases")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--rtl", default=str(RTL), help="folder of the logic's sources")
    parser.add_argument("--out", help="run folder (build/logic unless signoff sets one)")
    args = parser.parse_args(argv)

    folder = Path(args.out) if args.out else work_folder("logic")
    folder.mkdir(parents=True, exist_ok=True)
    outcomes = simulate("cases", folder, testcase=args.case, rtl=args.rtl)
    for name, message in outcomes:
        print(f"case {name}: {'pass' if message is None else 'FAIL, ' + message}")
    failures = sum(message is not None for _, message in outcomes)
    print(f"logic bench: {len(outcomes)} cases, CPU time {cpu_seconds():.1f} s")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
