"""Oscillator bench: bias, regulator and ring over 64 bands at VLO, VPRE and VHI."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

LEVELS = ("v(vlo)", "v(vpre)", "v(vhi)")
TAPS = ("p0", "p90", "p180", "p270")
START_BAND = 32
START_NS = 25
# Relative node capacitance of band c is (INTRINSIC + 63 - c) units. Only the first dwell plan uses it.
INTRINSIC = 24
LEAD_NS = 10
SETTLE_PERIODS = 0.4
MEASURE_PERIODS = 1.3
FIRST_MARGIN = 1.15
NEXT_MARGIN = 1.08
# A 50 ps ceiling with trtol 4 reads about 0.8 % slow at 1 GHz and 0.15 % slow at 280 MHz
# against a 10 ps step, at half the cost of trtol 2. The error is smooth across bands, so the
# step and overlap rows barely see it, and it is on the safe side for fmax.
TMAX = "50p"
TRTOL = 4
RETRIES = 3
# A code change of three bits or more (a carry into bit 2 and up) leaves the ring slow for about
# a period while the newly connected capacitors' floating plates discharge, so those bands settle
# for one more period for every bit past the second.
CARRY_PERIODS = 1.0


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
.options method=trap trtol={TRTOL}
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
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in LEVELS:
            found[parts[0].strip()] = float(parts[1])
    if len(found) != len(LEVELS):
        raise spice.SpiceError("bias levels missing from the operating point")
    wave = spice.read_wrdata(folder / "start.txt", ["n1", "n1b", "p0", "vreg"])
    settle = bands.startup_time(wave["time"], wave["n1"] - wave["n1b"])
    edges = measure.rising_edges(wave["time"], wave["p0"], vdd / 2)
    late = edges[edges > wave["time"][-1] - 10e-9]
    frequency = measure.frequency(late)
    return [found[name] for name in LEVELS], settle, frequency


def first_periods(start_frequency):
    """Expected period of each band, from band 32's frequency and the band's relative capacitance."""
    scale = 1 / start_frequency / (INTRINSIC + 63 - START_BAND)
    return np.array([scale * (INTRINSIC + 63 - code) for code in range(bands.BANDS)])


def band_sources(codes, dwell, vdd, lead):
    """PWL sources stepping through CODES, one per bit, with 50 ps edges."""
    starts = np.concatenate([[0.0], np.cumsum(dwell)[:-1]]) + lead
    lines = []
    for i in range(6):
        points = [(0.0, code_levels(codes[0], vdd)[i])]
        for code, start in zip(codes, starts):
            level = code_levels(code, vdd)[i]
            points.append((start, points[-1][1]))
            points.append((start + 50e-12, level))
        text = " ".join(f"{t:.4e} {v:g}" for t, v in points)
        lines.append(f"VBS{i} BS{i} 0 PWL({text})")
    return starts, lines


def settle_periods(codes):
    """Settling time of each band in its own periods, longer after a carry."""
    before = [codes[0]] + list(codes[:-1])
    changed = np.array([bin(code ^ last).count("1") for last, code in zip(before, codes)])
    return SETTLE_PERIODS + CARRY_PERIODS * np.maximum(changed - 2, 0)


def sweep(vdd, folder, header, cells, name, control, codes, periods, margin):
    """CODES in turn at one control voltage.

    Returns the frequency (MHz) of each band measured, the bands whose window held no whole cycle
    with a longer period for them, the worst duty error (%) and the taps that gave a duty.
    """
    settle = settle_periods(codes)
    dwell = (settle + MEASURE_PERIODS) * margin * periods[codes]
    lead = LEAD_NS * 1e-9
    starts, sources = band_sources(codes, dwell, vdd, lead)
    stop = starts[-1] + dwell[-1]
    kick = (f".ic v(xring.n1)=0.6 v(xring.n1b)=0.05\n"
            f".nodeset v(VCTRL)={control:.4f} v(VREG)={4 / 3 * control:.4f}")
    deck = circuit(vdd, header, cells, f"VCT VSRC 0 {control:.5f}", code_levels(codes[0], vdd), kick)
    lines = deck.splitlines()
    for i, source in enumerate(sources):
        lines = [source if line.startswith(f"VBS{i} ") else line for line in lines]
    deck = "\n".join(lines) + f"""
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:.4e} 0 {TMAX}
wrdata {name}.txt {' '.join(f'v({tap})' for tap in TAPS)}
.endc
.end
"""
    spice.run(deck, folder, name, timeout=3000)

    wave = spice.read_wrdata(folder / f"{name}.txt", list(TAPS))
    taps = [wave[tap] for tap in TAPS]
    frequencies = {}
    duty_error = 0.0
    short = {}
    timed = set()
    for index, (code, start) in enumerate(zip(codes, starts)):
        begin = start + settle[index] * margin * periods[code]
        end = start + dwell[index]
        try:
            frequencies[code] = bands.window_frequency(wave["time"], taps, vdd / 2, begin, end) / 1e6
            duties = tap_duties(wave, vdd, begin, end)
        except bands.BandError:
            short[code] = seen_period(wave, vdd, start, end, periods[code])
            continue
        duty_error = max(duty_error, max(abs(duty - 50) for duty in duties.values()))
        timed.update(duties)
    return frequencies, short, duty_error, timed


def tap_duties(wave, vdd, begin, end):
    """Duty of every tap with a whole high and low interval in the window, at least one tap.

    The window is a little over a period, and the taps' edges are an eighth of a period apart,
    so some tap always has both intervals.
    """
    duties = {}
    for tap in TAPS:
        try:
            duties[tap] = bands.duty_pct(wave["time"], wave[tap], vdd / 2, begin, end)
        except bands.BandError:
            continue
    if not duties:
        raise bands.BandError(f"no tap has a whole cycle between {begin:.4e} and {end:.4e} s")
    return duties


def seen_period(wave, vdd, start, end, planned):
    """Period of a band whose window was too short, from the P0 edges of its whole dwell."""
    edges = measure.rising_edges(wave["time"], wave["p0"], vdd / 2)
    edges = edges[(edges > start) & (edges < end)]
    if len(edges) >= 2:
        return max(1.1 * np.diff(edges).max(), 1.5 * planned)
    return 2 * planned


def characterise(vdd, folder, header, cells, point, control, periods, margin):
    """Sweep one control voltage, then sweep again the bands that ran slower than planned.

    A band far off the plan (a wrong capacitor weight, for one) must still be measured, so that the
    step row rather than the bench reports it.
    """
    periods = periods.copy()
    found = {}
    duty_error = 0.0
    timed = set()
    codes = list(range(bands.BANDS))
    for attempt in range(RETRIES + 1):
        frequencies, short, error, seen = sweep(vdd, folder, header, cells, f"sweep{point}_{attempt}",
                                                control, codes, periods, margin)
        found.update(frequencies)
        duty_error = max(duty_error, error)
        timed |= seen
        if not short:
            break
        for code, period in short.items():
            periods[code] = period
        codes = sorted(short)
        print(f"osc: {len(short)} bands at {control:.3f} V ran slower than planned, sweeping them again",
              file=sys.stderr)
    else:
        raise spice.SpiceError(f"bands {codes} at {control:.3f} V show no whole cycle")
    if timed != set(TAPS):
        raise spice.SpiceError(f"taps {sorted(set(TAPS) - timed)} never gave a whole cycle")
    table = np.array([found[code] for code in range(bands.BANDS)])
    return table, 1 / (table * 1e6), duty_error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dwell", type=float, default=1.0,
                        help="scale on every band's dwell, to check that the short dwell has settled")
    args = parser.parse_args()

    vdd, folder, header, cells = corner()
    folder.mkdir(parents=True, exist_ok=True)
    controls, settle, start_frequency = startup(vdd, folder, header, cells)
    if np.any(np.diff(controls) <= 0):
        raise spice.SpiceError(f"bias levels out of order: {controls}")

    # The lowest control runs first on the capacitance model. It is the slowest, so its
    # measured periods plan the other two.
    table = np.zeros((bands.BANDS, len(controls)))
    periods = first_periods(start_frequency)
    margin = FIRST_MARGIN * args.dwell
    duty_error = 0.0
    for point, control in enumerate(controls):
        table[:, point], measured, error = characterise(vdd, folder, header, cells, point,
                                                        control, periods, margin)
        duty_error = max(duty_error, error)
        periods = measured
        margin = NEXT_MARGIN * args.dwell
    bands.write_table(folder / "tuning.csv", controls, table)

    figures = bands.figures(controls, table)
    figures["duty_err_pct"] = duty_error
    figures["startup_ns"] = settle * 1e9
    for name, value in figures.items():
        print(spice.figure_line(name, value))
    band, _ = bands.kvco(controls, table)
    print(f"osc: band {band} is nearest {bands.TARGET_MHZ} MHz, "
          f"{table[band, 0]:.1f} to {table[band, -1]:.1f} MHz over the window", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, bands.BandError, measure.MeasureError) as failure:
        print(f"osc: {failure}", file=sys.stderr)
        sys.exit(1)
