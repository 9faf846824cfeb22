"""Decks of the jitter estimate: ring sensitivity, held-node device noise, pump, control path and edge paths."""

import re

import numpy as np

from benches import vco
from loupe_lock import measure, model, noise
from loupe_lock.spice import LEVEL, SimulationError, corner_table

# ring sensitivity run
# Every kick is a 2 ps triangle in a cycle of its own, KICK_SPACING cycles apart, and the phase
# of each moves on by 1 / KICKS of a cycle. The edge after a kick is left out of the fit, and the
# edge after that, the one before the next kick, is the kick's own measure of its step.
KICKS = 24
KICK_SPACING = 2
KICK_SETTLING_EDGES = 1
KICK_CHARGE_C = 0.1e-15
KICK_WIDTH_S = 2e-12
KICK_START_CYCLES = 4
KICK_TAIL_CYCLES = 4
STEPS_PER_CYCLE = 200
STAGES = 5

# held-node noise
# Every .noise deck leaves the solver at its default, Sparse 1.3, because .noise fails under KLU.
BIAS_POINTS = 16
NOISE_SWEEP = (10, 1e3, 1e10)
WHITE_HZ = 4e9

# edge paths: each stage's output, its pull devices, and the direction of its edge
PFD_PATH = (("ref", None, "rise"),
            ("xpfd.ra", ("pfd", "ra", ("Nnr1",)), "fall"),
            ("xpfd.rck", ("pfd", "rck", ("Npr2",)), "rise"),
            ("xpfd.u2", ("pfd", "u2", ("Nnuc1", "Nnuc2", "Nnuc3")), "fall"),
            ("xpfd.uq", ("pfd", "uq", ("Npue1",)), "rise"),
            ("xpfd.ui", ("pfd", "ui", ("Nnuo1",)), "fall"),
            ("up", ("pfd", "up", ("Npuo2",)), "rise"))
DIVIDER_PATH = (("src", None, "rise"),
                ("tap", ("vco", "tap", ("NTn2",)), "fall"),
                ("xprescaler.ck", ("prescaler", "ck", ("Np0",)), "rise"),
                ("xprescaler.y", ("prescaler", "y", ("Nn2", "Nn3")), "fall"),
                ("xprescaler.q", ("prescaler", "q", ("Np4",)), "rise"),
                ("half", ("prescaler", "out", ("Nn6",)), "fall"),
                ("xcounter.ck", ("counter", "ck", ("Npc",)), "rise"),
                ("xcounter.y1", ("counter", "y1", ("Nn12", "Nn13")), "fall"),
                ("xcounter.q1", ("counter", "q1", ("Np14",)), "rise"),
                ("xcounter.q1n", ("counter", "q1n", ("Nn16",)), "fall"),
                ("xcounter.pc", ("counter", "pc", ("Npk",)), "rise"),
                ("xcounter.y3", ("counter", "y3", ("Nn32", "Nn33")), "fall"),
                ("xcounter.q3", ("counter", "q3", ("Np34",)), "rise"),
                ("xcounter.q3n", ("counter", "q3n", ("Nn36",)), "fall"),
                ("fb", ("counter", "out", ("Npo",)), "rise"))
LONGEST_STAGE_S = 150e-12
# The first feedback edge, at about 2.7 ns, gives the same stage delays as the second to 1 fs.
DIVIDER_CYCLES = 20

RING_PULL_UP = ("RSp0", "NSp0a", "NSp0b", "NIp0")
RING_PULL_DOWN = ("NIn0", "NSn0b", "NSn0a", "RSn0")
RING_NODES = {"n4": "in", "n0": "out", "vp": "vp", "vn": "vn"}
RING_INSIDE = ("spr0", "sp0a", "sp0", "sn0", "sn0a", "snr0")
HELD_CURRENT_LIMIT_A = 1e-3


def kelvin(context):
    return float(context.parameters.get("temp", corner_table(context.corner)["temp"])) + 273.15


def read_spectrum(path, span=(1e5, WHITE_HZ)):
    """(Hz, PSD) of a wrdata file of a noise density; a missing, short or garbled file raises.

    The span is what the estimate reads: the plot's lowest frequency up to the white reference."""
    return vco.noise_spectrum(path, span)


# Netlist copies

