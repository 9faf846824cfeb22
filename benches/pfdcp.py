"""PFD and pump bench: the zero-charge offset at the lowest pump code over fixed mismatch seeds."""

import argparse
import csv
import re
import sys

import numpy as np

from benches.loop import DRIVER, level
from loupe_lock.spice import Context, SimulationError, cpu_seconds

# mismatch draw
# Every transistor instance of the cells under test gets its own threshold offset, drawn by
# ngspice's sgauss after setseed, in the order of the netlist.
SIGMA_V = 0.010
SEEDS = range(1, 31)
RMS_BAND = (0.8, 1.2)

CELLS = {"xbias": "bias", "xpfd": "pfd", "xcp": "cp"}
CODE = 4
LOCK_V = 0.35

# reference cycles of one run
# The pump is enabled at ENABLE_NS, one cycle after another the feedback edge comes OFFSETS_PS
# after the reference edge, and each cycle's charge is taken from 1 ns before its reference
# edge to 1 ns before the next.
PERIOD_NS = 4.0
ENABLE_NS = 0.2
FIRST_EDGE_NS = 2.0
OFFSETS_PS = (-20.0, 0.0, 20.0)
WINDOW_LEAD_NS = 1.0
EDGE_PS = 20.0
OFFSET_TOLERANCE_PS = 2.0

# step control
# Steps of up to 40 ps between the edges, and corners on the reference and enable sources that
# force time points near each edge, since a long step that lands on an edge, or on the PFD and
# pump still switching after it, makes Newton fail and ngspice then cuts the step until it gives
# up. Each segment is (from, to, spacing) in ps from its edge. In the nominal pass the pump's
# charge flows from 20 to 150 ps after the rising edges at ss, tt and ff, so the corners are 4 ps
# apart up to 200 ps and 20 ps apart on to 400 ps. A grid that ended 140 ps after the rising
# edges failed at ss, and one 20 ps apart from 40 ps after the falling edges, with steps of up
# to 100 ps, failed at tt. Every corner costs four or five time points, because ngspice cuts the
# step after a breakpoint to a tenth of the gap to the next one, so the grid is kept short.
# At tt, corners 1 ps apart up to 200 ps moved seed 1's zero-charge offset by 0.03 ps and the
# nominal pass's by 0.12 ps. The nominal pass is the most sensitive to where the time points
# fall, because its two edges meet exactly at zero offset. The enable's grid ends 200 ps after
# it. Without one the run stopped 44 ps after the enable on the reference driver's middle node.
# With every wire load doubled at ss, a falling edge's grid that ended at 80 ps stopped the run
# 94 ps after the last falling edge on that node; corners 20 ps apart on to 160 ps carried it,
# and left every pass at tt within 0.001 ps.
MAX_STEP_PS = 40
RISE_GRID = ((-40, 200, 4), (200, 400, 20))
FALL_GRID = ((-20, 80, 4), (80, 160, 20))
ENABLE_GRID = ((-20, 120, 4), (120, 200, 20))
METHOD = "trap"


# Instances

