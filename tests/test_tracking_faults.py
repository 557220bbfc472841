import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
COPIED = ("rtl", "model", "scripts", "cells", "top", "tests/logic")
SAVED_SET = "tests/cases/blocks_ff.json"
# Patched copies that still pass every drift row; each stays in as a listed miss.
MISSES = {}


def drift_limits():
    """Largest value of each drift figure, from the locked limits and the project's rows."""
    rows = []
    for name in ("dravik.limits.toml", "dravik.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    limits = {row["figure"].split(".", 1)[1]: row["max"] for row in rows
              if row["figure"].startswith("drift.") and "max" in row}
    if not {"slips", "peak_phase_ui", "lol_events", "window_misses"} <= set(limits):
        raise AssertionError(f"the drift rows are incomplete: {sorted(limits)}")
    return limits


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def patched_copy(tmp_path, patch):
    for part in COPIED:
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / SAVED_SET).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / SAVED_SET, tmp_path / SAVED_SET)
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    return tmp_path


def ramp(root):
    """Bench drift's ramp on the saved ff set, in ROOT; its figures, or a failure if it did not run."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, "tests/logic/drift.py", "--corner", "ff", "--blocks", SAVED_SET,
         "--out", str(root / "run")],
        cwd=root, env=env, capture_output=True, text=True, timeout=1800)
    found = figures(result.stdout)
    if result.returncode != 0 or not found:
        raise AssertionError(f"the ramp did not run: {result.stderr[-2000:]}")
    return found


def test_the_drift_rows_are_read_from_the_signoff_files():
    limits = drift_limits()
    assert limits["slips"] == 0 and limits["window_misses"] == 0
    assert limits["peak_phase_ui"] == pytest.approx(0.35)


def test_figure_lines_are_read_and_other_lines_are_not():
    assert figures("band 3 chosen\nslips = 0\nwindow_misses = 12\npeak = x y\n") == \
        {"slips": 0.0, "window_misses": 12.0}


@pytest.mark.parametrize("name", ["tracking_reversed", "tracking_off"])
def test_a_drift_row_catches_the_patched_copy(tmp_path, name):
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().startswith("This is a deliberate test bug.")
    found = ramp(patched_copy(tmp_path, patch))
    limits = drift_limits()
    broken = {figure: value for figure, value in found.items()
              if figure in limits and value > limits[figure]}
    print(f"{name}: {found}, beyond the limits: {broken}")
    if not broken and name in MISSES:
        pytest.xfail(f"listed miss: {MISSES[name]}")
    assert broken, f"every drift row passes with {name}: {found}"
