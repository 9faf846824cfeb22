"""Sampled loop model of the charge-pump PLL, with its parameters measured on the cells."""

import bisect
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
        """Hz at vctrl, monotone between the measured points and held flat beyond them."""
        return self._curves[band](np.clip(np.asarray(vctrl, dtype=float), self.volts[0], self.volts[-1]))

    def gain(self, band, vctrl):
        """Kvco in Hz/V at vctrl, zero beyond the measured points."""
        vctrl = np.asarray(vctrl, dtype=float)
        low, high = self.volts[0], self.volts[-1]
        slope = self._curves[band].derivative()(np.clip(vctrl, low, high))
        return np.where((vctrl < low) | (vctrl > high), 0.0, slope)

    def lock_point(self, band, target_hz, low=None, high=None):
        """vctrl at which the band runs at target_hz, or None if it cannot reach it.

        The search is held to the measured points, and to low and high where they lie inside them."""
        low = self.volts[0] if low is None else max(float(low), self.volts[0])
        high = self.volts[-1] if high is None else min(float(high), self.volts[-1])
        if high <= low:
            return None
        offset = lambda volts: float(self.frequency(band, volts)) - target_hz
        if offset(low) > 0 or offset(high) < 0:
            return None
        return float(optimise_root(offset, low, high))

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
    pfd_delay_s: float = 0.0
    divider_delay_s: float = 0.0
    reference_hz: float = REFERENCE_HZ
    notes: dict = field(default_factory=dict)
    # lock window: a PFD pulse longer than the reset pulse by this much is a wide pulse
    window_margin_s: float | None = None

    def __post_init__(self):
        for name in ("vdd", "r_ohm", "c1_f", "c2_f", "preset_v", "preset_ohm", "line_tau_s", "reference_hz"):
            setattr(self, name, _positive(getattr(self, name), name))
        for name in ("pfd_reset_s", "pfd_delay_s", "divider_delay_s"):
            value = float(getattr(self, name))
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be zero or positive, not {value}")
            setattr(self, name, value)
        if self.search.bands != self.lock.bands:
            raise ValueError("search and lock tuning hold different numbers of bands")
        if self.window_margin_s is not None:
            self.window_margin_s = _positive(self.window_margin_s, "window_margin_s")

    @property
    def period_s(self):
        return 1 / self.reference_hz

    @property
    def loop_delay_s(self):
        """Time from a phase error at the ring to the pump's charge: the divider's path, then the PFD's."""
        return self.pfd_delay_s + self.divider_delay_s

    def to_dict(self):
        return {"corner": self.corner, "vdd": self.vdd, "search": self.search.to_dict(), "lock": self.lock.to_dict(),
                "pump": self.pump.to_dict(), "r_ohm": self.r_ohm, "c1_f": self.c1_f, "c2_f": self.c2_f,
                "preset_v": self.preset_v, "preset_ohm": self.preset_ohm, "line_tau_s": self.line_tau_s,
                "pfd_reset_s": self.pfd_reset_s, "pfd_delay_s": self.pfd_delay_s,
                "divider_delay_s": self.divider_delay_s, "window_margin_s": self.window_margin_s,
                "reference_hz": self.reference_hz, "notes": self.notes}

    @classmethod
    def from_dict(cls, data):
        known = {"corner", "vdd", "search", "lock", "pump", "r_ohm", "c1_f", "c2_f", "preset_v", "preset_ohm",
                 "line_tau_s", "pfd_reset_s", "pfd_delay_s", "divider_delay_s", "window_margin_s", "reference_hz",
                 "notes"}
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


