import json
import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

from model import icp_table

F_REF = 50e6
T_REF = 1 / F_REF
BANDS = 64
SETTINGS = 4
LEVELS = ("lo", "pre", "hi")
REACH = ("floor", "top")
RATIOS = [(n, m) for n in range(9, 13) for m in range(4) if n + m / 4 <= 12]
QUARTERS = (0.0, 0.25, 0.5, 0.75)
# The top of the tuning range is where VREG meets the supply less the dropout. It is computed
# in the record, so it agrees with the limit to rounding only.
TOP_TOLERANCE_V = 1e-6
ROUNDING_V = 1e-12
# The pump's current follows VREG through the tracked leg's two poles. Inside a pulse the current
# is taken at the start and end of steps of at most LEG_STEP_S (Heun's rule). Against steps of
# 0.05 ns the charge of a 40 ns pulse moves by about 1e-5 of itself with poles at 3 and 8 MHz. Where the leg carries under
# LEG_FLOOR of its current at VPRE, its transient is left out and the table alone gives the current.
LEG_STEP_S = 2e-9
LEG_FLOOR = 0.01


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
    """Block parameters at one temperature.

    Pump currents are [level][setting] at VLO, VPRE and VHI, and at the compliance levels
    outside the window. The reach levels bound the tuning curves below VLO and above VHI, and
    reach_hz holds each band's frequency there (NaN where not measured).

    The tracked leg's current at the same levels (leg_a, compliance_leg_a) and its two poles from
    VREG to the pump's current (leg_pole_hz) are optional. Without them the pump follows VCTRL alone.
    """

    vlo_v: float
    vpre_v: float
    vhi_v: float
    pump_up_a: np.ndarray
    pump_dn_a: np.ndarray
    compliance_v: np.ndarray
    compliance_up_a: np.ndarray
    compliance_dn_a: np.ndarray
    r_ohm: float
    c1_f: float
    c2_f: float
    preset_ohm: float
    ldo_gain: float
    ldo_pole_hz: float
    dropout_v: float
    reset_up_s: float
    reset_dn_s: float
    bands_hz: np.ndarray
    reach_v: np.ndarray
    reach_hz: np.ndarray
    leg_a: np.ndarray = None
    compliance_leg_a: np.ndarray = None
    leg_pole_hz: np.ndarray = None

    def __post_init__(self):
        self.bands_hz = np.asarray(self.bands_hz, dtype=float).view(BandTable)
        self.reach_hz = np.asarray(self.reach_hz, dtype=float)
        self.reach_v = np.asarray(self.reach_v, dtype=float)
        self.compliance_v = np.asarray(self.compliance_v, dtype=float)
        for name in LEG_FIELDS:
            if getattr(self, name) is not None:
                setattr(self, name, np.asarray(getattr(self, name), dtype=float))

    @property
    def tracked(self):
        """Whether the set carries the leg's currents and poles."""
        return all(getattr(self, name) is not None for name in LEG_FIELDS)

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

    @property
    def vreg_max_v(self):
        """The supply less the dropout, at the top of the tuning range."""
        return self.ldo_gain * float(self.reach_v[1])

    def level(self, name):
        return self.levels[LEVELS.index(name)]

    def pump(self, setting, vctrl):
        """Up and down currents at SETTING, linear between the measured levels.

        The compliance levels run from rail to rail, so VCTRL never lies beyond them.
        """
        check_setting(setting)
        levels, up, dn = self._pump_curves
        return (float(np.interp(vctrl, levels, up[:, setting])),
                float(np.interp(vctrl, levels, dn[:, setting])))

    @cached_property
    def _pump_curves(self):
        levels = np.concatenate([self.compliance_v, self.levels])
        order = np.argsort(levels)
        up = np.concatenate([self.compliance_up_a, self.pump_up_a])[order]
        dn = np.concatenate([self.compliance_dn_a, self.pump_dn_a])[order]
        return levels[order], up, dn

    @cached_property
    def _leg_curve(self):
        levels = np.concatenate([self.compliance_v, self.levels])
        order = np.argsort(levels)
        return levels[order], np.concatenate([self.compliance_leg_a, self.leg_a])[order]

    def leg(self, vctrl):
        """The tracked leg's current with VCTRL held at VCTRL and VREG settled to it."""
        levels, current = self._leg_curve
        return float(np.interp(vctrl, levels, current))

    def leg_factor(self, vctrl, tracked_v):
        """The pump's current over the table's at VCTRL, with the leg at VREG = gain TRACKED_V.

        The table holds VCTRL and VREG settled together. While the leg lags VREG, the pump's output
        keeps the table's dependence on VCTRL and the leg's current moves the whole pump. VCTRL
        above the reach's top reads the leg where VREG stops.
        """
        if not self.tracked:
            return 1.0
        settled = self.leg(min(vctrl, float(self.reach_v[1])))
        if settled < LEG_FLOOR * self.leg(self.vpre_v):
            return 1.0
        return self.leg(tracked_v) / settled


