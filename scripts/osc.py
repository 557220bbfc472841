"""Oscillator bench: bias, regulator and ring over 64 bands and 5 control voltages."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

POINTS = 5
START_BAND = 32
START_NS = 100
# Relative node capacitance of band c is (INTRINSIC + 63 - c) units. Only the dwell plan uses it.
INTRINSIC = 40
SETTLE_PERIODS = 1.2
MEASURE_PERIODS = 1.6
SLOW_MARGIN = 1.6
TMAX = "40p"


def corner():
    env = os.environ
    if "SIGNOFF_HEADER" in env:
        return (float(env["SIGNOFF_VDD"]), Path(env["SIGNOFF_DIR"]),
                Path(env["SIGNOFF_HEADER"]).read_text(), f".include {env['SIGNOFF_NETLIST']}\n")
    root = Path(__file__).resolve().parent.parent
    cells = "".join(f".include {root}/cells/{name}.spice\n"
                    for name in ("dravik_bias", "dravik_ldo", "dravik_ring"))
    folder = root / "build/osc"
    return 1.2, folder, spice.corner_header("tt", 1.2, 27), cells


def circuit(vdd, header, cells, control, bits, kick):
    stdcells = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    bit_lines = "\n".join(
        f"VBS{i} BS{i} 0 {bits[i]}\nXBD{i} B{i} BS{i} VDD 0 sg13g2_inv_1" for i in range(5, -1, -1))
    return f"""* osc bench
{header}
.include {stdcells}
{cells}
.options method=trap
VDD VDD 0 {vdd}
.nodeset v(VLO)={0.554 * vdd:.4f} v(VPRE)={0.583 * vdd:.4f} v(VHI)={0.6125 * vdd:.4f}

* BIAS
xbias VDD 0 VDD VLO VPRE VHI IB_CP IB_LDO IB_WC dravik_bias
XMDCP IB_CP IB_CP VDD VDD sg13_lv_pmos w=12u l=2u
XMDWC IB_WC IB_WC VDD VDD sg13_lv_pmos w=12u l=2u

* CONTROL
{control}
XRCT VSRC VCTRL 0 rppd w=1u l=38u
XCCT VCTRL 0 cap_cmim w=10u l=10u

* REGULATOR
VENS ENS 0 0
XEN EN ENS VDD 0 sg13g2_inv_1
xldo VDD 0 EN IB_LDO VCTRL VREG dravik_ldo

* BAND INPUTS
{bit_lines}

* RING AND TAP LOADS
xring VREG VDD 0 B5 B4 B3 B2 B1 B0 P0 P90 P180 P270 dravik_ring
XL0 L0 P0 VDD 0 sg13g2_inv_2
XL1 L1 P90 VDD 0 sg13g2_inv_2
XL2 L2 P180 VDD 0 sg13g2_inv_2
XL3 L3 P270 VDD 0 sg13g2_inv_2
CW0 P0 0 8f
CW1 P90 0 8f
CW2 P180 0 8f
CW3 P270 0 8f
{kick}
"""


def code_levels(code, vdd):
    """Source levels ahead of the inverters, so B = code."""
    return [0 if code >> i & 1 else vdd for i in range(6)]


def startup(vdd, folder, header, cells):
    """Ring start from rest at band 32, VCTRL on VPRE, and the bias operating point."""
    levels = code_levels(START_BAND, vdd)
    # The regulator is enabled at the operating point and the ring nodes are held at 0 V there,
    # because the regulator's own start takes over a microsecond and would hide the ring's.
    rest = ".ic " + " ".join(f"v(xring.n{k}{side})=0" for k in range(1, 5) for side in ("", "b"))
    deck = circuit(vdd, header, cells, "XRPRE VPRE VSRC 0 rppd w=1u l=0.5u", levels, rest)
    deck += f"""
