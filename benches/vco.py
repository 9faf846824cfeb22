"""Oscillator bench: bias, ring, buffer and prescaler load on transistors, swept over band and vctrl."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from loupe_lock.measure import read_columns
from loupe_lock.spice import Context, SimulationError, cpu_seconds

BANDS = range(16)
VOLTS = (0.2, 0.35, 0.5)
KVCO_BAND = 8
KVCO_VOLTS = (0.3, 0.4)
LINE_STEP_V = 2e-3
TARGET_HZ = 4.5e9
LOAD = "50f"
VCTRL_OHMS = "1k"

# ASAP7 under trap needs a step of 2 ps or less, or ngspice aborts on a stiff gate node.
# That is 75 to 240 steps a cycle over the ladder, more than the 50 we aim for.
MAX_STEP = "2p"

# The ring is started from alternating levels, and its period is steady to 0.01 ps from
# the first cycle. Each control voltage of a run gets a window: a settling time, then
# two periods measured on the buffered output.
SETTLE = 0.12e-9
PERIODS = 2
# Band 0 at 0.2 V runs at 1.01 GHz with fast parts and R and C at +20 %, under this floor. A run
# whose windows are too short for their edges is repeated with windows twice as long (sweep).
LOWEST_HZ = 1.1e9
STEP_EDGE = 10e-12

# bias start-up run
# ngspice rejects no time point on its own with these models, so right after the enable
# edge it can take a 50 ps step into the start-up kick and abort. The enable source has a
# corner every 5 ps for 5 ns after its edge, which holds the step down there. The supply
# ramp has a corner every 20 ps, since a 50 ps step there aborted at ss.
RAMP = 2e-9
RAMP_GRID = 20e-12
ENABLE_AT = 10e-9
START_STOP = 500e-9
# Past the edge grid the run takes steps of up to 200 ps. Against 50 ps, the start-up and line
# settling times moved by at most 0.4 % (0.04 ns) at tt, ss, ff, both temperature crossings and
# ss with doubled wire loads, in about two thirds of the CPU.
START_STEP = "200p"
EDGE_GRID = 5e-12
EDGE_SPAN = 5e-9
CORE_SHARE = 0.02
LINE_SHARE = 1e-3
FINAL_SPAN = 20e-9

# band line operating point and noise
# The leakage on vb is a few pA, while ngspice's default current tolerance is 1 pA, so the
# line's operating point is solved to tighter tolerances.
LINE_GUESS_V = 0.4
LINE_OPTIONS = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"
NOISE_POINTS = 20
NOISE_FROM = 1e5
NOISE_TO = 1e9
NOISE_SPAN = (1e6, 100e6)


def ramp_points():
    """pwl points from 0 up to the supply over RAMP, with a corner every RAMP_GRID."""
    steps = round(RAMP / RAMP_GRID)
    return "0 0 " + " ".join(f"{k * RAMP_GRID:.6g} {{vdd*{k / steps:.6g}}}" for k in range(1, steps + 1))


def driver(node, level, ramp=False):
    """Controller level through an inverter on the bench supply, with its input at the opposite level."""
    opposite = "0" if level else f"pwl({ramp_points()})" if ramp else "{vdd}"
    return (f"V{node} {node}_in 0 {opposite}\n"
            f"N{node}p {node} {node}_in vdd vdd pmos_lvt l=21n nfin=2\n"
            f"N{node}n {node} {node}_in 0 0 nmos_lvt l=21n nfin=2\n")


def circuit(band, vctrl, line=0.0, start=False, guess_enable=False):
    """The bench circuit: bias into the ring's band line, ring into the buffer and the prescaler.

    vctrl is the control source's value, a level or a pwl.
    With start, the supply ramps up with the ring held off and the bias enabled at ENABLE_AT.
    With guess_enable, the operating point starts from the enable line high (see sweep).
    """
    bits = "".join(driver(f"band{bit}", band >> bit & 1, start) for bit in range(4))
    supply = f"pwl({ramp_points()})" if start else "{vdd}"
    if start:
        edge = ENABLE_AT + 20e-12
        grid = " ".join(f"{edge + k * EDGE_GRID:.6g} 0" for k in range(1, round(EDGE_SPAN / EDGE_GRID) + 1))
        enable = (f"Ven en_in 0 pwl({ramp_points()} {ENABLE_AT} {{vdd}} {edge:.6g} 0 {grid})\n"
                  "Nenp en en_in vdd vdd pmos_lvt l=21n nfin=2\nNenn en en_in 0 0 nmos_lvt l=21n nfin=2\n"
                  + driver("ring_en", 0, start))
        ring_state = ""
    else:
        enable = driver("en", 1) + driver("ring_en", 1)
        # Without a guess on the band line, the operating point failed at ss and -40 C (band 8).
        # The guess must carry the line's offset, or it fails at ff instead.
        ring_state = (".ic v(xvco.n0)=0 v(xvco.n1)={vdd} v(xvco.n2)=0 v(xvco.n3)={vdd} v(xvco.n4)=0\n"
                      f".nodeset v(ibn)={LINE_GUESS_V} v(xvco.vb)={LINE_GUESS_V + line:.6g}\n"
                      + (".nodeset v(en)={vdd}\n" if guess_enable else ""))
    return f"""