# Small-signal loop
#
# A phase error e at a reference edge lets the pump put a charge Icp e on the filter. The
# filter turns it into vctrl through its impedance Z(s), the ring into frequency through Kvco,
# and the divider into a feedback edge that moves by the ring's phase over N, in reference
# periods T. So the feedback edge moves by e g(t) after the kick, with g the impulse response
# of K (1 + s tz) / (s^2 (1 + s tp)), K = Icp Kvco T / (N (C1 + C2)), tz = R C1 and
# tp = R C1 C2 / (C1 + C2). The charge comes d after the edges, the PFD's path and the
# divider's, so sampled at the following reference edges this is
#   g(t) = K (t + (tz - tp) (1 - exp(-t / tp))),   L(z) = sum over k of g(k T - d) z^-k,
# with g zero before the charge.

def loop_constants(parameters, band, ratio, vctrl):
    """Icp (A), Kvco (Hz/V), K, tz, tp at one lock point, with the code of the band's table."""
    up, down = parameters.pump.currents(pump_code(band), vctrl)
    current = 0.5 * (up + down)
    gain = float(parameters.lock.gain(band, vctrl))
    if current <= 0 or gain <= 0:
        raise ValueError(f"no loop gain at band {band}, {vctrl:.3f} V: Icp {current:.3g} A, Kvco {gain:.3g} Hz/V")
    c1, c2, r = parameters.c1_f, parameters.c2_f, parameters.r_ohm
    k = current * gain * parameters.period_s / (ratio * (c1 + c2))
    return current, gain, k, r * c1, r * c1 * c2 / (c1 + c2)


def open_loop(parameters, band, ratio, vctrl):
    """Numerator and denominator of L(z), in powers of 1/z.

    A delay of whole periods is a power of 1/z, and the rest, d, moves the samples along g:
    with b = exp(d / tp) it adds d and the change of b to the terms of the undelayed loop."""
    _, _, k, tz, tp = loop_constants(parameters, band, ratio, vctrl)
    period = parameters.period_s
    whole = math.floor(parameters.loop_delay_s / period)
    delay = parameters.loop_delay_s - whole * period
    a = math.exp(-period / tp)
    b = math.exp(delay / tp)
    shape = tz - tp
    zero = shape * (1 - a)
    numerator = np.array([0.0, k * (period + zero - delay - shape * a * (b - 1)),
                          -k * (a * period + zero - delay * (1 + a) - 2 * shape * a * (b - 1)),
                          -k * a * (delay + shape * (b - 1))])
    numerator = np.r_[np.zeros(whole), np.trim_zeros(numerator, "b")]
    denominator = np.array([1.0, -(2 + a), 1 + 2 * a, -a])
    return numerator, denominator


def _same_length(*polynomials):
    length = max(len(polynomial) for polynomial in polynomials)
    return [np.r_[polynomial, np.zeros(length - len(polynomial))] for polynomial in polynomials]


def loop_gain(parameters, band, ratio, vctrl, freq_hz):
    """L(exp(j 2 pi f T)) at each frequency."""
    numerator, denominator = open_loop(parameters, band, ratio, vctrl)
    inverse_z = np.exp(-2j * np.pi * np.asarray(freq_hz, dtype=float) * parameters.period_s)
    return np.polyval(numerator[::-1], inverse_z) / np.polyval(denominator[::-1], inverse_z)


def crossover(parameters, band, ratio, vctrl):
    """Unity-gain bandwidth (Hz) and phase margin (degrees) of the sampled loop."""
    import control

    # control takes powers of z, which are the same coefficients once both have one length
    numerator, denominator = _same_length(*open_loop(parameters, band, ratio, vctrl))
    system = control.TransferFunction(numerator, denominator, parameters.period_s)
    freq_hz = np.geomspace(1e4, 0.499 * parameters.reference_hz, 4000)
    response = system.frequency_response(2 * np.pi * freq_hz)
    magnitude = np.abs(np.squeeze(response.complex))
    phase = np.unwrap(np.angle(np.squeeze(response.complex)))
    above = magnitude >= 1
    if above.all() or not above.any() or not above[0]:
        raise ValueError(f"the loop gain at band {band}, N = {ratio} does not cross unity once")
    last = np.flatnonzero(above)[-1]
    if above[last + 1:].any():
        raise ValueError("the loop gain crosses unity more than once")
    # log-linear interpolation between the points either side of unity
    share = math.log(magnitude[last]) / (math.log(magnitude[last]) - math.log(magnitude[last + 1]))
    bandwidth = math.exp(math.log(freq_hz[last]) + share * (math.log(freq_hz[last + 1]) - math.log(freq_hz[last])))
    angle = phase[last] + share * (phase[last + 1] - phase[last])
    return bandwidth, 180.0 + math.degrees(angle)


