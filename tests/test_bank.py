import numpy as np
import pytest

import bands
import bank
import spice

UNIT = 3e-15


def binary_bank(weights=(1, 2, 4, 8, 16, 32), fixed=40e-15, falling=True):
    """Capacitance of every code for a bank whose bit k adds WEIGHTS[k] units when on."""
    top = sum(weights) * UNIT
    table = {}
    for code in range(64):
        added = sum(w for k, w in enumerate(weights) if code >> k & 1) * UNIT
        table[code] = fixed + (top - added if falling else added)
    return table


def test_carry_codes():
    assert bands.carry_codes() == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63]


def test_exact_binary_bank_has_no_dnl():
    dnl = bands.carry_dnl(binary_bank())
    assert list(dnl) == [0, 1, 2, 3, 4, 5]
    assert all(value == pytest.approx(0, abs=1e-12) for value in dnl.values())


def test_unit_sized_bit_four_known_answer():
    dnl = bands.carry_dnl(binary_bank(weights=(1, 2, 4, 8, 1, 32)))
    step = 48 / 63
    assert dnl[4] == pytest.approx((1 - 15) / step - 1)
    assert dnl[5] == pytest.approx((32 - 16) / step - 1)
    assert dnl[3] == pytest.approx((8 - 7) / step - 1)
    assert bands.worst(dnl.values()) == pytest.approx(dnl[5])


def test_double_bit_five_is_twice_the_step():
    dnl = bands.carry_dnl(binary_bank(weights=(1, 2, 4, 8, 16, 64)))
    step = 95 / 63
    assert dnl[5] == pytest.approx((64 - 31) / step - 1)
    assert dnl[5] > 1


def test_slope_sign_cancels():
    weights = (1, 2, 4, 8, 14, 32)
    rising = bands.carry_dnl(binary_bank(weights, falling=False))
    falling = bands.carry_dnl(binary_bank(weights, falling=True))
    for k in rising:
        assert rising[k] == pytest.approx(falling[k])
    assert rising[4] < 0


@pytest.mark.parametrize("first, second", [(-0.3, 0.6), (0.6, -0.3), (-0.6, 0.3), (0.3, -0.6)])
def test_worst_keeps_sign_in_both_orders(first, second):
    expected = first if abs(first) > abs(second) else second
    assert bands.worst([0.1, first, second, -0.05]) == expected


def test_worst_of_nothing_or_nan_raises():
    with pytest.raises(bands.BandError):
        bands.worst([])
    with pytest.raises(bands.BandError):
        bands.worst([0.1, float("nan")])


def test_missing_code_raises():
    table = binary_bank()
    del table[16]
    with pytest.raises(bands.BandError, match="16"):
        bands.carry_dnl(table)


def test_flat_bank_raises():
    with pytest.raises(bands.BandError):
        bands.carry_dnl({code: 1e-13 for code in range(64)})


def test_garbled_capacitance_raises():
    table = binary_bank()
    table[7] = float("nan")
    with pytest.raises(bands.BandError):
        bands.carry_dnl(table)


# ADMITTANCE FILES
def write_point(path, admittances, frequency=bank.FREQUENCY):
    names = " ".join(f"Y_{k}_{k} Y_{k}_{k}" for k in range(1, len(admittances) + 1))
    values = " ".join(f"{y.real:.9e} {y.imag:.9e}" for y in admittances)
    path.write_text(f" frequency {names}\n {frequency:.9e} {values}\n")


def test_admittance_known_answer(tmp_path):
    omega = 2 * np.pi * bank.FREQUENCY
    capacitances = np.arange(1, 9) * 100e-15
    write_point(tmp_path / "y.txt", 1e-5 + 1j * omega * capacitances)
    found = bank.capacitance(bank.read_admittance(tmp_path / "y.txt"))
    assert found == pytest.approx(capacitances, rel=1e-6)


def test_admittance_missing_file_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        bank.read_admittance(tmp_path / "y.txt")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Y_3_3 Y_3_3", "Y_3_4 Y_3_4"),
    lambda text: text.rsplit(" ", 1)[0] + "\n",
    lambda text: text.replace("e-", "x-", 1),
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: text.splitlines()[0] + "\n",
])
def test_garbled_admittance_file_raises(tmp_path, edit):
    path = tmp_path / "y.txt"
    write_point(path, np.full(8, 1e-5 + 1e-3j))
    path.write_text(edit(path.read_text()))
    with pytest.raises(spice.SpiceError):
        bank.read_admittance(path)


def test_admittance_at_another_frequency_raises(tmp_path):
    path = tmp_path / "y.txt"
    write_point(path, np.full(8, 1e-5 + 1e-3j), frequency=1e9)
    with pytest.raises(spice.SpiceError, match="not"):
        bank.read_admittance(path)


def test_deck_alters_every_band_input_at_every_code():
    text = bank.deck(1.2, "* header", "", [0, 63])
    assert text.count("sp lin 1") == 2
    for i in range(6):
        assert f"alter vbs{i} = 1.2" in text
        assert f"alter vbs{i} = 0" in text
    assert all(f"portnum {k} " in text for k in range(1, 9))
    assert all(f"xring.{node} " in text for node in bank.NODES)