FIELDS = ("vlo_v", "vpre_v", "vhi_v", "pump_up_a", "pump_dn_a", "compliance_v", "compliance_up_a",
          "compliance_dn_a", "r_ohm", "c1_f", "c2_f", "preset_ohm", "ldo_gain", "ldo_pole_hz",
          "dropout_v", "reset_up_s", "reset_dn_s", "bands_hz", "reach_v", "reach_hz")
SHAPES = {"pump_up_a": (3, SETTINGS), "pump_dn_a": (3, SETTINGS), "bands_hz": (BANDS, 3),
          "reach_v": (2,), "reach_hz": (BANDS, 2), "leg_a": (3,), "leg_pole_hz": (2,)}
LEG_FIELDS = ("leg_a", "compliance_leg_a", "leg_pole_hz")
# Version 3 added the regulator's dropout, the pump's compliance, the tuning curves' reach and
# the preset's source resistance. Version 4 added the tracked leg's currents and poles, which a
# set may leave out. Any band entry may be left out (null).
VERSION = 4
GAPS = ("bands_hz", "reach_hz")
SIGNED = ("compliance_up_a", "compliance_dn_a")


def measured_from(record, where):
    missing = [name for name in FIELDS if name not in record]
    if missing:
        raise ModelError(f"{where} has no {', '.join(missing)}")
    values = {}
    for name in FIELDS:
        try:
            value = np.asarray(record[name], dtype=float)
        except (TypeError, ValueError) as garbled:
            raise ModelError(f"{where}: {name} is not numeric") from garbled
        shape = SHAPES.get(name, ())
        if name == "compliance_v":
            shape = value.shape if value.ndim == 1 and len(value) >= 2 else "two levels or more"
        if name in SIGNED:
            shape = (len(values["compliance_v"]), SETTINGS)
        if value.shape != shape:
            raise ModelError(f"{where}: {name} has shape {value.shape}, expected {shape}")
        known = value[~np.isnan(value)] if name in GAPS else value
        if not np.all(np.isfinite(known)) or (name not in SIGNED and np.any(known < 0)) \
                or (name not in SIGNED + ("compliance_v", "dropout_v") and np.any(known == 0)):
            raise ModelError(f"{where}: {name} must be positive and finite")
        values[name] = value if name in SHAPES or value.ndim else float(value)
    present = [name for name in LEG_FIELDS if record.get(name) is not None]
    if present and len(present) != len(LEG_FIELDS):
        raise ModelError(f"{where}: the leg needs {', '.join(LEG_FIELDS)} together")
    for name in present:
        try:
            value = np.asarray(record[name], dtype=float)
        except (TypeError, ValueError) as garbled:
            raise ModelError(f"{where}: {name} is not numeric") from garbled
        shape = (len(values["compliance_v"]),) if name == "compliance_leg_a" else SHAPES[name]
        if value.shape != shape:
            raise ModelError(f"{where}: {name} has shape {value.shape}, expected {shape}")
        if not np.all(np.isfinite(value)) or np.any(value < 0) or (
                name == "leg_pole_hz" and np.any(value == 0)):
            raise ModelError(f"{where}: {name} must be positive and finite")
        values[name] = value
    measured = Measured(**values)
    if not measured.vlo_v < measured.vpre_v < measured.vhi_v:
        raise ModelError(f"{where}: the levels must rise from VLO to VHI")
    floor, top = measured.reach_v
    if not (floor < measured.vlo_v and measured.vhi_v < top):
        raise ModelError(f"{where}: the reach {floor:.4f} to {top:.4f} V must lie outside the window")
    inside = (measured.compliance_v >= measured.vlo_v) & (measured.compliance_v <= measured.vhi_v)
    if np.any(inside):
        raise ModelError(f"{where}: compliance levels must lie outside VLO to VHI")
    return measured


