"""Sampled loop model of the charge-pump PLL, with its parameters measured on the cells."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import interpolate, signal

REFERENCE_HZ = 250e6
RATIOS = (12, 14, 16, 18)
CONTROL_RANGE = (0.2, 0.5)
SEARCH_WINDOW = 64
BANDS = 16
LOWEST_CODE = 4
HIGHEST_CODE = 12


def pump_code(band):
    """Pump code from the found band, (band + 9) / 2 rounded down and held to 4 to 12.

    The code follows the band's nominal frequency, so that Icp Kvco / N holds over ratio and
    corner. The controller's table gives the same codes."""
    if not 0 <= int(band) < BANDS:
        raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
    return min(max((int(band) + 9) // 2, LOWEST_CODE), HIGHEST_CODE)


def _array(values, name, dimensions):
    array = np.asarray(values, dtype=float)
    if array.ndim != dimensions:
        raise ValueError(f"{name} must have {dimensions} dimension(s), not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


@dataclass
class Tuning:
    """Ring frequency of every band against vctrl: hertz[band][point] at volts[point]."""

    volts: np.ndarray
    hertz: np.ndarray

    def __post_init__(self):
        self.volts = _array(self.volts, "tuning volts", 1)
        self.hertz = _array(self.hertz, "tuning hertz", 2)
        if len(self.volts) < 3 or np.any(np.diff(self.volts) <= 0):
            raise ValueError("tuning volts must be at least three increasing points")
        if self.hertz.shape[1] != len(self.volts):
            raise ValueError(f"tuning hertz has {self.hertz.shape[1]} points a band, volts {len(self.volts)}")
        if np.any(self.hertz <= 0):
            raise ValueError("tuning hertz must be positive")
        self._curves = [interpolate.PchipInterpolator(self.volts, band, extrapolate=True) for band in self.hertz]

    @property
    def bands(self):
        return len(self.hertz)

    def frequency(self, band, vctrl):
        """Hz at vctrl, monotone between the measured points and straight beyond them."""
        vctrl = np.asarray(vctrl, dtype=float)
        low, high = self.volts[0], self.volts[-1]
        curve = self._curves[band]
        inside = curve(np.clip(vctrl, low, high))
        below = curve(low) + curve.derivative()(low) * (vctrl - low)
        above = curve(high) + curve.derivative()(high) * (vctrl - high)
        return np.where(vctrl < low, below, np.where(vctrl > high, above, inside))

    def gain(self, band, vctrl):
        """Kvco in Hz/V at vctrl."""
        derivative = self._curves[band].derivative()
        return derivative(np.clip(np.asarray(vctrl, dtype=float), self.volts[0], self.volts[-1]))

    def lock_point(self, band, target_hz):
        """vctrl at which the band runs at target_hz, or None outside the measured points."""
        hertz = self.hertz[band]
        if not hertz.min() <= target_hz <= hertz.max():
            return None
        return float(optimise_root(lambda v: float(self.frequency(band, v)) - target_hz, self.volts[0], self.volts[-1]))

    def to_dict(self):
        return {"volts": self.volts.tolist(), "hertz": self.hertz.tolist()}


def optimise_root(function, low, high):
    """Root of a monotone function on [low, high] by bisection, to 1 uV."""
    f_low = function(low)
    for _ in range(60):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle < 0) == (f_low < 0):
            low, f_low = middle, f_middle
        else:
            high = middle
        if high - low < 1e-6:
            break
    return 0.5 * (low + high)


@dataclass
class Pump:
    """Up and down currents (A, both positive) of each code against vctrl."""

    volts: np.ndarray
    codes: list
    up: np.ndarray
    down: np.ndarray

    def __post_init__(self):
        self.volts = _array(self.volts, "pump volts", 1)
        self.codes = [int(code) for code in self.codes]
        self.up = _array(self.up, "pump up", 2)
        self.down = _array(self.down, "pump down", 2)
        shape = (len(self.codes), len(self.volts))
        if self.up.shape != shape or self.down.shape != shape:
            raise ValueError(f"pump currents must be codes x volts {shape}, not {self.up.shape} and {self.down.shape}")
        if np.any(np.diff(self.volts) <= 0):
            raise ValueError("pump volts must increase")

    def currents(self, code, vctrl):
        """(up, down) in A at vctrl, held at the end values outside the measured volts."""
        if code not in self.codes:
            raise ValueError(f"pump code {code} was not measured (codes {self.codes})")
        row = self.codes.index(code)
        return float(np.interp(vctrl, self.volts, self.up[row])), float(np.interp(vctrl, self.volts, self.down[row]))

    def to_dict(self):
        return {"volts": self.volts.tolist(), "codes": self.codes, "up": self.up.tolist(), "down": self.down.tolist()}


@dataclass
class Parameters:
    """Everything the model takes from the cells at one corner.

    search is the ring's tuning with fast high, as during the band search, and lock its tuning
    with fast low, as in lock. The band line moves from one to the other with line_tau_s after
    fast falls."""

    corner: str
    vdd: float
    search: Tuning
    lock: Tuning
    pump: Pump
    r_ohm: float
    c1_f: float
    c2_f: float
    preset_v: float
    preset_ohm: float
    line_tau_s: float
    pfd_reset_s: float = 0.0
    divider_delay_s: float = 0.0
    reference_hz: float = REFERENCE_HZ
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("vdd", "r_ohm", "c1_f", "c2_f", "preset_v", "preset_ohm", "line_tau_s", "reference_hz"):
            setattr(self, name, _positive(getattr(self, name), name))
        for name in ("pfd_reset_s", "divider_delay_s"):
            value = float(getattr(self, name))
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be zero or positive, not {value}")
            setattr(self, name, value)
        if self.search.bands != self.lock.bands:
            raise ValueError("search and lock tuning hold different numbers of bands")

    @property
    def period_s(self):
        return 1 / self.reference_hz

    def to_dict(self):
        return {"corner": self.corner, "vdd": self.vdd, "search": self.search.to_dict(), "lock": self.lock.to_dict(),
                "pump": self.pump.to_dict(), "r_ohm": self.r_ohm, "c1_f": self.c1_f, "c2_f": self.c2_f,
                "preset_v": self.preset_v, "preset_ohm": self.preset_ohm, "line_tau_s": self.line_tau_s,
                "pfd_reset_s": self.pfd_reset_s, "divider_delay_s": self.divider_delay_s,
                "reference_hz": self.reference_hz, "notes": self.notes}

    @classmethod
    def from_dict(cls, data):
        known = {"corner", "vdd", "search", "lock", "pump", "r_ohm", "c1_f", "c2_f", "preset_v", "preset_ohm",
                 "line_tau_s", "pfd_reset_s", "divider_delay_s", "reference_hz", "notes"}
        if unknown := set(data) - known:
            raise ValueError(f"unknown model parameters: {', '.join(sorted(unknown))}")
        if missing := {"corner", "vdd", "search", "lock", "pump", "r_ohm", "c1_f", "c2_f", "preset_v", "preset_ohm",
                       "line_tau_s"} - set(data):
            raise ValueError(f"missing model parameters: {', '.join(sorted(missing))}")
        values = dict(data)
        values["search"] = Tuning(**data["search"])
        values["lock"] = Tuning(**data["lock"])
        values["pump"] = Pump(**data["pump"])
        return cls(**values)

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1))

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not a parameter file ({error})") from None
        return cls.from_dict(data)
