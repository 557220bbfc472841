"""Sampled loop model of Dravik, stepped one reference cycle at a time from measured block parameters."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

F_REF = 50e6
T_REF = 1 / F_REF
BANDS = 64
SETTINGS = 4
LEVELS = ("lo", "pre", "hi")
RATIOS = [(n, m) for n in range(9, 13) for m in range(4) if n + m / 4 <= 12]
QUARTERS = (0.0, 0.25, 0.5, 0.75)


class ModelError(ValueError):
    pass


class Unmeasured(ModelError):
    pass


class BandTable(np.ndarray):
    """Band frequencies [band][level]; NaN marks an entry the characterisation left out, and
    reading one raises, so that no comparison or curve takes it silently."""

    def __getitem__(self, key):
        value = super().__getitem__(key)
        if np.ndim(value) == 0 and math.isnan(value):
            raise Unmeasured(f"band table entry {key} was not measured at this corner and temperature")
        return value


# MEASURED BLOCKS
@dataclass
class Measured:
    """Block parameters at one temperature. Pump currents are [level][setting] at VLO, VPRE, VHI."""

    vlo_v: float
    vpre_v: float
    vhi_v: float
    pump_up_a: np.ndarray
    pump_dn_a: np.ndarray
    r_ohm: float
    c1_f: float
    c2_f: float
    ldo_gain: float
    ldo_pole_hz: float
    reset_up_s: float
    reset_dn_s: float
    bands_hz: np.ndarray

    def __post_init__(self):
        self.bands_hz = np.asarray(self.bands_hz, dtype=float).view(BandTable)

    @property
    def levels(self):
        return np.array([self.vlo_v, self.vpre_v, self.vhi_v])

    @property
    def icp_up_a(self):
        return self.pump_up_a[1]

    @property
    def icp_dn_a(self):
        return self.pump_dn_a[1]

    @property
    def reset_s(self):
        return (self.reset_up_s + self.reset_dn_s) / 2

    def level(self, name):
        return self.levels[LEVELS.index(name)]

    def pump(self, setting, vctrl):
        """Up and down currents at SETTING, linear between the window's levels and held past them."""
        check_setting(setting)
        levels = self.levels
        return (float(np.interp(vctrl, levels, self.pump_up_a[:, setting])),
                float(np.interp(vctrl, levels, self.pump_dn_a[:, setting])))


FIELDS = ("vlo_v", "vpre_v", "vhi_v", "pump_up_a", "pump_dn_a", "r_ohm", "c1_f", "c2_f",
          "ldo_gain", "ldo_pole_hz", "reset_up_s", "reset_dn_s", "bands_hz")
SHAPES = {"pump_up_a": (3, SETTINGS), "pump_dn_a": (3, SETTINGS), "bands_hz": (BANDS, 3)}
# A set that leaves band table entries out (null) is written as version 2. A whole set keeps
# version 1, which has no version field.
VERSION = 2


def measured_from(record, where, partial=False):
    missing = [name for name in FIELDS if name not in record]
    if missing:
        raise ModelError(f"{where} has no {', '.join(missing)}")
    values = {}
    for name in FIELDS:
        try:
            value = np.asarray(record[name], dtype=float)
        except (TypeError, ValueError) as garbled:
            raise ModelError(f"{where}: {name} is not numeric") from garbled
        if value.shape != SHAPES.get(name, ()):
            raise ModelError(f"{where}: {name} has shape {value.shape}, "
                             f"expected {SHAPES.get(name, ())}")
        known = value[~np.isnan(value)] if partial and name == "bands_hz" else value
        if not np.all(np.isfinite(known)) or np.any(known <= 0):
            raise ModelError(f"{where}: {name} must be positive and finite")
        values[name] = value if name in SHAPES else float(value)
    measured = Measured(**values)
    if not measured.vlo_v < measured.vpre_v < measured.vhi_v:
        raise ModelError(f"{where}: the levels must rise from VLO to VHI")
    return measured


def blend(low, high, weight):
    values = {}
    for name in FIELDS:
        a, b = getattr(low, name), getattr(high, name)
        values[name] = a + (b - a) * weight
    return Measured(**values)