def subcircuit(text, name):
    """Transistor and resistor lines of one .subckt of a netlist, by lower-case device name, with comments cut."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    devices = {}
    for line in match.group(0).splitlines()[1:-1]:
        line = line.split("$")[0].strip()
        if line and line[0] in "NnRr":
            devices[line.split()[0].lower()] = line.split()
    return devices


def copy_devices(devices, names, nodes, suffix, gates_on=False):
    """Netlist lines of some devices with their nodes renamed.

    nodes maps a cell node to a deck node; vdd and vss go to the rails and any other node gets
    the suffix. With gates_on every gate goes to the rail that turns its device on."""
    rails = {"vdd": "vdd", "vss": "0"}
    lines = []
    for name in names:
        if name.lower() not in devices:
            raise SimulationError(f"device {name} is not in its cell")
        tokens = devices[name.lower()]
        terminals = 2 if tokens[0][0] in "Rr" else 4
        renamed = []
        for position, node in enumerate(tokens[1:1 + terminals]):
            if gates_on and terminals == 4 and position == 1:
                renamed.append("vdd" if tokens[5].lower().startswith("nmos") else "0")
            elif node in nodes:
                renamed.append(nodes[node])
            elif node in rails:
                renamed.append(rails[node])
            else:
                renamed.append(f"{node}_{suffix}")
        lines.append(" ".join([f"{tokens[0]}_{suffix}", *renamed, *tokens[1 + terminals:]]))
    return lines


def held_noise_deck(groups, prefix):
    """A deck of device groups, each with its output held by a source; its noise current and DC current.

    groups is a list of (netlist lines, output node, held volts). The current through each hold
    is sensed by a 1 ohm transresistance, so the noise output is in A^2/Hz."""
    points, low, high = NOISE_SWEEP
    lines = ["vdd vdd 0 {vdd}"]
    control = [".control", "op"]
    for index, (devices, node, volts) in enumerate(groups):
        lines += devices
        lines += [f"vhold{index} {node} 0 dc {volts:.6g} ac 1", f"hsense{index} sense{index} 0 vhold{index} 1"]
        control += [f"let held_current_{index} = i(vhold{index})", f"print held_current_{index}"]
    for index in range(len(groups)):
        control += [f"noise v(sense{index}) vhold{index} dec {points} {low:g} {high:g}",
                    f"setplot noise{2 * index + 1}", f"wrdata {prefix}_{index}.txt onoise_spectrum"]
    return "\n".join(lines + control + [".endc"]) + "\n"


def held_noise(context, name, groups):
    """[(Hz, A^2/Hz, DC current in A)] of each group of held_noise_deck."""
    for index in range(len(groups)):
        context.folder.joinpath(f"{name}_{index}.txt").unlink(missing_ok=True)
    values = context.run(name, held_noise_deck(groups, name))
    found = []
    for index in range(len(groups)):
        key = f"held_current_{index}"
        if key not in values:
            raise SimulationError(f"{name}: no DC current for group {index}")
        if abs(values[key]) > HELD_CURRENT_LIMIT_A:
            raise SimulationError(f"{name}: group {index} carries {values[key]:.3g} A, not an operating point of its cell")
        freq, psd = read_spectrum(context.folder / f"{name}_{index}.txt")
        found.append((freq, psd, abs(values[key])))
    return found


# Ring

def kick_times(period_s):
    start = KICK_START_CYCLES * period_s
    return np.array([start + (KICK_SPACING * k + (k + 0.5) / KICKS) * period_s for k in range(KICKS)])


def isf_deck(band, vctrl, period_s, name):
    kicks = kick_times(period_s)
    peak = KICK_CHARGE_C / (KICK_WIDTH_S / 2)
    points = " ".join(f"{t - KICK_WIDTH_S / 2:.9g} 0 {t:.9g} {peak:.6g} {t + KICK_WIDTH_S / 2:.9g} 0" for t in kicks)
    stop = kicks[-1] + (KICK_SPACING + KICK_TAIL_CYCLES) * period_s
    step = period_s / STEPS_PER_CYCLE
    return f"""{vco.circuit(band, f"{vctrl:.6g}")}