* supplies, one a block for its power
Vdd vdd 0 {supply}
Vbias vdd_bias 0 {supply}
Vring vdd_ring 0 {supply}
Vbuffer vdd_buffer 0 {supply}
Vprescaler vdd_prescaler 0 {supply}

* controller levels
{enable}{driver("fast", 1)}{bits}
* Fast is held high, as in the search, so the band line sits on ibn and every run starts settled.

* control voltage behind a resistor, and an offset that can be put on the band line
Vc vctrl_in 0 {vctrl}
Rc vctrl_in vctrl {VCTRL_OHMS}
Vline line ibn {line}

Xbias vdd_bias 0 en ibn ibp bias
Xvco vdd_ring 0 ring_en vctrl band3 band2 band1 band0 line fast ring tap vco
Xbuffer vdd_buffer 0 ring clk buffer
Cload clk 0 {LOAD}
Xprescaler vdd_prescaler 0 tap half prescaler

* one bias unit, for its current
Vunit unit_drain 0 0.35
Nunita unit_drain ibn unit_middle 0 nmos_lvt l=21n nfin=1
Nunitb unit_middle ibn 0 0 nmos_lvt l=21n nfin=1
Cw_unit unit_middle 0 {{wire}}

* prescaler load, as the counter's clock input
Nhalfp half_load half vdd vdd pmos_lvt l=21n nfin=2
Nhalfn half_load half 0 0 nmos_lvt l=21n nfin=2
Cw_ring ring 0 {{wire}}
Cw_tap tap 0 {{wire}}
Cw_half half 0 {{wire}}
Cw_half_load half_load 0 {{wire}}
Cw_line line 0 {{wire}}

{ring_state}* The prescaler's output node floats while its clock is low, and the operating point
* then takes seconds of source stepping, so it is given a state.
.ic v(xprescaler.q)=0
"""


def window_measures(index, vdd, start):
    """Measures of one window of a run, named with the window's index."""
    half = vdd / 2
    after = start + SETTLE
    lines = []
    for count in range(1, PERIODS + 2):
        lines.append(f"meas tran rise{count}_{index} when v(clk)={half} rise={count} td={after:.6g}")
    for count in (1, 2):
        lines.append(f"meas tran fall{count}_{index} when v(clk)={half} fall={count} td={after:.6g}")
    for supply in ("bias", "ring", "buffer", "unit"):
        lines.append(f"meas tran {supply}_{index} avg i(V{supply}) from=rise1_{index} to=rise{PERIODS + 1}_{index}")
        lines.append(f"print {supply}_{index}")
    return lines


def window_figures(values, index, vdd, end):
    """Frequency, duty cycle and block powers of one window, from its measures."""
    first, last = values[f"rise1_{index}"], values[f"rise{PERIODS + 1}_{index}"]
    if not first < last < end:
        raise SimulationError(f"window {index}: rising edges out of order or past the window")
    period = (last - first) / PERIODS
    inside = [values[f"fall{count}_{index}"] for count in (1, 2) if first < values[f"fall{count}_{index}"] < first + period]
    if len(inside) != 1:
        raise SimulationError(f"window {index}: no single falling edge within the measured period")
    return {"hz": 1 / period, "duty_pct": 100 * (inside[0] - first) / period,
            "ring_mw": -values[f"ring_{index}"] * vdd * 1e3, "buffer_mw": -values[f"buffer_{index}"] * vdd * 1e3,
            "bias_uw": -values[f"bias_{index}"] * vdd * 1e6, "unit_ua": -values[f"unit_{index}"] * 1e6}


