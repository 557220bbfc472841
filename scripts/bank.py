import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import osc  # noqa: E402
import spice  # noqa: E402

NODES = ("n1", "n1b", "n2", "n2b", "n3", "n3b", "n4", "n4b")
BITS = 6
FREQUENCY = bands.TARGET_MHZ * 1e6
# Each port meets its node through 100 nF, open at DC so that the ring keeps its own balance,
# and 3e-6 of the node's impedance at the measuring frequency.
COUPLING = "100n"
PORT_OHMS = 1000


def ports():
    lines = ["* PORTS"]
    for number, node in enumerate(NODES, start=1):
        lines += [f"CP{node} xring.{node} PT{node} {COUPLING}",
                  f"VP{node} PT{node} 0 dc 0 ac 1 portnum {number} z0 {PORT_OHMS}"]
    return "\n".join(lines)


def deck(vdd, header, cells, codes):
    """Bias, regulator and ring at balance with VCTRL on VPRE, one S-parameter point at each code.

    The short-circuit admittance of each port holds the node's own capacitance, since the other
    ring nodes are grounded through their ports and the ring's loop is open.
    """
    text = osc.circuit(vdd, header, cells, "XRPRE VPRE VSRC 0 rppd w=1u l=0.5u",
                       osc.code_levels(codes[0], vdd), ports())
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        control += [f"alter vbs{i} = {level:g}" for i, level in enumerate(osc.code_levels(code, vdd))]
        control += [f"sp lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}",
                    f"wrdata code{code}.txt " + " ".join(f"Y_{k}_{k}" for k in range(1, len(NODES) + 1))]
    return text + "\n".join(control + [".endc", ".end"]) + "\n"


def read_admittance(path, count=len(NODES)):
    """Complex Y_1_1 to Y_COUNT_COUNT from one point written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    expected = ["frequency"] + [name for k in range(1, count + 1) for name in (f"Y_{k}_{k}",) * 2]
    if len(lines) != 2 or lines[0] != expected:
        raise spice.SpiceError(f"{path} is not one point of {count} admittances")
    try:
        values = [float(x) for x in lines[1]]
    except ValueError as garbled:
        raise spice.SpiceError(f"{path} has a field that is not a number") from garbled
    if len(values) != len(expected) or not np.all(np.isfinite(values)):
        raise spice.SpiceError(f"{path} has a short or unfinished row")
    if not np.isclose(values[0], FREQUENCY, rtol=1e-6):
        raise spice.SpiceError(f"{path} is at {values[0]:.6e} Hz, not {FREQUENCY:.6e} Hz")
    pairs = np.array(values[1:]).reshape(count, 2)
    return pairs[:, 0] + 1j * pairs[:, 1]


def capacitance(admittance, frequency=FREQUENCY):
    return np.imag(admittance) / (2 * np.pi * frequency)


def main():
    vdd, folder, header, cells = osc.corner()
    folder.mkdir(parents=True, exist_ok=True)
    codes = bands.carry_codes(BITS)
    spice.run(deck(vdd, header, cells, codes), folder, "bank", timeout=900)
    table = {code: capacitance(read_admittance(folder / f"code{code}.txt")) for code in codes}

    worst = []
    for index, node in enumerate(NODES):
        dnl = bands.carry_dnl({code: values[index] for code, values in table.items()}, BITS)
        worst.append(bands.worst(dnl.values()))
        step = abs(table[codes[-1]][index] - table[0][index]) / codes[-1]
        print(f"bank: {node} step {step * 1e15:.3f} fF, "
              "DNL " + " ".join(f"{k}:{value:+.3f}" for k, value in dnl.items()), file=sys.stderr)
    print(spice.figure_line("dnl_lsb", bands.worst(worst)))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, bands.BandError) as failure:
        print(f"bank: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"bank: ngspice used {osc.cpu_seconds():.0f} CPU seconds", file=sys.stderr)