def blend(low, high, weight):
    values = {}
    names = FIELDS + (LEG_FIELDS if low.tracked and high.tracked else ())
    for name in names:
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
            if version != VERSION:
                fields = set(next(iter(record["at"].values()), {}))
                missing = [name for name in FIELDS if name not in fields]
                raise ModelError(f"blocks record has version {version!r}, not {VERSION}"
                                 + (f"; it has no {', '.join(missing)}" if missing else "")
                                 + "; generate it again with the command its 'generated' text names")
            at = {float(temp): measured_from(values, f"blocks at {temp} C")
                  for temp, values in record["at"].items()}
            blocks = cls(record["corner"], record["vdd_v"], at, record.get("taps", QUARTERS),
                         record.get("generated", ""))
        except (KeyError, TypeError, AttributeError) as garbled:
            raise ModelError(f"blocks record is incomplete: {garbled}") from garbled
        for temp, measured in blocks.measured.items():
            top = (blocks.vdd_v - measured.dropout_v) / measured.ldo_gain
            if abs(measured.reach_v[1] - top) > TOP_TOLERANCE_V:
                raise ModelError(f"blocks at {temp:g} C: the reach tops out at "
                                 f"{measured.reach_v[1]:.5f} V, not at the {top:.5f} V where VREG "
                                 f"meets the supply less the dropout")
            if measured.compliance_v.min() > 0 or measured.compliance_v.max() < blocks.vdd_v:
                raise ModelError(f"blocks at {temp:g} C: the pump's compliance must be measured "
                                 f"from 0 V to the supply")
        return blocks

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
            names = FIELDS + (LEG_FIELDS if measured.tracked else ())
            values = {name: np.asarray(getattr(measured, name)).tolist() for name in names}
            for name in GAPS:
                values[name] = [[None if math.isnan(value) else value for value in row]
                                for row in values[name]]
            at[f"{temp:g}"] = values
        return {"version": VERSION, "generated": self.generated, "corner": self.corner,
                "vdd_v": self.vdd_v, "taps": self.taps, "at": at}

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
        return Tuning(measured.levels, frequencies, measured.reach_v, measured.reach_hz[band], band)

    def frequency(self, band, vctrl, temp):
        return self.curve(band, temp).value(vctrl)


class Tuning:
    """A band's frequency against VCTRL: the parabola through VLO, VPRE and VHI, and beyond each
    end a parabola that keeps the slope there and meets the measured reach level. A reach level
    that was not measured ends the curve at the window."""

    def __init__(self, levels, frequencies, reach=None, reach_frequencies=None, band=None):
        (x0, x1, x2), (f0, f1, f2) = levels, frequencies
        left, right = (f1 - f0) / (x1 - x0), (f2 - f1) / (x2 - x1)
        self.band = band
        self.middle = x1
        self.f_middle = f1
        self.curvature = (right - left) / (x2 - x0)
        self.slope_middle = left + self.curvature * (x1 - x0)
        self.window = (x0, x2)
        self.low, self.high = x0, x2
        self.outer = {}
        reach = (math.nan, math.nan) if reach is None else reach
        reach_frequencies = (math.nan, math.nan) if reach_frequencies is None else reach_frequencies
        for edge, level, frequency in zip((x0, x2), reach, reach_frequencies):
            if math.isnan(frequency):
                continue
            span = level - edge
            start, slope = self._inner(edge), self._inner_slope(edge)
            self.outer[edge] = (start, slope, (frequency - start - slope * span) / (span * span))
            if level < x0:
                self.low = level
            else:
                self.high = level

    def _inner(self, u):
        d = u - self.middle
        return self.f_middle + self.slope_middle * d + self.curvature * d * d

    def _inner_slope(self, u):
        return self.slope_middle + 2 * self.curvature * (u - self.middle)

    def _check(self, u):
        if not self.low - ROUNDING_V <= u <= self.high + ROUNDING_V:
            raise ModelError(f"band {self.band} read at {u:.4f} V, outside its measured range "
                             f"{self.low:.4f} to {self.high:.4f} V")

    def _piece(self, u):
        # A preset that settles onto a window level can land a rounding error past it, where a
        # curve without its reach has no outer piece.
        x0, x2 = self.window
        edge = x0 if u < x0 - ROUNDING_V else x2 if u > x2 + ROUNDING_V else None
        return edge, (u - edge if edge is not None else 0.0)

    def slope(self, u):
        self._check(u)
        edge, d = self._piece(u)
        if edge is None:
            return self._inner_slope(u)
        _, slope, bend = self.outer[edge]
        return slope + 2 * bend * d

    def value(self, u):
        self._check(u)
        edge, d = self._piece(u)
        if edge is None:
            return self._inner(u)
        start, slope, bend = self.outer[edge]
        return start + slope * d + bend * d * d

    def solve(self, frequency):
        """VCTRL at which the band runs at FREQUENCY, inside the measured range."""
        x0, x2 = self.window
        if self._inner_slope(x0) <= 0 or self._inner_slope(x2) <= 0:
            raise ModelError(f"band {self.band}'s frequency does not rise with VCTRL across the window")
        if not self.value(self.low) <= frequency <= self.value(self.high):
            raise ModelError(f"band {self.band} does not reach {frequency / 1e6:.3f} MHz inside its "
                             f"measured range {self.low:.4f} to {self.high:.4f} V")
        return brentq(lambda u: self.value(u) - frequency, self.low, self.high, xtol=1e-9)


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


