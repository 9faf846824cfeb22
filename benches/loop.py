"""Loop bench: the settling run from the preset with a phase step, then ten reference cycles on transistors."""

import argparse
import math
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import vco
from loupe_lock import measure, model
from loupe_lock.model import pump_code
from loupe_lock.spice import ROOT, Context, SimulationError, cpu_seconds

REFERENCE_HZ = model.REFERENCE_HZ
PERIOD_S = 1 / REFERENCE_HZ
RATIO = 16
PRESET = 0.42
BIAS_WAIT_NS = 300
FIRST_REF_NS = 0.5
TRANSISTOR_SETTLE_NS = 800
WORKERS = 2

# settling run from the preset
# pre holds vctrl and the C1 node at the preset from the operating point until acquire. The run
# starts as the controller does: the enabling reference edge comes at ACQUIRE_NS or just after,
# cp_en rises and pre and fast fall ENABLE_DELAY_PS after it, so the PFD misses that edge, and
# the counter, released by the same edge, gives its first feedback edge at the early end of its
# release window, N - 2 ring cycles and the divider's delay later. The first counted edge is the
# next reference edge, which that feedback leads.
ACQUIRE_NS = 10
# the controller's clock to output and its wire
ENABLE_DELAY_PS = 50.0

# step control of the settling run
# Steps of up to 40 ps between clock edges, with a chain of breakpoints 16 ps apart from 80 ps
# ahead of each edge to 112 ps after it (step_marks). Gear damps the stiff driver nodes over the long steps, and
# gave the trapezoidal run's figures within 0.2 ps at tt. The feedback's own chain is held off
# while its edges lie within 20 ps of the reference's, since the reference's chain covers them.
SETTLING_STEP_PS = 40
SETTLING_METHOD = "gear"
# At ff (-40 C) Newton fails within 20 ps of a reference or feedback edge under the default
# tolerances, often on the reference driver's middle node, and the step collapses. Only the
# tighter reltol carried a whole ff run.
SETTLING_TOLERANCES = "reltol=1e-4 abstol=1e-13 vntol=1e-7"
MARK_LEAD_PS = 80
MARK_SPACE_PS = 16
MARK_GATE_PS = 20
TABLE_STEP_V = 0.01

# the start's figures: vctrl's lowest level over the first START_CYCLES cycles, and when the
# replica comes back within REPLICA_MV of vctrl, sampled QUIET_LEAD_NS before reference edges
START_CYCLES = 40
REPLICA_MV = 2.0
QUIET_LEAD_NS = 1.0

# settled judgement and the run's length
LOCK_CYCLES = 32
# the controller's lock detector, at its register defaults
DETECTOR_WINDOW = 32
DETECTOR_LAG = 3
DETECTOR_SYNC = 2
WINDOWS_TO_LOCK = 4
WIDE_LOCK = 2
WIDE_LOSS = 16
LOSS_THRESHOLD = 4
SETTLED_PS = 1.5
# The step waits 1.2 times the model's settling. The runs settled at 1.02, 0.93 and 0.95 of the
# model's time at tt, ss and ff on the pump with double slices, and the margin leaves about 33
# cycles past the settled window at tt and 22 at ff. ss stays at the 300-cycle cap. Before the
# follower the ff run's slow tail outlasted 1.1 times the model's.
SETTLE_MARGIN = 1.2
MODEL_CYCLES = 500
SHORTEST_SETTLING_CYCLES = 64
LONGEST_SETTLING_CYCLES = 300
SETTLED_GUARD_CYCLES = 8

# phase step after settling
# The step ramps in while fb is low, from 1 ns to 0.6 ns before the reference edge that first
# sees it, so that a step of up to about 0.8 ns moves the next rising edge without a glitch.
STEP_PS = 300.0
STEP_LEAD_NS = 1.0
STEP_RAMP_NS = 0.4
RESPONSE_CYCLES = 40

# lock band's tuning
# The tuning is measured on the model bench's control range alone, since vctrl stays within 0.26
# to 0.41 V in the settling runs. Its windows are sized from the band's preset frequency, at 0.91
# to 0.93 of which it runs at 0.15 V, and a window too short for its edges is run again twice as
# long.
TUNING_FLOOR = 0.7

# in-lock transistor runs
FIT_VOLTS = np.linspace(0.15, 0.55, 6)
TRANSISTOR_CYCLES = 12
FILTER_C1 = 17e-12
FILTER_C2 = 0.7e-12
WARMUP_NS = 2
FREE_SPARE_NS = 1.0
# The in-lock run starts with the feedback this late, far past the few ps by which the transistor
# ring and the pump's zero-charge point differ from the model's, so that the comparison with the
# model reads the loop's gain (design review, case P3).
OFFSET_PS = 200.0
# The next feedback edge is foretold from the ring's last RING_PERIODS periods, which lie within
# RING_SPAN_NS of the edge while the ring runs faster than 260 ps a period.
RING_PERIODS = 4
RING_SPAN_NS = 1.3
# The correction's sign is judged on cycles whose phase error exceeds the static phase error
# limit, since the pump's own zero-charge offset can stand anywhere inside it.
SIGN_THRESHOLD_PS = 15.0

NODE_LEVEL = re.compile(r"^(?:v\()?([a-z]\w*(?:\.\w+)*)\)? = ([-+0-9.eE]+)$", re.M)
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def level(name, high):
    """A static control line, driven by an inverter whose input is tied to the opposite rail."""
    return f"x{name} vdd 0 {'0' if high else 'vdd'} {name} logic_driver\n"


def step(name, at_ns, rising):
    """A control line that switches once, after the supply ramp, through an inverter."""
    before, after = ("{vdd}", "0") if rising else ("0", "{vdd}")
    return (f"v{name} {name}_in 0 pwl(0 {before} {at_ns}n {before} {at_ns + 0.02:g}n {after})\n"
            f"x{name} vdd 0 {name}_in {name} logic_driver\n")


def controls(band, code, msel, pre_ns, fast_ns, enable_ns, hold_ns=None):
    """The codes and enables that the controller holds; pre and fast fall, the pump starts and the
    counter's hold falls at the given times.

    A time of None holds that line low from the start."""
    lines = [level("bias_en", True), level("vco_en", True)]
    lines += [level(f"band{bit}", band >> bit & 1) for bit in range(4)]
    lines += [level(f"icp{bit}", code >> bit & 1) for bit in range(4)]
    lines += [level(f"msel{bit}", msel >> bit & 1) for bit in range(2)]
    lines += [step("div_hold", hold_ns, False) if hold_ns else level("div_hold", False)]
    lines += [step("pre", pre_ns, False) if pre_ns else level("pre", False)]
    lines += [step("fast", fast_ns, False) if fast_ns else level("fast", False), step("cp_en", enable_ns, True)]
    return "".join(lines)