class Blocks:
    """The corner's measured block parameters, at each temperature measured."""

    def __init__(self, corner, vdd_v, at, taps=QUARTERS, generated=""):
        if len(at) < 1:
            raise ModelError("no temperature measured")
        self.corner = corner
        self.vdd_v = float(vdd_v)
        self.temps = sorted(at)
        self.measured = {temp: at[temp] for temp in self.temps}
        taps = [float(tap) for tap in taps]
        if len(taps) != 4 or taps[0] != 0 or any(b <= a for a, b in zip(taps, taps[1:])) \
                or taps[-1] >= 1:
            raise ModelError(f"tap phases {taps} must rise from 0 within one cycle")
        self.taps = taps
        self.generated = generated

    @classmethod
    def from_dict(cls, record):
        try:
            version = record.get("version", 1)
            if version not in (1, VERSION):
                raise ModelError(f"blocks record has version {version!r}, not 1 or {VERSION}")
            at = {float(temp): measured_from(values, f"blocks at {temp} C", version == VERSION)
                  for temp, values in record["at"].items()}
            return cls(record["corner"], record["vdd_v"], at, record.get("taps", QUARTERS),
                       record.get("generated", ""))
        except (KeyError, TypeError, AttributeError) as garbled:
            raise ModelError(f"blocks record is incomplete: {garbled}") from garbled

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no blocks file {path}")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as garbled:
            raise ModelError(f"{path} is not JSON") from garbled
        return cls.from_dict(record)

    def to_dict(self):
        at = {}
        for temp, measured in self.measured.items():
            values = {name: np.asarray(getattr(measured, name)).tolist() for name in FIELDS}
            values["bands_hz"] = [[None if math.isnan(value) else value for value in row]
                                  for row in values["bands_hz"]]
            at[f"{temp:g}"] = values
        record = {"generated": self.generated, "corner": self.corner, "vdd_v": self.vdd_v,
                  "taps": self.taps, "at": at}
        if any(np.any(np.isnan(np.asarray(measured.bands_hz))) for measured in self.measured.values()):
            record = {"version": VERSION, **record}
        return record

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    def at(self, temp):
        """Parameters at TEMP, linear in temperature between the two measured and beyond them.

        At a measured temperature they are its own, so a band measured there alone serves there.
        """
        if len(self.temps) == 1:
            return self.measured[self.temps[0]]
        if temp in self.measured:
            return self.measured[temp]
        low, high = self.temps[0], self.temps[-1]
        return blend(self.measured[low], self.measured[high], (temp - low) / (high - low))

    def curve(self, band, temp):
        check_band(band)
        measured = self.at(temp)
        frequencies = np.asarray(measured.bands_hz)[band]
        if np.any(np.isnan(frequencies)):
            raise Unmeasured(f"band {band} was not measured at every level at {temp:g} C")
        return Tuning(measured.levels, frequencies)

    def frequency(self, band, vctrl, temp):
        return self.curve(band, temp).value(vctrl)


class Tuning:
    """A band's frequency against VCTRL: the parabola through VLO, VPRE and VHI, straight past them."""

    def __init__(self, levels, frequencies):
        (x0, x1, x2), (f0, f1, f2) = levels, frequencies
        left, right = (f1 - f0) / (x1 - x0), (f2 - f1) / (x2 - x1)
        self.middle = x1
        self.f_middle = f1
        self.curvature = (right - left) / (x2 - x0)
        self.slope_middle = left + self.curvature * (x1 - x0)
        self.low, self.high = x0, x2

    def _inner(self, u):
        d = u - self.middle
        return self.f_middle + self.slope_middle * d + self.curvature * d * d

    def slope(self, u):
        u = min(max(u, self.low), self.high)
        return self.slope_middle + 2 * self.curvature * (u - self.middle)

    def value(self, u):
        edge = min(max(u, self.low), self.high)
        return self._inner(edge) + self.slope(edge) * (u - edge)

    def solve(self, frequency):
        """VCTRL at which the band runs at FREQUENCY."""
        if self.slope(self.low) <= 0 or self.slope(self.high) <= 0:
            raise ModelError("the band's frequency does not rise with VCTRL across the window")
        for edge in (self.low, self.high):
            beyond = (frequency - self._inner(edge)) / self.slope(edge)
            if (edge == self.low and beyond < 0) or (edge == self.high and beyond > 0):
                return edge + beyond
        return brentq(lambda u: self._inner(u) - frequency, self.low, self.high, xtol=1e-9)


def check_band(band):
    if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
        raise ModelError(f"band {band!r} is not 0 to {BANDS - 1}")


def check_setting(setting):
    if not (isinstance(setting, (int, np.integer)) and 0 <= setting < SETTINGS):
        raise ModelError(f"pump setting {setting!r} is not 0 to {SETTINGS - 1}")


def check_ratio(n, m):
    if (n, m) not in RATIOS:
        raise ModelError(f"N = {n}, m = {m} is not one of the 13 ratios")
    return n + m / 4