* charge kicks into the first ring node
ikick 0 xvco.n0 pwl(0 0 {points})
.options method=trap
.control
tran {step:.4g} {stop:.6g} 0 {step:.4g}
set wr_singlescale
wrdata {name}.txt v(xvco.n0) v(xvco.n4) v(xvco.vp) v(xvco.vn) {" ".join(f"v(xvco.{node})" for node in RING_INSIDE)}
.endc
"""


def ring_sensitivity(context, band, vctrl, period_s):
    """ISF of the first ring node and the stage's node voltages over a quiet cycle at the end of the run."""
    name = f"noise_isf_band{band}"
    context.folder.joinpath(f"{name}.txt").unlink(missing_ok=True)
    context.run(name, isf_deck(band, vctrl, period_s, name))
    try:
        time, out, into, vp, vn, *inside = measure.read_columns(context.folder / f"{name}.txt", 5 + len(RING_INSIDE))
    except (OSError, ValueError) as error:
        raise SimulationError(f"{name}: {error}") from None
    # The first edge comes out of the starting levels and is left out.
    edges = measure.crossings(time, out, context.vdd / 2, "rise")
    edges = edges[edges > 1.5 * period_s]
    phases, isf, period, residual = noise.isf_from_edges(edges, kick_times(period_s), KICK_CHARGE_C,
                                                         KICK_SETTLING_EDGES)
    first, last = edges[-2], edges[-1]
    bias_phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    at = first + bias_phases * (last - first)
    waves = [("in", into), ("out", out), ("vp", vp), ("vn", vn)] + list(zip(RING_INSIDE, inside))
    levels = {node: np.interp(at, time, wave) for node, wave in waves}
    return {"phases": phases, "isf": isf, "period_s": period, "residual_s": residual, "bias_phases": bias_phases,
            "levels": levels}


def ring_groups(devices, levels):
    """Pull-up and pull-down of the first stage at every bias point, input and gate lines held."""
    groups = []
    for point in range(len(levels["out"])):
        for half, names in (("up", RING_PULL_UP), ("down", RING_PULL_DOWN)):
            suffix = f"{half}{point}"
            nodes = {cell: f"{deck}_{suffix}" for cell, deck in RING_NODES.items()}
            lines = copy_devices(devices, names, nodes, suffix)
            lines += [f"v{node}_{suffix} {node}_{suffix} 0 dc {levels[node][point]:.6g}" for node in ("in", "vp", "vn")]
            # The stack's inner nodes start from the run's levels. Without them one copy of 32
            # once settled on an operating point with megaamperes in its hold.
            inner = [node for node in RING_INSIDE if f"{node}_{suffix}" in " ".join(lines)]
            lines.append(".nodeset " + " ".join(f"v({node}_{suffix})={levels[node][point]:.6g}" for node in inner))
            groups.append((lines, nodes["n0"], float(levels["out"][point])))
    return groups


def ring_time_noise(context, band, vctrl, period_s, freq_hz):
    """The ring's free-running time noise (s^2/Hz) from its stage devices, and the sensitivity run's figures."""
    found = ring_sensitivity(context, band, vctrl, period_s)
    devices = subcircuit(context.netlist.read_text(), "vco")
    held = held_noise(context, f"noise_ring_band{band}", ring_groups(devices, found["levels"]))
    spectra_freq = held[0][0]
    if any(not np.array_equal(freq, spectra_freq) for freq, _, _ in held):
        raise SimulationError("the ring's held-node spectra have different frequencies")
    spectra = [[held[2 * point + half][1] for point in range(BIAS_POINTS)] for half in (0, 1)]
    psd = noise.ring_time(freq_hz, found["phases"], found["isf"], found["bias_phases"], spectra_freq, spectra,
                          WHITE_HZ, STAGES)
    return psd, found


# Control path of the ring, common to every stage
# vp sets the pull-ups' current and vn the pull-downs', and each sets about half the period, so
# the path's noise is read at half of each, scaled by its DC gain from vctrl. Referred to vctrl
# this is the path's noise as the ring sees it, with vp and vn correlated as they are.

def control_deck(band, vctrl, levels, analysis, weights=(0.0, 0.0)):
    """Ring cell alone in lock (fast low), with ibn and vb on noiseless sources, so the band line's noise stays out."""
    bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in (3, 2, 1, 0))
    ring = " ".join(f"v(xvco.n{stage})={{vdd/2}}" for stage in range(5))
    up, down = weights
    return f"""{vco.LINE_OPTIONS}
Vdd vdd 0 {{vdd}}
Vc vctrl 0 dc {vctrl:.6g} ac 1
Vline ibn 0 dc {levels["ibn"]:.6g}
Vvb xvco.vb 0 dc {levels["vb"]:.6g}
Xvco vdd 0 vdd vctrl {bits} ibn 0 ring tap vco
Ecurrents currents 0 vol='{up:.6g}*v(xvco.vp)+{down:.6g}*v(xvco.vn)'
.nodeset {ring}
.control
{analysis}
.endc
"""


