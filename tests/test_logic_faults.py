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

sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT))

from expect import corner_temps, expected_bands, load_blocks  # noqa: E402
from model import icp_table  # noqa: E402

CASE_COUNT = 3


def farther_band(blocks, n, m, temp):
    """The band of the search's bracketing pair that lies farther from the target at VPRE, or None
    where the search ends on an end band."""
    target = (n + m / 4) * icp_table.F_REF
    vpre = blocks.at(temp).vpre_v
    frequencies = [blocks.frequency(band, vpre, temp) for band in range(64)]
    slow = [band for band in range(64) if frequencies[band] < target]
    if not slow or slow[-1] == 63:
        return None
    pair = (slow[-1], slow[-1] + 1)
    nearer = min(pair, key=lambda band: abs(frequencies[band] - target))
    return pair[0] if nearer == pair[1] else pair[1]


def clear_cases():
    """Cold starts whose farther band lies outside the bands the bench accepts, in the bench's
    order of corners and ratios."""
    temps = corner_temps()
    found = []
    for corner in ("tt", "ss", "ff"):
        blocks = load_blocks(corner)
        for n, m in icp_table.RATIOS:
            farther = farther_band(blocks, n, m, temps[corner])
            if farther is not None and farther not in expected_bands(blocks, n, m, temps[corner]):
                found.append(f"cold_start_locks/corner={corner}/ratio={n + m / 4}")
    return found


CASES = clear_cases()[:CASE_COUNT]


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
def test_the_saved_sets_hold_enough_clear_cases():
    assert len(CASES) == CASE_COUNT


def test_the_logic_bench_catches_the_farther_band(tmp_path):
    count, lines = bench(tmp_path, "nearest_band_swapped.patch")
    assert count == len(CASES)
    # each case must fail on its band, not on a broken bench
    for line in lines:
        assert re.search(r": FAIL, band \d+ at [\d.]+, expected one of \[", line), line