# STATE EQUATIONS
def filter_matrix(measured):
    """States VCTRL's zero node (C1), VCTRL (C2) and VREG; the input is the pump current."""
    r, c1, c2 = measured.r_ohm, measured.c1_f, measured.c2_f
    rate = 2 * math.pi * measured.ldo_pole_hz
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0],
                  [1 / (r * c2), -1 / (r * c2), 0],
                  [0, measured.ldo_gain * rate, -rate]])
    return a, np.array([0, 1 / c2, 0])


def preset_matrix(measured):
    """VCTRL tied to a level: C1 charges through R and VREG follows."""
    r, c1 = measured.r_ohm, measured.c1_f
    rate = 2 * math.pi * measured.ldo_pole_hz
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0],
                  [0, 0, 0],
                  [0, measured.ldo_gain * rate, -rate]])
    return a, np.zeros(3)


def phi(rate, dt):
    x = rate * dt
    if abs(x) < 1e-8:
        return dt * (1 + x / 2)
    return math.expm1(x) / rate


def chi(rate, dt):
    x = rate * dt
    if abs(x) < 1e-4:
        return dt * dt * (0.5 + x / 6 + x * x / 24)
    return (phi(rate, dt) - dt) / rate


class Modes:
    """x' = A x + b i with i constant, solved exactly in the eigenvectors of A."""

    def __init__(self, a, b):
        rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(np.imag(rates))) > 1e-9 * np.max(np.abs(rates)):
            raise ModelError("the filter and regulator have complex modes")
        if np.linalg.cond(np.real(vectors)) > 1e8:
            raise ModelError("the filter's pole and the regulator's pole coincide")
        vectors = np.real(vectors)
        self.rates = [float(rate) for rate in np.real(rates)]
        self.to_state = vectors.tolist()
        self.to_modes = np.linalg.inv(vectors).tolist()
        self.drive = (np.linalg.inv(vectors) @ b).tolist()

    def step(self, x, dt, current):
        """State after DT, and the integral of VREG over DT."""
        x0, x1, x2 = x
        modes, integrals = [], []
        for (r0, r1, r2), rate, drive in zip(self.to_modes, self.rates, self.drive):
            z = r0 * x0 + r1 * x1 + r2 * x2
            p = phi(rate, dt)
            modes.append(math.exp(rate * dt) * z + drive * current * p)
            integrals.append(z * p + drive * current * chi(rate, dt))
        m0, m1, m2 = modes
        (a0, a1, a2), (b0, b1, b2), (c0, c1, c2) = self.to_state
        state = [a0 * m0 + a1 * m1 + a2 * m2, b0 * m0 + b1 * m1 + b2 * m2,
                 c0 * m0 + c1 * m1 + c2 * m2]
        return state, c0 * integrals[0] + c1 * integrals[1] + c2 * integrals[2]