def reference(first_ns):
    """250 MHz reference with 20 ps edges, through two inverters as its on-chip driver."""
    return (f"vref ref_in 0 pulse(0 {{vdd}} {first_ns:.6f}n 20p 20p 1.98n 4n)\n"
            "xref_driver vdd 0 ref_in ref clock_driver\n")


DRIVER = """.subckt logic_driver vdd vss in out
Nn out in vss vss nmos_lvt l=21n nfin=1
Np out in vdd vdd pmos_lvt l=21n nfin=1
Cout out vss {wire}
.ends
* The lock window's input gate and its inverter, as the settling run's load on the PFD's outputs.
* The whole window cell doubled that run's CPU, and its wide output goes nowhere there; the
* window bench and the in-lock run carry it whole.
.subckt window_input vdd vss up dn
Npidle1 idle_stack up vdd vdd pmos_lvt l=21n nfin=2
Npidle2 idle dn idle_stack vdd pmos_lvt l=21n nfin=2
Nnidle1 idle up vss vss nmos_lvt l=21n nfin=1
Nnidle2 idle dn vss vss nmos_lvt l=21n nfin=1
Cidle idle vss {wire}
Cidle_stack idle_stack vss {wire}
Nppulse pulse idle vdd vdd pmos_slvt l=21n nfin=2
Nnpulse pulse idle vss vss nmos_slvt l=21n nfin=2
Cpulse pulse vss {wire}
.ends
.subckt clock_driver vdd vss in out
Nn1 mid in vss vss nmos_lvt l=21n nfin=2
Np1 mid in vdd vdd pmos_lvt l=21n nfin=2
Nn2 out mid vss vss nmos_lvt l=21n nfin=2
Np2 out mid vdd vdd pmos_lvt l=21n nfin=2
Cin in vss {wire}
Cmid mid vss {wire}
Cout out vss {wire}
.ends
"""


# Preset and band search

def preset_level(context):
    """The filter cell's preset level: vctrl with pre high and nothing else on the filter."""
    figures = context.run("preset_level", f"""vdd vdd 0 {{vdd}}
{level("en", False)}{level("pre", True)}
xfilter vdd 0 en vctrl pre filter
{DRIVER}.nodeset v(pre)={{vdd}} v(en)=0
.control
op
let preset_v = v(vctrl)
print preset_v
.endc
""")
    return figures["preset_v"]


def search_band(context, preset, target):
    """Binary search over the band bits at the preset, keeping a bit while the ring is at most the target.

    Returns the band and its frequency at the preset (None for band 0, which no trial runs)."""
    band, found = 0, {}
    for bit in (8, 4, 2, 1):
        found[band | bit] = vco.frequency(context, band | bit, preset)
        if found[band | bit] <= target:
            band |= bit
    return band, found.get(band)


def every_band(parameters):
    """The parameters with a tuning row for every band number.

    The model indexes its tuning by band, while a bench that measures only its own bands gets one
    row each (named in notes["bands"]). The rows of bands not measured repeat the nearest one
    measured, and nothing here reads them."""
    measured = parameters.notes.get("bands")
    if measured is None or parameters.search.bands == model.BANDS and list(measured) == list(range(model.BANDS)):
        return parameters
    if len(measured) != parameters.search.bands:
        raise ValueError(f"notes name {len(measured)} bands for {parameters.search.bands} tuning rows")
    rows = [int(np.argmin(np.abs(np.asarray(measured) - band))) for band in range(model.BANDS)]
    data = parameters.to_dict()
    for name in ("search", "lock"):
        data[name]["hertz"] = [data[name]["hertz"][row] for row in rows]
    data["notes"] = dict(data["notes"], bands=list(range(model.BANDS)), measured_bands=list(measured))
    return model.Parameters.from_dict(data)


# Settling run: timing

def feedback_period(parameters, band, vctrl):
    return RATIO / float(parameters.search.frequency(band, vctrl))


def start_timing(parameters, band, preset_v):
    """The enabling reference edge, acquire and the first counted reference edge (s), with the
    fitted feedback's first edge at the early end of the counter's release window after the
    enabling edge.

    Until acquire the fitted ring runs at its search tuning at the preset, so its feedback rises
    at (k + 1/4) periods from time zero."""
    period = feedback_period(parameters, band, preset_v)
    frequency = float(parameters.search.frequency(band, preset_v))
    release = (RATIO * (1 - model.Loop.earliest_release(RATIO))) / frequency + parameters.divider_delay_s
    earliest = ACQUIRE_NS * 1e-9 + release
    feedback = (math.ceil(earliest / period - 0.25) + 0.25) * period
    enable = feedback - release
    return {"enable_s": enable, "acquire_s": enable + ENABLE_DELAY_PS * 1e-12, "first_s": enable + PERIOD_S,
            "start_error_s": feedback - enable - PERIOD_S}


def model_errors(parameters, band, code, preset_v, cycles):
    """Phase error of the time-domain model at each counted reference edge, started as the run is:
    from the enabling edge, which the PFD misses, with the counter released at its earliest."""
    loop = model.Loop(parameters, RATIO, vctrl=preset_v, phase=model.Loop.earliest_release(RATIO))
    settings = {"vco_en": 1, "cp_en": 1, "pre": 0, "fast": 0, "band": band, "icp": code}
    edges = []
    for cycle in range(cycles + 2):
        edges += [cycle * PERIOD_S + edge for edge in loop.period(settings)]
    return cycle_errors(PERIOD_S * np.arange(1, cycles + 1), np.asarray(edges))


def plan(parameters, band, code, preset_v):
    """Times of the settling run, with the step SETTLE_MARGIN times later than the model settles, plus the judged cycles."""
    settle = settled_cycle(model_errors(parameters, band, code, preset_v, MODEL_CYCLES))
    model_settle = MODEL_CYCLES if settle is None else settle
    cycles = math.ceil(SETTLE_MARGIN * model_settle) + LOCK_CYCLES
    cycles = min(max(cycles, SHORTEST_SETTLING_CYCLES), LONGEST_SETTLING_CYCLES)
    # the cap never opens the judged window before the model has settled
    cycles = max(cycles, model_settle + LOCK_CYCLES + SETTLED_GUARD_CYCLES)
    start = start_timing(parameters, band, preset_v)
    return run_times(start["first_s"], cycles) | start | {"model_settle_cycles": model_settle}