def control_noise(context, band, vctrl, levels):
    """(Hz, V^2/Hz): the V-to-I, mirrors and band units' noise, as the ring sees it, referred to vctrl.

    levels holds ibn and vb of the band line at the lock point, from vco.line_noise."""
    gains = context.run(f"noise_control_gain_band{band}", control_deck(band, vctrl, levels, """ac lin 1 1e3 1e3
let gain_vp = real(v(xvco.vp))
let gain_vn = real(v(xvco.vn))
print gain_vp gain_vn"""))
    if not ("gain_vp" in gains and "gain_vn" in gains) or gains["gain_vp"] == 0 or gains["gain_vn"] == 0:
        raise SimulationError("control noise: no gain from vctrl to vp and vn")
    weights = (0.5 / gains["gain_vp"], 0.5 / gains["gain_vn"])
    name = f"noise_control_band{band}"
    context.folder.joinpath(f"{name}.txt").unlink(missing_ok=True)
    points, low, high = NOISE_SWEEP
    context.run(name, control_deck(band, vctrl, levels, f"""noise v(currents) Vc dec {points} {low:g} {high:g}
setplot noise1
wrdata {name}.txt inoise_spectrum""", weights))
    freq, psd = read_spectrum(context.folder / f"{name}.txt")
    return freq, psd


# Pump

def pump_deck(code, vctrl, name):
    bits = " ".join("high" if code >> bit & 1 else "low" for bit in (3, 2, 1, 0))
    points, low, high = NOISE_SWEEP
    return f"""vdd vdd 0 {{vdd}}
{LEVEL}
xbias vdd 0 high ibn ibp bias
vhold vctrl 0 dc {vctrl:.6g} ac 1
hsense sense 0 vhold 1
* up and down both on, as for the PFD's reset pulse
xcp vdd 0 high high low high low {bits} ibn vctrl cp
.control
noise v(sense) vhold dec {points} {low:g} {high:g}
setplot noise1
wrdata {name}.txt onoise_spectrum
.endc
"""


def pump_noise(context, code, vctrl):
    """(Hz, A^2/Hz): the pump's output noise current with up and down on, at the lock point."""
    name = f"noise_pump_{code}"
    context.folder.joinpath(f"{name}.txt").unlink(missing_ok=True)
    context.run(name, pump_deck(code, vctrl, name))
    return read_spectrum(context.folder / f"{name}.txt")


# Edge paths

def stage_delays(columns, path, vdd, after=0.0, last=False):
    """Each stage's delay along an edge path, walked back from its output edge.

    columns maps a node to its waveform, with "time" as well. The path's end edge is the first
    after the time after, or the last of the run."""
    time = columns["time"]
    node, _, direction = path[-1]
    ends = measure.crossings(time, columns[node], vdd / 2, direction)
    ends = ends[ends > after]
    if len(ends) == 0:
        raise SimulationError(f"{node} has no {direction} edge after {after:.3g} s")
    moment = ends[-1] if last else ends[0]
    delays = []
    for (node, _, direction), following in zip(path[-2::-1], path[:0:-1]):
        crossings = measure.crossings(time, columns[node], vdd / 2, direction)
        crossings = crossings[crossings < moment]
        if len(crossings) == 0:
            raise SimulationError(f"{node} has no {direction} edge before {following[0]}'s")
        delay = moment - crossings[-1]
        if not 0 < delay < LONGEST_STAGE_S:
            raise SimulationError(f"{following[0]} follows {node} after {delay * 1e12:.1f} ps")
        delays.append(delay)
        moment = crossings[-1]
    return delays[::-1]


# With slow parts cold the divider deck's operating point failed on the level node high with the
# levels' guess ("trouble with node high"), and converged without it; without it the deck also
# converged at tt, ss, ff and the three other crossings. So this deck takes the levels unguessed.
LEVEL_GUESS = ".nodeset v(high)={vdd} v(low)=0\n"
if LEVEL_GUESS not in LEVEL:
    raise ImportError("the level block has changed: its guess line is not where the divider deck expects it")
