import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "tests" / "logic" / "run.py"
FAULTS = ROOT / "tests" / "faults"

# Cold starts whose nearer band is clear of the farther one by more than the count's error
CASES = ["cold_start_locks/corner=tt/ratio=9.0", "cold_start_locks/corner=tt/ratio=11.25",
         "cold_start_locks/corner=ss/ratio=9.0"]


def patched(tmp_path, patch):
    """A copy of rtl/ with PATCH applied."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    text = (FAULTS / patch).read_text()
    assert text.startswith("This is a deliberate test bug.")
    done = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], input=text, text=True,
                          capture_output=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "rtl"


def failures(output):
    found = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise AssertionError(f"the bench printed {len(found)} failure counts:\n{output}")
    return int(found[0])


def bench(tmp_path, patch):
    """The failure count and each case's line from the bench on a patched copy of rtl/."""
    rtl = patched(tmp_path, patch)
    command = [sys.executable, str(RUN), "--rtl", str(rtl), "--out", str(tmp_path / "run")]
    for case in CASES:
        command += ["--case", case]
    # cocotb's runner raises on a failed case when it sees pytest, and the bench counts them
    env = {name: value for name, value in os.environ.items() if name != "PYTEST_CURRENT_TEST"}
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith("case ")]
    assert len(lines) == len(CASES)
    return failures(done.stdout), lines


# FAILURE COUNT
def test_the_failure_count_is_read_once():
    assert failures("case a: pass\nlogic bench: 1 cases\nfailures = 3\n") == 3


@pytest.mark.parametrize("output", ["", "failures = x\n", "failures = 1\nfailures = 1\n",
                                    "failures=1\n"])
def test_a_missing_or_garbled_count_fails(output):
    with pytest.raises(AssertionError):
        failures(output)


# NEAREST BAND SWAPPED
def test_the_logic_bench_catches_the_farther_band(tmp_path):
    count, lines = bench(tmp_path, "nearest_band_swapped.patch")
    assert count == len(CASES)
    # each case must fail on its band, not on a broken bench
    for line in lines:
        assert re.search(r": FAIL, band \d+ at [\d.]+, expected one of \[", line), line