def run_times(first_s, step_cycle):
    """First reference edge, the step's reference edge, the start of its ramp, and the stop."""
    step_edge = first_s + step_cycle * PERIOD_S
    return {"first_s": first_s, "step_cycle": step_cycle, "step_edge_s": step_edge,
            "step_at_s": step_edge - STEP_LEAD_NS * 1e-9, "stop_s": step_edge + (RESPONSE_CYCLES - 0.5) * PERIOD_S}


def agreement(run, model_response):
    """model_error_pct of a step response, and where each response turns."""
    return {"model_error_pct": model.model_error_pct(run, model_response, STEP_PS * 1e-12),
            "response_undershoot_ps": float(np.min(run)) * 1e12, "model_undershoot_ps": float(np.min(model_response)) * 1e12,
            "response_cycle1_ps": float(run[1]) * 1e12, "model_cycle1_ps": float(model_response[1]) * 1e12}


# Settling run: deck

def table(volts, values):
    pairs = ", ".join(f"{v:.4f}, {value:.9g}" for v, value in zip(volts, values))
    return f"pwl(v(vctrl), {pairs})"


def tune_source(parameters, band, acquire_s):
    """The ring's frequency less fnom in GHz against vctrl, moving from search to lock after acquire."""
    volts = np.arange(0, parameters.vdd + TABLE_STEP_V / 2, TABLE_STEP_V)
    target = RATIO * REFERENCE_HZ
    search = table(volts, (parameters.search.frequency(band, volts) - target) / 1e9)
    lock = table(volts, (parameters.lock.frequency(band, volts) - target) / 1e9)
    return (f"Btune tune 0 V={lock} +\n+ ({search} - {lock}) *\n"
            f"+ exp(-max(time - {acquire_s:.12g}, 0)/{parameters.line_tau_s:.6g})\n")


def ring_line(timing):
    pstep = STEP_PS * 1e-12 * REFERENCE_HZ
    return (f"xring vdd 0 tune ring_out fb_ring fb_early ring_model params: fnom={RATIO * REFERENCE_HZ:g} ratio={RATIO} "
            f"lead={MARK_LEAD_PS}p tstep={timing['step_at_s']:.9g} pstep={pstep:.9g} ramp={STEP_RAMP_NS}n\n")


def feedback_marks(timing):
    """The fitted feedback's early copy, held low while its edges lie within MARK_GATE_PS of the reference's.

    The reference's chain of marks then covers both edges, and the run takes half the points in lock."""
    lead = f"(time + {MARK_LEAD_PS}p)"
    feedback = (f"({RATIO * REFERENCE_HZ:g}*{lead} + v(xring.phase))/{RATIO} - 0.25 - "
                f"{STEP_PS * 1e-12 * REFERENCE_HZ:.9g}*min(max(({lead} - {timing['step_at_s']:.9g})/{STEP_RAMP_NS}n, 0), 1)")
    reference = f"{REFERENCE_HZ:g}*({lead} - {timing['first_s']:.12g})"
    gap = f"({feedback} - {reference})"
    # Before the reference starts the feedback keeps its own marks.
    early = "" if "enable_s" not in timing else f" + ({lead} < {timing['enable_s'] - PERIOD_S / 4:.12g})"
    return (f"Bfb_marks fb_marks 0 V=v(fb_early)*min(1, (abs({gap} - floor({gap} + 0.5)) > "
            f"{MARK_GATE_PS * 1e-12 * REFERENCE_HZ:.6g}){early})\n")


def clock_source(name, first_s, lead_ps=0.0, start_s=None):
    """A 250 MHz clock rising at first_s and every period, with edges of about 20 ps, lead_ps early.

    With start_s the clock is held low before start_s, which must fall where it is low."""
    gate = "" if start_s is None else f"*(time + {lead_ps:g}p > {start_s:.12g})"
    return (f"B{name} {name} 0 V={{vdd}}/2*(1 + tanh(70*sin(2*pi*{REFERENCE_HZ:g}*"
            f"(time + {lead_ps:g}p - {first_s:.12g})))){gate}\n")


def control_step(name, at_ns, rising, lead_ps=0.0):
    """An input that switches once at at_ns with a 10 ps tanh edge, lead_ps early."""
    sign = "+" if rising else "-"
    return f"B{name} {name} 0 V={{vdd}}/2*(1 {sign} tanh((time + {lead_ps:g}p - {at_ns:.6f}n)/10p))\n"


def settling_deck(parameters, band, code, preset_v, timing, behavioural=()):
    """Transistor bias, PFD, pump and filter around the fitted ring and dividers, from the preset.

    pre holds vctrl and the C1 node at the preset from the operating point on, and pre and
    fast fall and the pump starts at acquire, as the controller does it."""
    pfd = ("xpfd vdd 0 cp_en ref fb up upb dn dnb pfd_model params: vlogic={vdd}" if "pfd" in behavioural
           else "xpfd vdd 0 cp_en ref fb up upb dn dnb pfd\nxwindow vdd 0 up dn window_input")
    cp = (f"xcp vdd 0 cp_en up dn vctrl cp_model params: icp={5e-6 * code:g}" if "cp" in behavioural
          else "xcp vdd 0 cp_en up upb dn dnb icp3 icp2 icp1 icp0 ibn vctrl cp")
    loop_filter = "filter_model" if "filter" in behavioural else "filter"
    lines = [level("bias_en", True)]
    lines += [level(f"icp{bit}", code >> bit & 1) for bit in range(4)]
    acquire_ns = timing["acquire_s"] * 1e9
    lines += [control_step("pre_in", acquire_ns, True), "xpre vdd 0 pre_in pre logic_driver\n",
              control_step("cp_en_in", acquire_ns, False), "xcp_en vdd 0 cp_en_in cp_en logic_driver\n"]
    # The reference starts a quarter period before the enabling edge, in its low half, so that no
    # edge comes in the run's first picoseconds, where one stopped the run at ss.
    quiet = timing["enable_s"] - PERIOD_S / 4
    marks = [clock_source("ref_early", timing["first_s"], MARK_LEAD_PS, quiet), feedback_marks(timing),
             control_step("acquire_early", acquire_ns, True, MARK_LEAD_PS)]
    marks += [f"x{name}_marks {node} step_marks params: level={{vdd/2}} space={MARK_SPACE_PS}p\n"
              for name, node in (("ref", "ref_early"), ("fb", "fb_marks"), ("acquire", "acquire_early"))]
    return f"""vdd vdd 0 {{vdd}}
.include {ROOT}/behavioural/models.sp
{clock_source("ref_in", timing["first_s"], start_s=quiet)}xref_driver vdd 0 ref_in ref clock_driver
{"".join(lines)}xbias vdd 0 bias_en ibn ibp bias
{pfd}
{cp}
xfilter vdd 0 cp_en vctrl pre {loop_filter}
{tune_source(parameters, band, timing["acquire_s"])}{ring_line(timing)}xfb_driver vdd 0 fb_ring fb clock_driver
{"".join(marks)}{DRIVER}
Cibn ibn 0 {{wire}}
Cup up 0 {{wire}}
Cdn dn 0 {{wire}}
Cupb upb 0 {{wire}}
Cdnb dnb 0 {{wire}}
.options method={SETTLING_METHOD} {SETTLING_TOLERANCES}
.tran 1p {timing['stop_s'] * 1e9:.4f}n 0 {SETTLING_STEP_PS}p
.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata settling.txt v(ref) v(fb) v(vctrl) v(xring.phase) {"v(vctrl)" if "cp" in behavioural else "v(xcp.rep)"}
.endc
"""