def with_leg(measured, a, b):
    """A and B with the leg's two poles after VREG when the set carries them: the fourth state
    follows VREG and the fifth follows the fourth, and the pump reads its leg at the fifth."""
    if not measured.tracked:
        return a, b
    first, second = (2 * math.pi * float(pole) for pole in measured.leg_pole_hz)
    size = len(b)
    grown = np.zeros((size + 2, size + 2))
    grown[:size, :size] = a
    grown[size, 2], grown[size, size] = first, -first
    grown[size + 1, size], grown[size + 1, size + 1] = second, -second
    return grown, np.concatenate([b, [0.0, 0.0]])


def loop_matrix(measured):
    """The filter and regulator, and the leg's poles when the set carries them."""
    return with_leg(measured, *filter_matrix(measured))


def preset_matrix(measured):
    """VCTRL driven through the preset's source resistance; the input is the level (V)."""
    return with_leg(measured, *preset_system(measured.r_ohm, measured.c1_f, measured.c2_f,
                                             measured.preset_ohm, measured.ldo_gain,
                                             measured.ldo_pole_hz))


def settled(measured, vctrl, v1=None, vreg=None):
    """The state with the filter at VCTRL (C1 at V1), VREG settled to it and the leg to VREG."""
    vreg = min(measured.ldo_gain * vctrl, measured.vreg_max_v) if vreg is None else vreg
    state = [vctrl if v1 is None else v1, vctrl, vreg]
    return state + ([vreg, vreg] if measured.tracked else [])