DIVIDER_LEVEL = LEVEL.replace(LEVEL_GUESS, "")


def divider_deck(ratio, carrier_hz, name, uic=False):
    period = 1 / carrier_hz
    select = ratio // 2 - 6
    if not 0 <= select <= 3:
        raise ValueError(f"ratio {ratio} has no counter setting")
    msel1, msel0 = ("high" if select >> 1 else "low"), ("high" if select & 1 else "low")
    stop = DIVIDER_CYCLES * period
    nodes = " ".join(f"v({node})" for node, _, _ in DIVIDER_PATH)
    return f"""vdd vdd 0 {{vdd}}
{DIVIDER_LEVEL}
* ring node and the ring's tap inverter
vsrc src 0 pulse(0 {{vdd}} 0.1n 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})
Ntp tap src vdd vdd pmos_lvt l=21n nfin=5
Ntn tap src 0 0 nmos_lvt l=21n nfin=4
Cwtap tap 0 {{wire}}
xprescaler vdd 0 tap half prescaler
xcounter vdd 0 half {msel1} {msel0} low fb counter
Cwhalf half 0 {{wire}}
Cwfb fb 0 {{wire}}

* PFD input buffer as the counter's load
Nfb1p fb1 fb vdd vdd pmos_lvt l=21n nfin=1
Nfb1n fb1 fb 0 0 nmos_lvt l=21n nfin=1
Nfb2p fb2 fb1 vdd vdd pmos_lvt l=21n nfin=2
Nfb2n fb2 fb1 0 0 nmos_lvt l=21n nfin=2
Cwfb1 fb1 0 {{wire}}
Cwfb2 fb2 0 {{wire}}
.ic v(xprescaler.q)=0 v(xcounter.q1)=0 v(xcounter.q2)=0 v(xcounter.q3)={{vdd}} v(xcounter.q4)=0 v(xcounter.th)={{vdd}}
.options method=trap
.control
tran 1p {stop:.6g} 0 2p{' uic' if uic else ''}
set wr_singlescale
wrdata {name}.txt {nodes}
.endc
"""


def divider_delays(context, ratio, carrier_hz):
    name = "noise_divider"
    context.folder.joinpath(f"{name}.txt").unlink(missing_ok=True)
    # With slow parts cold and the counter's hold the operating point failed on the level node
    # high with or without its guess. The .ic sets the state of the prescaler and counter, and
    # a start from it under uic gave the same stage delays within 1e-19 s at ss, so a run whose
    # operating point fails is run once more that way.
    vco.with_second_start(context, name, lambda: context.run(name, divider_deck(ratio, carrier_hz, name)),
                          lambda: context.run(name, divider_deck(ratio, carrier_hz, name, uic=True)))
    return path_delays(context.folder / f"{name}.txt", DIVIDER_PATH, context.vdd, last=True)


def path_delays(path, stages, vdd, after=0.0, last=False):
    try:
        waves = measure.read_columns(path, len(stages) + 1)
    except (OSError, ValueError) as error:
        raise SimulationError(f"edge path: {error}") from None
    columns = {"time": waves[0]} | {node: wave for (node, _, _), wave in zip(stages, waves[1:])}
    return stage_delays(columns, stages, vdd, after, last)


def edge_groups(context, stages, prefix):
    """Each stage's pull devices with gates on and the output held at mid supply."""
    text = context.netlist.read_text()
    cells = {}
    groups = []
    for index, (_, (cell, output, names), _) in enumerate(stages):
        devices = cells.setdefault(cell, subcircuit(text, cell))
        held = f"held_{prefix}{index}"
        lines = copy_devices(devices, names, {output: held}, f"{prefix}{index}", gates_on=True)
        groups.append((lines, held, context.vdd / 2))
    return groups


def edge_time_noise(context, name, stages, delays, freq_hz, reference_hz):
    """Input time noise (s^2/Hz) of an edge path, the sum of its stages, and each stage's share of it."""
    driven = [stage for stage in stages if stage[1] is not None]
    if len(driven) != len(delays):
        raise SimulationError(f"{name}: {len(delays)} delays for {len(driven)} stages")
    held = held_noise(context, name, edge_groups(context, driven, name))
    total = np.zeros(len(freq_hz))
    for (freq, psd, current), delay in zip(held, delays):
        white = noise.on_grid(freq, psd, [WHITE_HZ], name)[0]
        on_freq = noise.on_grid(freq, psd, freq_hz, name)
        total += noise.edge(freq_hz, on_freq, white, delay, current, reference_hz)
    return total