def phase_step_response(parameters, band, ratio, vctrl, step_s, cycles):
    """Phase error at each reference edge after the feedback is made later by step_s at edge 0.

    The error is the feedback edge less the reference edge, late positive, so it starts at
    step_s and the loop pulls it back: E(z) = D(z) / (1 + L(z))."""
    if cycles < 1:
        raise ValueError("the response needs at least one cycle")
    numerator, denominator = _same_length(*open_loop(parameters, band, ratio, vctrl))
    return signal.lfilter(denominator, denominator + numerator, np.full(int(cycles), float(step_s)))


def model_error_pct(run_errors_s, model_errors_s, step_s):
    """Largest difference of the run's and the model's phase errors over a step response, in % of the step."""
    run = _array(run_errors_s, "run errors", 1)
    model = _array(model_errors_s, "model errors", 1)
    if len(run) != len(model) or len(run) < 2:
        raise ValueError(f"the responses must be equal and at least two cycles long, not {len(run)} and {len(model)}")
    step = float(step_s)
    if not math.isfinite(step) or step == 0:
        raise ValueError(f"the step must be finite and non-zero, not {step}")
    return float(100 * np.max(np.abs(run - model)) / abs(step))


# Noise

JITTER_BAND_HZ = (1e6, 100e6)


def loop_jitter_s(parameters, band, ratio, vctrl, freq_hz, frequency_psd):
    """rms jitter (s) from 1 to 100 MHz of a ring frequency noise (one-sided, Hz^2/Hz) in the loop.

    The ring's phase in cycles is the integral of its frequency, so its PSD is S_f / (2 pi f)^2;
    the loop passes it through 1 / (1 + L), and the output period is 1 / (N f_ref)."""
    freq_hz = _array(freq_hz, "noise frequencies", 1)
    frequency_psd = _array(frequency_psd, "frequency noise", 1)
    if len(freq_hz) != len(frequency_psd) or len(freq_hz) < 2 or np.any(np.diff(freq_hz) <= 0):
        raise ValueError("noise frequencies must increase and match the PSD point for point")
    if np.any(frequency_psd < 0):
        raise ValueError("a noise PSD cannot be negative")
    low, high = JITTER_BAND_HZ
    if freq_hz[0] > low or freq_hz[-1] < high:
        raise ValueError(f"the noise must cover {low:.0e} to {high:.0e} Hz, not {freq_hz[0]:.3g} to {freq_hz[-1]:.3g}")
    grid = np.geomspace(low, high, 2001)
    psd = np.exp(np.interp(np.log(grid), np.log(freq_hz), np.log(np.maximum(frequency_psd, 1e-300))))
    shaping = np.abs(1 / (1 + loop_gain(parameters, band, ratio, vctrl, grid))) ** 2
    phase_psd = psd / (2 * np.pi * grid) ** 2 * shaping
    variance = np.trapezoid(phase_psd, grid)
    return math.sqrt(variance) / (ratio * parameters.reference_hz)


# Band search and lock points