def preset_system(r, c1, c2, source, ldo_gain, ldo_pole_hz):
    rate = 2 * math.pi * ldo_pole_hz
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0],
                  [1 / (r * c2), -1 / (r * c2) - 1 / (source * c2), 0],
                  [0, ldo_gain * rate, -rate]])
    return a, np.array([0, 1 / (source * c2), 0])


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
        """State after DT, and the integral of VREG (the third state) over DT."""
        if len(x) != len(self.rates):
            raise ModelError(f"a state of {len(x)} values for {len(self.rates)} modes")
        modes, integrals = [], []
        for row, rate, drive in zip(self.to_modes, self.rates, self.drive):
            z = sum(r * value for r, value in zip(row, x))
            p = phi(rate, dt)
            modes.append(math.exp(rate * dt) * z + drive * current * p)
            integrals.append(z * p + drive * current * chi(rate, dt))
        state = [sum(c * m for c, m in zip(row, modes)) for row in self.to_state]
        return state, sum(c * i for c, i in zip(self.to_state[2], integrals))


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
        self.divider_running = True
        self._temp = temp
        self._configure()
        self.state = settled(self.measured, self.measured.vpre_v)
        self.target = self._next_target()

    def _configure(self):
        self.measured = self.blocks.at(self._temp)
        self.modes = Modes(*loop_matrix(self.measured))
        self.preset_modes = (None if math.isnan(self.measured.preset_ohm)
                             else Modes(*preset_matrix(self.measured)))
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

    @property
    def ring_hz(self):
        return self.tuning.value(self.vreg / self.measured.ldo_gain)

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
        if level is not None and self.preset_modes is None:
            raise ModelError("the preset's source resistance was not measured for this set")
        self.level = level

    def run_divider(self, flag):
        """A stopped divider gives no DIV edges; on restart it counts from the pattern's start."""
        flag = bool(flag)
        if flag and not self.divider_running:
            self.phase = 0.0
            self.pointer = 0
            self.target = self._next_target()
        self.divider_running = flag

    def hold(self, flag):
        self.held = bool(flag)
        if self.held:
            self.up = self.dn = False
            self.up_off = self.dn_off = None

    def place_in_lock(self):
        """VCTRL where the band runs at the ratio, with a DIV edge and a REF edge at this instant."""
        ratio = check_ratio(self.n, self.m)
        vctrl = self.tuning.solve(ratio * F_REF)
        self.state = settled(self.measured, vctrl)
        self.phase = 0.0
        self.pointer = 0
        self.target = self._next_target()
        self.last_div = self.time
        self.phase_error_ui = 0.0
        self.up = self.dn = False
        self.up_off = self.dn_off = None
        self._reference_edge()
        self._divider_edge(self.time)

    def release(self, v1, vctrl, vreg):
        """The filter's zero node at V1, VCTRL and VREG, and a DIV edge at this instant with no REF
        edge before it, as the logic releases the loop after the divider's first edge. The leg has
        settled to VREG over the preset."""
        for name, value in (("V1", v1), ("VCTRL", vctrl), ("VREG", vreg)):
            if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)
                    and 0 < value < self.blocks.vdd_v):
                raise ModelError(f"{name} {value!r} V does not lie between the rails")
        self.state = settled(self.measured, float(vctrl), float(v1), float(vreg))
        self.phase = 0.0
        self.pointer = 0
        self.target = self._next_target()
        self.last_ref = None
        self.phase_error_ui = 0.0
        self.up = self.dn = False
        self.up_off = self.dn_off = None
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

    def _current(self, state=None):
        """The pump's current into VCTRL at STATE (the loop's own without it)."""
        if self.level is not None or not (self.up or self.dn):
            return 0.0
        state = self.state if state is None else state
        up, dn = self.measured.pump(self.icp, state[1])
        if self.measured.tracked:
            factor = self.measured.leg_factor(state[1], state[4] / self.measured.ldo_gain)
            up, dn = up * factor, dn * factor
        return (up if self.up else 0.0) - (dn if self.dn else 0.0)

    @property
    def pump_a(self):
        """The pump's current into VCTRL now."""
        return self._current()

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
        """State, and ring cycles gained, after DT; the ring is linear in VREG about its start.

        VREG stops at the supply less the dropout, where the ring runs at the top of its curve,
        and so does the leg that follows it. While the pump runs from the tracked leg its current
        follows the state, in steps of at most LEG_STEP_S.
        """
        modes = self.modes
        limit = self.measured.vreg_max_v
        pieces = 1
        if self.level is not None:
            modes, current = self.preset_modes, self.measured.level(self.level)
        elif self.measured.tracked and current != 0.0:
            pieces = max(1, math.ceil(dt / LEG_STEP_S - 1e-9))
        state, integral = self.state, 0.0
        for _ in range(pieces):
            if pieces > 1 or (self.level is None and self.measured.tracked and current != 0.0):
                first = self._current(state)
                ahead, _ = modes.step(state, dt / pieces, first)
                current = (first + self._current(self._limited(ahead, limit))) / 2
            state, part = modes.step(state, dt / pieces, current)
            if state[2] > limit:
                part = min(part, limit * dt / pieces)
            state = self._limited(state, limit)
            integral += part
        gain = self.measured.ldo_gain
        start = min(self.state[2], limit) / gain
        cycles = (self.tuning.value(start) * dt
                  + self.tuning.slope(start) * (integral / gain - start * dt))
        return state, max(cycles, 0.0)

    @staticmethod
    def _limited(state, limit):
        return state[:2] + [min(value, limit) for value in state[2:]]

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
            if self.divider_running:
                crossing, whole = self._crossing(when - self.time, current)
            else:
                crossing, whole = None, self._segment(when - self.time, current)
            if crossing is not None:
                self._evolve(crossing, current)
                self.phase = 0.0
                self.target = self._next_target()
                edges.append(self.time)
                self._divider_edge(ref_time)
                continue
            self._evolve(when - self.time, current, whole)
            self.time = when
            if not self.divider_running:
                self.phase = 0.0
            if kind == "ref":
                break
            setattr(self, kind, None)
            if kind == "up_off":
                self.up = False
            else:
                self.dn = False
        self._reference_edge()
        return edges


