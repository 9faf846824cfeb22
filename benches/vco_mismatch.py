"""Band ladder over fixed mismatch seeds: the overlap of adjacent bands at their control-range edges."""

import argparse
import csv
import sys

import numpy as np

from benches import vco
from benches.pfdcp import SIGMA_V, check_offsets, devices, seed_loop
from loupe_lock.spice import Context, SimulationError, cpu_seconds

SEEDS = range(1, 11)
CELLS = {"xbias": "bias", "xvco": "vco", "xbuffer": "buffer", "xprescaler": "prescaler"}
BOTTOM_V, TOP_V = 0.2, 0.5
POINTS = ("bottom", "top")

# Each band is one transient from an operating point at the bottom of the control range, with
# a window there and a window after a step to the top, each as long as its lowest expected
# frequency needs. The bottom of a band is expected above BELOW_SHARE of the bottom of the
# band under it, and its top above BELOW_SHARE of its bottom times the band under it's
# top-to-bottom ratio. A point that runs slower fails its measure.
BELOW_SHARE = 0.9
# Over the seeds band 0 ran as low as 1.11 GHz at 0.2 V, with the nominal pass at 1.63 GHz.
LOWEST_HZ = 1.0e9
# Each point's frequency is one ring period after the settling time, where the oscillator bench
# averages two: the run is noiseless, and the row judges overlaps of several percent.
PERIODS = 1


def circuit():
    """The oscillator bench's circuit, with its control voltage stepping from BOTTOM_V to TOP_V at the time held by vat.

    Every operating point is then taken at BOTTOM_V, as in the oscillator bench, because one at
    TOP_V once left a transient that would not start. The step ramps over STEP_EDGE."""
    # With doubled wire loads at ss and ff the first operating point failed at the enable
    # inverter ("trouble with node en"), which stopped the whole seed loop. The guess on en
    # mends it and left the tt ladder within 0.01 % of its run without it.
    text = vco.circuit(vco.BANDS[0], f"{BOTTOM_V:g}", guess_enable=True)
    source = f"Vc vctrl_in 0 {BOTTOM_V:g}\n"
    if text.count(source) != 1:
        raise ValueError("the oscillator bench's circuit has no single control source")
    step = (f"Bc vctrl_in 0 V={BOTTOM_V:g} + {TOP_V - BOTTOM_V:g}*min(max((time - v(vat))/{vco.STEP_EDGE:g}, 0), 1)\n"
            "Vat vat 0 1\n")
    return text.replace(source, step)


def band_steps(band, vdd):
    """Control lines that set the band bits, whose sources sit at the opposite level behind an inverter."""
    return [f"alter vband{bit} dc = {0 if band >> bit & 1 else vdd:g}" for bit in range(4)]


def window_lines(band, point, start, vdd):
    """Measures of one window that starts at start, a number or an expression of string variables; its
    frequency echoed as hz_TAG_bBAND_POINT.

    The window's PERIODS + 1 rising edges are counted from SETTLE after its start."""
    half = vdd / 2
    last = PERIODS + 1
    return [f"let after = {start} + {vco.SETTLE:g}",
            'set after_text = "$&after"',
            f"meas tran {point}_rise1 when v(clk)={half:.6g} rise=1 td=$after_text",
            f"meas tran {point}_rise{last} when v(clk)={half:.6g} rise={last} td=$after_text",
            f"let hz = {PERIODS}/({point}_rise{last} - {point}_rise1)",
            f"set name = hz_{{$tag}}_b{band}_{point}", 'echo "$name = $&hz"',
            f'set {point}_text = "$&hz"']


def band_block(band, vdd):
    """One transient of one band: a window at BOTTOM_V, the step, a window at TOP_V.

    The bottom window is sized from below_bottom and the top window from below_top, frequencies
    that the band is expected to exceed there. A bottom window whose edges reach the step is an
    error."""
    last = PERIODS + 1
    return (band_steps(band, vdd)
            + [f"let first = {vco.SETTLE:g} + {PERIODS + 1.3:g}/below_bottom",
               'set first_text = "$&first"',
               "alter vat dc = $first_text",
               f"let stop = first + {vco.STEP_EDGE:g} + {vco.SETTLE:g} + {PERIODS + 1.3:g}/below_top",
               f"tran {vco.MAX_STEP} $&stop 0 {vco.MAX_STEP}",
               "set run_plot = $curplot"]
            + window_lines(band, "bottom", "0", vdd)
            + [f"if bottom_rise{last} ge $first_text",
               f'  echo "Error: the bottom window of band {band} ran into the step"',
               "end"]
            + window_lines(band, "top", f"$first_text + {vco.STEP_EDGE:g}", vdd)
            + ["setplot $figures", "destroy $run_plot", "let bottom_hz = $bottom_text", "let top_hz = $top_text"])


def ladder_block(vdd, bands=vco.BANDS):
    """Every band's bottom and top, each band's bottom setting the windows of the next."""
    lines = [f"let bottom_hz = {LOWEST_HZ / BELOW_SHARE:g}", f"let ratio = {1 / BELOW_SHARE:g}"]
    for band in bands:
        lines += [f"let below_bottom = {BELOW_SHARE:g}*bottom_hz", f"let below_top = {BELOW_SHARE:g}*bottom_hz*ratio"]
        lines += band_block(band, vdd)
        lines += ["let ratio = top_hz/bottom_hz"]
    return lines


def control(names, vdd, seeds=SEEDS, bands=vco.BANDS):
    lines = ["option noinit", "save v(clk)"] + seed_loop(names, seeds, lambda: ladder_block(vdd, bands))
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def ladder_of(values, tag, bands=vco.BANDS):
    """{(band, point): Hz} of one pass from the run's figures."""
    found = {}
    for band in bands:
        for point in POINTS:
            name = f"hz_{tag}_b{band}_{point}"
            if name not in values:
                raise SimulationError(f"{tag}: no figure {name} in the run")
            if not values[name] > 0:
                raise SimulationError(f"{tag}: {name} is {values[name]:g}")
            found[band, point] = values[name]
    return found