# SAMPLED LOOP
class Loop:
    """The loop at one corner, driven by REF edges; time starts at 0 on a DIV edge."""

    def __init__(self, blocks, temp, band=32):
        self.blocks = blocks
        self.n, self.m = 11, 1
        check_band(band)
        self.band = int(band)
        self.icp = 1
        self.level = None
        self.held = False
        self.time = 0.0
        self.pointer = 0
        self.phase = 0.0
        self.up = self.dn = False
        self.up_off = self.dn_off = None
        self.last_ref = None
        self.last_div = 0.0
        self.phase_error_ui = 0.0
        self._temp = temp
        self._configure()
        vpre = self.measured.vpre_v
        self.state = [vpre, vpre, self.measured.ldo_gain * vpre]
        self.target = self._next_target()

    def _configure(self):
        self.measured = self.blocks.at(self._temp)
        self.modes = Modes(*filter_matrix(self.measured))
        self.preset_modes = Modes(*preset_matrix(self.measured))
        self.tuning = self.blocks.curve(self.band, self._temp)

    @property
    def temp(self):
        return self._temp

    @temp.setter
    def temp(self, value):
        self._temp = float(value)
        self._configure()

    @property
    def vctrl(self):
        return self.state[1]

    @property
    def vreg(self):
        return self.state[2]

    def set_ratio(self, n, m):
        """Takes effect from the next DIV edge."""
        check_ratio(n, m)
        self.n, self.m = n, m

    def set_band(self, band):
        check_band(band)
        self.band = band
        self.tuning = self.blocks.curve(band, self._temp)

    def set_icp(self, setting):
        check_setting(setting)
        self.icp = setting

    def preset(self, level):
        if level is not None and level not in LEVELS:
            raise ModelError(f"preset level {level!r} is not one of {LEVELS} or None")
        self.level = level

    def hold(self, flag):
        self.held = bool(flag)
        if self.held:
            self.up = self.dn = False
            self.up_off = self.dn_off = None

    def place_in_lock(self):
        """VCTRL where the band runs at the ratio, with a DIV edge and a REF edge at this instant."""
        ratio = check_ratio(self.n, self.m)
        vctrl = self.tuning.solve(ratio * F_REF)
        self.state = [vctrl, vctrl, self.measured.ldo_gain * vctrl]
        self.phase = 0.0
        self.pointer = 0
        self.target = self._next_target()
        self.last_div = self.time
        self.phase_error_ui = 0.0
        self.up = self.dn = False
        self.up_off = self.dn_off = None
        self._reference_edge()
        self._divider_edge(self.time)

    # PHASE DETECTOR
    def _reference_edge(self):
        self.last_ref = self.time
        if self.held or self.up:
            return
        self.up = True
        if self.dn:
            self._start_reset()

    def _divider_edge(self, ref_time):
        self.last_div = self.time
        near = ref_time
        if self.last_ref is not None and self.time - self.last_ref < ref_time - self.time:
            near = self.last_ref
        self.phase_error_ui = (self.time - near) / T_REF
        if self.held or self.dn:
            return
        self.dn = True
        if self.up:
            self._start_reset()

    def _start_reset(self):
        self.up_off = self.time + self.measured.reset_up_s
        self.dn_off = self.time + self.measured.reset_dn_s

    def _current(self):
        if self.level is not None or not (self.up or self.dn):
            return 0.0
        up, dn = self.measured.pump(self.icp, self.state[1])
        return (up if self.up else 0.0) - (dn if self.dn else 0.0)

    # DIVIDER
    def _next_target(self):
        cycles = float(self.n)
        for _ in range(self.m):
            here = self.blocks.taps[self.pointer]
            self.pointer = (self.pointer + 1) % 4
            cycles += (self.blocks.taps[self.pointer] - here) % 1.0
        return cycles

    # RING AND FILTER
    def _segment(self, dt, current):
        """State, and ring cycles gained, after DT; the ring is linear in VREG about its start."""
        modes = self.modes
        if self.level is not None:
            modes = self.preset_modes
            self.state[1] = self.measured.level(self.level)
        state, integral = modes.step(self.state, dt, current)
        gain = self.measured.ldo_gain
        start = self.state[2] / gain
        cycles = (self.tuning.value(start) * dt
                  + self.tuning.slope(start) * (integral / gain - start * dt))
        return state, max(cycles, 0.0)

    def _crossing(self, span, current):
        """Time into the segment at which the ring reaches the next DIV edge, or None with the
        state and cycles at the end of the segment."""
        needed = self.target - self.phase
        whole = self._segment(span, current)
        if whole[1] < needed:
            return None, whole
        low, high = 0.0, span
        guess = span * needed / whole[1]
        for _ in range(40):
            state, cycles = self._segment(guess, current)
            if abs(cycles - needed) < 1e-9:
                break
            if cycles < needed:
                low = guess
            else:
                high = guess
            rate = max(self.tuning.value(state[2] / self.measured.ldo_gain), 1e3)
            guess += (needed - cycles) / rate
            if not low < guess < high:
                guess = (low + high) / 2
        return guess, None

    def _evolve(self, dt, current, result=None):
        self.state, cycles = result or self._segment(dt, current)
        self.phase += cycles
        self.time += dt

    def advance(self, ref_time):
        """Run to the REF edge at REF_TIME; returns the DIV rising edges on the way."""
        if not ref_time > self.time:
            raise ModelError(f"REF edge at {ref_time:.6e} s is not after {self.time:.6e} s")
        edges = []
        while True:
            when, kind = ref_time, "ref"
            for name in ("up_off", "dn_off"):
                moment = getattr(self, name)
                if moment is not None and moment < when:
                    when, kind = moment, name
            current = self._current()
            crossing, whole = self._crossing(when - self.time, current)
            if crossing is not None:
                self._evolve(crossing, current)
                self.phase = 0.0
                self.target = self._next_target()
                edges.append(self.time)
                self._divider_edge(ref_time)
                continue
            self._evolve(when - self.time, current, whole)
            self.time = when
            if kind == "ref":
                break
            setattr(self, kind, None)
            if kind == "up_off":
                self.up = False
            else:
                self.dn = False
        self._reference_edge()
        return edges