def search_outcomes(parameters, ratio, scale=1.0):
    """Every band that the binary search can end on at the preset, with the count's quantisation.

    A count over W reference cycles of a feedback at f is W f / f_ref within one, so a bit is
    kept for certain below W edges, dropped for certain at W + 1 and over, and either in between."""
    target = ratio * parameters.reference_hz
    outcomes = {0}
    for bit in (8, 4, 2, 1):
        following = set()
        for band in outcomes:
            trial = band | bit
            edges = SEARCH_WINDOW * scale * float(parameters.search.frequency(trial, parameters.preset_v)) / target
            if edges < SEARCH_WINDOW + 1:
                following.add(trial)
            if edges > SEARCH_WINDOW:
                following.add(band)
        outcomes = following
    return sorted(outcomes)


def lock_vctrl(parameters, band, ratio, scale=1.0):
    """vctrl at which the band runs at N f_ref in lock, or None where it cannot reach it.

    The tuning is held flat past its measured points and vctrl stays between the rails, so a
    band that needs a lock point beyond either has none, and the loop slips at a rail."""
    target = ratio * parameters.reference_hz / scale
    return parameters.lock.lock_point(band, target, 0.0, parameters.vdd)


def lock_rail(parameters, band, ratio, scale=1.0):
    """The rail that vctrl runs to when the band cannot lock: the supply if it is too slow, else 0."""
    target = ratio * parameters.reference_hz / scale
    return parameters.vdd if float(parameters.lock.frequency(band, parameters.vdd)) < target else 0.0


def lock_points(parameters):
    """Lowest and highest vctrl that the search can leave the loop at, over every ratio, and where each falls.

    A band that the search can end on but that cannot lock counts at the rail it runs to."""
    points = []
    for ratio in RATIOS:
        for band in search_outcomes(parameters, ratio):
            volts = lock_vctrl(parameters, band, ratio)
            points.append((lock_rail(parameters, band, ratio) if volts is None else volts, ratio, band))
    return min(points), max(points)


def lockable(parameters):
    """(ratio, band, vctrl) for every band that can lock every ratio inside the control range."""
    found = []
    for ratio in RATIOS:
        for band in range(parameters.lock.bands):
            volts = lock_vctrl(parameters, band, ratio)
            if volts is not None and CONTROL_RANGE[0] <= volts <= CONTROL_RANGE[1]:
                found.append((ratio, band, volts))
    return found


# Time-domain loop, one reference period at a time

