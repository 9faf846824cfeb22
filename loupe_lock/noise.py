"""Random-jitter estimate of the loop from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate. Each source is turned into a time-noise PSD at the output (s^2/Hz,
one-sided), either on the ring side, where the loop passes it through 1 / (1 + L), or on the
input side, where it passes through L / (1 + L), and the sum is integrated over the jitter band.
"""

import math

import numpy as np

from loupe_lock import model

BOLTZMANN = 1.380649e-23
PHASE_POINTS = 720


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _spectrum(freq_hz, psd, name):
    freq_hz = _vector(freq_hz, f"{name} frequencies")
    psd = _vector(psd, name)
    if len(freq_hz) != len(psd) or len(freq_hz) < 2:
        raise ValueError(f"{name}: frequencies and PSD must pair up, at least two points")
    if np.any(freq_hz <= 0) or np.any(np.diff(freq_hz) <= 0):
        raise ValueError(f"{name}: frequencies must be positive and increasing")
    if np.any(psd < 0):
        raise ValueError(f"{name}: a PSD cannot be negative")
    return freq_hz, psd


def on_grid(freq_hz, psd, grid, name="spectrum"):
    """A PSD interpolated in log-log onto grid, which must lie inside its frequencies."""
    freq_hz, psd = _spectrum(freq_hz, psd, name)
    grid = np.asarray(grid, dtype=float)
    if grid.min() < freq_hz[0] * (1 - 1e-9) or grid.max() > freq_hz[-1] * (1 + 1e-9):
        raise ValueError(f"{name} spans {freq_hz[0]:.3g} to {freq_hz[-1]:.3g} Hz, "
                         f"not {grid.min():.3g} to {grid.max():.3g} Hz")
    logs = np.interp(np.log(grid), np.log(freq_hz), np.log(np.maximum(psd, 1e-300)))
    return np.exp(logs)


def jitter_s(freq_hz, time_psd, band=model.JITTER_BAND_HZ):
    """rms time jitter (s) of an output time-noise PSD (s^2/Hz) integrated over band."""
    grid = np.geomspace(band[0], band[1], 4001)
    return math.sqrt(np.trapezoid(on_grid(freq_hz, time_psd, grid, "time noise"), grid))


# Conversions to time noise

def frequency_to_time(freq_hz, frequency_psd, carrier_hz):
    """Time noise (s^2/Hz) of a clock at carrier_hz from its frequency noise (Hz^2/Hz)."""
    freq_hz, frequency_psd = _spectrum(freq_hz, frequency_psd, "frequency noise")
    return frequency_psd / (2 * np.pi * freq_hz) ** 2 / carrier_hz ** 2


def resistor_vctrl(freq_hz, r_ohm, c1_f, c2_f, kelvin):
    """vctrl noise (V^2/Hz) of the filter resistor's 4kTR, from the R-C1 branch across C2.

    The pump is a current source, so the resistor's noise reaches vctrl as
    C1 / (C1 + C2 + s R C1 C2)."""
    freq_hz = _vector(freq_hz, "frequencies")
    s = 2j * np.pi * freq_hz
    transfer = c1_f / (c1_f + c2_f + s * r_ohm * c1_f * c2_f)
    return 4 * BOLTZMANN * kelvin * r_ohm * np.abs(transfer) ** 2


def switched(freq_hz, current_psd, duty, harmonic_psd):
    """Noise of a source that is on for a share duty of every reference period.

    Near the carrier the window passes duty^2 of the noise. The window's harmonics fold the noise
    around them into the band as well, duty (1 - duty) of it, taken at harmonic_psd."""
    freq_hz, current_psd = _spectrum(freq_hz, current_psd, "switched noise")
    if not 0 < duty <= 1:
        raise ValueError(f"the on share must lie in (0, 1], not {duty}")
    if not (math.isfinite(harmonic_psd) and harmonic_psd >= 0):
        raise ValueError(f"the noise at the harmonics must be finite and not negative, not {harmonic_psd}")
    return duty ** 2 * current_psd + duty * (1 - duty) * harmonic_psd


def charge_to_time(current_psd, current_a, period_s):
    """Input time noise (s^2/Hz) of a noise current on the filter, against the pump's Icp e / T."""
    if not (current_a > 0 and period_s > 0):
        raise ValueError("the pump current and the period must be positive")
    return np.asarray(current_psd, dtype=float) * (period_s / current_a) ** 2


def edge(freq_hz, current_psd, white_psd, delay_s, current_a, reference_hz):
    """Input time noise (s^2/Hz) of one stage of an edge path, from its drive's noise current.

    The node is charged by current_a for delay_s until it crosses. A noise current moves the
    crossing by its mean over that time, delay_s / current_a per ampere. The white part is
    independent from edge to edge at the reference rate; the rest (flicker) moves slowly."""
    freq_hz, current_psd = _spectrum(freq_hz, current_psd, "edge noise")
    if not (delay_s > 0 and current_a > 0 and reference_hz > 0):
        raise ValueError(f"edge: delay {delay_s:.3g} s and current {current_a:.3g} A must be positive")
    slow = np.maximum(current_psd - white_psd, 0)
    return (delay_s / current_a) ** 2 * (slow + white_psd / (delay_s * reference_hz))