# Settling run: judgement

def rising(time, volts, level, after=0.0):
    edges = measure.crossings(time, volts, level, "rise")
    return edges[edges > after]


def cycle_errors(reference_edges, feedback_edges):
    """Feedback edge less reference edge for each reference edge, NaN where no single feedback edge lies within half a period."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if len(reference_edges) == 0:
        raise ValueError("no reference edge to pair")
    errors = np.full(len(reference_edges), np.nan)
    for index, edge in enumerate(reference_edges):
        near = feedback_edges[np.abs(feedback_edges - edge) < PERIOD_S / 2]
        if len(near) == 1:
            errors[index] = near[0] - edge
    return errors


def settled_cycle(errors, tolerance=SETTLED_PS * 1e-12, count=LOCK_CYCLES):
    """First cycle from which every error stays within tolerance of the mean of the last count, or None.

    None means the run had not settled by its end: the last count cycles do not all lie within
    tolerance of their mean, or one of them has no feedback edge."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < count:
        raise ValueError(f"a settled judgement needs at least {count} cycles, not {len(errors)}")
    tail = errors[-count:]
    if np.isnan(tail).any():
        return None
    outside = np.flatnonzero(~(np.abs(errors - tail.mean()) <= tolerance))
    first = int(outside[-1]) + 1 if len(outside) else 0
    return first if first <= len(errors) - count else None


def reference_cycles(reference_edges, first_s, count):
    """The measured reference edges of cycles 0 to count - 1, cycle 0 being the one nearest first_s."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    start = int(np.argmin(np.abs(reference_edges - first_s)))
    if abs(reference_edges[start] - first_s) > PERIOD_S / 4:
        raise ValueError(f"no reference edge lies near {first_s * 1e9:.3f} ns")
    edges = reference_edges[start:start + count]
    if len(edges) < count:
        raise ValueError(f"the run holds {len(edges)} reference cycles from {first_s * 1e9:.3f} ns, not {count}")
    if np.any(np.abs(np.diff(edges) - PERIOD_S) > PERIOD_S / 100):
        raise ValueError("the reference edges are not one period apart")
    return edges


def window_counts(enabling_s, feedback_edges, windows):
    """Feedback edges in each detector window of 32 reference periods from the enabling edge."""
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    bounds = enabling_s + np.arange(windows + 1) * DETECTOR_WINDOW * PERIOD_S
    return np.histogram(feedback_edges, bins=bounds)[0]


def controller_lock(errors, counts, margin_s):
    """Where the controller's lock detector would declare lock on a run, and where it would lose it.

    errors[i] is the phase error at reference edge i + 1 after the enabling edge, NaN where no
    single feedback edge lies near it, and counts[k] the feedback edges of window k. Each cycle
    whose error passes margin_s, or that has no single feedback edge, is a wide pulse, which the
    detector sees DETECTOR_SYNC cycles later. Its windows open DETECTOR_LAG cycles after the
    enabling edge, and each sees the count of DETECTOR_LAG cycles before. Lock comes at the end of
    the first window that closes WINDOWS_TO_LOCK windows whose differences sum to at most one and
    two windows with at most WIDE_LOCK wide pulses. After it a window with WIDE_LOSS wide pulses,
    a running sum of two or a window off by LOSS_THRESHOLD is a loss. Both are cycles from the
    enabling edge, None where they did not come within the windows that the run closes."""
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if errors.ndim != 1 or len(errors) == 0:
        raise ValueError("the lock detector needs the run's phase errors")
    if margin_s is None or not margin_s > 0:
        raise ValueError(f"the lock window's margin must be positive, not {margin_s}")
    wide = np.isnan(errors) | (np.abs(np.nan_to_num(errors)) > margin_s)
    seen = np.zeros(len(errors) + 1 + DETECTOR_SYNC, dtype=int)
    seen[1 + DETECTOR_SYNC:] = wide
    windows = min(len(counts), (len(seen) - DETECTOR_LAG) // DETECTOR_WINDOW)
    differences = counts[:windows].astype(int) - DETECTOR_WINDOW
    lock = loss = None
    running = valid = 0
    last_wide = 0
    for window in range(windows):
        start = DETECTOR_LAG + window * DETECTOR_WINDOW
        end = start + DETECTOR_WINDOW
        wide_count = int(seen[start:end].sum())
        difference = int(differences[window])
        if lock is None:
            recent = differences[window + 1 - WINDOWS_TO_LOCK:window + 1] if valid + 1 >= WINDOWS_TO_LOCK else None
            if recent is not None and abs(int(recent.sum())) <= 1 and wide_count + last_wide <= WIDE_LOCK:
                lock = end
            else:
                valid += 1
        elif abs(running + difference) >= 2 or abs(difference) >= LOSS_THRESHOLD or wide_count >= WIDE_LOSS:
            loss = end
            break
        else:
            running += difference
        last_wide = wide_count
    return lock, loss


def step_response(errors, step_cycle, cycles, baseline):
    """Errors from the cycle whose reference edge first sees the step, less the settled baseline."""
    errors = np.asarray(errors, dtype=float)
    response = errors[step_cycle:step_cycle + cycles]
    if len(response) < cycles:
        raise ValueError(f"the run holds {len(response)} cycles of the step response, not {cycles}")
    if np.isnan(response).any():
        raise ValueError("a cycle of the step response has no single feedback edge")
    return response - baseline


def judge_settling(path, timing, vdd, margin_s):
    """Lock, static phase error, spur and the step response of the settling run.

    The run is settled when the LOCK_CYCLES cycles before the step all lie within SETTLED_PS of
    their mean, and locked when it has settled and the controller's lock detector, with the lock
    window's margin margin_s, would have declared lock before the step and kept it. The ring's
    edges for the spur come from the fitted ring's phase over those cycles."""
    time, ref, fb, vctrl, phase, replica = measure.read_columns(path, 6)
    cycles = timing["step_cycle"] + RESPONSE_CYCLES
    ref_edges = reference_cycles(rising(time, ref, vdd / 2, timing["enable_s"]), timing["first_s"], cycles)
    fb_edges = rising(time, fb, vdd / 2, timing["enable_s"])
    errors = cycle_errors(ref_edges, fb_edges)
    before = errors[:timing["step_cycle"]]
    settle = settled_cycle(before)
    window = before[-LOCK_CYCLES:]
    start, end = ref_edges[timing["step_cycle"] - LOCK_CYCLES], ref_edges[timing["step_cycle"] - 1]
    inside = (time >= start) & (time <= end)

    # the detector's windows that close by the step
    windows = (timing["step_cycle"] + 1 - DETECTOR_LAG) // DETECTOR_WINDOW
    counts = window_counts(timing["enable_s"], fb_edges, windows)
    lock, loss = controller_lock(before, counts, margin_s)
    held = lock is not None and loss is None
    figures = {"settling_locked": int(settle is not None and held), "settled": int(settle is not None),
               "controller_locked": int(held), "start_error_ps": errors[0] * 1e12,
               "peak_error_ps": np.nanmax(np.abs(before)) * 1e12,
               "vctrl_lock_v": float(np.mean(vctrl[inside])), "settling_cycles": timing["step_cycle"]}
    if lock is not None:
        figures["controller_lock_ns"] = lock * PERIOD_S * 1e9
    figures |= start_figures(time, vctrl, replica, ref_edges[:timing["step_cycle"]], timing["enable_s"])
    if settle is None or not held:
        return figures, ref_edges, errors, None
    cycles_done = RATIO * REFERENCE_HZ * time[inside] + phase[inside]
    ring_edges = np.interp(np.arange(np.ceil(cycles_done[0]), np.floor(cycles_done[-1])), cycles_done, time[inside])
    baseline = float(np.mean(window))
    figures |= {"settle_ns": settle * PERIOD_S * 1e9, "spe_ps": abs(baseline) * 1e12,
                "spe_signed_ps": baseline * 1e12, "spur_dbc": measure.spur_dbc(ring_edges, REFERENCE_HZ)}
    response = step_response(errors, timing["step_cycle"], RESPONSE_CYCLES, baseline)
    return figures, ref_edges, errors, response


