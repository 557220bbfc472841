import shutil

import pytest

from rtl_sim import ROOT, SimulationError, figure, simulate

RESET = ROOT / "tests" / "reset" / "tb_reset.sv"
SELF_CHECK = ROOT / "tests" / "rtl" / "tb_ctrl.sv"


def mutated(tmp_path, name, old, new):
    """A copy of the RTL with one text replaced in file NAME."""
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / name).read_text()
    assert text.count(old) == 1
    (rtl / name).write_text(text.replace(old, new))
    return rtl


# FIGURE
def test_figure_reads_the_count():
    assert figure("vvp note\nunknown_outputs = 3\n$finish called\n", "unknown_outputs") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = 0\nunknown_outputs = 0\n",
                                  "unknown_outputs = x\n", "unknown_outputs = -1\n",
                                  "failures = 0\n"])
def test_figure_refuses_missing_or_garbled_lines(text):
    with pytest.raises(SimulationError):
        figure(text, "unknown_outputs")


# RESET TEST
def test_reset_leaves_no_unknown_output(tmp_path):
    assert simulate(RESET, "unknown_outputs", tmp_path) == 0


def test_reset_counts_an_output_left_without_reset(tmp_path):
    rtl = mutated(tmp_path, "dravik_ctrl.sv", "            en              <= 1'b0;\n", "")
    assert simulate(RESET, "unknown_outputs", tmp_path / "work", rtl) == 1


def test_reset_fails_without_the_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not installed"):
        simulate(RESET, "unknown_outputs", tmp_path / "work")


def test_reset_fails_without_its_testbench(tmp_path):
    with pytest.raises(SimulationError, match="no testbench"):
        simulate(tmp_path / "tb_missing.sv", "unknown_outputs", tmp_path / "work")


def test_reset_fails_on_a_compile_error(tmp_path):
    rtl = mutated(tmp_path, "dravik_ctrl.sv", "endmodule", "endmodul")
    with pytest.raises(SimulationError, match="iverilog exited"):
        simulate(RESET, "unknown_outputs", tmp_path / "work", rtl)


# SELF-CHECK
def test_self_check_passes(tmp_path):
    assert simulate(SELF_CHECK, "failures", tmp_path) == 0


def test_self_check_catches_a_gray_decode_slip(tmp_path):
    rtl = mutated(tmp_path, "dravik_edge_counter.sv",
                  "^ (capture_second >> 2)\n                    ^ (capture_second >> 3)", "")
    assert simulate(SELF_CHECK, "failures", tmp_path / "work", rtl) > 0