def sweep(context, name, band, volts, line=0.0, below_hz=LOWEST_HZ):
    """One run of one band, stepping vctrl through volts; hz, duty_pct and block powers at each.

    below_hz is a frequency that the band is known to exceed, or one for each of volts, which
    sets each window's length. A run whose windows are too short for their edges is repeated
    once with windows twice as long.
    """
    lows = window_floors(below_hz, len(volts))
    # With doubled wire loads the operating point failed at the enable inverter ("trouble with
    # node en") in the target run with slow parts cold. A guess on every controller level mended
    # that run but broke the loop bench's band 6 run at ff; a guess on en alone converged in both.
    # So a run whose operating point fails is run once more with that guess, and every run that
    # converged before is unchanged.
    return with_second_start(context, name,
                             lambda: sweep_windows(context, name, band, volts, line, lows, guess_enable=False),
                             lambda: sweep_windows(context, name, band, volts, line, lows, guess_enable=True))


def with_second_start(context, name, first, second):
    """first(), or second() where first's run of the deck name failed its operating point."""
    try:
        return first()
    except SimulationError:
        if not operating_point_failed(context.folder / f"{name}.log"):
            raise
    return second()


def operating_point_failed(log):
    """Whether a run's log shows that its operating point, before any time step, did not converge."""
    try:
        text = Path(log).read_text()
    except OSError:
        return False
    return "operating point could not be simulated" in text or "initial timepoint" in text


def sweep_windows(context, name, band, volts, line, lows, guess_enable):
    """The runs of sweep, with one frequency floor for each window."""
    attempts = 2
    for attempt in range(attempts):
        windows = [SETTLE + (PERIODS + 1.3) / low * 2 ** attempt for low in lows]
        starts = [sum(windows[:index]) for index in range(len(volts))]
        steps = " ".join(f"{start + STEP_EDGE:.6g} {vctrl} {start + window:.6g} {vctrl}"
                         for start, window, vctrl in zip(starts, windows, volts))
        body = circuit(band, f"pwl(0 {volts[0]} {steps})", line, guess_enable=guess_enable)
        control = [f"tran {MAX_STEP} {sum(windows):.6g} 0 {MAX_STEP}"]
        for index, start in enumerate(starts):
            control += window_measures(index, context.vdd, start)
        try:
            values = context.run(name, body + "\n.control\n" + "\n".join(control) + "\n.endc\n")
            return [window_figures(values, index, context.vdd, start + window)
                    for index, (start, window) in enumerate(zip(starts, windows))]
        except SimulationError as error:
            if attempt == attempts - 1 or "measure" not in str(error) and "window" not in str(error):
                raise


def window_floors(below_hz, count):
    """One positive, finite frequency floor for each of count windows, from one floor or one for each."""
    floors = np.atleast_1d(np.asarray(below_hz, dtype=float))
    if floors.ndim != 1 or len(floors) not in (1, count):
        raise ValueError(f"{len(floors)} frequency floors for {count} windows")
    if not np.all(np.isfinite(floors)) or np.any(floors <= 0):
        raise ValueError("a window's frequency floor is not a positive number")
    return [float(floor) for floor in np.broadcast_to(floors, (count,))]


def floors_below(found, volts):
    """Each of volts' frequency floor from the band below: its frequency at the highest of its
    control voltages at or under that one (bands rise with the band code and with vctrl), or its
    lowest frequency where it has none."""
    measured = sorted(found)
    floors = []
    for vctrl in volts:
        under = [volts_below for volts_below in measured if volts_below <= vctrl + 1e-12]
        floors.append(found[under[-1]] if under else min(found.values()))
    return floors


def tuning_curve(context, band, volts=VOLTS, below_hz=LOWEST_HZ):
    """Each point of one band's tuning curve at the context's corner: hz, duty_pct and block powers."""
    return sweep(context, f"vco_band{band}", band, volts, below_hz=below_hz)


def frequency(context, band, vctrl):
    """Ring frequency in Hz at one band and control voltage, buffered output loaded."""
    return sweep(context, f"vco_band{band}_at_{vctrl * 1e3:.0f}mv", band, (vctrl,))[0]["hz"]


def table(context, bands=BANDS, volts=VOLTS):
    """{(band, vctrl): Hz} over the bands and control voltages."""
    found, below = {}, LOWEST_HZ
    for band in bands:
        for vctrl, figures in zip(volts, tuning_curve(context, band, volts, below)):
            found[band, vctrl] = figures["hz"]
        below = floors_below({vctrl: found[band, vctrl] for vctrl in volts}, volts)
    return found