def start_figures(time, vctrl, replica, ref_edges, enable_s, start_cycles=START_CYCLES):
    """vctrl's lowest level over the first start_cycles cycles, and the time from the enabling edge
    after which the replica stays within REPLICA_MV of vctrl, each sampled 1 ns before a
    reference edge, where the pump is quiet."""
    time, vctrl, replica = (np.asarray(values, dtype=float) for values in (time, vctrl, replica))
    early = (time >= enable_s) & (time <= enable_s + (start_cycles + 1) * PERIOD_S)
    if not early.any():
        raise ValueError("the run holds nothing after the enabling edge")
    quiet = np.asarray(ref_edges, dtype=float) - QUIET_LEAD_NS * 1e-9
    gap = np.abs(np.interp(quiet, time, replica) - np.interp(quiet, time, vctrl))
    outside = np.flatnonzero(gap > REPLICA_MV * 1e-3)
    if len(outside) and outside[-1] == len(gap) - 1:
        raise ValueError("the replica is not back at vctrl by the end of the judged cycles")
    recovered = quiet[outside[-1] + 1] if len(outside) else quiet[0]
    return {"start_vctrl_min_v": float(np.min(vctrl[early])), "replica_recovery_ns": (recovered - enable_s) * 1e9}


def settling_run(context, parameters, band, code, preset_v, timing, behavioural=()):
    started = clock.monotonic()
    context.run("settling", settling_deck(parameters, band, code, preset_v, timing, behavioural))
    return {"settling_cpu_s": analysis_seconds(context.folder / "settling.log"),
            "settling_wall_s": clock.monotonic() - started}


def analysis_seconds(log):
    """ngspice's own analysis time from a run's log."""
    match = ANALYSIS_TIME.search(log.read_text())
    if not match:
        raise SimulationError(f"{log.name} gives no analysis time")
    return float(match[1])


# In-lock transistor runs

def line_levels(context, band, vctrl, code):
    """Operating point of the bias and band lines and of the pump while off, from the bias, pump and ring cells alone.

    The whole top has no operating point at full supply when cold, because the dividers' dynamic
    nodes float with their clock held, so its short runs start these nodes from here instead of
    waiting the microseconds that the band line and the pump's bias take from zero."""
    bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in (3, 2, 1, 0))
    codes = " ".join("vdd" if code >> bit & 1 else "0" for bit in (3, 2, 1, 0))
    context.run("line_levels", f"""vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6f}
xbias vdd 0 vdd ibn ibp bias
xcp vdd 0 0 0 vdd 0 vdd {codes} ibn vctrl cp
xvco vdd 0 vdd vctrl {bits} ibn vdd ring tap vco
.ic v(xvco.n0)=0 v(xvco.n1)={{vdd}} v(xvco.n2)=0 v(xvco.n3)={{vdd}} v(xvco.n4)=0
* Without a guess on the lines the operating point of the bias cell's start-up and boost
* failed at tt ("trouble with node xbias.enb"). The levels at ss and ff move by under 1 uV.
.nodeset v(ibn)=0.4 v(xvco.vb)=0.4 v(xbias.enb)=0
.control
op
print v(ibn) v(xvco.vb)
print all
.endc
""")
    return node_levels((context.folder / "line_levels.log").read_text())


def node_levels(log):
    """The bias line, band line and every pump node from an operating point's printed vectors."""
    levels = {name: float(value) for name, value in NODE_LEVEL.findall(log)}
    if not {"ibn", "xvco.vb"} <= set(levels) or not any(name.startswith("xcp.") for name in levels):
        raise SimulationError("the operating point printed no levels for the bias line, band line and pump")
    return {name: value for name, value in levels.items() if name in ("ibn", "xvco.vb") or name.startswith("xcp.")}