def pair_errors(ref_edges, div_edges):
    """DIV edge minus the nearest REF edge, in reference periods, for every REF edge with one."""
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if len(div) == 0:
        raise ModelError("no DIV edges")
    index = np.clip(np.searchsorted(div, ref), 1, len(div) - 1) if len(div) > 1 else np.zeros(
        len(ref), dtype=int)
    before = div[np.maximum(index - 1, 0)]
    after = div[index]
    nearest = np.where(np.abs(before - ref) < np.abs(after - ref), before, after)
    errors = (nearest - ref) / T_REF
    return errors[np.abs(errors) < 0.5]


def phase_step(blocks, n, m, icp, band, temp, step_ui, cycles):
    """From lock, every REF edge from the first on comes STEP_UI late; DIV minus REF per cycle (UI)."""
    loop = Loop(blocks, temp, band)
    loop.set_ratio(n, m)
    loop.set_icp(icp)
    loop.place_in_lock()
    refs = [(k + step_ui) * T_REF for k in range(1, cycles + 2)]
    divs = []
    for ref in refs:
        divs.extend(loop.advance(ref))
    errors = pair_errors(refs, divs)
    if len(errors) < cycles:
        raise ModelError(f"the loop slipped: {cycles - len(errors)} REF edges had no DIV edge near")
    return errors[:cycles]


# LINEARISED LOOP
@dataclass
class Linear:
    """One reference cycle of the loop linearised about lock: S' = J S + w phi, output S[3]."""

    jump: np.ndarray
    drive: np.ndarray
    vctrl: float
    kvco_hz_per_v: float
    icp_a: float

    def response(self, frequencies):
        z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * T_REF)
        eye = np.eye(4)
        systems = z[:, None, None] * eye - self.jump
        solved = np.linalg.solve(systems, np.broadcast_to(self.drive, (len(z), 4))[..., None])
        return solved[:, 3, 0]

    def magnitude(self, frequency):
        return float(abs(self.response([frequency])[0]))


def linearise(blocks, n, m, icp, band, temp):
    """Charge Icp*(DIV - REF) into C2 at each REF edge, then a whole cycle of the filter,
    regulator and ring; the DIV edge moves by the ring's extra cycles over the period."""
    ratio = check_ratio(n, m)
    measured = blocks.at(temp)
    tuning = blocks.curve(band, temp)
    f_out = ratio * F_REF
    vctrl = tuning.solve(f_out)
    kvco = tuning.slope(vctrl)
    up, dn = measured.pump(icp, vctrl)
    current = (up + dn) / 2

    a, b = filter_matrix(measured)
    block = np.zeros((6, 6))
    block[:3, :3] = a
    block[:3, 3:] = np.eye(3)
    exact = expm(block * T_REF)
    transition, integral = exact[:3, :3], exact[:3, 3:]
    ring = (kvco / f_out) * integral[2] / measured.ldo_gain
    charge = b * current

    jump = np.zeros((4, 4))
    jump[:3, :3] = transition
    jump[:3, 3] = transition @ charge
    jump[3, :3] = -ring
    jump[3, 3] = 1 - ring @ charge
    drive = np.zeros(4)
    drive[:3] = -transition @ charge
    drive[3] = ring @ charge
    return Linear(jump, drive, vctrl, kvco, current)


def closed_loop(blocks, n, m, icp, band, temp):
    """-3 dB bandwidth (Hz) and peaking (dB) of REF phase to DIV phase, from the linearised loop."""
    linear = linearise(blocks, n, m, icp, band, temp)
    if np.max(np.abs(np.linalg.eigvals(linear.jump))) >= 1:
        raise ModelError(f"the loop is unstable at N {n} m {m}, pump {icp}, band {band}, {temp} C")
    grid = np.logspace(3, math.log10(F_REF / 2), 1200)
    gain = np.abs(linear.response(grid))
    top = int(np.argmax(gain))
    below = np.nonzero(gain[top:] < 1 / math.sqrt(2))[0]
    if len(below) == 0 or gain[0] < 1 / math.sqrt(2):
        raise ModelError(f"no -3 dB point below {F_REF / 2:.3g} Hz")
    k = top + int(below[0])
    bandwidth = brentq(lambda f: linear.magnitude(f) - 1 / math.sqrt(2), grid[k - 1], grid[k])
    peak = gain[top]
    if 0 < top < len(grid) - 1:
        best = minimize_scalar(lambda f: -linear.magnitude(f), bounds=(grid[top - 1], grid[top + 1]),
                               method="bounded", options={"xatol": 1.0})
        peak = max(peak, -best.fun)
    return float(bandwidth), float(20 * math.log10(peak))
