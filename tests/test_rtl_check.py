import shutil
import subprocess

from rtl_sim import ROOT


def check_copy(tmp_path, old=None, new=None):
    """Run the synthesis check on a copy of the RTL, with one text replaced."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "scripts").mkdir()
    for name in ("rtl_check.sh", "rtl_check.ys"):
        shutil.copy(ROOT / "scripts" / name, tmp_path / "scripts" / name)
    if old is not None:
        path = tmp_path / "rtl" / "dravik_edge_counter.sv"
        text = path.read_text()
        assert text.count(old) == 1
        path.write_text(text.replace(old, new))
    return subprocess.run(["sh", "scripts/rtl_check.sh"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)


def test_rtl_synthesises_without_latch(tmp_path):
    run = check_copy(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "$_DFF" in (tmp_path / "build" / "rtl_check.log").read_text()


def test_a_latch_fails_the_check(tmp_path):
    run = check_copy(tmp_path, "    assign edges = binary - previous;",
                     "    always_latch if (ref_clk) edges = binary - previous;")
    assert run.returncode != 0
    assert "$dlatch" in (tmp_path / "build" / "rtl_check.log").read_text()
