"""Dump follower's step response on the mismatch seeds with the strongest up array."""

import argparse
import csv
import sys

import numpy as np

from benches import pfdcp
from benches.loop import DRIVER, level
from loupe_lock import measure
from loupe_lock.spice import ROOT, Context, SimulationError, cpu_seconds

CODES = (4, 12)
PICKED = 3
LOCK_V = 0.35
STEP_V = 0.05
TOLERANCE_V = 2e-3

# vctrl steps down at FALL_NS and back up at RISE_NS, each in 20 ps, and each step is judged up to
# JUDGE_LEAD_NS before the next change.
FALL_NS = 1.0
RISE_NS = 11.0
STOP_NS = 21.0
JUDGE_LEAD_NS = 0.1


def code_lines(code):
    """Control lines that set the pump code through the level inverters' sources."""
    return [f"alter vcode{bit} dc = {0 if code >> bit & 1 else 'supply'}" for bit in range(4)]


def circuit():
    """Bias, PFD held cleared and pump, with vctrl from a source and the switches from inverters.

    The PFD is in the deck so that its devices take their place in the seeds' draw, as in the
    pfdcp bench."""
    sources = "".join(f"vcode{bit} icp{bit}_in 0 dc 0\nxicp{bit} vdd 0 icp{bit}_in icp{bit} logic_driver\n" for bit in range(4))
    return f"""vdd vdd 0 {{vdd}}
{level("bias_en", True)}{level("cp_en", False)}{level("ref", False)}{level("fb", False)}{sources}vup up_in 0 dc 0
vdn dn_in 0 dc 0
xup vdd 0 up_in up logic_driver
xupb vdd 0 up upb logic_driver
xdn vdd 0 dn_in dn logic_driver
xdnb vdd 0 dn dnb logic_driver

xbias vdd 0 bias_en ibn ibp bias
xpfd vdd 0 cp_en ref fb pfd_up pfd_upb pfd_dn pfd_dnb pfd
xcp vdd 0 cp_en up upb dn dnb icp3 icp2 icp1 icp0 ibn vctrl cp

vlock lock 0 dc {LOCK_V} pwl(0 {LOCK_V} {FALL_NS}n {LOCK_V} {FALL_NS + 0.02:g}n {LOCK_V - STEP_V:g}
+ {RISE_NS}n {LOCK_V - STEP_V:g} {RISE_NS + 0.02:g}n {LOCK_V})
vmeter vctrl lock 0
{DRIVER}Cpfd_up pfd_up 0 {{wire}}
Cpfd_upb pfd_upb 0 {{wire}}
Cpfd_dn pfd_dn 0 {{wire}}
Cpfd_dnb pfd_dnb 0 {{wire}}
Cup up 0 {{wire}}
Cupb upb 0 {{wire}}
Cdn dn 0 {{wire}}
Cdnb dnb 0 {{wire}}
"""


def difference_block():
    """The main arrays' up less down current at each code, from one operating point with up held
    on and one with down held on, echoed under the pass's tag. The pump's current into vctrl
    flows on through vmeter, so i(vmeter) is the up current, and less the down current."""
    lines = []
    for code in CODES:
        lines += code_lines(code) + ["alter vup dc = 0", "alter vdn dc = supply", "op", "let held_up = i(vmeter)",
                                     "set up_plot = $curplot", "alter vup dc = supply", "alter vdn dc = 0", "op",
                                     "let difference = {$up_plot}.held_up + i(vmeter)",
                                     f"set name = difference_{{$tag}}_c{code}", 'echo "$name = $&difference"',
                                     "set down_plot = $curplot", "setplot $figures", "destroy $up_plot",
                                     "destroy $down_plot"]
    return lines


def step_lines(code, name):
    """The step at one code with the switches off, written to name.txt."""
    return (code_lines(code) + ["alter vup dc = supply", "alter vdn dc = supply",
                                f"tran 2p {STOP_NS}n 0 20p",
                                f"wrdata {name}.txt v(xcp.dump) v(xcp.rep) v(vctrl)", "set step_plot = $curplot",
                                "setplot $figures", "destroy $step_plot"])


def control(names, seeds, picked=None):
    """The seed loop for the arrays' difference, or the steps of the picked (code, seed) pairs."""
    lines = ["option noinit", "let supply = @vdd[dc]", "set wr_singlescale", "set wr_vecnames"]
    if picked is None:
        lines += pfdcp.seed_loop(names, seeds, difference_block)
    else:
        lines += ["setplot new", "set figures = $curplot"]
        for code in CODES:
            lines += [f"alter @{name}[delvtrand] = 0" for name in names] + step_lines(code, f"step_nominal_c{code}")
        for code, seed in picked:
            lines += [f"setseed {seed}"] + pfdcp.offset_lines(names) + step_lines(code, f"step_s{seed}_c{code}")
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


