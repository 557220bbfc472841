from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import measure
import osc
import spice

# VLO, VPRE and VHI. The quadratics through them pass within 0.01 % of two more points halfway
# between, at tt.
POINTS = 3
# The ring's period settles within 0.1 % by its 12th cycle from the kick, so the count starts there.
# VREG still falls by a few tenths of a millivolt over the next cycles at ss, so the count runs
# for twelve cycles.
FIRST_EDGE, LAST_EDGE = 12, 24
# A run lasts two periods past the last edge counted, at the frequency planned for it
SPARE_PERIODS = 2
AC_HZ = 10e6
# The locked VREG may lie a quarter of the measured span outside it before the fit is refused
REACH = 0.25
TABLE_POINTS = 21


class FitError(ValueError):
    pass


@dataclass
class RingFit:
    band: int
    target: float
    v0: float
    k1: float
    k2: float
    i0: float
    g1: float
    g2: float
    csupply: float
    vctrl_lock: float
    kvco: float
    points: list = field(default_factory=list)

    def frequency(self, vreg):
        dv = np.asarray(vreg) - self.v0
        return self.target + self.k1 * dv + self.k2 * dv ** 2

    def level_frequencies(self):
        """Frequencies at VLO, VPRE and VHI, the first, middle and last points."""
        return np.array([self.points[0][2], self.points[POINTS // 2][2], self.points[-1][2]])

    def control(self, vreg):
        """VCTRL at which the fit's runs held VREG, from the quadratic through its points, inside
        the fit's reach."""
        low, high = self.reach()
        if not (np.isfinite(vreg) and low <= vreg <= high):
            raise FitError(f"VREG {vreg!r} V lies outside the fit's reach {low:.4f} to {high:.4f} V")
        table = np.asarray(self.points, dtype=float)
        return float(np.polynomial.Polynomial.fit(table[:, 1], table[:, 0], 2)(vreg))

    def reach(self):
        """VREG range where the fit holds: the measured span and a quarter of it either side."""
        vreg = np.array([point[1] for point in self.points])
        span = vreg[-1] - vreg[0]
        return vreg[0] - REACH * span, vreg[-1] + REACH * span

    def params(self):
        """Instance parameters of benches/behavioural/fitted_ring_divider.spice."""
        low, high = self.reach()
        return (f"v0={self.v0:.7g} vlow={low:.6f} vhigh={high:.6f} i0={self.i0:.7g} "
                f"g1={self.g1:.7g} g2={self.g2:.7g} csupply={self.csupply:.5g}")

    def models(self, n, m):
        """The stand-in's quarter-period oscillator and its divide-by-(4N + m), as .model lines."""
        table = np.linspace(*self.reach(), TABLE_POINTS)
        control = " ".join(f"{v:.6f}" for v in table)
        quarter = " ".join(f"{4 * f:.7e}" for f in self.frequency(table))
        return [
            f".model fitted_quarter d_osc(cntl_array=[{control}] freq_array=[{quarter}] "
            "duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
            f".model fitted_divider d_fdiv(div_factor={4 * n + m} high_cycles=8 i_count=0 "
            "rise_delay=1e-12 fall_delay=1e-12)",
        ]


# NETLISTS
def ring_ports(cells_text):
    """Port names of dravik_ring, from the netlist that the deck includes."""
    for line in cells_text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == "dravik_ring":
            return words[2:]
    raise FitError("no .subckt dravik_ring in the netlist")


def netlist_text(corner):
    """Every file that the corner's cell lines include, joined."""
    text = []
    for line in corner.cells.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip("'\""))
            if not path.is_file():
                raise FitError(f"no netlist {path}")
            text.append(path.read_text())
    return "\n".join(text)


def point_deck(corner, band, vctrl, stop):
    """The osc bench's circuit, with a zero-volt source in series with the ring's supply."""
    vdd = corner.vdd
    deck = osc.circuit(vdd, corner.header, corner.cells, f"VCT VSRC 0 {vctrl:.5f}",
                       osc.code_levels(band, vdd), osc.kicked(vctrl, vdd))
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == "xring":
            if words[1].lower() != "vreg":
                raise FitError(f"the osc circuit's ring is not supplied from VREG: {line}")
            lines.append("vring_supply VREG vreg_ring 0")
            line = " ".join([words[0], "vreg_ring", *words[2:]])
        lines.append(line)
    step = 1 / 562.5e6 / 50
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        "wrdata point.dat v(p0) v(vreg) i(vring_supply)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitance_deck(corner, band, vreg, ports):
    """The ring alone at its balanced operating point, VREG from a source with an AC part."""
    vdd = corner.vdd
    nets = {"VREG": "vreg", "VDD": "vdd", "VSS": "0"}
    lines = [f"vdd vdd 0 {vdd}", f"vsupply vreg 0 dc {vreg:.5f} ac 1"]
    for bit in range(6):
        lines.append(f"vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}")
    instance = [nets.get(port.upper(), port.lower()) for port in ports]
    lines += [
        f"xring {' '.join(instance)} dravik_ring",
        ".control",
        "set num_threads=1",
        "op",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let c_supply = -imag(i(vsupply)) / (2 * pi * {AC_HZ:g})",
        "print c_supply",
        ".endc",
    ]
    return corner.deck("ring supply capacitance", "\n".join(lines))


# MEASUREMENT
def cycle_figures(t, p0, vreg, current, level):
    """Frequency, mean VREG and mean ring current between two rising edges of P0, over whole cycles."""
    edges = measure.rising_edges(t, p0, level)
    if len(edges) < LAST_EDGE:
        raise FitError(f"the ring gave {len(edges)} rising edges, {LAST_EDGE} are needed")
    start, stop = edges[FIRST_EDGE - 1], edges[LAST_EDGE - 1]
    return ((LAST_EDGE - FIRST_EDGE) / (stop - start), measure.window_mean(t, vreg, start, stop),
            measure.window_mean(t, current, start, stop))


def fit(band, points, target, csupply):
    """Quadratics of frequency, current and VCTRL against VREG, expanded about the VREG of TARGET.

    POINTS holds (vctrl, vreg, frequency, current) rows in rising VCTRL.
    """
    table = np.asarray(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 3:
        raise FitError("the fit needs at least three points of VCTRL, VREG, frequency and current")
    if not np.all(np.isfinite(table)):
        raise FitError("a fit point is not finite")
    vctrl, vreg, frequency, current = table.T
    if np.any(np.diff(vreg) <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("VREG and frequency must rise with VCTRL")
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise FitError("the ring must draw more current from VREG as VREG rises")
    if csupply <= 0:
        raise FitError("the ring's supply capacitance must be positive")
    curve = np.polynomial.Polynomial.fit(vreg, frequency, 2).convert()
    span = vreg[-1] - vreg[0]
    roots = [root.real for root in (curve - target).roots()
             if abs(root.imag) < 1e-12 and vreg[0] - REACH * span <= root.real <= vreg[-1] + REACH * span]
    if len(roots) != 1:
        raise FitError(f"band {band} does not reach {target / 1e6:.2f} MHz once within its window "
                       f"({frequency[0] / 1e6:.2f} to {frequency[-1] / 1e6:.2f} MHz)")
    v0 = roots[0]
    load = np.polynomial.Polynomial.fit(vreg, current, 2).convert()
    control = np.polynomial.Polynomial.fit(vreg, vctrl, 2).convert()
    return RingFit(
        band=band, target=target, v0=v0,
        k1=curve.deriv(1)(v0), k2=curve.deriv(2)(v0) / 2,
        i0=load(v0), g1=load.deriv(1)(v0), g2=load.deriv(2)(v0) / 2,
        csupply=csupply, vctrl_lock=control(v0),
        kvco=(frequency[-1] - frequency[0]) / (vctrl[-1] - vctrl[0]),
        points=table.tolist())


# RUNS
def run_length(expected):
    """Length of a run that holds LAST_EDGE rising edges of a ring at EXPECTED Hz."""
    if not expected > 0:
        raise FitError(f"a run cannot be planned at {expected} Hz")
    return (LAST_EDGE + SPARE_PERIODS) / expected


def measure_point(corner, band, vctrl, index, expected):
    """One fit point from a run planned at EXPECTED Hz, run again twice as long when the ring is slower."""
    folder = corner.folder / "ring_fit" / f"point{index}"
    stop = run_length(expected)
    for _ in range(2):
        spice.run(point_deck(corner, band, vctrl, stop), folder, "point")
        wave = spice.read_wrdata(folder / "point.dat", ["v(p0)", "v(vreg)", "i(vring_supply)"])
        if len(measure.rising_edges(wave["time"], wave["v(p0)"], corner.vdd / 2)) >= LAST_EDGE:
            break
        stop *= 2
    frequency, vreg, current = cycle_figures(wave["time"], wave["v(p0)"], wave["v(vreg)"],
                                             wave["i(vring_supply)"], corner.vdd / 2)
    return vctrl, vreg, frequency, current


def printed(log, name):
    """The value that ngspice printed as 'NAME = number'."""
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[0].lower() == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                raise FitError(f"ngspice printed {name} as {words[2]!r}") from None
    raise FitError(f"ngspice printed no {name}")


def ladder(corner):
    """VLO, VPRE and VHI, and the slowest band's frequency at VPRE, from the osc bench's probe."""
    levels, slowest = osc.probe(corner.vdd, corner.folder / "ring_fit", corner.header,
                                corner.cells, osc.START_BANDS[0])
    if not 0 < levels[0] < levels[1] < levels[2] < corner.vdd:
        raise FitError(f"bias ladder out of order: {levels}")
    return levels, slowest


def supply_capacitance(corner, band, vreg):
    ports = ring_ports(netlist_text(corner))
    log = spice.run(capacitance_deck(corner, band, vreg, ports), corner.folder / "ring_fit",
                    "capacitance")
    return printed(log, "c_supply")


def characterise(corner, band, levels, target, expected, workers=2):
    """Transistor runs at BAND at VLO, VPRE and VHI, then the supply capacitance at the locked VREG.

    EXPECTED is the band's frequency at VPRE from the search. The runs at VPRE and VHI are
    planned from it, and the run at VLO from the line through their results.
    """
    vlo, vpre, vhi = levels
    with ThreadPoolExecutor(max_workers=workers) as pool:
        middle, top = pool.map(lambda item: measure_point(corner, band, item[1], item[0], expected),
                               [(1, vpre), (2, vhi)])
    slope = (top[2] - middle[2]) / (vhi - vpre)
    bottom = measure_point(corner, band, vlo, 0, middle[2] - slope * (vpre - vlo))
    points = [bottom, middle, top]
    rough = fit(band, points, target, 1e-12)
    return fit(band, points, target, supply_capacitance(corner, band, rough.v0))