def overlap_min_pct(found):
    """Worst overlap of adjacent bands, as a share of the lower band's top; positive is overlap."""
    bands = sorted({band for band, _ in found})
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError("overlap needs a run of adjacent bands")
    shares = []
    for lower, upper in zip(bands, bands[1:]):
        top = max(hz for (band, _), hz in found.items() if band == lower)
        bottom = min(hz for (band, _), hz in found.items() if band == upper)
        shares.append(100 * (top - bottom) / top)
    return min(shares)


def fine_span_steps(found, volts):
    """Smallest span of a band over the control range, in that band's own steps at mid range."""
    bands = sorted({band for band, _ in found})
    middle = volts[len(volts) // 2]
    spans = []
    for band in bands:
        lower, upper = max(band - 1, bands[0]), min(band + 1, bands[-1])
        step = (found[upper, middle] - found[lower, middle]) / (upper - lower)
        spans.append((found[band, volts[-1]] - found[band, volts[0]]) / step)
    return min(spans)


def kvco_range(found, volts):
    """Smallest and largest mean gain of a band over the control range, in Hz/V."""
    gains = [(found[band, volts[-1]] - found[band, volts[0]]) / (volts[-1] - volts[0]) for band in sorted({b for b, _ in found})]
    return min(gains), max(gains)


def settle_time(time, values, start, share=LINE_SHARE, span=FINAL_SPAN):
    """Seconds from start until values stay within share of their final level, the mean over the last span."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 3:
        raise SimulationError("settling needs two equal columns of at least three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SimulationError("settling waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise SimulationError("settling waveform's time does not increase")
    if not time[0] <= start < time[-1] - span:
        raise SimulationError(f"start {start:.6g} s lies outside the waveform or inside its final span")

    tail = time >= time[-1] - span
    final = values[tail].mean()
    band = share * abs(final)
    if band == 0 or np.ptp(values[tail]) > band:
        raise SimulationError("the waveform is not settled over its final span")
    after = time >= start
    error = np.abs(values - final)
    outside = np.flatnonzero(after & (error > band))
    if not outside.size:
        raise SimulationError("the waveform is already at its final level at the start")
    last = outside[-1]
    if last + 1 == len(time) or tail[last + 1]:
        raise SimulationError("the waveform leaves its final level inside the final span")

    # crossing of the band edge between the last point outside and the next
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def bias_start(context):
    """Bias start-up with the ring held off: bias cores and band line settled, supply off and on.

    A disabled ring leaves its band line on ibn, and fast is high, so vb charges through the
    bypass onto the ring's own line capacitor, as in the bias wait. The bias cell's own start is
    timed on its PMOS gate line pg and its reference node r, since ibn now carries the line."""
    # The ring is held off so that the run can take long steps. The supply ramps up under
    # uic, because the all-off operating point does not converge at the fast cold corner.
    settled = START_STOP - 10e-9
    control = [f"tran 10p {START_STOP} 0 {START_STEP} uic",
               f"meas tran bias_off avg i(Vbias) from={ENABLE_AT - 5e-9} to={ENABLE_AT - 1e-9}",
               f"meas tran line_final avg v(ibn) from={settled} to={START_STOP}",
               f"meas tran bias_on avg i(Vbias) from={settled} to={START_STOP}",
               "print bias_off bias_on line_final",
               "set wr_singlescale",
               "wrdata vco_bias_start.txt v(xvco.vb) v(xbias.pg) v(xbias.r)"]
    context.folder.joinpath("vco_bias_start.txt").unlink(missing_ok=True)
    values = context.run("vco_bias_start", circuit(KVCO_BAND, "0.35", start=True) + "\n.control\n" + "\n".join(control) + "\n.endc\n")
    try:
        time, vb, pg, reference = read_columns(context.folder / "vco_bias_start.txt", 4)
    except (OSError, ValueError) as error:
        raise SimulationError(f"start-up waveform: {error}") from None
    core = max(settle_time(time, gate, ENABLE_AT, CORE_SHARE) for gate in (pg, reference))
    return {"bias_start_ns": core * 1e9, "bias_off_na": -values["bias_off"] * 1e9,
            "bias_on_uw": -values["bias_on"] * context.vdd * 1e6, "ibn_v": values["line_final"],
            "line_settle_ns": settle_time(time, vb, ENABLE_AT) * 1e9}


def line_settle_ns(context):
    """Nanoseconds from bias enable until the band line vb stays within LINE_SHARE of its final level."""
    return bias_start(context)["line_settle_ns"]


def line_gain(context, band, below_hz=LOWEST_HZ):
    """df/dV of the band line in Hz/V, at the band and mid control range, from offsets of +-LINE_STEP_V.

    below_hz is a frequency that the band is known to exceed, as for sweep."""
    # The band line sits behind the low-pass capacitor, so each offset gets its own operating point.
    middle = (VOLTS[0] + VOLTS[-1]) / 2
    low, high = (sweep(context, f"vco_line_band{band}_{side}", band, (middle,), sign * LINE_STEP_V, below_hz)[0]["hz"]
                 for side, sign in (("low", -1), ("high", 1)))
    return (high - low) / (2 * LINE_STEP_V)


def line_deck(band, vctrl, analysis, guess_ring=True):
    """Bias and ring cells alone with fast low, as in lock, and the control lines that follow."""
    bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in (3, 2, 1, 0))
    # An odd ring has one operating point, with every stage near its trip level, so it is static
    # here. Without a starting guess there and on the line, the solution fails at some bands.
    ring = " ".join(f"v(xvco.n{stage})={{vdd/2}}" for stage in range(5)) if guess_ring else ""
    return f"""{LINE_OPTIONS}
Vdd vdd 0 {{vdd}}
Vc vctrl 0 dc {vctrl:.6g} ac 1
Xbias vdd 0 vdd ibn ibp bias
Xvco vdd 0 vdd vctrl {bits} ibn 0 ring tap vco
.nodeset v(ibn)={LINE_GUESS_V} v(xvco.vb)={LINE_GUESS_V}{" " + ring if ring else ""}
.control
{analysis}
.endc
"""


def run_line(context, name, band, vctrl, analysis):
    """Run a line deck; one whose operating point fails is run once more without the ring's guess.

    At tt the noise deck of band 6 at 0.371604 V failed its operating point with the guess and
    converged without it, and at 0.3716 V converged with it: the guess serves at most points but
    not all, so a run that fails with it gets the other start."""
    return with_second_start(context, name, lambda: context.run(name, line_deck(band, vctrl, analysis)),
                             lambda: context.run(name, line_deck(band, vctrl, analysis, guess_ring=False)))


LEVEL_LINES = """op
let line_ibn = v(ibn)
let line_vb = v(xvco.vb)
print line_ibn line_vb"""


def line_levels(values, vdd, what):
    """{"ibn", "vb"} in volts from a line deck's printed operating point."""
    if "line_ibn" not in values or "line_vb" not in values:
        raise SimulationError(f"{what}: ibn or vb missing from the operating point")
    if not 0 < values["line_ibn"] < vdd:
        raise SimulationError(f"{what}: ibn at {values['line_ibn']:.6g} V is off its line")
    return {"ibn": values["line_ibn"], "vb": values["line_vb"]}


def line_shift(context, band, vctrl):
    """vb - ibn in volts at the operating point of the bias and ring cells with fast low."""
    values = run_line(context, f"vco_line_shift_band{band}_{vctrl * 1e3:.0f}mv", band, vctrl, LEVEL_LINES)
    levels = line_levels(values, context.vdd, "line shift")
    return levels["vb"] - levels["ibn"]


def noise_spectrum(path, span=NOISE_SPAN):
    """(Hz, V^2/Hz) from a wrdata file of ngspice's onoise_spectrum, which is in V/sqrt(Hz)."""
    try:
        freq, density = read_columns(path, 2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"noise spectrum: {error}") from None
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise SimulationError(f"{path}: frequencies missing or not increasing")
    if freq[0] > span[0] or freq[-1] < span[1]:
        raise SimulationError(f"{path}: spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {span[0]:.3g} to {span[1]:.3g} Hz")
    if np.any(density <= 0):
        raise SimulationError(f"{path}: noise density not positive")
    return freq, density ** 2


def line_noise(context, band, vctrl):
    """({"ibn", "vb"}, (Hz, V^2/Hz)): the band line's levels at the operating point, fast low, and the
    one-sided noise on vb from the bias cell, the low-pass and the ring's gate load, from one run."""
    name = f"vco_line_noise_band{band}_{vctrl * 1e3:.0f}mv"
    context.folder.joinpath(f"{name}.txt").unlink(missing_ok=True)
    # The solver is left at its default, Sparse 1.3, because .noise fails under KLU.
    analysis = f"""{LEVEL_LINES}
noise v(xvco.vb) Vc dec {NOISE_POINTS} {NOISE_FROM:g} {NOISE_TO:g}
setplot noise1
wrdata {name}.txt onoise_spectrum"""
    # The ring's guess comes second here. At tt it failed at band 6's lock point after 27 s of
    # stepping, and the start without it converged at every lock point of tt and ss.
    values = with_second_start(context, name,
                               lambda: context.run(name, line_deck(band, vctrl, analysis, guess_ring=False)),
                               lambda: context.run(name, line_deck(band, vctrl, analysis)))
    levels = line_levels(values, context.vdd, "band line")
    return levels, noise_spectrum(context.folder / f"{name}.txt")


def near_target(found, bands, volts):
    """Band and vctrl where a tuning curve first crosses the target, interpolated in the table."""
    for band in bands:
        for low, high in zip(volts, volts[1:]):
            if found[band, low] <= TARGET_HZ <= found[band, high]:
                return band, low + (high - low) * (TARGET_HZ - found[band, low]) / (found[band, high] - found[band, low])
    raise SimulationError("no band reaches the target inside the control range")


def plot(path, found, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=100)
    bands = sorted({band for band, _ in found})
    for band in bands:
        volts = sorted(vctrl for b, vctrl in found if b == band)
        axes.plot(volts, [found[band, vctrl] / 1e9 for vctrl in volts], marker=".", linewidth=0.8,
                  color=pyplot.cm.viridis(band / bands[-1]))
    axes.axhspan(3.0, 4.5, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"ring tuning, bands 0 to 15, {corner}")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run by hand; signoff sets it otherwise")
    parser.add_argument("--plot", help="PNG of the tuning curves of every band")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="a corner parameter changed for a run by hand, such as temp=-40 or wire=0.30e-15")
    arguments = parser.parse_args()
    overrides = {name: float(value) for name, _, value in (item.partition("=") for item in arguments.at)}
    context = Context(corner=arguments.corner, overrides=overrides or None)

    found = table(context)
    with open(context.folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"{vctrl:g}" for vctrl in VOLTS])
        for band in BANDS:
            writer.writerow([band] + [f"{found[band, vctrl]:.6g}" for vctrl in VOLTS])

    below = found[KVCO_BAND, VOLTS[0]]
    kvco = sweep(context, "vco_kvco", KVCO_BAND, KVCO_VOLTS, below_hz=below)
    dfdv_line = line_gain(context, KVCO_BAND, below)
    shift = line_shift(context, KVCO_BAND, sum(KVCO_VOLTS) / 2)
    band, vctrl = near_target(found, BANDS, VOLTS)
    target = sweep(context, "vco_target", band, (round(vctrl, 4),), below_hz=found[band, VOLTS[0]])[0]
    start = bias_start(context)
    gain_low, gain_high = kvco_range(found, VOLTS)

    figures = {
        "fmin_ghz": found[BANDS[0], VOLTS[0]] / 1e9,
        "fmax_ghz": found[BANDS[-1], VOLTS[-1]] / 1e9,
        "overlap_min_pct": overlap_min_pct(found),
        "kvco_ghz_per_v": (kvco[1]["hz"] - kvco[0]["hz"]) / (KVCO_VOLTS[1] - KVCO_VOLTS[0]) / 1e9,
        "dfdv_line_ghz_per_v": dfdv_line / 1e9,
        "line_shift_uv": shift * 1e6,
        "band_monotonic": int(all(found[b + 1, v] > found[b, v] for b in BANDS[:-1] for v in VOLTS)),
        "fine_span_steps_min": fine_span_steps(found, VOLTS),
        "kvco_band_min_ghz_per_v": gain_low / 1e9,
        "kvco_band_max_ghz_per_v": gain_high / 1e9,
        "target_band": band,
        "target_vctrl_v": vctrl,
        "target_ghz": target["hz"] / 1e9,
        "duty_pct": target["duty_pct"],
        "ring_mw": target["ring_mw"],
        "buffer_mw": target["buffer_mw"],
        "bias_uw": target["bias_uw"],
        "unit_ua": target["unit_ua"],
    } | start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        plot(arguments.plot, found, context.corner)
    print(f"cpu_s = {cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
