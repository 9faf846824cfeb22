"""Model bench: every loop-model parameter measured on the cells at the corner, then the model's rows."""

import argparse
import dataclasses
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from benches import ring_noise, vco
from loupe_lock import measure, model
from loupe_lock.spice import LEVEL, ROOT, SPICEINIT, Context, SimulationError, cpu_seconds

# Ring tuning points. The gain bends sharply below 0.2 V, where the V-to-I device turns on,
# and above 0.5 V, where it runs out of headroom, so the points are closer there. Against a
# 25 mV sweep of bands 0 and 15 at tt and ss these points give the gain within 3.4 % over
# 0.2 to 0.5 V.
TUNING_VOLTS = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.55, 0.6)
# The monotone cubic takes its slope at a point from the points either side, so the curve over
# the control range rests on 0.15 to 0.55 V alone. The rows of this bench read the curves only
# there, so it leaves out 0.1 and 0.6 V, the longest and a short window of every band.
RANGE_VOLTS = TUNING_VOLTS[1:-1]
CHECK_BANDS = (0, 15)
CHECK_VOLTS = (0.25, 0.35, 0.45)
RESOLVED_GAIN_PCT = 10.0

# pump, swept from rail to rail in steps of about 25 mV
CODES = tuple(range(model.LOWEST_CODE, model.HIGHEST_CODE + 1))
PUMP_STEP_V = 0.025

# filter
FILTER_AC = (1e4, 1e9, 10)
FILTER_FIT_PCT = 2.0
PRESET_VOLTS = (0.2, 0.3)

# band line
LINE_BAND = 8
LINE_VCTRL = 0.35
LINE_AC = (1e2, 1e8, 10)
LINE_FIT_PCT = 5.0
LINE_SHIFT_VOLTS = (0.2, 0.5)

# PFD reset run: aligned inputs at 500 MHz from 0.2 ns, the second cycle measured
PFD_START = 0.2e-9
PFD_AFTER = ring_noise.PFD_AFTER
PFD_STOP = PFD_START + 2.3e-9

JITTER_RATIO = 16
WORKERS = 2