# Every source

GRID_HZ = np.geomspace(1e5, 1e8, 301)
# the model bench's PFD run: its second cycle starts after this
PFD_AFTER = 1.7e-9


def edge_sources(context, parameters):
    """Input time noise (s^2/Hz) on GRID_HZ of the PFD and the divider, and their stage delays.

    The stage delays are the model bench's, kept in the parameters' notes."""
    pfd_delays, divider_delays = (parameters.notes.get(name) for name in ("pfd_delays_s", "divider_delays_s"))
    if not pfd_delays or not divider_delays:
        raise ValueError("the parameters hold no stage delays of the PFD or the divider")
    # The fb side of the PFD is the twin of the ref side, so the ref side counts twice.
    pfd = 2 * edge_time_noise(context, "noise_pfd", PFD_PATH, pfd_delays, GRID_HZ, parameters.reference_hz)
    divider = edge_time_noise(context, "noise_divider_held", DIVIDER_PATH, divider_delays, GRID_HZ,
                              parameters.reference_hz)
    return {"pfd": pfd, "divider": divider}, {"pfd_delays_s": pfd_delays, "divider_delays_s": divider_delays}


def band_sources(context, parameters, band, ratio, vctrl, line_frequency, levels):
    """Free-running or input time noise (s^2/Hz) on GRID_HZ of each source at one band's lock point.

    line_frequency is (Hz, Hz^2/Hz) of the band line and levels its ibn and vb (vco.line_noise).
    Returns the sources and the ring's sensitivity figures."""
    grid = GRID_HZ
    carrier = ratio * parameters.reference_hz
    kvco = float(parameters.lock.gain(band, vctrl))
    code = model.pump_code(band)
    up, down = parameters.pump.currents(code, vctrl)
    icp = 0.5 * (up + down)
    period_s = 1 / float(parameters.search.frequency(band, vctrl))

    ring, found = ring_time_noise(context, band, vctrl, period_s, grid)

    freq, control = control_noise(context, band, vctrl, levels)
    control = noise.frequency_to_time(grid, kvco ** 2 * noise.on_grid(freq, control, grid, "control"), carrier)

    freq, line = line_frequency
    line = noise.frequency_to_time(grid, noise.on_grid(freq, line, grid, "band line"), carrier)

    freq, pump = pump_noise(context, code, vctrl)
    duty = parameters.pfd_reset_s * parameters.reference_hz
    harmonic = noise.on_grid(freq, pump, [parameters.reference_hz], "pump")[0]
    pump = noise.switched(grid, noise.on_grid(freq, pump, grid, "pump"), duty, harmonic)
    pump = noise.charge_to_time(pump, icp, parameters.period_s)

    resistor = noise.resistor_vctrl(grid, parameters.r_ohm, parameters.c1_f, parameters.c2_f, kelvin(context))
    resistor = noise.frequency_to_time(grid, kvco ** 2 * resistor, carrier)

    found |= {"kvco_hz_per_v": kvco, "icp_a": icp, "duty": duty}
    return {"ring": ring, "control": control, "line": line, "filter": resistor, "pump": pump}, found


RING_SIDE = ("ring", "control", "line", "filter")
INPUT_SIDE = ("pump", "pfd", "divider")


def shaped(parameters, band, ratio, vctrl, free):
    """Each source's output time noise (s^2/Hz) on GRID_HZ, through the loop at one lock point."""
    if missing := set(RING_SIDE + INPUT_SIDE) - set(free):
        raise ValueError(f"sources missing: {', '.join(sorted(missing))}")
    ring_side = noise.ring_side(parameters, band, ratio, vctrl, GRID_HZ)
    input_side = noise.input_side(parameters, band, ratio, vctrl, GRID_HZ)
    return {name: free[name] * (ring_side if name in RING_SIDE else input_side) for name in RING_SIDE + INPUT_SIDE}


def figures(output):
    """The total jitter and each source's share, in seconds."""
    shares = {name: noise.jitter_s(GRID_HZ, psd) for name, psd in output.items()}
    return noise.jitter_s(GRID_HZ, sum(output.values())), shares