def _logical_lines(text):
    """Netlist lines lowercased, continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[$;]", raw.strip(), maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{subcircuit: ([transistor names], [(instance, subcircuit)])} of a netlist."""
    found, current = {}, None
    for line in _logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1]
            found[current] = ([], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise ValueError(".ends without a subcircuit")
            current = None
        elif current is None:
            continue
        elif tokens[0][0] == "n":
            found[current][0].append(tokens[0])
        elif tokens[0][0] == "x":
            body = tokens[:tokens.index("params:")] if "params:" in tokens else [t for t in tokens if "=" not in t]
            found[current][1].append((tokens[0], body[-1]))
        elif tokens[0][0] == "m":
            raise ValueError(f"{tokens[0]} in {current} is a MOSFET line, which takes no threshold offset here")
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return found


def devices(text, instances):
    """ngspice's names (n.xcp.xb0s1.xs1.npmain) of every transistor under the given instances.

    instances maps each top-level instance name to its subcircuit."""
    table = subcircuits(text)

    def expand(subcircuit, path, depth=0):
        if subcircuit not in table:
            raise ValueError(f"subcircuit {subcircuit} is not in the netlist")
        if depth > 20:
            raise ValueError(f"subcircuit {subcircuit} nests too deep")
        transistors, children = table[subcircuit]
        names = [f"n.{path}.{name}" for name in transistors]
        for child, inner in children:
            names += expand(inner, f"{path}.{child}", depth + 1)
        return names

    names = []
    for instance, subcircuit in instances.items():
        names += expand(subcircuit.lower(), instance.lower())
    if not names:
        raise ValueError("no transistor under the given instances")
    return names


def offset_lines(names, sigma=SIGMA_V):
    """Control lines that give each device its own offset, drawn after a setseed."""
    return [f"alter @{name}[delvtrand] = {sigma:g}*sgauss(0)" for name in names]


def readback_lines(names):
    """Control lines that read every device's offset back as offset_rms_mv."""
    return (["let offset_sumsq = 0"] + [f"let offset_sumsq = offset_sumsq + @{name}[delvtrand]^2" for name in names]
            + [f"let offset_rms_mv = 1000*sqrt(offset_sumsq/{len(names)})"])


def seed_loop(names, seeds, block, sigma=SIGMA_V):
    """A control-language loop over the seeds: setseed, the offsets, then block.

    The nominal pass comes first with every offset at zero. block takes the figures' tag
    (nominal, or s followed by the seed held in the variable tag) and must return to the plot
    named by the variable figures."""
    seeds = list(seeds)
    if not seeds or seeds != list(range(seeds[0], seeds[-1] + 1)) or seeds[0] < 1:
        raise ValueError("seeds must be a run of consecutive whole numbers from 1 up")
    zero = [f"alter @{name}[delvtrand] = 0" for name in names]
    report = readback_lines(names) + ["set name = offset_rms_mv_{$tag}", 'echo "$name = $&offset_rms_mv"']
    return (["setplot new", "set figures = $curplot", "set tag = nominal"] + zero + report + block()
            + [f"let seed = {seeds[0]}", f"while seed <= {seeds[-1]}", '  set tag = "s$&seed"', "  setseed $&seed"]
            + ["  " + line for line in offset_lines(names, sigma) + report + block()]
            + ["  let seed = seed + 1", "end"])


def check_offsets(values, tags, sigma=SIGMA_V):
    """The read-back offsets: zero in the nominal pass and near sigma rms in every seed."""
    for tag in tags:
        name = f"offset_rms_mv_{tag}"
        if name not in values:
            raise SimulationError(f"no read-back offsets for {tag}")
        rms = values[name] / 1e3
        if tag == "nominal" and rms != 0:
            raise SimulationError(f"the nominal pass holds offsets of {rms * 1e3:.3g} mV rms")
        if tag != "nominal" and not RMS_BAND[0] * sigma <= rms <= RMS_BAND[1] * sigma:
            raise SimulationError(f"{tag}: offsets of {rms * 1e3:.3g} mV rms, not near {sigma * 1e3:g} mV")


# Deck

def edge_times(offsets_ps=OFFSETS_PS):
    """Reference and feedback edges in seconds, one pair a cycle."""
    reference = [(FIRST_EDGE_NS + k * PERIOD_NS) * 1e-9 for k in range(len(offsets_ps))]
    return reference, [time + offset * 1e-12 for time, offset in zip(reference, offsets_ps)]


def clock_corners(edges, stop):
    """(s, share of vdd) corners of a clock input that rises at each edge and falls half a period later.

    The last corner is at stop, so that a grid of corners can run on past the last edge."""
    half = EDGE_PS * 0.5e-12
    corners = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + PERIOD_NS * 0.5e-9
        corners += [(edge - half, 0.0), (edge + half, 1.0), (fall - half, 1.0), (fall + half, 0.0)]
    return corners + [(stop, 0.0)]


def grid(edges, segments):
    """Times around each edge, one run of (from ps, to ps, spacing ps) a segment, ends included."""
    points = set()
    for start, end, space in segments:
        if space <= 0 or end < start:
            raise ValueError(f"grid segment {start} to {end} ps by {space} ps")
        points |= set(np.round(np.arange(start, end + space / 2, space), 6).tolist())
    return sorted({edge + point * 1e-12 for edge in edges for point in points})


def pwl(corners, extra=()):
    """A pwl source of the corners in shares of vdd, with extra corners on the same line."""
    times = np.round(np.array([time for time, _ in corners]) * 1e15) / 1e15
    shares = np.array([share for _, share in corners])
    if np.any(np.diff(times) <= 0):
        raise ValueError("pwl corners must rise in time")
    every = sorted(set(times.tolist()) | {round(t * 1e15) / 1e15 for t in extra if times[0] < t < times[-1]})
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {{vdd*{np.interp(t, times, shares):.6g}}}" for t in every) + ")"


