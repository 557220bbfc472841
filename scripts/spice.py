import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"no ihp-sg13g2 kit under {root}")
    return kit


def corner_header(corner="tt", vdd=1.2, temp=27, res=None, cap=None):
    """Model lines for a hand-run deck, as signoff's header gives them at a corner."""
    models = kit_root() / "libs.tech/ngspice/models"
    passive = {"tt": "typ", "ss": "wcs", "ff": "bcs"}.get(corner, "typ")
    res = res or passive
    cap = cap or passive
    return "\n".join([
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{corner}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def write_spiceinit(folder):
    osdi = kit_root() / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = osdi / name
        if not path.is_file():
            raise SpiceError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", timeout=3600):
    """Write DECK to FOLDER/NAME.sp, run ngspice in batch mode there, return its log.

    ngspice exits 0 after many failures (a failed meas, a singular matrix in one
    step of a sweep), so its log is searched too, and any error fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    return _simulate(deck_path, folder, name, timeout)


def _ngspice():
    found = shutil.which("ngspice")
    if not found:
        raise SpiceError("ngspice is not installed")
    return Path(found).resolve()


def _simulate(deck_path, folder, name, timeout):
    log_path = folder / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as missing:
        raise SpiceError("ngspice is not installed") from missing
    except subprocess.TimeoutExpired as late:
        raise SpiceError(f"ngspice ran past {timeout} s on {deck_path}") from late
    log = done.stdout + done.stderr
    log_path.write_text(log)
    bad = [line for line in log.splitlines() if _is_error(line)]
    if done.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {deck_path} (exit {done.returncode}): "
                         + "; ".join(bad[:5]))
    return log


def _is_error(line):
    text = line.strip().lower()
    if text.startswith(("error", "fatal")):
        return True
    return "timestep too small" in text or "failed" in text and "meas" in text


def read_wrdata(path, names):
    """Columns written by 'wrdata' with wr_singlescale and wr_vecnames set.

    Returns a dict of arrays keyed by NAMES, with 'time' (or the scale) first.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SpiceError(f"{path} holds no data")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise SpiceError(f"{path} has columns {header}, expected a scale and {names}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as garbled:
        raise SpiceError(f"{path} has a line that is not numbers") from garbled
    if table.ndim != 2 or table.shape[1] != len(header):
        raise SpiceError(f"{path} has ragged rows")
    data = {"time": table[:, 0]}
    for index, name in enumerate(names, start=1):
        data[name] = table[:, index]
    return data


def figure_line(name, value, digits=6):
    """One figure as signoff reads it: 'name = number'."""
    if value is None or not np.isfinite(value):
        raise SpiceError(f"figure {name} has no finite value")
    return f"{name} = {value:.{digits}g}"
