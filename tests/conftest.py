import os
import stat
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402


def fake_tools(root, monkeypatch, script):
    """A kit with empty OSDI files under ROOT and an ngspice stand-in running SCRIPT, first on PATH."""
    osdi = root / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in spice.OSDI:
        (osdi / name).write_text("")
    binary = root / "tools" / "bin"
    binary.mkdir(parents=True)
    program = binary / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(root / "kit"))
    return program