def overlaps_pct(ladder):
    """{lower band: top of that band over the bottom of the next, less one, in %}; positive is overlap."""
    bands = sorted({band for band, _ in ladder})
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError("overlap needs a run of adjacent bands")
    return {band: 100 * (ladder[band, "top"] / ladder[band + 1, "bottom"] - 1) for band in bands[:-1]}


def worst_overlap(passes):
    """(smallest overlap, its pass, its lower band) over {pass: {lower band: %}}."""
    found = [(value, tag, band) for tag, overlaps in passes.items() for band, value in overlaps.items()]
    if not found or not all(np.isfinite(value) for value, _, _ in found):
        raise ValueError("the worst overlap needs finite overlaps")
    return min(found, key=lambda entry: entry[0])


def worst_shift_pct(ladders, band, point, sign):
    """(largest move of one band edge away from the nominal pass over the seeds, in % of nominal, its seed).

    sign -1 takes the largest fall and +1 the largest rise; a seed that moves the other way
    counts as a negative move."""
    if "nominal" not in ladders:
        raise ValueError("the spread needs the nominal pass")
    nominal = ladders["nominal"][band, point]
    if not nominal > 0:
        raise ValueError(f"the nominal pass gives band {band}'s {point} as {nominal:g} Hz")
    found = [(sign * 100 * (ladder[band, point] / nominal - 1), tag) for tag, ladder in ladders.items() if tag != "nominal"]
    if not found or not all(np.isfinite(value) for value, _ in found):
        raise ValueError(f"the spread of band {band}'s {point} needs seeds with finite frequencies")
    value, tag = max(found, key=lambda entry: entry[0])
    return value, int(tag[1:])


def shift_3sd_pct(ladders, band, point, sign):
    """Mean + 3 sd over the seeds of one band edge's move from the nominal pass, in % of nominal.

    sign -1 takes falls as positive and +1 rises, as in worst_shift_pct."""
    if "nominal" not in ladders:
        raise ValueError("the spread needs the nominal pass")
    nominal = ladders["nominal"][band, point]
    if not nominal > 0:
        raise ValueError(f"the nominal pass gives band {band}'s {point} as {nominal:g} Hz")
    moves = np.array([sign * 100 * (ladder[band, point] / nominal - 1) for tag, ladder in ladders.items() if tag != "nominal"])
    if len(moves) < 2 or not np.all(np.isfinite(moves)):
        raise ValueError(f"mean + 3 sd of band {band}'s {point} needs at least two seeds with finite frequencies")
    return float(moves.mean() + 3 * moves.std(ddof=1))


def figures(values, seeds=SEEDS, bands=vco.BANDS):
    """The bench's figures and each pass's ladder, from the run's printed values."""
    tags = ["nominal"] + [f"s{seed}" for seed in seeds]
    check_offsets(values, tags)
    ladders = {tag: ladder_of(values, tag, bands) for tag in tags}
    overlaps = {tag: overlaps_pct(ladder) for tag, ladder in ladders.items()}
    seeded = {tag: overlaps[tag] for tag in tags[1:]}
    if len(seeded) > 1 and len({tuple(ladder.values()) for tag, ladder in ladders.items() if tag != "nominal"}) == 1:
        raise SimulationError("every seed gave the same ladder, so the threshold offsets moved nothing")
    worst, tag, band = worst_overlap(seeded)
    per_seed = [min(values.values()) for values in seeded.values()]
    low, high = bands[0], bands[-1]
    top_fall, top_seed = worst_shift_pct(ladders, high, "top", -1)
    bottom_rise, bottom_seed = worst_shift_pct(ladders, low, "bottom", 1)
    return ladders, {"overlap_worst_pct": worst, "overlap_worst_seed": int(tag[1:]), "overlap_worst_band": band,
                     "overlap_mean_pct": float(np.mean(per_seed)),
                     "overlap_nominal_pct": min(overlaps["nominal"].values()),
                     "fmin_worst_ghz": max(ladders[tag][low, "bottom"] for tag in seeded) / 1e9,
                     "fmax_worst_ghz": min(ladders[tag][high, "top"] for tag in seeded) / 1e9,
                     "s15_pct": top_fall, "s15_seed": top_seed, "s0_pct": bottom_rise, "s0_seed": bottom_seed,
                     "s15_3sd_pct": shift_3sd_pct(ladders, high, "top", -1),
                     "s0_3sd_pct": shift_3sd_pct(ladders, low, "bottom", 1),
                     "overlap_3sd_pct": float(np.mean(per_seed) - 3 * np.std(per_seed, ddof=1)),
                     "seeds": len(seeded), "sigma_mv": SIGMA_V * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run by hand; signoff sets it otherwise")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first N of the fixed seeds, for a quick run by hand")
    arguments = parser.parse_args()
    context = Context(corner=arguments.corner)
    seeds = SEEDS[:arguments.seeds]

    names = devices(context.netlist.read_text(), CELLS)
    body = circuit() + control(names, context.vdd, seeds)
    values = context.run("vco_mismatch", body)
    ladders, found = figures(values, seeds)

    with open(context.folder / "vco_mismatch_ladders.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pass", "band", "bottom_hz", "top_hz"])
        for tag, ladder in ladders.items():
            for band in vco.BANDS:
                writer.writerow([tag, band, f"{ladder[band, 'bottom']:.6g}", f"{ladder[band, 'top']:.6g}"])
    found["devices"] = len(names)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"vco_mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