def transistor_deck(band, code, vctrl, name, stop_ns, first_ref_ns=None, enable_ns=None, preset=False, ratio=RATIO,
                    measures="", lines=None, run="run\n"):
    """The whole analog top on transistors, from the preset or from vctrl, with the given band and code.

    The top has its own supply (vpll), so that its current is apart from the bench's drivers.
    measures are control lines that run after the transient, and run the lines that run it.
    From the preset the supply ramps up in 1 ns, and pre and fast stay high for BIAS_WAIT_NS, as
    in the controller's bias wait. The short runs start at full supply without an operating
    point (uic), from the levels of line_levels (bias line, band line, the pump while off), with
    the ring and dividers given a state. fast is low, as in lock, so the band line's low-pass
    holds its start. A supply ramp there would pull the band line down through its bypass before
    the logic is up."""
    enable = stop_ns + 1 if enable_ns is None else enable_ns
    first = stop_ns + 1 if first_ref_ns is None else first_ref_ns
    if preset:
        # As the controller starts: the counter held through the bias wait, then pre and fast
        # fall, cp_en rises and the counter is released ENABLE_DELAY_PS after the enabling
        # reference edge, which the PFD misses.
        supply, start_mode = "pwl(0 0 1n {vdd})", ""
        start = controls(band, code, ratio // 2 - 6, enable, enable, enable, hold_ns=enable)
    else:
        supply, start_mode = "{vdd}", " uic"
        start = controls(band, code, ratio // 2 - 6, None, None, enable)
        # Under uic a node without an .ic starts at zero in every capacitor's charge, the
        # supplies included, which would start the pump's compensation capacitor 0.7 V off.
        start += ".ic v(vdd)={vdd} v(pll_vdd)={vdd}\n"
        start += "".join(f".ic v(xpll.{name})={value:.6f}\n" for name, value in lines.items())
        start += ".ic v(xpll.xvco.n0)=0 v(xpll.xvco.n1)={vdd} v(xpll.xvco.n2)=0 v(xpll.xvco.n3)={vdd} v(xpll.xvco.n4)=0\n"
    start += f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xfilter.c1)={vctrl:.6f}\n"
    # The dividers have no reset, so they are given a state.
    start += (".ic v(xpll.xprescaler.q)=0 v(xpll.xcounter.q1)=0 v(xpll.xcounter.q2)=0 v(xpll.xcounter.q3)={vdd} "
              "v(xpll.xcounter.q4)=0 v(xpll.xcounter.th)={vdd}\n")
    return f"""vdd vdd 0 {supply}
vpll pll_vdd 0 {supply}
{reference(first)}{start}
{top_with_window_input()}
xpll pll_vdd 0 ref bias_en vco_en cp_en pre fast band3 band2 band1 band0 icp3 icp2 icp1 icp0 msel1 msel0 div_hold clk_out fb wide pll
Cload clk_out 0 50f
{DRIVER}* KLU gave the feedback edges of Sparse 1.3 to 0.01 ps at tt, in about 15 % less CPU.
.options method=trap klu
.tran 1p {stop_ns}n 0 2p{start_mode}
.control
set wr_singlescale
set wr_vecnames
{run}rusage time totiter traniter trantime
{measures}wrdata {name}.txt v(ref) v(fb) v(xpll.vctrl) v(xpll.ring) v(xpll.xfilter.c1)
.endc
"""


WINDOW_LINE = "xwindow vdd vss cp_en up dn wide lock_window"


def top_with_window_input():
    """The analog top's netlist with the lock window cell replaced by its input gate.

    With the whole window cell the in-lock run stopped with "timestep too small" at tt and ff
    (10.8 and 54.8 ns, 2 ps and 1.5 ps steps alike), and a copy of the cell cut down in turn put
    the stop in its two delay copies, while the window bench runs the cell whole at every corner.
    The input gate keeps the window's load on the PFD's outputs, and wide is held low."""
    text = (ROOT / "cells" / "pll.sp").read_text()
    if text.count(WINDOW_LINE) != 1:
        raise SimulationError("the analog top does not hold the lock window's instance line once")
    return text.replace(WINDOW_LINE, "xwindow vdd vss up dn window_input\nRwide wide vss 1meg")


def fitted_ring(volts, hertz, vmid=0.35):
    """Cubic of f(vctrl) about vmid."""
    c3, c2, c1, c0 = np.polyfit(np.asarray(volts) - vmid, hertz, 3)
    return {"fnom": RATIO * REFERENCE_HZ, "vmid": vmid, "c0": c0, "c1": c1, "c2": c2, "c3": c3, "ratio": RATIO}


def lock_estimate(ring, target):
    """Control voltage at which the fitted ring runs at the target, within the fitted range."""
    volts = np.linspace(FIT_VOLTS[0], FIT_VOLTS[-1], 2001)
    offset = volts - ring["vmid"]
    hertz = ring["c0"] + ring["c1"] * offset + ring["c2"] * offset ** 2 + ring["c3"] * offset ** 3
    if not hertz.min() <= target <= hertz.max():
        raise SimulationError(f"the band's fitted curve ({hertz.min() / 1e9:.3f} to {hertz.max() / 1e9:.3f} GHz) misses the target")
    return float(volts[np.argmin(np.abs(hertz - target))])


def lock_run(context, band, code, vctrl, name, tail_ns, ratio=RATIO, measures="", offset_ps=OFFSET_PS):
    """The whole top on transistors from vctrl, with the pump off until the feedback edges are known.

    One run: after the warm-up it pauses at each rising edge of the feedback. At the second, the
    pump's enable is set 1 ns later and the reference's first edge offset_ps ahead of the next
    feedback edge, foretold from the last four ring periods. The run stops tail_ns after that
    reference edge. Returns the run's printed figures, with free1_ns (the second feedback edge),
    enable_ns and first_ns."""
    period_ns = 1e9 / REFERENCE_HZ
    lines = line_levels(context, band, vctrl, code)
    # Two feedback edges come within two periods of the warm-up's end, as the ring runs within a
    # few percent of its target; FREE_SPARE_NS covers that.
    bound = WARMUP_NS + 3 * period_ns + FREE_SPARE_NS + tail_ns + 1
    figures = context.run(name, transistor_deck(band, code, vctrl, name, bound, ratio=ratio, measures=measures,
                                                 lines=lines, run=paused_start(ratio, tail_ns, offset_ps)))
    missing = {"free1", "enable_at", "first_ref", "stop_at"} - set(figures)
    if missing:
        raise SimulationError(f"{name} printed no {', '.join(sorted(missing))}")
    found = figures | {"free1_ns": figures["free1"] * 1e9, "enable_ns": figures["enable_at"] * 1e9,
                       "first_ns": figures["first_ref"] * 1e9}
    if "ring_start" in figures and "ring_end" in figures and figures["ring_end"] > figures["ring_start"]:
        found["ring_hz"] = RING_PERIODS / (figures["ring_end"] - figures["ring_start"])
    return found


def paused_start(ratio, tail_ns, offset_ps):
    """Control lines that run the short transistor deck, place the enable and the reference once two feedback edges have come, and stop it.

    ngspice pauses at each stop condition, where the sources are altered before it resumes."""
    return f"""let supply = @vdd[dc]
set supply_text = "$&supply"
let fb_level = supply/2
stop when time > {WARMUP_NS}n
run
delete all
let rises = 0
while rises < 2
  stop when v(fb) < $&fb_level
  resume
  delete all
  stop when v(fb) > $&fb_level
  resume
  delete all
  let rises = rises + 1
end
meas tran free1 when v(fb)=$&fb_level rise=2 td={WARMUP_NS}n
let ring_from = free1 - {RING_SPAN_NS}n
meas tran ring_start when v(xpll.ring)=$&fb_level rise=1 td=$&ring_from
meas tran ring_end when v(xpll.ring)=$&fb_level rise={RING_PERIODS + 1} td=$&ring_from
let enable_at = free1 + 1n
let enable_end = enable_at + 20p
let first_ref = free1 + {ratio}*(ring_end - ring_start)/{RING_PERIODS} - {offset_ps:g}p
let stop_at = first_ref + {tail_ns:g}n
print enable_at first_ref stop_at ring_start ring_end
alter @vcp_en[pwl] = [ 0 $supply_text $&enable_at $supply_text $&enable_end 0 ]
alter @vref[pulse] = [ 0 $supply_text $&first_ref 20p 20p 1.98n 4n ]
stop when time > $&stop_at
resume
delete all
"""


def lock_start(context, band, target):
    """The band's fitted ring and the control voltage at which it runs at target."""
    ring = fitted_ring(FIT_VOLTS, [vco.frequency(context, band, volts) for volts in FIT_VOLTS])
    return ring, lock_estimate(ring, target)


def judge_transistors(context, band, code, vctrl):
    """TRANSISTOR_CYCLES reference cycles on transistors from vctrl, feedback late by about OFFSET_PS:
    the count and the sign of each correction, and the run's errors and free-running ring for the
    model's comparison."""
    started = clock.monotonic()
    period_ns = 1e9 / REFERENCE_HZ
    run = lock_run(context, band, code, vctrl, "in_lock", TRANSISTOR_CYCLES * period_ns + 1)
    if "ring_hz" not in run:
        raise SimulationError("the in-lock run printed no free-running ring period")

    time, ref, fb, vctrl_wave, ring, c1_wave = measure.read_columns(context.folder / "in_lock.txt", 6)
    charge = FILTER_C2 * context.parameters["cscale"] * vctrl_wave + FILTER_C1 * context.parameters["cscale"] * c1_wave
    figures = transistor_figures(time, ref, fb, charge, ring, run["enable_ns"] * 1e-9, context.vdd)
    errors = transistor_errors(time, ref, fb, run["enable_ns"] * 1e-9, context.vdd)
    return figures | {"transistor_cpu_s": analysis_seconds(context.folder / "in_lock.log"),
                      "transistor_wall_s": clock.monotonic() - started, "transistor_ring_ghz": run["ring_hz"] / 1e9}, errors


def transistor_errors(time, ref, fb, enable, vdd):
    """Feedback less reference at each of the in-lock run's reference edges."""
    ref_edges = rising(time, ref, vdd / 2)[:TRANSISTOR_CYCLES]
    fb_edges = rising(time, fb, vdd / 2, enable)
    return measure.edge_errors(ref_edges, fb_edges[fb_edges < ref_edges[-1] + 0.5 / REFERENCE_HZ])


def model_transistor_errors(parameters, band, code, vctrl, start_error_s, ring_hz, static_error_s, cycles):
    """The model's errors over the in-lock run's cycles, started from its error and vctrl, with its
    free-running ring frequency and the pump's zero-charge offset."""
    loop = model.Loop(parameters, RATIO, vctrl=vctrl, enabled=True)
    loop.frequency_scale = ring_hz / float(parameters.search.frequency(band, vctrl))
    loop.phase = 1 - start_error_s * ring_hz / RATIO
    loop.static_error_s = static_error_s
    settings = {"vco_en": 1, "cp_en": 1, "pre": 0, "fast": 0, "band": band, "icp": code}
    edges = []
    for cycle in range(cycles + 1):
        edges += [cycle * PERIOD_S + edge for edge in loop.period(settings)]
    return cycle_errors(PERIOD_S * np.arange(cycles), np.asarray(edges))


def transistor_agreement(run_errors, model_errors):
    """model_error_transistor_pct: the largest difference over the run, in % of its starting error."""
    run_errors, model_errors = np.asarray(run_errors, dtype=float), np.asarray(model_errors, dtype=float)
    if np.isnan(run_errors).any() or np.isnan(model_errors).any():
        raise ValueError("a cycle of the in-lock run or of the model has no single feedback edge")
    return model.model_error_pct(run_errors, model_errors, run_errors[0])


def transistor_figures(time, ref, fb, charge, ring, enable, vdd):
    """Count and correction sign of the in-lock run, from the pump's enable on.

    Each feedback period must hold exactly RATIO ring periods, and the filter's charge must move
    from one reference cycle to the next with the sign of that cycle's phase error (feedback
    late, up). vctrl alone would not do: after each pulse C2 shares its charge with C1 for about
    5 ns, so vctrl falls between pulses that add charge."""
    ref_edges = rising(time, ref, vdd / 2)[:TRANSISTOR_CYCLES]
    fb_edges = rising(time, fb, vdd / 2, enable)
    fb_edges = fb_edges[fb_edges < ref_edges[-1] + 0.5 / REFERENCE_HZ]
    ring_edges = rising(time, ring, vdd / 2)
    errors = measure.edge_errors(ref_edges, fb_edges)
    counts = np.diff(np.searchsorted(ring_edges, fb_edges))
    before = np.interp(ref_edges - 0.5e-9, time, charge)
    deltas = np.diff(before)
    judged = np.abs(errors[:len(deltas)]) > SIGN_THRESHOLD_PS * 1e-12
    right_sign = np.sign(deltas[judged]) == np.sign(errors[:len(deltas)][judged])
    return {"count_ok": int(len(fb_edges) == len(ref_edges) == TRANSISTOR_CYCLES and bool(np.all(counts == RATIO))),
            "correction_ok": int(bool(judged.any()) and bool(np.all(right_sign))),
            "first_error_ps": errors[0] * 1e12, "last_error_ps": errors[-1] * 1e12, "ring_cycles_min": int(counts.min()),
            "ring_cycles_max": int(counts.max())}


# Plot

def plot(path, figures, settling_file, timing, ref_edges, errors, model_response):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    time, _, _, vctrl, _, _ = measure.read_columns(settling_file, 6)
    step_ns = timing["step_edge_s"] * 1e9
    judged = (ref_edges[timing["step_cycle"] - LOCK_CYCLES] * 1e9, ref_edges[timing["step_cycle"] - 1] * 1e9)
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(time * 1e9, vctrl, linewidth=0.6)
    upper.set_ylabel("vctrl (V)")
    lower.plot(ref_edges * 1e9, errors * 1e12, ".", markersize=2.5, label="settling run")
    if model_response is not None:
        after = ref_edges[timing["step_cycle"]:timing["step_cycle"] + len(model_response)]
        lower.plot(after * 1e9, (model_response + figures["spe_signed_ps"] * 1e-12) * 1e12, linewidth=0.9,
                   color="C1", label="model, same step")
    lower.axhline(0, color="0.6", linewidth=0.6)
    for axes in (upper, lower):
        axes.axvspan(*judged, color="0.92", zorder=0, label="judged" if axes is lower else None)
        axes.axvline(step_ns, color="0.5", linewidth=0.6, linestyle="--")
    lower.legend(loc="upper right", fontsize=8)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (ns)")
    upper.set_title(f"settling run from the preset at {figures['corner']} (schematic bias, PFD, pump, filter; fitted ring)\n"
                    f"N = {RATIO}, band {figures['band']}, pump code {figures['code']}, {STEP_PS:g} ps step", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# Bench

def transistor_settling(context, band, code):
    """The all-transistor run from the preset, timed."""
    started, cpu = clock.monotonic(), cpu_seconds()
    stop = BIAS_WAIT_NS + TRANSISTOR_SETTLE_NS
    # reference edges at FIRST_REF_NS and every period; the enabling edge is the first at or after
    # the bias wait, and the controller's lines switch ENABLE_DELAY_PS after it
    period_ns = 1e9 / REFERENCE_HZ
    enabling_ns = FIRST_REF_NS + math.ceil((BIAS_WAIT_NS - FIRST_REF_NS) / period_ns) * period_ns
    enable_ns = enabling_ns + ENABLE_DELAY_PS * 1e-3
    figures = context.run("transistor_settling", transistor_deck(band, code, PRESET * context.vdd, "transistor_settling", stop,
                                                                  FIRST_REF_NS, enable_ns, preset=True))
    time, ref, fb, vctrl, ring, _ = measure.read_columns(context.folder / "transistor_settling.txt", 6)
    # the first counted reference edge is the one after the enabling edge
    ref_edges = rising(time, ref, context.vdd / 2, enable_ns * 1e-9)
    fb_edges = rising(time, fb, context.vdd / 2, enable_ns * 1e-9)
    errors = measure.edge_errors(ref_edges, fb_edges)
    locked = settled_cycle(errors) is not None and abs(len(fb_edges) - len(ref_edges)) <= 1
    ring_edges = rising(time, ring, context.vdd / 2, time[-1] - LOCK_CYCLES / REFERENCE_HZ)
    print(f"transistor_locked = {int(locked)}\ntransistor_spe_ps = {abs(np.mean(errors[-LOCK_CYCLES:])) * 1e12:.4g}")
    print(f"transistor_spur_dbc = {measure.spur_dbc(ring_edges, REFERENCE_HZ):.4g}")
    print(f"cpu_s = {cpu_seconds() - cpu:.4g}\nwall_s = {clock.monotonic() - started:.4g}\ntime_points = {len(time)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run by hand; signoff sets it otherwise")
    parser.add_argument("--behavioural", default="", help="comma-separated blocks of the settling run to keep behavioural")
    parser.add_argument("--plot", help="PNG of the lock transient")
    parser.add_argument("--transistor-settling", action="store_true", help="the all-transistor settling run, timed")
    arguments = parser.parse_args()
    started = clock.monotonic()
    context = Context(corner=arguments.corner)

    # preset and search
    target = RATIO * REFERENCE_HZ
    preset_v = preset_level(context)
    band, preset_hz = search_band(context, preset_v, target)
    code = pump_code(band)
    print(f"band = {band}\ncode = {code}\npreset_v = {preset_v:.6g}")
    if arguments.transistor_settling:
        transistor_settling(context, band, code)
        return

    from benches.model import RANGE_VOLTS, measure_parameters

    figures = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        floor = None if preset_hz is None else TUNING_FLOOR * preset_hz
        measured = measure_parameters(context, bands=[band], codes=[code], pool=pool, figures=figures,
                                      volts=RANGE_VOLTS, floor_hz=floor, window=True)
        measured.save(context.folder / "loop_parameters.json")
        parameters = every_band(measured)
        timing = plan(parameters, band, code, preset_v)

        # The transistor ring's band line starts at its search level, so the short runs start
        # where the search tuning reaches the target.
        start = parameters.search.lock_point(band, target)
        if start is None:
            raise SimulationError(f"band {band}'s search tuning does not reach {target / 1e9:g} GHz")
        behavioural = [name for name in arguments.behavioural.split(",") if name]
        settling = pool.submit(settling_run, context, parameters, band, code, preset_v, timing, behavioural)
        transistors = pool.submit(judge_transistors, context, band, code, start)
        transistor_figures_found, transistor_run = transistors.result()
        figures |= settling.result() | transistor_figures_found

    settled, ref_edges, errors, response = judge_settling(context.folder / "settling.txt", timing, context.vdd,
                                                          parameters.window_margin_s)
    settled["window_margin_ps"] = parameters.window_margin_s * 1e12
    figures |= settled
    model_response = None
    if response is not None:
        model_response = model.phase_step_response(parameters, band, RATIO, settled["vctrl_lock_v"], STEP_PS * 1e-12,
                                                   RESPONSE_CYCLES)
        figures |= agreement(response, model_response)
        model_run = model_transistor_errors(parameters, band, code, start, transistor_run[0],
                                            transistor_figures_found["transistor_ring_ghz"] * 1e9,
                                            settled["spe_signed_ps"] * 1e-12, len(transistor_run))
        figures["model_error_transistor_pct"] = transistor_agreement(transistor_run, model_run)
    figures["locked"] = int(settled["settling_locked"] and figures["count_ok"] and figures["correction_ok"])
    figures |= {"model_settle_ns": timing["model_settle_cycles"] * PERIOD_S * 1e9, "step_ns": timing["step_edge_s"] * 1e9,
                "stop_ns": timing["stop_s"] * 1e9, "transistor_start_v": start, "model_preset_v": parameters.preset_v,
                "cpu_s": cpu_seconds(), "wall_s": clock.monotonic() - started}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        plot(arguments.plot, figures | {"corner": context.corner, "band": band, "code": code},
             context.folder / "settling.txt", timing, ref_edges, errors, model_response)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, ImportError) as error:
        sys.exit(f"loop bench: {error}")
