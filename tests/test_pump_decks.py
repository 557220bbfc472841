import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def section(deck, first, stop):
    """Lines of DECK from the line FIRST up to the line starting with STOP."""
    lines = (BENCHES / deck).read_text().splitlines()
    start = lines.index(first)
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(stop))
    return "\n".join(lines[start:end])


def run_control(tmp_path, vectors, body, names):
    """BODY under vectors given as name -> list, in a deck with one resistor; printed NAMES."""
    lets = "\n".join(f"compose {name} values {' '.join(repr(float(x)) for x in values)}"
                     for name, values in vectors.items())
    prints = "\n".join(f"print {name}" for name in names)
    deck = f"control section\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n{lets}\n{body}\n{prints}\n.endc\n.end\n"
    path = tmp_path / "section.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "rror" in log:
        raise RuntimeError(log)
    found = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            found[words[0].strip()] = float(words[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"no {missing} in {log}")
    return found


# CHARGE PUMP MISMATCH
CP_NAMES = ["mismatch_pct", "mismatch_setting", "mismatch_level"]


def cp_section():
    return section("cp.sp", "* WORST MISMATCH", "let icp0_ua")


def pump_currents(worst_index, worst_pct, other_index=None, other_pct=0.0):
    reference = [4e-6] * 3 + [5e-6] * 3 + [6e-6] * 3 + [7e-6] * 3
    down = list(reference)
    for index, pct in ((worst_index, worst_pct), (other_index, other_pct)):
        if index is not None:
            down[index] = reference[index] * (1 - pct / 100)
    return {"iup": reference, "idn": down, "iref": reference}


@pytest.mark.parametrize("worst, other", [(7, 4), (4, 7), (0, 11), (11, 0)])
def test_cp_worst_in_both_orders(tmp_path, worst, other):
    found = run_control(tmp_path, pump_currents(worst, 1.5, other, 0.5), cp_section(), CP_NAMES)
    assert found["mismatch_pct"] == pytest.approx(1.5, rel=1e-6)
    assert found["mismatch_setting"] == worst // 3
    assert found["mismatch_level"] == worst % 3


def test_cp_mismatch_sign_does_not_matter(tmp_path):
    vectors = pump_currents(5, -2.0)
    found = run_control(tmp_path, vectors, cp_section(), CP_NAMES)
    assert found["mismatch_pct"] == pytest.approx(2.0, rel=1e-6)
    assert (found["mismatch_setting"], found["mismatch_level"]) == (1, 2)


def test_cp_missing_currents_fail(tmp_path):
    vectors = pump_currents(5, 1.0)
    del vectors["idn"]
    with pytest.raises(RuntimeError):
        run_control(tmp_path, vectors, cp_section(), CP_NAMES)


# PUMP CURRENT TIMES FILTER RESISTANCE
def bias_section():
    return section("bias.sp", "* FARTHEST FROM THE DESIGN VALUE", "let icp_r0_mv")


@pytest.mark.parametrize("values, expected", [
    ([0.090, 0.093, 0.083, 0.091], 83.0),
    ([0.083, 0.091, 0.093, 0.090], 83.0),
    ([0.097, 0.090, 0.089, 0.085], 97.0),
    ([0.089, 0.085, 0.090, 0.097], 97.0),
])
def test_icp_r_farthest_in_both_orders(tmp_path, values, expected):
    found = run_control(tmp_path, {"icpr": values}, bias_section(),
                        ["icp_r_mv"])
    assert found["icp_r_mv"] == pytest.approx(expected, rel=1e-6)


def test_icp_r_missing_currents_fail(tmp_path):
    with pytest.raises(RuntimeError):
        run_control(tmp_path, {"icp": [0.09, 0.09, 0.09, 0.09]}, bias_section(), ["icp_r_mv"])


def test_bias_design_currents_follow_the_table():
    import sys
    sys.path.insert(0, str(BENCHES.parent / "model"))
    import icp_table
    line = next(text for text in (BENCHES / "bias.sp").read_text().splitlines()
                if text.startswith("compose design values"))
    currents = [float(word) * 1e6 for word in line.split()[3:]]
    assert currents == pytest.approx(list(icp_table.SETTINGS_UA), rel=1e-5)