.control
op
print v(vlo) v(vpre) v(vhi)
set wr_singlescale
set wr_vecnames
tran 10p {START_NS}n 0 {TMAX}
wrdata start.txt v(xring.n1) v(xring.n1b) v(p0) v(vreg)
.endc
.end
"""
    log = spice.run(deck, folder, "start")
    levels = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("v(vlo)", "v(vpre)", "v(vhi)"):
            levels[parts[0].strip()] = float(parts[1])
    if len(levels) != 3:
        raise spice.SpiceError("bias levels missing from the operating point")
    wave = spice.read_wrdata(folder / "start.txt", ["n1", "n1b", "p0", "vreg"])
    settle = bands.startup_time(wave["time"], wave["n1"] - wave["n1b"])
    edges = measure.rising_edges(wave["time"], wave["p0"], vdd / 2)
    late = edges[edges > wave["time"][-1] - 10e-9]
    frequency = measure.frequency(late)
    return levels, settle, frequency


def dwell_plan(start_frequency):
    """Hold time of each band, from band 32's frequency and the band's relative capacitance."""
    periods = SETTLE_PERIODS + MEASURE_PERIODS
    scale = SLOW_MARGIN / start_frequency / (INTRINSIC + 63 - START_BAND)
    return np.array([periods * scale * (INTRINSIC + 63 - code) for code in range(bands.BANDS)])


def band_sources(dwell, vdd):
    """PWL sources stepping the code 0..63, one per bit, with 50 ps edges."""
    starts = np.concatenate([[0.0], np.cumsum(dwell)[:-1]]) + 2e-9
    lines = []
    for i in range(6):
        points = [(0.0, vdd)]
        for code, start in enumerate(starts):
            level = code_levels(code, vdd)[i]
            points.append((start, points[-1][1]))
            points.append((start + 50e-12, level))
        text = " ".join(f"{t:.4e} {v:g}" for t, v in points)
        lines.append(f"VBS{i} BS{i} 0 PWL({text})")
    return starts, lines


def sweep(vdd, folder, header, cells, levels, dwell):
    low, high = levels["v(vlo)"], levels["v(vhi)"]
    controls = np.linspace(low, high, POINTS)
    starts, sources = band_sources(dwell, vdd)
    stop = starts[-1] + dwell[-1]
    deck = circuit(vdd, header, cells, f"VCT VSRC 0 {controls[0]:.5f}", code_levels(0, vdd),
                   ".ic v(xring.n1)=0.6 v(xring.n1b)=0.05")
    lines = deck.splitlines()
    for i, source in enumerate(sources):
        lines = [source if line.startswith(f"VBS{i} ") else line for line in lines]
    runs = []
    for point, value in enumerate(controls):
        runs.append(f"alter vct dc = {value:.5f}")
        runs.append(f"tran 10p {stop:.4e} 0 {TMAX}")
        runs.append(f"wrdata sweep{point}.txt v(p0) v(vreg)")
        runs.append("destroy all")
    deck = "\n".join(lines) + "\n.control\nset wr_singlescale\nset wr_vecnames\n" \
        + "\n".join(runs) + "\n.endc\n.end\n"
    spice.run(deck, folder, "sweep", timeout=3000)

    table = np.zeros((bands.BANDS, POINTS))
    regulated = np.zeros(POINTS)
    for point in range(POINTS):
        wave = spice.read_wrdata(folder / f"sweep{point}.txt", ["p0", "vreg"])
        edges = measure.rising_edges(wave["time"], wave["p0"], vdd / 2)
        for code, start in enumerate(starts):
            period = dwell[code] / (SETTLE_PERIODS + MEASURE_PERIODS)
            inside = edges[(edges > start + SETTLE_PERIODS * period) & (edges < start + dwell[code])]
            if len(inside) < 2:
                raise spice.SpiceError(
                    f"band {code} at {controls[point]:.3f} V shows {len(inside)} edges")
            table[code, point] = measure.frequency(inside) / 1e6
        mid = wave["time"] > starts[START_BAND]
        regulated[point] = np.mean(wave["vreg"][mid & (wave["time"] < starts[START_BAND + 1])])
    return controls, table, regulated


def main():
    vdd, folder, header, cells = corner()
    folder.mkdir(parents=True, exist_ok=True)
    levels, settle, start_frequency = startup(vdd, folder, header, cells)
    dwell = dwell_plan(start_frequency)
    controls, table, regulated = sweep(vdd, folder, header, cells, levels, dwell)
    bands.write_table(folder / "tuning.csv", controls, table)
    with open(folder / "vreg.csv", "w") as handle:
        handle.write("vctrl,vreg\n")
        for control, value in zip(controls, regulated):
            handle.write(f"{control:.5f},{value:.5f}\n")

    figures = bands.figures(controls, table)
    figures["startup_ns"] = settle * 1e9
    for name, value in figures.items():
        print(spice.figure_line(name, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, bands.BandError, measure.MeasureError) as failure:
        print(f"osc: {failure}", file=sys.stderr)
        sys.exit(1)
