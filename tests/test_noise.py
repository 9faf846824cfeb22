"""Jitter estimate: integration, loop shaping, ring sensitivity and the noise files, on known answers."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from benches import ring_noise, vco
from loupe_lock import model, noise
from loupe_lock.spice import SimulationError

CASES = Path(__file__).parent / "cases"
FREQ = np.geomspace(1e5, 1e9, 81)
LOW, HIGH = model.JITTER_BAND_HZ


def ladder():
    volts = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
    hertz = [[2.1e9 + 0.28e9 * band + 2.2e9 * (v - 0.2) for v in volts] for band in range(16)]
    tuning = model.Tuning(volts, hertz)
    pump_volts = np.linspace(0.1, 0.6, 11)
    codes = list(range(4, 13))
    currents = np.array([[5e-6 * code] * len(pump_volts) for code in codes])
    return model.Parameters(corner="tt", vdd=0.7, search=tuning, lock=tuning,
                            pump=model.Pump(pump_volts, codes, currents, currents), r_ohm=7.5e3, c1_f=17e-12,
                            c2_f=0.7e-12, preset_v=0.294, preset_ohm=1.9e3, line_tau_s=1e-6, pfd_reset_s=40e-12,
                            notes={"divider_ratio": 16})


# integration

@pytest.mark.parametrize("level", [1e-30, 4e-30])
def test_white_time_noise_integrates_over_the_band(level):
    assert noise.jitter_s(FREQ, np.full(len(FREQ), level)) == pytest.approx(math.sqrt(level * (HIGH - LOW)), rel=1e-6)


def test_flicker_time_noise_integrates_to_a_log():
    assert noise.jitter_s(FREQ, 1e-22 / FREQ) == pytest.approx(math.sqrt(1e-22 * math.log(HIGH / LOW)), rel=1e-4)


def test_white_frequency_noise_becomes_time_noise():
    carrier = 4e9
    psd = noise.frequency_to_time(FREQ, np.full(len(FREQ), 1e3), carrier)
    expected = 1e3 / (2 * math.pi * carrier) ** 2 * (1 / LOW - 1 / HIGH)
    assert noise.jitter_s(FREQ, psd) == pytest.approx(math.sqrt(expected), rel=1e-3)


def test_integration_refuses_a_spectrum_short_of_the_band():
    inside = FREQ <= 50e6
    with pytest.raises(ValueError):
        noise.jitter_s(FREQ[inside], np.ones(inside.sum()))
    with pytest.raises(ValueError):
        noise.jitter_s(FREQ, np.r_[np.ones(80), np.nan])
    with pytest.raises(ValueError):
        noise.jitter_s(FREQ[::-1], np.ones(81))


# loop shaping

def first_order(bandwidth):
    return lambda parameters, band, ratio, vctrl, freq: bandwidth / (1j * np.asarray(freq))


def test_a_known_loop_shapes_both_sides(monkeypatch):
    bandwidth = 6e6
    monkeypatch.setattr(model, "loop_gain", first_order(bandwidth))
    grid = np.geomspace(1e5, 1e9, 2001)
    spread = math.atan(HIGH / bandwidth) - math.atan(LOW / bandwidth)

    # white input time noise through L / (1 + L) = B^2 / (f^2 + B^2)
    level = 1e-30
    shaped = level * noise.input_side(None, 0, 16, 0.35, grid)
    assert noise.jitter_s(grid, shaped) == pytest.approx(math.sqrt(level * bandwidth * spread), rel=1e-4)

    # ring time noise c / f^2 through 1 / (1 + L) = f^2 / (f^2 + B^2)
    shaped = 1e-16 / grid ** 2 * noise.ring_side(None, 0, 16, 0.35, grid)
    assert noise.jitter_s(grid, shaped) == pytest.approx(math.sqrt(1e-16 / bandwidth * spread), rel=1e-4)


def test_ring_side_agrees_with_the_loop_model():
    parameters = ladder()
    band, ratio = 6, 16
    vctrl = model.lock_vctrl(parameters, band, ratio)
    frequency = np.full(len(FREQ), 2e4)
    time = noise.frequency_to_time(FREQ, frequency, ratio * parameters.reference_hz)
    estimate = noise.jitter_s(FREQ, time * noise.ring_side(parameters, band, ratio, vctrl, FREQ))
    assert estimate == pytest.approx(model.loop_jitter_s(parameters, band, ratio, vctrl, FREQ, frequency), rel=2e-3)


def test_resistor_noise_reaches_vctrl_through_the_capacitor_divider():
    psd = noise.resistor_vctrl([1e3, 1e11], 7.5e3, 17e-12, 0.7e-12, 300.0)
    assert psd[0] == pytest.approx(4 * noise.BOLTZMANN * 300 * 7.5e3 * (17 / 17.7) ** 2, rel=1e-4)
    assert psd[1] < psd[0] / 1e3


def test_switched_noise_keeps_its_share():
    duty = 0.01
    white = noise.switched(FREQ, np.full(len(FREQ), 1e-22), duty, 1e-22)
    assert white == pytest.approx(np.full(len(FREQ), duty * 1e-22))
    flicker = noise.switched(FREQ, 1e-16 / FREQ, duty, 0.0)
    assert flicker == pytest.approx(duty ** 2 * 1e-16 / FREQ)
    with pytest.raises(ValueError):
        noise.switched(FREQ, np.ones(len(FREQ)), 0.0, 1.0)


def test_charge_noise_is_referred_through_the_pump_current():
    assert noise.charge_to_time(1e-22, 20e-6, 4e-9) == pytest.approx(1e-22 * (4e-9 / 20e-6) ** 2)
    with pytest.raises(ValueError):
        noise.charge_to_time(1e-22, 0.0, 4e-9)


def test_edge_noise_of_a_white_stage():
    delay, current, reference = 10e-12, 20e-6, 250e6
    psd = noise.edge(FREQ, np.full(len(FREQ), 1e-23), 1e-23, delay, current, reference)
    # each edge moves by the noise charge over its delay, sigma^2 = S delay / (2 I^2), sampled at the reference
    sigma2 = 1e-23 * delay / (2 * current ** 2)
    assert psd == pytest.approx(np.full(len(FREQ), 2 * sigma2 / reference))
    slow = noise.edge(FREQ, 1e-23 + 1e-17 / FREQ, 1e-23, delay, current, reference)
    assert slow - psd == pytest.approx((delay / current) ** 2 * 1e-17 / FREQ)


# ring sensitivity

def kicked_edges(sensitivity, charge=1e-16, period=250e-12, settling_error=3e-12):
    kicks = ring_noise.kick_times(period)
    count = int((kicks[-1] / period) + 10)
    edges = 17e-12 + period * np.arange(count)
    steps, phases = [], []
    for kick in kicks:
        before = np.searchsorted(edges, kick) - 1
        phase = (kick - edges[before]) / period
        step = sensitivity(phase) * charge
        steps.append(step)
        phases.append(phase)
        edges[before + 2:] += step
        # the edge after a kick is disturbed and must be left out
        edges[before + 1] += settling_error
    return edges, kicks, np.array(steps) / charge, np.array(phases)


def test_isf_of_a_known_ring():
    sensitivity = lambda phase: 2e3 * np.sin(2 * np.pi * phase) + 5e2
    edges, kicks, expected, expected_phases = kicked_edges(sensitivity)
    phases, isf, period, residual = noise.isf_from_edges(edges, kicks, 1e-16, skip=1)
    assert period == pytest.approx(250e-12, rel=1e-9)
    assert residual < 1e-18
    assert isf == pytest.approx(expected, rel=1e-6, abs=1e-3)
    assert phases == pytest.approx(expected_phases, abs=1e-9)
    assert np.ptp(phases) > 0.9
    assert np.max(isf) == pytest.approx(2.5e3, rel=0.02)


def test_isf_is_positive_when_edges_come_later():
    edges, kicks, *_ = kicked_edges(lambda phase: 1e3)
    assert np.all(noise.isf_from_edges(edges, kicks, 1e-16)[1] == pytest.approx(1e3))
    assert np.all(noise.isf_from_edges(edges, kicks, -1e-16)[1] == pytest.approx(-1e3))


def test_isf_refuses_kicks_that_share_a_cycle():
    edges, kicks, *_ = kicked_edges(lambda phase: 1e3)
    crowded = np.sort(np.r_[kicks, kicks[3] + 1e-12])
    with pytest.raises(ValueError):
        noise.isf_from_edges(edges, crowded, 1e-16)
    with pytest.raises(ValueError):
        noise.isf_from_edges(edges[: len(edges) // 2], kicks, 1e-16)


def test_isf_needs_a_settled_edge_between_kicks():
    sensitivity = lambda phase: 2e3 * np.sin(2 * np.pi * phase)
    edges, kicks, expected, _ = kicked_edges(sensitivity)
    # the kicked cycle, the disturbed edge left out, then the edge before the next kick
    assert ring_noise.KICK_SPACING == 2
    assert np.min(np.diff(np.searchsorted(edges, kicks) - 1)) == 2
    assert noise.isf_from_edges(edges, kicks, 1e-16, skip=1)[1] == pytest.approx(expected, rel=1e-6, abs=1e-3)
    # two edges left out would leave none settled between these kicks
    with pytest.raises(ValueError):
        noise.isf_from_edges(edges, kicks, 1e-16, skip=2)
    every_cycle = edges[3:15] + 0.3 * 250e-12
    with pytest.raises(ValueError):
        noise.isf_from_edges(edges, every_cycle, 1e-16, skip=1)


def test_ring_noise_of_a_flat_sensitivity():
    phases = (np.arange(8) + 0.5) / 8
    bias = (np.arange(4) + 0.5) / 4
    white = [np.full(len(FREQ), 1e-24)] * 4
    psd = noise.ring_time(FREQ, phases, np.full(8, 1e3), bias, FREQ, [white], 1e9, 5)
    assert psd == pytest.approx(5 * 1e6 * 1e-24 / (2 * np.pi * FREQ) ** 2, rel=1e-9)


def test_ring_flicker_comes_in_through_the_mean_sensitivity():
    phases = (np.arange(16) + 0.5) / 16
    bias = (np.arange(4) + 0.5) / 4
    flicker = [1e-16 / FREQ] * 4
    symmetric = noise.ring_time(FREQ, phases, 1e3 * np.cos(2 * np.pi * phases), bias, FREQ, [flicker], 1e9, 5)
    offset = noise.ring_time(FREQ, phases, 1e3 * np.cos(2 * np.pi * phases) + 2e2, bias, FREQ, [flicker], 1e9, 5)
    low = FREQ < 1e6
    # with a zero mean only the harmonics' share at 1 GHz is left
    harmonics = 5 * 0.5e6 * 1e-25 / (2 * np.pi * FREQ[low]) ** 2
    assert symmetric[low] == pytest.approx(harmonics, rel=0.02)
    assert offset[low] - symmetric[low] == pytest.approx(5 * 4e4 * 1e-16 / FREQ[low] / (2 * np.pi * FREQ[low]) ** 2,
                                                        rel=0.02)


def test_ring_noise_adds_independent_sources():
    phases = (np.arange(8) + 0.5) / 8
    bias = (np.arange(2) + 0.5) / 2
    one = [np.full(len(FREQ), 1e-24)] * 2
    single = noise.ring_time(FREQ, phases, np.full(8, 1e3), bias, FREQ, [one], 1e9, 5)
    double = noise.ring_time(FREQ, phases, np.full(8, 1e3), bias, FREQ, [one, one], 1e9, 5)
    assert double == pytest.approx(2 * single)


# edge paths

def ramp(time, at, rising, width=10e-12, vdd=0.7):
    share = np.clip((time - at) / width + 0.5, 0, 1)
    return vdd * (share if rising else 1 - share)


def test_stage_delays_walk_back_from_the_output():
    time = np.arange(0, 400e-12, 0.5e-12)
    path = (("a", None, "rise"), ("b", ("cell", "b", ("N1",)), "fall"), ("c", ("cell", "c", ("N2",)), "rise"))
    columns = {"time": time, "a": ramp(time, 100e-12, True), "b": ramp(time, 112e-12, False),
               "c": ramp(time, 130e-12, True)}
    assert ring_noise.stage_delays(columns, path, 0.7) == pytest.approx([12e-12, 18e-12], abs=0.01e-12)
    swapped = dict(columns, b=ramp(time, 112e-12, True))
    with pytest.raises(SimulationError):
        ring_noise.stage_delays(swapped, path, 0.7)


# noise files

def test_a_noise_file_is_read_and_squared():
    freq, psd = ring_noise.read_spectrum(CASES / "noise_held.txt")
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e10)
    assert psd[-1] == pytest.approx(4e-24 * (1 + 1e-4), rel=1e-6)
    assert psd[0] == pytest.approx(4e-24 * (1 + 1e3), rel=1e-6)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_narrow.txt", "noise_absent.txt"])
def test_a_missing_or_garbled_noise_file_fails(name):
    with pytest.raises(SimulationError):
        ring_noise.read_spectrum(CASES / name)


class SilentContext:
    """A run that prints its figures but writes no noise file."""

    def __init__(self, folder):
        self.folder = folder

    def run(self, name, body, **options):
        return {"held_current_0": -2e-5}


def test_held_noise_fails_without_its_spectrum(tmp_path):
    with pytest.raises(SimulationError):
        ring_noise.held_noise(SilentContext(tmp_path), "held", [(["N1 held 0 vdd 0 nmos_lvt l=21n nfin=1"], "held", 0.35)])


# band line at the lock point

class LineContext:
    """Runs of the line deck: the first may fail its operating point; the others print values and write a spectrum."""

    vdd = 0.7

    def __init__(self, folder, values, first_fails=False, spectrum=True):
        self.folder, self.values, self.first_fails, self.spectrum = folder, values, first_fails, spectrum
        self.decks = []

    def run(self, name, body, **options):
        self.decks.append(body)
        if self.first_fails and len(self.decks) == 1:
            (self.folder / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise SimulationError(f"{name}: ngspice: Error")
        if self.spectrum:
            (self.folder / f"{name}.txt").write_text((CASES / "noise_held.txt").read_text())
        return dict(self.values)


RING_GUESS = "v(xvco.n0)={vdd/2}"


def test_line_noise_gives_levels_and_noise_from_one_run(tmp_path):
    context = LineContext(tmp_path, {"line_ibn": 0.4001, "line_vb": 0.3999})
    levels, (freq, psd) = vco.line_noise(context, 6, 0.3716)
    assert levels == {"ibn": 0.4001, "vb": 0.3999}
    assert len(context.decks) == 1 and RING_GUESS not in context.decks[0]
    assert "\nop\n" in context.decks[0] and "noise v(xvco.vb) Vc" in context.decks[0]
    expected = np.loadtxt(CASES / "noise_held.txt")
    assert freq == pytest.approx(expected[:, 0]) and psd == pytest.approx(expected[:, 1] ** 2)


def test_line_noise_takes_the_ring_guess_after_a_failed_operating_point(tmp_path):
    context = LineContext(tmp_path, {"line_ibn": 0.4001, "line_vb": 0.3999}, first_fails=True)
    assert vco.line_noise(context, 6, 0.3716)[0]["vb"] == 0.3999
    assert len(context.decks) == 2 and RING_GUESS in context.decks[1]


@pytest.mark.parametrize("values, spectrum", [({"line_ibn": 0.4}, True), ({"line_ibn": 0.0, "line_vb": 0.0}, True),
                                              ({"line_ibn": 0.4, "line_vb": 0.4}, False)])
def test_line_noise_refuses_a_missing_level_or_spectrum(tmp_path, values, spectrum):
    with pytest.raises(SimulationError):
        vco.line_noise(LineContext(tmp_path, values, spectrum=spectrum), 6, 0.3716)


# the bench picks the worst band

@pytest.mark.parametrize("order", [(6, 7), (7, 6)])
def test_jitter_takes_the_worst_band(monkeypatch, order):
    parameters = ladder()
    level = {6: 1e-30, 7: 4e-30}
    monkeypatch.setattr(model, "search_outcomes", lambda parameters, ratio: list(order))
    monkeypatch.setattr(vco, "line_noise", lambda context, band, vctrl: (
        {"ibn": 0.4, "vb": 0.4}, (FREQ, np.full(len(FREQ), 1e-16))))
    monkeypatch.setattr(vco, "line_gain", lambda context, band, below_hz=0: 30e9)
    free = lambda band: {name: np.full(len(ring_noise.GRID_HZ), level[band] if name == "ring" else 0.0)
                         for name in ("ring", "control", "line", "filter", "pump")}
    monkeypatch.setattr(ring_noise, "band_sources",
                        lambda context, parameters, band, ratio, vctrl, line, levels: (free(band), {"band": band}))
    monkeypatch.setattr(ring_noise, "edge_sources", lambda context, parameters: (
        {"pfd": np.zeros(len(ring_noise.GRID_HZ)), "divider": np.zeros(len(ring_noise.GRID_HZ))}, {}))

    class Folder:
        folder = Path("/nonexistent")

    with ThreadPoolExecutor(2) as pool:
        worst = bench.jitter(Folder(), parameters, pool)
    assert worst["band"] == 7
    assert worst["total_s"] == pytest.approx(worst["shares_s"]["ring"])
    vctrl = model.lock_vctrl(parameters, 7, 16)
    shaping = noise.ring_side(parameters, 7, 16, vctrl, ring_noise.GRID_HZ)
    assert worst["shares_s"]["ring"] == pytest.approx(noise.jitter_s(ring_noise.GRID_HZ, level[7] * shaping))


def test_line_jitter_takes_the_line_gain_squared(monkeypatch):
    parameters = ladder()
    monkeypatch.setattr(model, "search_outcomes", lambda parameters, ratio: [7])
    monkeypatch.setattr(vco, "line_noise", lambda context, band, vctrl: (
        {"ibn": 0.4, "vb": 0.4}, (FREQ, np.full(len(FREQ), 1e-16))))
    zero = {name: np.zeros(len(ring_noise.GRID_HZ)) for name in ("ring", "control", "line", "filter", "pump")}
    monkeypatch.setattr(ring_noise, "band_sources",
                        lambda context, parameters, band, ratio, vctrl, line, levels: (zero, {"band": band}))
    monkeypatch.setattr(ring_noise, "edge_sources", lambda context, parameters: (
        {"pfd": np.zeros(len(ring_noise.GRID_HZ)), "divider": np.zeros(len(ring_noise.GRID_HZ))}, {}))

    class Folder:
        folder = Path("/nonexistent")

    lines = []
    for gain in (30e9, 60e9):
        monkeypatch.setattr(vco, "line_gain", lambda context, band, below_hz=0, gain=gain: gain)
        with ThreadPoolExecutor(2) as pool:
            lines.append(bench.jitter(Folder(), parameters, pool)["line"])
    vctrl = model.lock_vctrl(parameters, 7, 16)
    expected = model.loop_jitter_s(parameters, 7, 16, vctrl, FREQ, np.full(len(FREQ), 30e9 ** 2 * 1e-16))
    assert lines[0] == pytest.approx((expected, 7, vctrl, 30e9))
    assert lines[1][0] == pytest.approx(2 * expected)


class RunawayContext(SilentContext):
    """A run whose operating point puts an absurd current through its hold."""

    def run(self, name, body, **options):
        (self.folder / f"{name}_0.txt").write_text((CASES / "noise_held.txt").read_text())
        return {"held_current_0": -6.8e6}


def test_held_noise_fails_on_an_absurd_operating_point(tmp_path):
    with pytest.raises(SimulationError):
        ring_noise.held_noise(RunawayContext(tmp_path), "held", [(["N1 held 0 vdd 0 nmos_lvt l=21n nfin=1"], "held", 0.35)])


def test_divider_run_holds_a_whole_feedback_period():
    deck = ring_noise.divider_deck(16, 4e9, "noise_divider")
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran")).split()[2])
    assert stop == pytest.approx(ring_noise.DIVIDER_CYCLES / 4e9)
    assert stop > 1.2 * 16 / 4e9


def test_divider_deck_leaves_the_levels_unguessed():
    from benches import ring_noise
    deck = ring_noise.divider_deck(16, 4e9, "noise_divider")
    assert "xhigh vdd 0 0 high level" in deck
    assert ".nodeset v(high)" not in deck


STAGE = """.subckt stage vdd vss a y vp
RSp0 spr0 vdd {150*rscale}   $ degeneration
NSp0a sp0a vp spr0 vdd pmos_slvt l=21n nfin=192
NIp0 y a sp0a vdd pmos_lvt l=21n nfin=116
.ends
"""


def test_a_copied_stage_keeps_its_resistor_on_renamed_nodes():
    devices = ring_noise.subcircuit(STAGE, "stage")
    lines = ring_noise.copy_devices(devices, ("RSp0", "NSp0a", "NIp0"), {"a": "in_up0", "y": "out_up0", "vp": "vp_up0"}, "up0")
    assert lines == ["RSp0_up0 spr0_up0 vdd {150*rscale}",
                     "NSp0a_up0 sp0a_up0 vp_up0 spr0_up0 vdd pmos_slvt l=21n nfin=192",
                     "NIp0_up0 out_up0 in_up0 sp0a_up0 vdd pmos_lvt l=21n nfin=116"]


def test_a_copy_of_a_device_that_is_not_there_fails():
    devices = ring_noise.subcircuit(STAGE, "stage")
    with pytest.raises(SimulationError, match="RSn0"):
        ring_noise.copy_devices(devices, ("RSn0",), {}, "down0")


def test_the_ring_copies_name_devices_of_the_cell():
    devices = ring_noise.subcircuit((Path(__file__).parent.parent / "cells" / "vco.sp").read_text(), "vco")
    for names in (ring_noise.RING_PULL_UP, ring_noise.RING_PULL_DOWN):
        lines = ring_noise.copy_devices(devices, names, {cell: f"{deck}_t" for cell, deck in ring_noise.RING_NODES.items()}, "t")
        # every inner node of the copy is reached from two of its devices, so none floats
        inner = [node for line in lines for node in line.split()[1:5 if line[0] == "N" else 3] if node.endswith("_t")
                 and not node.startswith(("in_", "out_", "vp_", "vn_"))]
        assert inner and all(inner.count(node) == 2 for node in inner)


def test_divider_deck_starts_from_its_state_only_when_asked():
    plain = ring_noise.divider_deck(16, 4e9, "noise_divider")
    held = ring_noise.divider_deck(16, 4e9, "noise_divider", uic=True)
    assert "tran 1p 5e-09 0 2p\n" in plain and "uic" not in plain
    assert "tran 1p 5e-09 0 2p uic\n" in held
    assert ".ic v(xprescaler.q)=0" in held