def _finite(values, name, dimensions=1):
    array = np.asarray(values)
    if array.ndim != dimensions or array.size == 0:
        raise ValueError(f"{name} must be a non-empty array of {dimensions} dimension(s), not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


# Ring tuning

def resolution(volts, hertz, check_volts, check_hertz, low=0.2, high=0.5):
    """How well the tuning points resolve a band's curve, against extra points measured between them.

    Returns the largest frequency error at the extra points and the largest gain error at the
    middle of each interval of the merged points within low to high, both in percent. The
    frequency and gain are the model's interpolation through the tuning points, the reference
    gain the secant of the merged points."""
    volts, hertz = _finite(volts, "volts").astype(float), _finite(hertz, "hertz").astype(float)
    check_volts, check_hertz = _finite(check_volts, "check volts").astype(float), _finite(check_hertz, "check hertz").astype(float)
    if len(volts) != len(hertz) or len(check_volts) != len(check_hertz):
        raise ValueError("points and frequencies must pair up")
    curve = model.Tuning(volts, [hertz])
    if np.any(check_volts <= volts[0]) or np.any(check_volts >= volts[-1]):
        raise ValueError("the extra points must lie inside the tuning points")
    frequency_pct = float(np.max(np.abs(curve.frequency(0, check_volts) / check_hertz - 1)) * 100)

    merged = sorted(zip(np.r_[volts, check_volts], np.r_[hertz, check_hertz]))
    merged_volts, merged_hertz = np.array(merged).T
    if np.any(np.diff(merged_volts) <= 0):
        raise ValueError("an extra point repeats a tuning point")
    inside = (merged_volts >= low - 1e-9) & (merged_volts <= high + 1e-9)
    merged_volts, merged_hertz = merged_volts[inside], merged_hertz[inside]
    if len(merged_volts) < 2:
        raise ValueError(f"no interval of the merged points lies within {low} to {high} V")
    middles = (merged_volts[1:] + merged_volts[:-1]) / 2
    secants = np.diff(merged_hertz) / np.diff(merged_volts)
    if np.any(secants <= 0):
        raise ValueError("the band's frequency does not rise with vctrl")
    gain_pct = float(np.max(np.abs(curve.gain(0, middles) / secants - 1)) * 100)
    return frequency_pct, gain_pct


def band_stream(context, bands, checks, volts=TUNING_VOLTS, below=None):
    """Each band's frequencies at volts, one run a band, in rising band order.

    Each window of a band is sized from the band before it in this stream, or for the first from
    below ({vctrl: Hz} of a lower band), at the same or the next lower control voltage. Without
    below the first band takes the oscillator bench's LOWEST_HZ.
    Bands in checks also get CHECK_VOLTS in the same run."""
    found = {}
    for band in bands:
        points = tuple(sorted(set(volts) | (set(CHECK_VOLTS) if band in checks else set())))
        floors = vco.LOWEST_HZ if below is None else vco.floors_below(below, points)
        figures = vco.sweep(context, f"model_band{band}", band, points, below_hz=floors)
        found[band] = below = {vctrl: point["hz"] for vctrl, point in zip(points, figures)}
    return found


def search_tuning(found, bands, volts=TUNING_VOLTS):
    """Tuning with fast high over the bands, from the streams' frequencies, and the check bands' resolution."""
    hertz = [[found[band][vctrl] for vctrl in volts] for band in bands]
    resolved = {band: resolution(volts, [found[band][v] for v in volts], CHECK_VOLTS,
                                 [found[band][v] for v in CHECK_VOLTS]) for band in CHECK_BANDS if band in bands}
    return model.Tuning(volts, hertz), resolved


def carried(bands, measured):
    """A quantity measured at some bands, carried to every band by straight lines in band number.

    measured maps band to value; outside the measured bands the nearest end value is held."""
    if not measured:
        raise ValueError("nothing was measured to carry")
    known = sorted(measured)
    values = [float(measured[band]) for band in known]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a carried value is not finite")
    return np.interp(np.asarray(bands, dtype=float), known, values)


def line_gains(search, bands, measured):
    """Line gain (Hz/V) of every band, carried from the measured bands as a share of the band's Kvco.

    The band line sets the units' current and vctrl the V-to-I's, and both reach the ring through
    the same current-to-frequency slope. So the line gain over Kvco follows the number of units
    switched on, which is straight in band number. Both gains are taken at mid control range."""
    middle = float(np.mean(model.CONTROL_RANGE))
    rows = {band: row for row, band in enumerate(bands)}
    if missing := set(measured) - set(rows):
        raise ValueError(f"line gain measured at bands {sorted(missing)} outside the tuning")
    kvco = np.array([float(search.gain(row, middle)) for row in range(len(bands))])
    if np.any(kvco <= 0):
        raise ValueError("a band's Kvco is not positive at mid control range")
    shares = {band: gain / kvco[rows[band]] for band, gain in measured.items()}
    return carried(bands, shares) * kvco


def lock_hertz(search, bands, gains, shifts):
    """Lock tuning: the search tuning moved by each band's line gain times its line shift.

    gains holds each band's Hz/V on the band line; shifts maps (band, vctrl) to the line's shift
    in V when fast falls. It is carried to other bands by straight lines in band number, and over
    vctrl by a straight line through its points, held at the ends."""
    gains = _finite(gains, "line gains").astype(float)
    if len(gains) != len(bands):
        raise ValueError(f"{len(gains)} line gains for {len(bands)} bands")
    if not shifts:
        raise ValueError("no line shift was measured")
    shift_volts = sorted({vctrl for _, vctrl in shifts})
    shift_bands = sorted({band for band, _ in shifts})
    if {(band, vctrl) for band in shift_bands for vctrl in shift_volts} != set(shifts):
        raise ValueError("the line shift must be measured at every pairing of its bands and control voltages")
    rows = []
    for row, band in enumerate(bands):
        at_band = [carried([band], {b: shifts[b, vctrl] for b in shift_bands})[0] for vctrl in shift_volts]
        shift = np.interp(search.volts, shift_volts, at_band)
        rows.append(search.hertz[row] + gains[row] * shift)
    return np.array(rows)


def line_shifts(context, bands):
    """Band line's shift with fast low (V) at each band and each of LINE_SHIFT_VOLTS."""
    return {(band, vctrl): float(vco.line_shift(context, band, vctrl)) for band in bands for vctrl in LINE_SHIFT_VOLTS}


def line_gain(context, band, found):
    """Band line's gain (Hz/V), with windows sized from the band's lowest measured frequency."""
    return float(vco.line_gain(context, band, below_hz=min(found)))


# Pump

def pump_sweep(vdd):
    """The pump's vctrl sweep from vdd down to 0 V, in equal steps of about PUMP_STEP_V."""
    vdd = float(vdd)
    if not 0 < vdd < 2:
        raise ValueError(f"the supply of {vdd} V is not a corner's")
    steps = max(round(vdd / PUMP_STEP_V), 1)
    return vdd, 0.0, -vdd / steps


def pump_stop(step):
    """Where the sweep down is told to stop: half a step below 0 V, so that rounding keeps 0 V in it."""
    return -abs(step) / 2


def pump_deck(code, vdd):
    """Bias cell and two pumps at one code, one with up held on and one with down, on a swept vctrl.

    A deck holds one code, because the operating point of all nine codes at once takes gmin
    stepping and costs more than nine small decks together."""
    bits = " ".join("high" if code >> bit & 1 else "low" for bit in (3, 2, 1, 0))
    start, _, step = pump_sweep(vdd)
    return f"""vdd vdd 0 {{vdd}}
{LEVEL}
xbias vdd 0 high ibn ibp bias
vsweep sweep 0 {start:.9g}
vup sweep up 0
vdn sweep dn 0
xup vdd 0 high high low low high {bits} ibn up cp
xdn vdd 0 high low high high low {bits} ibn dn cp
* The solver is left at Sparse 1.3. Under KLU the sweep took a quarter fewer iterations, but
* with the degenerated pump its operating point at ff failed (source stepping, then "trouble
* with node high"), where Sparse 1.3 converges.

* At ff an operating point with vctrl at or near 0 V failed in the same way, as the sweep's
* first point (after 140 s of CPU) and at code 9 when reached from above. The sweep therefore
* runs down from the supply, and every node gets 10 G to ground. At tt and code 4 that moved
* the currents by at most 0.02 % from 0.1 V to the supply and 4 % at 25 mV.
.option rshunt=1e10

* Up flows out of the pump into vctrl and down into the pump.
.control
dc vsweep {start:.9g} {pump_stop(step):.9g} {step:.9g}
let up_current = -i(vup)
let down_current = i(vdn)
set wr_singlescale
wrdata pump_{code}.txt up_current down_current
.endc
"""


def pump_table(columns, codes, vdd):
    """Pump from the DC sweep's columns: vctrl from 0 V to vdd, then up and down of each code in turn."""
    if len(columns) != 1 + 2 * len(codes):
        raise ValueError(f"the pump sweep has {len(columns)} columns, not {1 + 2 * len(codes)}")
    volts = _finite(columns[0], "pump volts")
    if abs(volts[0]) > 1e-6 or abs(volts[-1] - vdd) > 1e-6:
        raise ValueError(f"the pump sweep runs from {volts[0]:.4g} to {volts[-1]:.4g} V, not from 0 to {vdd:g} V")
    up = np.array([columns[1 + 2 * row] for row in range(len(codes))])
    down = np.array([columns[2 + 2 * row] for row in range(len(codes))])
    inside = (volts >= model.CONTROL_RANGE[0] - 1e-9) & (volts <= model.CONTROL_RANGE[1] + 1e-9)
    if not inside.any():
        raise ValueError("the pump sweep holds no point of the control range")
    if np.any(up[:, inside] <= 0) or np.any(down[:, inside] <= 0):
        raise ValueError("a pump current is not positive inside the control range (sign or a dead code)")
    middle = int(np.argmin(np.abs(volts - np.mean(model.CONTROL_RANGE))))
    order = np.argsort(codes)
    if np.any(np.diff(up[order, middle]) <= 0) or np.any(np.diff(down[order, middle]) <= 0):
        raise ValueError("the pump current does not rise with the code")
    return model.Pump(volts, list(codes), up, down)


def pump_currents(context, codes):
    columns = None
    for code in codes:
        context.folder.joinpath(f"pump_{code}.txt").unlink(missing_ok=True)
        context.run(f"model_pump_{code}", pump_deck(code, context.vdd))
        volts, up, down = (column[::-1] for column in measure.read_columns(context.folder / f"pump_{code}.txt", 3))
        if columns is None:
            columns = [volts]
        elif not np.array_equal(volts, columns[0]):
            raise ValueError(f"the pump sweep at code {code} has other points than the first")
        columns += [up, down]
    return pump_table(columns, codes, context.vdd)


# Filter

def filter_admittance(freq_hz, r_ohm, c1_f, c2_f):
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return s * c2_f + s * c1_f / (1 + s * r_ohm * c1_f)


def fit_filter(freq_hz, impedance):
    """R, C1 and C2 of an R-C1 branch beside C2, fitted to the impedance, and the worst misfit in percent.

    A linear fit of Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 gives the start, and a fit of
    log Y refines it."""
    freq_hz = _finite(freq_hz, "filter frequencies").astype(float)
    impedance = _finite(impedance, "filter impedance").astype(complex)
    if len(freq_hz) != len(impedance) or len(freq_hz) < 6:
        raise ValueError("the fit needs at least six frequencies, each with its impedance")
    if np.any(freq_hz <= 0) or np.any(np.diff(freq_hz) <= 0) or np.any(impedance == 0):
        raise ValueError("frequencies must be positive and increasing and impedances non-zero")
    admittance = 1 / impedance
    s = 2j * np.pi * freq_hz
    columns = np.array([s, s ** 2, -s * admittance]).T / np.abs(admittance)[:, None]
    target = admittance / np.abs(admittance)
    rows = np.vstack([columns.real, columns.imag])
    scale = np.linalg.norm(rows, axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, np.r_[target.real, target.imag], rcond=None)
    total, product, tz = solution / scale
    if not (total > 0 and product > 0 and tz > 0):
        raise ValueError("the impedance is not that of an R-C1 branch beside C2")
    c2 = product / tz
    c1 = total - c2
    if c1 <= 0:
        raise ValueError("the impedance is not that of an R-C1 branch beside C2")
    start = np.log([tz / c1, c1, c2])

    def misfit(logs):
        ratio = np.log(filter_admittance(freq_hz, *np.exp(logs)) / admittance)
        return np.r_[ratio.real, ratio.imag]

    solution = optimize.least_squares(misfit, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    r_ohm, c1_f, c2_f = np.exp(solution.x)
    error = np.abs(1 / filter_admittance(freq_hz, r_ohm, c1_f, c2_f) / impedance - 1)
    return float(r_ohm), float(c1_f), float(c2_f), float(100 * np.max(error))


def preset_source(volts, currents, vdd):
    """Preset level and Thevenin resistance from the currents out of the filter at two forced vctrl."""
    (v0, v1), (i0, i1) = _finite(volts, "preset volts"), _finite(currents, "preset currents")
    if len(volts) != 2 or len(currents) != 2 or v0 == v1:
        raise ValueError("the preset needs two distinct forced voltages and their currents")
    if i0 == i1:
        raise ValueError("the preset currents are equal, so the preset has no finite source resistance")
    ohm = (v1 - v0) / (i0 - i1)
    level = v0 + i0 * ohm
    if ohm <= 0:
        raise ValueError(f"the preset's source resistance comes out as {ohm:.4g} ohm")
    if not 0 < level < vdd:
        raise ValueError(f"the preset level comes out as {level:.4g} V, outside the supply")
    return float(level), float(ohm)


def filter_deck():
    low, high, points = FILTER_AC
    first, second = PRESET_VOLTS
    return f"""vdd vdd 0 {{vdd}}
{LEVEL}
* As in the filter bench, the operating point with slow parts cold stalls at the default
* reltol around the level nodes. At 1 % it converges; at tt, ss, ff and fast parts hot on the
* low supply R, C1, C2 and the preset agree with the default's to 0.02 % or better.
.option reltol=1e-2

* preset off, vctrl driven by the ac source
vac ac_in 0 dc 0.35 ac 1
xac vdd 0 high ac_in low filter

* preset on, vctrl forced
vpreset on 0 {first}
xon vdd 0 high on high filter

.control
dc vpreset {first:g} {second:g} {second - first:g}
let preset_first = i(vpreset)[0]
let preset_second = i(vpreset)[1]
print preset_first preset_second
ac dec {points} {low:g} {high:g}
let admittance = -i(vac)
let admittance_real = real(admittance)
let admittance_imag = imag(admittance)
set wr_singlescale
wrdata filter_ac.txt admittance_real admittance_imag
.endc
"""


def filter_parameters(context):
    figures = context.run("model_filter", filter_deck())
    freq, real, imag = ac_columns(context.folder / "filter_ac.txt", 2)
    r_ohm, c1_f, c2_f, error = fit_filter(freq, 1 / (real + 1j * imag))
    if error > FILTER_FIT_PCT:
        raise SimulationError(f"the filter's impedance misses its R-C1-C2 fit by {error:.2f} %")
    level, ohm = preset_source(PRESET_VOLTS, (figures["preset_first"], figures["preset_second"]), context.vdd)
    return {"r_ohm": r_ohm, "c1_f": c1_f, "c2_f": c2_f, "preset_v": level, "preset_ohm": ohm, "filter_fit_pct": error}


def ac_columns(path, count):
    """Frequency and count real columns of an .ac wrdata file."""
    columns = measure.read_columns(path, count + 1)
    if np.any(columns[0] <= 0) or np.any(np.diff(columns[0]) <= 0):
        raise ValueError(f"{path}: the first column is not a rising frequency")
    return columns


# Band line

def fit_line(freq_hz, response):
    """Time constant of a single-pole low-pass from its response, and the worst misfit in percent.

    Points where the response has fallen under 0.1 are left out, since coupling around the
    resistor sets a floor there."""
    freq_hz = _finite(freq_hz, "line frequencies").astype(float)
    response = _finite(response, "line response").astype(complex)
    if len(freq_hz) != len(response):
        raise ValueError("each frequency needs its response")
    used = np.abs(response) >= 0.1
    if used.sum() < 4 or not np.any(np.abs(response[used]) < 0.8) or np.abs(response[0]) < 0.95:
        raise ValueError("the response must start flat and fall through the pole")
    omega = 2 * np.pi * freq_hz[used]
    inverse = 1 / response[used]
    tau = float(np.sum(omega * inverse.imag) / np.sum(omega ** 2))
    if tau <= 0:
        raise ValueError("the line's response does not lag")
    error = np.abs((1 + 1j * omega * tau) * response[used] - 1)
    return tau, float(100 * np.max(error))


def line_deck(band, vctrl):
    low, high, points = LINE_AC
    bits = " ".join("high" if band >> bit & 1 else "low" for bit in (3, 2, 1, 0))
    return f"""vdd vdd 0 {{vdd}}
{LEVEL}
xbias vdd 0 high ibn ibp bias
vline line_in ibn dc 0 ac 1
vc vctrl 0 {vctrl}
xvco vdd 0 high vctrl {bits} line_in low ring tap vco
.ic v(xvco.n0)=0 v(xvco.n1)={{vdd}} v(xvco.n2)=0 v(xvco.n3)={{vdd}} v(xvco.n4)=0

.control
ac dec {points} {low:g} {high:g}
let line = v(xvco.vb)/v(line_in)
let line_real = real(line)
let line_imag = imag(line)
set wr_singlescale
wrdata line_ac.txt line_real line_imag
.endc
"""


def line_time_constant(context, band=LINE_BAND, vctrl=LINE_VCTRL):
    context.run("model_line", line_deck(band, vctrl))
    freq, real, imag = ac_columns(context.folder / "line_ac.txt", 2)
    tau, error = fit_line(freq, real + 1j * imag)
    if error > LINE_FIT_PCT:
        raise SimulationError(f"the band line's response misses a single pole by {error:.2f} %")
    return tau, error


# PFD

def reset_width(time, up, dn, level, after=0.0):
    """Width of the first interval after a time in which up and dn are both above level."""
    intervals = []
    for name, wave in (("up", up), ("dn", dn)):
        rises = measure.crossings(time, wave, level, "rise")
        rises = rises[rises > after]
        if len(rises) == 0:
            raise ValueError(f"{name} does not rise after {after:.4g} s")
        falls = measure.crossings(time, wave, level, "fall")
        falls = falls[falls > rises[0]]
        if len(falls) == 0:
            raise ValueError(f"{name} does not fall after it rises")
        intervals.append((rises[0], falls[0]))
    start = max(rise for rise, _ in intervals)
    end = min(fall for _, fall in intervals)
    if end <= start:
        raise ValueError("up and dn are not high together")
    return float(end - start)


def pfd_deck():
    return f"""vdd vdd 0 {{vdd}}
{LEVEL}
vref rs 0 pulse({{vdd}} 0 {PFD_START:g} 30p 30p 0.97n 2n)
vfb fs 0 pulse({{vdd}} 0 {PFD_START:g} 30p 30p 0.97n 2n)
Nrp ref rs vdd vdd pmos_lvt l=21n nfin=1
Nrn ref rs 0 0 nmos_lvt l=21n nfin=1
Nfp fb fs vdd vdd pmos_lvt l=21n nfin=1
Nfn fb fs 0 0 nmos_lvt l=21n nfin=1
Cref ref 0 {{8*wire}}
Cfb fb 0 {{8*wire}}
xpfd vdd 0 high ref fb up upb dn dnb pfd
xcp vdd 0 high up upb dn dnb low high low low ibn vctrl cp
xbias vdd 0 high ibn ibp bias
vc vctrl 0 0.35
* KLU: with the pump's arrays in the deck it takes half the Newton iterations of Sparse 1.3
* and about 40 % less CPU, for the same waveforms.
.options method=trap klu
.control
tran 1p {PFD_STOP:g} 0 2p
set wr_singlescale
wrdata pfd.txt v(up) v(dn)
wrdata pfd_path.txt {" ".join(f"v({node})" for node, _, _ in ring_noise.PFD_PATH)}
.endc
"""


def pfd_run(context):
    """The PFD's reset pulse, and each stage's delay from ref to up, in seconds."""
    context.run("model_pfd", pfd_deck())
    time, up, dn = measure.read_columns(context.folder / "pfd.txt", 3)
    reset = reset_width(time, up, dn, context.vdd / 2, PFD_AFTER)
    return reset, ring_noise.path_delays(context.folder / "pfd_path.txt", ring_noise.PFD_PATH, context.vdd,
                                         after=PFD_AFTER)


def window_margin(context):
    """The lock window's margin in seconds, from the lock window bench's own deck."""
    deck = (ROOT / "benches" / "lock_window.sp").read_text().splitlines()
    body = "\n".join(line for line in deck[1:] if line.strip().lower() != ".end")
    figures = context.run("model_lock_window", body)
    if "margin_ps" not in figures:
        raise SimulationError("the lock window deck printed no margin")
    return figures["margin_ps"] * 1e-12


# Parameters

def measure_parameters(context, bands=None, codes=None, pool=None, figures=None, volts=TUNING_VOLTS,
                       divider_ratio=None, floor_hz=None, window=False):
    """Every model parameter from the cells at the context's corner.

    bands and codes narrow the runs to the ones a bench needs. The tuning's rows then follow
    bands in order, and notes["bands"] names them. volts are the tuning's control voltages, and
    floor_hz, where given, a frequency that the lowest band exceeds at each of them, which sizes
    its windows in place of the oscillator bench's LOWEST_HZ. With divider_ratio the prescaler
    and counter run at that ratio for the divider's delay, which is otherwise left at 0, as for a
    loop whose dividers are not the cells. With window the lock window's margin is measured too,
    which the time-domain loop needs to judge lock by phase."""
    bands = sorted(set(range(model.BANDS) if bands is None else bands))
    codes = sorted(set(CODES if codes is None else codes))
    if not bands or not codes:
        raise ValueError("at least one band and one code are needed")
    figures = {} if figures is None else figures
    own = pool is None
    pool = pool or ThreadPoolExecutor(WORKERS)
    try:
        checks = [band for band in CHECK_BANDS if band in bands]
        ends = sorted({bands[0], bands[-1]})
        # The lowest band runs beside the other decks, and the streams of the rest start from it,
        # so that only its windows are sized from LOWEST_HZ.
        floor = None if floor_hz is None else {min(volts): floor_hz}
        lowest = pool.submit(band_stream, context, bands[:1], checks, volts, floor)
        jobs = {"pump": pool.submit(pump_currents, context, codes), "filter": pool.submit(filter_parameters, context),
                "line": pool.submit(line_time_constant, context), "pfd": pool.submit(pfd_run, context),
                "shifts": pool.submit(line_shifts, context, ends)}
        if window:
            jobs["window"] = pool.submit(window_margin, context)
        if divider_ratio is not None:
            jobs["divider"] = pool.submit(ring_noise.divider_delays, context, divider_ratio,
                                          divider_ratio * model.REFERENCE_HZ)
        found = lowest.result()
        rest = bands[1:]
        streams = [pool.submit(band_stream, context, rest[start::WORKERS], checks, volts, found[bands[0]])
                   for start in range(WORKERS) if rest[start::WORKERS]]
        for stream in streams:
            found |= stream.result()
        measured = dict(zip(ends, pool.map(lambda band: line_gain(context, band, found[band].values()), ends)))
        results = {name: job.result() for name, job in jobs.items()}
    finally:
        if own:
            pool.shutdown()

    search, resolved = search_tuning(found, bands, volts)
    gains = line_gains(search, bands, measured)
    lock = model.Tuning(search.volts, lock_hertz(search, bands, gains, results["shifts"]))
    tau, line_error = results["line"]
    passive = results["filter"]
    for band, (frequency_pct, gain_pct) in resolved.items():
        figures[f"tuning_band{band}_frequency_pct"] = frequency_pct
        figures[f"tuning_band{band}_gain_pct"] = gain_pct
        if gain_pct > RESOLVED_GAIN_PCT:
            raise SimulationError(f"band {band}'s gain between the tuning points is off by {gain_pct:.1f} %")
    figures |= {"filter_fit_pct": passive.pop("filter_fit_pct"), "line_fit_pct": line_error}
    notes = {"bands": bands, "line_gain_hz_per_v": dict(zip(map(str, bands), gains.tolist())),
             "line_gain_measured_bands": ends,
             "line_shift_v": {f"{band} {vctrl:g}": shift for (band, vctrl), shift in results["shifts"].items()},
             "tuning_lowest_hz": {str(band): min(found[band].values()) for band in bands}}
    reset, pfd_delays = results["pfd"]
    divider_delays = results.get("divider", [])
    notes |= {"pfd_delays_s": pfd_delays, "divider_delays_s": divider_delays, "divider_ratio": divider_ratio}
    return model.Parameters(corner=context.corner, vdd=context.vdd, search=search, lock=lock, pump=results["pump"],
                            line_tau_s=tau, pfd_reset_s=reset, pfd_delay_s=sum(pfd_delays),
                            divider_delay_s=sum(divider_delays), window_margin_s=results.get("window"), notes=notes,
                            **passive)


# Rows

def loop_rows(parameters):
    """Bandwidth and margin over every ratio and band that can lock it inside the control range."""
    cases = model.lockable(parameters)
    if not cases:
        raise ValueError("no band can lock any ratio inside the control range")
    results = [(model.crossover(parameters, band, ratio, vctrl), ratio, band, vctrl) for ratio, band, vctrl in cases]
    widest = max(results, key=lambda result: result[0][0])
    narrowest = min(results, key=lambda result: result[0][0])
    poorest = min(results, key=lambda result: result[0][1])
    undelayed = dataclasses.replace(parameters, pfd_delay_s=0.0, divider_delay_s=0.0)
    _, ratio, band, vctrl = poorest
    cost = model.crossover(undelayed, band, ratio, vctrl)[1] - poorest[0][1]
    return {"bw_min_mhz": narrowest[0][0] / 1e6, "bw_max_mhz": widest[0][0] / 1e6, "pm_min_deg": poorest[0][1],
            "bw_min_at": narrowest[1:], "bw_max_at": widest[1:], "pm_min_at": poorest[1:], "cases": len(results),
            "pm_min_delay_cost_deg": cost}


def jitter(context, parameters, pool, ratio=JITTER_RATIO):
    """Random-jitter estimate at the worst band that the search can give at the ratio, at its lock point.

    Returns the worst band's figures, with each source's output time noise for the plot."""
    bands = [band for band in model.search_outcomes(parameters, ratio)
             if model.lock_vctrl(parameters, band, ratio) is not None]
    if not bands:
        raise ValueError(f"no band that the search can give at N = {ratio} locks")

    def one(band):
        vctrl = model.lock_vctrl(parameters, band, ratio)
        levels, (freq_hz, psd) = vco.line_noise(context, band, vctrl)
        lowest = parameters.notes.get("tuning_lowest_hz", {}).get(str(band), vco.LOWEST_HZ)
        gain = float(vco.line_gain(context, band, below_hz=lowest))
        line = gain ** 2 * np.asarray(psd)
        free, found = ring_noise.band_sources(context, parameters, band, ratio, vctrl, (freq_hz, line), levels)
        found["line_only_s"] = model.loop_jitter_s(parameters, band, ratio, vctrl, freq_hz, line)
        return band, vctrl, gain, free, found

    if parameters.notes.get("divider_ratio") != ratio:
        raise ValueError(f"the divider's stage delays were not measured at N = {ratio}")
    edges = pool.submit(ring_noise.edge_sources, context, parameters)
    results = list(pool.map(one, bands))
    edge_free, edge_found = edges.result()

    worst = None
    for band, vctrl, gain, free, found in results:
        output = ring_noise.shaped(parameters, band, ratio, vctrl, free | edge_free)
        total, shares = ring_noise.figures(output)
        if worst is None or total > worst["total_s"]:
            worst = {"total_s": total, "shares_s": shares, "band": band, "vctrl": vctrl, "gain": gain,
                     "output": output, "found": found | edge_found}
    # the band line alone, as the line_jitter figure
    worst["line"] = max((found["line_only_s"], band, vctrl, gain) for band, vctrl, gain, _, found in results)
    return worst


def jitter_figures(worst):
    found = worst["found"]
    figures = {"jitter_ps": worst["total_s"] * 1e12}
    figures |= {f"jitter_{name}_ps": share * 1e12 for name, share in worst["shares_s"].items()}
    figures |= {"jitter_band": worst["band"], "jitter_vctrl_v": worst["vctrl"],
                "ring_period_ps": found["period_s"] * 1e12, "isf_fit_residual_ps": found["residual_s"] * 1e12,
                "isf_peak_ps_per_fc": float(np.max(np.abs(found["isf"]))) * 1e-3,
                "isf_mean_ps_per_fc": float(np.mean(found["isf"])) * 1e-3,
                "pump_on_share": found["duty"],
                "pfd_path_ps": sum(found["pfd_delays_s"]) * 1e12,
                "divider_path_ps": sum(found["divider_delays_s"]) * 1e12}
    return figures


def save_noise(path, worst, corner, ratio=JITTER_RATIO):
    data = {"generated_by": "benches/model.py, the model bench", "corner": corner, "ratio": ratio,
            "band": worst["band"], "vctrl": worst["vctrl"],
            "jitter_ps": worst["total_s"] * 1e12, "freq_hz": ring_noise.GRID_HZ.tolist(),
            "output_s2_per_hz": {name: psd.tolist() for name, psd in worst["output"].items()},
            "shares_ps": {name: share * 1e12 for name, share in worst["shares_s"].items()}}
    Path(path).write_text(json.dumps(data, indent=1))


def plot_noise(source, target):
    """Phase noise at the output by source, from a file of save_noise."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    data = json.loads(Path(source).read_text())
    freq = np.asarray(data["freq_hz"])
    carrier = data["ratio"] * model.REFERENCE_HZ
    figure, axes = pyplot.subplots(figsize=(5.6, 3.8), dpi=100)
    total = np.zeros(len(freq))
    for name, psd in data["output_s2_per_hz"].items():
        psd = np.asarray(psd)
        total += psd
        # single-sideband phase noise from the one-sided time noise
        axes.semilogx(freq, 10 * np.log10((2 * np.pi * carrier) ** 2 * psd / 2), linewidth=0.9,
                      label=f"{name}, {data['shares_ps'][name]:.2f} ps")
    axes.semilogx(freq, 10 * np.log10((2 * np.pi * carrier) ** 2 * total / 2), color="black", linewidth=1.4,
                  label=f"total, {data['jitter_ps']:.2f} ps")
    axes.axvspan(*model.JITTER_BAND_HZ, color="0.93", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"estimated phase noise by source, {data['corner']}, "
                   f"{carrier / 1e9:.0f} GHz, band {data['band']}", fontsize=9)
    axes.legend(fontsize=6.5, loc="lower left", ncol=2)
    figure.text(0.01, 0.01, "generated by benches/model.py --plot (make phase-noise-plot); schematic, "
                "noise from .noise and charge kicks", fontsize=5, color="0.4")
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


RELEASE_ENDS = ("early", "full")


def release_phase(end, ratio):
    """Share of a feedback cycle done when the counter is released, at one end of its window."""
    return {"early": model.Loop.earliest_release(ratio), "full": 0.0}[end]


def lock_time(parameters_path, folder, pool, ratios=model.RATIOS):
    """Worst lock time in us over the ratios and both ends of the counter's release window, with its
    ratio, the controller RTL run against the model.

    Each run has a folder of its own, because the logic bench clears its folder first."""
    from benches import logic

    def one(job):
        ratio, end = job
        phase = release_phase(end, ratio)
        return logic.lock_time_us(parameters_path, ratio, Path(folder) / f"lock_n{ratio}_{end}", phase), ratio

    return max(pool.map(one, [(ratio, end) for ratio in ratios for end in RELEASE_ENDS]))


def scaled_pump(parameters, share):
    """The parameters with every pump current scaled by share, as on a part whose pump runs weak."""
    if not 0 < share <= 1:
        raise ValueError(f"a pump share must lie in (0, 1], not {share}")
    data = parameters.to_dict()
    data["pump"] = {**data["pump"], "up": (np.asarray(data["pump"]["up"]) * share).tolist(),
                    "down": (np.asarray(data["pump"]["down"]) * share).tolist()}
    return model.Parameters.from_dict(data)


def weak_pump_lock(parameters_path, share, folder):
    """Worst lock time and its ratio with the pump of a run's parameters scaled by share."""
    parameters = scaled_pump(model.Parameters.load(parameters_path), share)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "weak_pump_parameters.json"
    parameters.save(path)
    with ThreadPoolExecutor(WORKERS) as pool:
        return lock_time(path, folder, pool)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run by hand; signoff sets it otherwise")
    parser.add_argument("--plot", help="PNG of the estimated phase noise by source")
    parser.add_argument("--replot", metavar="JSON", help="only draw --plot from the phase_noise.json of a run")
    parser.add_argument("--weak-pump", nargs=2, metavar=("JSON", "SHARE"),
                        help="only the lock time, from the model_parameters.json of a run with every pump current "
                             "scaled by SHARE")
    arguments = parser.parse_args()
    if arguments.replot:
        if not arguments.plot:
            parser.error("--replot needs --plot")
        plot_noise(arguments.replot, arguments.plot)
        return
    if arguments.weak_pump:
        source, share = arguments.weak_pump
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "weak_pump").resolve()
        lock_us, lock_ratio = weak_pump_lock(Path(source), float(share), folder)
        print(f"pump_share = {float(share):.6g}\nlock_us = {lock_us:.6g}\nlock_us_ratio = {lock_ratio}")
        return
    context = Context(corner=arguments.corner)

    # ngspice reads .spiceinit as each run starts, and the deck runner rewrites it before every
    # run unless SPICE_USERINIT_DIR is set, so with two runs at once it is written once here.
    if "SPICE_USERINIT_DIR" not in os.environ:
        (context.folder / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ["PDK_ROOT"]))
        os.environ["SPICE_USERINIT_DIR"] = str(context.folder)

    figures = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        parameters = measure_parameters(context, pool=pool, figures=figures, volts=RANGE_VOLTS,
                                        divider_ratio=JITTER_RATIO, window=True)
        path = context.folder / "model_parameters.json"
        parameters.save(path)

        rows = loop_rows(parameters)
        (lowest, low_ratio, low_band), (highest, high_ratio, high_band) = model.lock_points(parameters)
        worst = jitter(context, parameters, pool)
        lock_us, lock_ratio = lock_time(path, context.folder, pool)
    save_noise(context.folder / "phase_noise.json", worst, context.corner)
    jitter_s, jitter_band, jitter_vctrl, jitter_gain = worst["line"]

    # A band that cannot lock prints the rail that vctrl runs to.
    lost = 0
    for ratio in model.RATIOS:
        for band in model.search_outcomes(parameters, ratio):
            volts = model.lock_vctrl(parameters, band, ratio)
            lost += volts is None
            volts = model.lock_rail(parameters, band, ratio) if volts is None else volts
            print(f"search_n{ratio}_band{band}_lock_v = {volts:.6g}")
    kvco = [float(parameters.lock.gain(band, vctrl)) for _, band, vctrl in model.lockable(parameters)]
    middle = np.mean(model.CONTROL_RANGE)
    icp = [np.mean(parameters.pump.currents(code, middle)) for code in parameters.pump.codes]
    figures |= {
        "bw_min_mhz": rows["bw_min_mhz"], "bw_max_mhz": rows["bw_max_mhz"], "pm_min_deg": rows["pm_min_deg"],
        "bw_min_ratio": rows["bw_min_at"][0], "bw_min_band": rows["bw_min_at"][1],
        "bw_max_ratio": rows["bw_max_at"][0], "bw_max_band": rows["bw_max_at"][1],
        "pm_min_ratio": rows["pm_min_at"][0], "pm_min_band": rows["pm_min_at"][1],
        "lockable_cases": rows["cases"], "search_lock_lost_cases": lost,
        "vctrl_lock_min_v": lowest, "vctrl_lock_min_ratio": low_ratio, "vctrl_lock_min_band": low_band,
        "vctrl_lock_max_v": highest, "vctrl_lock_max_ratio": high_ratio, "vctrl_lock_max_band": high_band,
        "lock_us": lock_us, "lock_us_ratio": lock_ratio,
        "line_jitter_ps": jitter_s * 1e12, "line_jitter_band": jitter_band, "line_jitter_vctrl_v": jitter_vctrl,
        "line_gain_ghz_per_v": jitter_gain / 1e9,
        "line_gain_carry_pct": 100 * (parameters.notes["line_gain_hz_per_v"][str(jitter_band)] / jitter_gain - 1),
        "kvco_lock_min_ghz_per_v": min(kvco) / 1e9, "kvco_lock_max_ghz_per_v": max(kvco) / 1e9,
        "icp_min_ua": min(icp) * 1e6, "icp_max_ua": max(icp) * 1e6,
        "r_ohm": parameters.r_ohm, "c1_pf": parameters.c1_f * 1e12, "c2_pf": parameters.c2_f * 1e12,
        "preset_v": parameters.preset_v, "preset_ratio": parameters.preset_v / parameters.vdd,
        "preset_ohm": parameters.preset_ohm, "line_tau_us": parameters.line_tau_s * 1e6,
        "pfd_reset_ps": parameters.pfd_reset_s * 1e12, "window_margin_ps": parameters.window_margin_s * 1e12, "loop_delay_ps": parameters.loop_delay_s * 1e12,
        "pm_min_delay_cost_deg": rows["pm_min_delay_cost_deg"],
        "cpu_s": cpu_seconds(),
    } | jitter_figures(worst)
    if missing := [name for name, value in figures.items() if not math.isfinite(value)]:
        raise ValueError(f"figures without a finite value: {', '.join(missing)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        plot_noise(context.folder / "phase_noise.json", arguments.plot)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, AttributeError, ImportError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