# GAIN COUNTS BEHIND THE PRESET
def level_counts(blocks, band, temp, plan, settle=None):
    """Mean ring frequency over each count of PLAN, a list of (level, REF cycles).

    The preset starts settled at VPRE, moves to each level in turn through its source
    resistance, and each count starts SETTLE REF cycles after the move, as the logic's gain
    count and end-band recount do.
    """
    settle = icp_table.LEVEL_SETTLE_CYCLES if settle is None else settle
    measured = blocks.at(temp)
    tuning = blocks.curve(band, temp)
    modes = Modes(*preset_matrix(measured))
    gain = measured.ldo_gain
    state = settled(measured, measured.vpre_v)
    found = []
    for level, cycles in plan:
        if level not in LEVELS:
            raise ModelError(f"preset level {level!r} is not one of {LEVELS}")
        target = measured.level(level)
        ring = 0.0
        for k in range(settle + cycles):
            start = state[2] / gain
            state, integral = modes.step(state, T_REF, target)
            if k >= settle:
                ring += (tuning.value(start) * T_REF
                         + tuning.slope(start) * (integral / gain - start * T_REF))
        found.append(ring / (cycles * T_REF))
    return found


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
    return driven(loop, refs, [], cycles)


def released(blocks, n, m, icp, band, temp, state, lag_ui, cycles):
    """DIV minus REF (UI) for each of CYCLES reference cycles from a DIV edge with the filter and
    regulator at STATE (V1, VCTRL, VREG) and the first REF edge LAG_UI after it (LAG_UI < 0,
    DIV leading, as the DIV edge starts the run)."""
    if not (math.isfinite(lag_ui) and -0.5 < lag_ui < 0):
        raise ModelError(f"the first phase error {lag_ui!r} UI must lie between -0.5 and 0, DIV leading")
    if len(state) != 3:
        raise ModelError("the state is V1, VCTRL and VREG")
    loop = Loop(blocks, temp, band)
    loop.set_ratio(n, m)
    loop.set_icp(icp)
    loop.release(*state)
    refs = [(k - lag_ui) * T_REF for k in range(cycles + 1)]
    return driven(loop, refs, [0.0], cycles)


def driven(loop, refs, divs, cycles):
    """DIV minus REF (UI) for the first CYCLES of REFS, the loop advanced edge by edge from the
    DIV edges DIVS it has already given."""
    divs = list(divs)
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


def linearise(blocks, n, m, icp, band, temp, scale=1.0):
    """Charge Icp*(DIV - REF) into C2 at each REF edge, then a whole cycle of the filter,
    regulator and ring; the DIV edge moves by the ring's extra cycles over the period.

    SCALE multiplies the setting's measured currents, for a pump that the design has not built.
    """
    if not (math.isfinite(scale) and scale > 0):
        raise ModelError(f"pump scale {scale!r} must be a positive number")
    ratio = check_ratio(n, m)
    measured = blocks.at(temp)
    tuning = blocks.curve(band, temp)
    f_out = ratio * F_REF
    vctrl = tuning.solve(f_out)
    kvco = tuning.slope(vctrl)
    up, dn = measured.pump(icp, vctrl)
    current = scale * (up + dn) / 2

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


def closed_loop(blocks, n, m, icp, band, temp, scale=1.0):
    """-3 dB bandwidth (Hz) and peaking (dB) of REF phase to DIV phase, from the linearised loop."""
    linear = linearise(blocks, n, m, icp, band, temp, scale)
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