def stop_s(cycles=len(OFFSETS_PS)):
    return (FIRST_EDGE_NS + cycles * PERIOD_NS - WINDOW_LEAD_NS) * 1e-9


def circuit(offsets_ps=OFFSETS_PS):
    """Bias, PFD and pump at the pump code, vctrl held at LOCK_V through the ammeter vcharge."""
    reference, feedback = edge_times(offsets_ps)
    falls = [edge + PERIOD_NS * 0.5e-9 for edge in reference]
    marks = grid(reference, RISE_GRID) + grid(falls, FALL_GRID)
    enable = [(0.0, 1.0), (ENABLE_NS * 1e-9, 1.0), (ENABLE_NS * 1e-9 + EDGE_PS * 1e-12, 0.0), (stop_s(), 0.0)]
    codes = "".join(level(f"icp{bit}", CODE >> bit & 1) for bit in range(4))
    return f"""vdd vdd 0 {{vdd}}

* clocks through matched drivers, the reference source carrying the step grid
vref ref_in 0 {pwl(clock_corners(reference, stop_s()), marks)}
vfb fb_in 0 {pwl(clock_corners(feedback, stop_s()))}
xref_driver vdd 0 ref_in ref clock_driver
xfb_driver vdd 0 fb_in fb clock_driver

* controller levels, and the enable after the operating point
{level("bias_en", True)}{codes}vcp_en cp_en_in 0 {pwl(enable, grid([ENABLE_NS * 1e-9], ENABLE_GRID))}
xcp_en vdd 0 cp_en_in cp_en logic_driver

xbias vdd 0 bias_en ibn ibp bias
xpfd vdd 0 cp_en ref fb up upb dn dnb pfd
xcp vdd 0 cp_en up upb dn dnb icp3 icp2 icp1 icp0 ibn vctrl cp

* vctrl held at the lock level; the pump's charge is the integral of i(vcharge)
vlock lock 0 {LOCK_V}
vcharge vctrl lock 0
{DRIVER}
Cibn ibn 0 {{wire}}
Cibp ibp 0 {{wire}}
Cup up 0 {{wire}}
Cupb upb 0 {{wire}}
Cdn dn 0 {{wire}}
Cdnb dnb 0 {{wire}}
.options method={METHOD}
"""


def cycle_block(vdd, cycles=len(OFFSETS_PS)):
    """One transient and each cycle's charge and measured offset, echoed under the tag."""
    reference, _ = edge_times([0.0] * cycles)
    half = vdd / 2
    lines = [f"tran 1p {stop_s(cycles):.6g} 0 {MAX_STEP_PS}p", "set run_plot = $curplot",
             "rusage totiter traniter tranpoints rejected trantime"]
    for cycle, edge in enumerate(reference, 1):
        start = edge - WINDOW_LEAD_NS * 1e-9
        lines += [f"meas tran charge{cycle} integ i(vcharge) from={start:.6g} to={start + PERIOD_NS * 1e-9:.6g}",
                  f"meas tran ref{cycle} when v(ref)={half:.6g} rise={cycle}",
                  f"meas tran fb{cycle} when v(fb)={half:.6g} rise={cycle}",
                  f"let offset{cycle} = fb{cycle} - ref{cycle}",
                  f"set name = charge_{{$tag}}_c{cycle}", f'echo "$name = $&charge{cycle}"',
                  f"set name = offset_{{$tag}}_c{cycle}", f'echo "$name = $&offset{cycle}"']
    return lines + ["setplot $figures", "destroy $run_plot"]


def control(names, vdd, seeds=SEEDS):
    lines = ["option noinit", "save v(ref) v(fb) i(vcharge)"] + seed_loop(names, seeds, lambda: cycle_block(vdd))
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


# Figures