# Ring impulse sensitivity

def isf_from_edges(edges_s, kick_times_s, charge_c, skip=1):
    """The ring's sensitivity from a run of rising edges with one small charge kick in each of some cycles.

    After each kick the next skip edges are left out while the waveform settles. The other edges
    are fitted by t0 + n T plus one step a kick. Returns the kicks' phases (0 to 1, from the
    rising edge before each), the steps over the charge (s/C, positive when the edges come later),
    the period and the fit's rms residual (s)."""
    edges = _vector(edges_s, "edges")
    kicks = _vector(kick_times_s, "kick times")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("edges and kicks must be in rising time order")
    if not (math.isfinite(charge_c) and charge_c != 0):
        raise ValueError(f"the kick charge must be finite and non-zero, not {charge_c}")
    before = np.searchsorted(edges, kicks, side="right") - 1
    if before[0] < 1:
        raise ValueError("the fit needs at least two edges before the first kick")
    if before[-1] + skip + 2 >= len(edges):
        raise ValueError("the fit needs two settled edges after the last kick")
    if np.any(np.diff(before) < skip + 1):
        raise ValueError(f"each kick needs a cycle of its own and {skip} settling edges before the next kick")

    index = np.arange(len(edges))
    used = np.ones(len(edges), dtype=bool)
    for start in before:
        used[start + 1:start + 1 + skip] = False
    steps = (index[:, None] > before[None, :] + skip).astype(float)
    design = np.column_stack([np.ones(len(edges)), index, steps])[used]
    scale = np.abs(design).max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(design / scale, edges[used], rcond=None)
    if rank < design.shape[1]:
        raise ValueError("the edges do not determine every kick's step")
    solution = solution / scale
    residual = edges[used] - design @ solution
    period = solution[1]
    phases = ((kicks - edges[before]) / period) % 1.0
    return phases, solution[2:] / charge_c, float(period), float(np.sqrt(np.mean(residual ** 2)))


def _periodic(phases, values, grid):
    order = np.argsort(phases)
    return np.interp(grid, np.asarray(phases)[order], np.asarray(values)[order], period=1.0)


def ring_time(freq_hz, isf_phases, isf_s_per_c, bias_phases, spectra_freq_hz, spectra, white_hz, stages):
    """Free-running time noise (s^2/Hz) of a ring from its sensitivity and its stage's noise currents.

    spectra[source][point] is the noise current (A^2/Hz) of one independent source of a stage
    (such as its pull-up or its pull-down) at each bias point of the cycle. Near the carrier a
    source counts through the cycle mean of h sqrt(S), so that flicker comes in through the
    sensitivity's DC value. The window's harmonics bring in the rest of mean(h^2 S), taken at
    white_hz. The stages are alike and independent, so the sum is multiplied by their number."""
    freq_hz = _vector(freq_hz, "frequencies")
    grid = (np.arange(PHASE_POINTS) + 0.5) / PHASE_POINTS
    isf_phases, isf = _vector(isf_phases, "ISF phases"), _vector(isf_s_per_c, "ISF")
    bias_phases = _vector(bias_phases, "bias phases")
    if len(isf_phases) != len(isf) or len(isf) < 4:
        raise ValueError("the ISF needs at least four kicks, each with its phase")
    if np.any((isf_phases < 0) | (isf_phases >= 1)) or np.any((bias_phases < 0) | (bias_phases >= 1)):
        raise ValueError("phases must lie in [0, 1)")
    if stages < 1:
        raise ValueError("a ring has at least one stage")
    sensitivity = _periodic(isf_phases, isf, grid)
    total = np.zeros(len(freq_hz))
    for number, points in enumerate(spectra):
        if len(points) != len(bias_phases):
            raise ValueError(f"source {number} has {len(points)} spectra for {len(bias_phases)} bias points")
        near = np.array([on_grid(spectra_freq_hz, psd, freq_hz, f"source {number}") for psd in points])
        white = np.array([on_grid(spectra_freq_hz, psd, [white_hz], f"source {number}")[0] for psd in points])
        root = np.array([_periodic(bias_phases, np.sqrt(near[:, column]), grid) for column in range(len(freq_hz))])
        coherent = np.mean(sensitivity * root, axis=1) ** 2
        white_root = _periodic(bias_phases, np.sqrt(white), grid)
        harmonics = np.mean((sensitivity * white_root) ** 2) - np.mean(sensitivity * white_root) ** 2
        total += coherent + harmonics
    return stages * total / (2 * np.pi * freq_hz) ** 2


# Loop shaping

def ring_side(parameters, band, ratio, vctrl, freq_hz):
    """|1 / (1 + L)|^2: what the loop leaves of a ring-side source."""
    return np.abs(1 / (1 + model.loop_gain(parameters, band, ratio, vctrl, freq_hz))) ** 2


def input_side(parameters, band, ratio, vctrl, freq_hz):
    """|L / (1 + L)|^2: what reaches the output of a time error at the PFD input."""
    gain = model.loop_gain(parameters, band, ratio, vctrl, freq_hz)
    return np.abs(gain / (1 + gain)) ** 2