# Figures

def strongest(differences, count=PICKED):
    """The count seeds with the largest up-less-down difference, largest first."""
    if count < 1 or len(differences) < count:
        raise ValueError(f"{len(differences)} seeds, fewer than the {count} to pick")
    values = np.array([differences[seed] for seed in differences], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a difference is NaN or infinite")
    return sorted(differences, key=lambda seed: -differences[seed])[:count]


def step_response(time, signal, start, end, step, tolerance=TOLERANCE_V):
    """(overshoot as a share of the step, settling time) of signal after a step of the given sign at start.

    The final level is the signal at end, and the settling time runs from start to the last
    moment the signal lies further than tolerance from it."""
    time = measure._increasing(time, "time")
    signal = measure._vector(signal, "signal")
    if len(time) != len(signal):
        raise ValueError("time and signal differ in length")
    if not time[0] <= start < end <= time[-1]:
        raise ValueError("the step's window lies outside the run")
    if step == 0:
        raise ValueError("a step of zero has no overshoot")
    inside = (time >= start) & (time <= end)
    final = float(np.interp(end, time, signal))
    beyond = (signal[inside] - final) * np.sign(step)
    overshoot = max(float(beyond.max()), 0.0) / abs(step)
    away = np.flatnonzero(np.abs(signal[inside] - final) > tolerance)
    if not away.size:
        raise ValueError("the signal never left the tolerance band, so it took no step")
    last = away[-1]
    times, values = time[inside], np.abs(signal[inside] - final) - tolerance
    if last + 1 < len(times):
        fraction = values[last] / (values[last] - values[last + 1])
        settled = times[last] + fraction * (times[last + 1] - times[last])
    else:
        settled = times[last]
    return overshoot, settled - start


def figures_of(path):
    """Overshoot and settling of the follower (dump) and the amplifier (rep) over both steps."""
    time, dump, rep, _ = measure.read_columns(path, 4)
    found = {}
    for name, signal in (("follower", dump), ("amplifier", rep)):
        responses = [step_response(time, signal, FALL_NS * 1e-9, (RISE_NS - JUDGE_LEAD_NS) * 1e-9, -STEP_V),
                     step_response(time, signal, RISE_NS * 1e-9, (STOP_NS - JUDGE_LEAD_NS) * 1e-9, STEP_V)]
        found[f"{name}_overshoot_pct"] = 100 * max(response[0] for response in responses)
        found[f"{name}_settle_ns"] = 1e9 * max(response[1] for response in responses)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float, default=-40.0)
    parser.add_argument("--seeds", type=int, default=len(pfdcp.SEEDS))
    parser.add_argument("--out", help="run folder, build/follower/CORNER_TEMP unless given")
    arguments = parser.parse_args()
    folder = arguments.out or ROOT / "build" / "follower" / f"{arguments.corner}_{arguments.temp:g}"
    context = Context(folder=folder, corner=arguments.corner, overrides={"temp": arguments.temp})
    seeds = pfdcp.SEEDS[:arguments.seeds]
    names = pfdcp.devices(context.netlist.read_text(), pfdcp.CELLS)

    values = context.run("follower_seeds", circuit() + control(names, seeds))
    pfdcp.check_offsets(values, ["nominal"] + [f"s{seed}" for seed in seeds])
    picked = []
    for code in CODES:
        try:
            differences = {seed: values[f"difference_s{seed}_c{code}"] for seed in seeds}
        except KeyError as missing:
            raise SimulationError(f"no figure {missing.args[0]} in the run") from None
        picked += [(code, seed) for seed in strongest(differences)]

    context.run("follower_steps", circuit() + control(names, seeds, picked))
    rows = []
    for code, seed in [(code, "nominal") for code in CODES] + picked:
        tag = seed if seed == "nominal" else f"s{seed}"
        difference = values[f"difference_{tag}_c{code}"]
        row = {"code": code, "pass": tag, "difference_ua": difference * 1e6,
               **figures_of(context.folder / f"step_{tag}_c{code}.txt")}
        rows.append(row)
        print(" ".join(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}" for key, value in row.items()))
    with open(context.folder / "follower_steps.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"follower_overshoot_worst_pct = {max(row['follower_overshoot_pct'] for row in rows):.4g}")
    print(f"follower_settle_worst_ns = {max(row['follower_settle_ns'] for row in rows):.4g}")
    print(f"cpu_s = {cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"follower bench failed: {error}", file=sys.stderr)
        sys.exit(1)