def zero_charge_offset(offsets, charges):
    """Offset in seconds (feedback less reference) at which the charge per cycle is zero.

    The points are joined piecewise linearly, and beyond them the end segment is carried on."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or len(offsets) < 2:
        raise ValueError("the zero-charge offset needs two equal lists of at least two points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets or charges hold NaN or infinite values")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("two cycles share an offset")
    slopes = np.diff(charges) / np.diff(offsets)
    if np.any(slopes <= 0):
        raise ValueError("the charge does not rise with the feedback's lag")
    crossing = np.flatnonzero((charges[:-1] <= 0) & (charges[1:] >= 0))
    segment = crossing[0] if crossing.size else 0 if charges[0] > 0 else len(charges) - 2
    return float(offsets[segment] - charges[segment] / slopes[segment])


def worst_magnitude(values):
    """(largest magnitude, index of the value that has it)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise ValueError("the worst needs a list of finite values")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def three_sigma_magnitude(values):
    """|mean| + 3 sd over the seeds, the sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("mean + 3 sd needs at least two finite values")
    return float(abs(values.mean()) + 3 * values.std(ddof=1))


def smallest(values):
    """(smallest value, index of it)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise ValueError("the smallest needs a list of finite values")
    index = int(np.argmin(values))
    return float(values[index]), index


def cycles_of(values, tag, planned_ps=OFFSETS_PS):
    """(offsets, charges) of one pass from the run's figures, each offset near its plan."""
    offsets, charges = [], []
    for cycle, planned in enumerate(planned_ps, 1):
        try:
            offset, charge = values[f"offset_{tag}_c{cycle}"], values[f"charge_{tag}_c{cycle}"]
        except KeyError as missing:
            raise SimulationError(f"{tag}: no figure {missing.args[0]} in the run") from None
        if abs(offset * 1e12 - planned) > OFFSET_TOLERANCE_PS:
            raise SimulationError(f"{tag}: cycle {cycle} has its edges {offset * 1e12:.3f} ps apart, planned {planned:g} ps")
        offsets.append(offset)
        charges.append(charge)
    return offsets, charges


def figures(values, seeds=SEEDS):
    """The bench's figures and each pass's row, from the run's printed values."""
    tags = ["nominal"] + [f"s{seed}" for seed in seeds]
    check_offsets(values, tags)
    rows = []
    for tag in tags:
        offsets, charges = cycles_of(values, tag)
        try:
            spe = zero_charge_offset(offsets, charges)
        except ValueError as error:
            raise SimulationError(f"{tag}: {error}") from None
        slope = (charges[-1] - charges[0]) / (offsets[-1] - offsets[0])
        rows.append({"pass": tag, "spe_ps": spe * 1e12, "slope_ua": slope * 1e6,
                     "rms_mv": values[f"offset_rms_mv_{tag}"]})
    spread = np.array([row["spe_ps"] for row in rows[1:]])
    if len(spread) > 1 and np.ptp(spread) < 0.01:
        raise SimulationError("every seed gave the same offset, so the threshold offsets moved nothing")
    worst, index = worst_magnitude(spread)
    weakest, weakest_index = smallest([row["slope_ua"] for row in rows[1:]])
    return rows, {"spe_worst_ps": worst, "spe_worst_seed": list(seeds)[index],
                  "icp_nominal_ua": rows[0]["slope_ua"], "icp_weakest_ua": weakest,
                  "icp_weakest_seed": list(seeds)[weakest_index], "icp_weakest_share": weakest / rows[0]["slope_ua"],
                  "spe_mean_ps": float(spread.mean()),
                  "spe_sigma_ps": float(spread.std(ddof=1)) if len(spread) > 1 else 0.0,
                  "spe_3sd_ps": three_sigma_magnitude(spread),
                  "spe_nominal_ps": rows[0]["spe_ps"],
                  "icp_ua": float(np.mean([row["slope_ua"] for row in rows])),
                  "seeds": len(spread), "sigma_mv": SIGMA_V * 1e3, "code": CODE, "vctrl_v": LOCK_V}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run by hand; signoff sets it otherwise")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first N of the fixed seeds, for a quick run by hand")
    arguments = parser.parse_args()
    context = Context(corner=arguments.corner)
    seeds = SEEDS[:arguments.seeds]

    names = devices(context.netlist.read_text(), CELLS)
    body = circuit() + control(names, context.vdd, seeds)
    values = context.run("pfdcp", body)
    rows, found = figures(values, seeds)

    with open(context.folder / "pfdcp_seeds.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    found["devices"] = len(names)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