class Loop:
    """PFD, pump, filter, ring and divider stepped through each reference period.

    The period is cut into equal steps. In each step the ring advances its phase at its
    frequency for the step's starting vctrl, and each whole cycle gives a feedback edge the
    divider's delay later. The PFD sees both edges its own delay later, sets up at the reference
    and dn at the feedback, and resets both once both are high, leaving both currents on for its
    reset pulse. The pump's charge for the part of the step that each output was high goes onto
    C2, which shares it with C1 through R, and both nodes are held between the rails.

    The PFD is held clear until cp_en rises just after a reference edge, so that edge is missed
    and the first edge that counts is the next feedback or reference edge. While div_hold is
    high the counter holds and gives no feedback edges; on the reference edge that releases it,
    it starts again with release_phase of a feedback cycle already done. A full count is 0, and
    the release, asynchronous to the counter's clock, can land up to one counter clock (two ring
    cycles) into it, so the earliest first edge comes from 2/N.

    wide tells whether a PFD pulse passed the lock window in the period just run: up or dn
    high for longer than the window's margin, beyond the reset pulse that both share. It is
    None where the parameters hold no lock window."""

    GRID_V = 1e-3

    def __init__(self, parameters, ratio, vctrl=None, steps=100, phase=0.5, enabled=False, release_phase=None):
        if ratio not in RATIOS:
            raise ValueError(f"ratio {ratio} is not one of {RATIOS}")
        self.parameters = parameters
        self.ratio = ratio
        self.vctrl = min(max(parameters.preset_v if vctrl is None else float(vctrl), 0.0), parameters.vdd)
        self.c1 = self.vctrl
        self.time = 0.0
        self.phase = float(phase)
        self.line = 0.0
        self.up = self.dn = False
        self.frequency_scale = 1.0
        self.steps = int(steps)
        # enabled: the PFD already runs at the first period, as in a run started in lock
        self.enabled = bool(enabled)
        self.held = False
        self.wide = None
        # a test's static phase error and seeded edge jitter, both off unless set
        self.static_error_s = 0.0
        self.jitter_s = 0.0
        self.random = np.random.default_rng(0)
        # time since which up or dn is high, in this period's time, and whether it counted
        self._since = 0.0
        self._counted = True
        self.release_phase = self.earliest_release(ratio) if release_phase is None else float(release_phase)
        if not 0 <= self.release_phase < 1:
            raise ValueError(f"release phase {self.release_phase} is not within one feedback cycle")
        # feedback edges and PFD inputs still to come, in seconds from this period's reference edge
        self._feedback = []
        self._inputs = []
        self._grid = np.arange(0.0, parameters.vdd + self.GRID_V / 2, self.GRID_V)
        self._search = [parameters.search.frequency(band, self._grid) for band in range(parameters.search.bands)]
        self._lock = [parameters.lock.frequency(band, self._grid) for band in range(parameters.lock.bands)]
        self._pump = {code: (np.interp(self._grid, parameters.pump.volts, parameters.pump.up[row]),
                             np.interp(self._grid, parameters.pump.volts, parameters.pump.down[row]))
                      for row, code in enumerate(parameters.pump.codes)}

    @staticmethod
    def earliest_release(ratio):
        """Share of a feedback cycle done at the earliest release: one counter clock of N/2."""
        return 2.0 / ratio

    def _look(self, table, volts):
        position = (volts - self._grid[0]) / self.GRID_V
        index = min(max(int(position), 0), len(self._grid) - 2)
        share = min(max(position - index, 0.0), 1.0)
        return table[index] + share * (table[index + 1] - table[index])

    def frequency(self, band, fast):
        """Ring frequency now, between the search and lock tunings by the band line's state."""
        search = self._look(self._search[band], self.vctrl)
        if fast:
            return self.frequency_scale * search
        lock = self._look(self._lock[band], self.vctrl)
        return self.frequency_scale * (search + self.line * (lock - search))

    def currents(self, code):
        """Pump up and down currents at vctrl for a code, held to the measured codes."""
        code = min(max(code, min(self._pump)), max(self._pump))
        if code not in self._pump:
            code = min(self._pump, key=lambda measured: abs(measured - code))
        up, down = self._pump[code]
        return self._look(up, self.vctrl), self._look(down, self.vctrl)

    def period(self, controls):
        """Advance one reference period from its reference edge; the feedback rising edges in it.

        controls may also hold delay_s, which makes the feedback later by that much from the
        middle of this period on, for the response to a phase step."""
        parameters = self.parameters
        band, code = int(controls["band"]), int(controls["icp"])
        if not 0 <= band < parameters.search.bands:
            raise ValueError(f"band {band} out of range")
        running, pumping = bool(controls["vco_en"]), bool(controls["cp_en"])
        delay_cycles = float(controls.get("delay_s", 0.0)) * self.frequency(band, bool(controls["fast"])) / self.ratio
        preset, fast = bool(controls["pre"]), bool(controls["fast"])
        period = parameters.period_s
        step = period / self.steps
        preset_v, vdd = parameters.preset_v, parameters.vdd
        preset_2 = 1 - math.exp(-step / (parameters.preset_ohm * parameters.c2_f))
        preset_1 = 1 - math.exp(-step / (parameters.preset_ohm * parameters.c1_f))
        line_share = 1 - math.exp(-step / parameters.line_tau_s)
        reset = parameters.pfd_reset_s
        divider, pfd = parameters.divider_delay_s, parameters.pfd_delay_s

        margin = parameters.window_margin_s
        wide = False

        # The PFD is held clear while the pump is off, so edges from before are dropped, and it
        # misses the reference edge that enables it.
        if pumping and self.enabled:
            bisect.insort(self._inputs, (pfd, True))
        elif not pumping:
            self.up = self.dn = False
            self._counted = True
            self._inputs.clear()
        self.enabled = pumping

        held = bool(controls.get("div_hold", 0))
        if self.held and not held:
            self.phase = self.release_phase
        self.held = held

        for index in range(self.steps):
            start = index * step
            end = start + step
            if delay_cycles and index == self.steps // 2:
                # a step of the feedback phase, placed mid-period so that no edge is near it
                self.phase -= delay_cycles
            frequency = self.frequency(band, fast) if running else 0.0
            advance = 0.0 if held else frequency / self.ratio * step
            crossing = math.floor(self.phase + advance) - math.floor(self.phase)
            for count in range(1, crossing + 1):
                edge = start + (math.floor(self.phase) + count - self.phase) / advance * step + divider
                if self.jitter_s:
                    edge += self.random.normal(0.0, self.jitter_s)
                self._feedback.append(edge)
                if pumping:
                    bisect.insort(self._inputs, (edge + pfd, False))
            self.phase = (self.phase + advance) % 1.0 if running and not held else self.phase

            on_up = on_dn = 0.0
            moment = start
            while self._inputs and self._inputs[0][0] < end:
                when, reference = self._inputs.pop(0)
                when = max(when, moment)
                on_up += (when - moment) if self.up else 0.0
                on_dn += (when - moment) if self.dn else 0.0
                moment = when
                if self._detect(reference, code, reset, when) and margin is not None:
                    wide = wide or self._passes(when, margin)
            on_up += (end - moment) if self.up else 0.0
            on_dn += (end - moment) if self.dn else 0.0

            if pumping and (on_up or on_dn):
                up, down = self.currents(code)
                self.vctrl += (up * on_up - down * on_dn) / parameters.c2_f
            if pumping and self.static_error_s and index == 0:
                # a steady leak that the pump makes up with an up pulse of static_error_s a cycle
                self.vctrl -= self.currents(code)[0] * self.static_error_s / parameters.c2_f
            through = (self.vctrl - self.c1) / parameters.r_ohm * step
            self.vctrl -= through / parameters.c2_f
            self.c1 += through / parameters.c1_f
            if preset:
                self.vctrl += (preset_v - self.vctrl) * preset_2
                self.c1 += (preset_v - self.c1) * preset_1
            self.vctrl = min(max(self.vctrl, 0.0), vdd)
            self.c1 = min(max(self.c1, 0.0), vdd)
            self.line = 0.0 if fast else self.line + (1 - self.line) * line_share

        if (self.up or self.dn) and margin is not None:
            wide = self._passes(period, margin) or wide
        self._since -= period
        self.wide = wide if margin is not None else None

        edges = [edge for edge in self._feedback if edge < period]
        self._feedback = [edge - period for edge in self._feedback if edge >= period]
        self._inputs = [(when - period, reference) for when, reference in self._inputs]
        self.time += period
        return edges

    def _detect(self, reference, code, reset, when):
        """The tri-state PFD at one input edge; whether it ended a pulse."""
        if reference:
            if self.dn:
                self.dn = False
                self._kick(code, reset)
                return True
            self._start(when)
            self.up = True
        elif self.up:
            self.up = False
            self._kick(code, reset)
            return True
        elif not self.dn:
            self._start(when)
            self.dn = True
        return False

    def _start(self, when):
        if not (self.up or self.dn):
            self._since, self._counted = when, False

    def _passes(self, when, margin):
        """Whether the pulse under way has passed the margin by when, counted once a pulse."""
        if self._counted or when - self._since <= margin:
            return False
        self._counted = True
        return True

    def _kick(self, code, reset):
        """Both pump currents on for the PFD's reset pulse."""
        if reset:
            up, down = self.currents(code)
            self.vctrl += (up - down) * reset / self.parameters.c2_f
