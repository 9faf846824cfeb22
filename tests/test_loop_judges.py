"""The loop bench's judgement of its settling run, its phase step and its in-lock transistor run."""

import numpy as np
import pytest

from benches import loop
from loupe_lock import model

VDD = 0.7
PERIOD = 1 / loop.REFERENCE_HZ
STEP = loop.STEP_PS * 1e-12
VOLTS = np.linspace(0.1, 0.6, 6)
MARGIN = 40e-12


def square(time, rises, width):
    """A 0 to VDD clock with a rising edge at each of rises and the given high time, 2 ps edges."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 2e-12 + 0.5, 0, 1) - np.clip((time - rise - width) / 2e-12 + 0.5, 0, 1)
    return VDD * level


def corners(rises, width):
    """Times at which a square of 2 ps edges turns, so that a waveform of a few points a cycle holds it exactly."""
    rises = np.asarray(rises)
    return np.concatenate([rises - 1e-12, rises + 1e-12, rises + width - 1e-12, rises + width + 1e-12])


def parameters(current_per_code=5e-6, bands=16):
    """A straight ladder, as in the model's own tests: band b at 2.1 GHz + b 0.28 GHz at 0.2 V, 2.1 GHz/V."""
    hertz = [[2.1e9 + band * 0.28e9 + 2.1e9 * (volts - 0.2) for volts in VOLTS] for band in range(bands)]
    return model.Parameters.from_dict({
        "corner": "tt", "vdd": VDD, "search": {"volts": VOLTS, "hertz": hertz}, "lock": {"volts": VOLTS, "hertz": hertz},
        "pump": {"volts": VOLTS, "codes": list(range(4, 13)),
                 "up": [[current_per_code * code] * len(VOLTS) for code in range(4, 13)],
                 "down": [[current_per_code * code] * len(VOLTS) for code in range(4, 13)]},
        "r_ohm": 7.5e3, "c1_f": 17e-12, "c2_f": 0.7e-12, "preset_v": 0.294, "preset_ohm": 2e3, "line_tau_s": 1e-6})


# settled judgement

def from_preset(cycles, offset=4e-12, peak=850e-12, slow=24.0, fast=6.0):
    """A pull-in from the preset: the error starts at 250 ps, swings up to about peak and decays with slow cycles."""
    index = np.arange(cycles)
    scale = peak / (np.exp(-4.0 / slow) - np.exp(-4.0 / fast))
    return offset + scale * (np.exp(-index / slow) - np.exp(-index / fast)) + (250e-12 - offset) * np.exp(-index / fast)


def last_outside(errors, tolerance):
    """Index after the last error farther than tolerance from the final value, by brute force."""
    final = np.mean(errors[-loop.LOCK_CYCLES:])
    return max(index + 1 for index, error in enumerate(errors) if abs(error - final) > tolerance)


def test_a_pull_in_from_the_preset_settles_where_its_tail_enters_the_band():
    errors = from_preset(300)
    settle = loop.settled_cycle(errors)
    assert settle == last_outside(errors, loop.SETTLED_PS * 1e-12)
    # a tail of 24 cycles falls from about 850 ps to 1.5 ps in 24 ln(570) cycles, about 150
    assert 140 < settle < 190


def test_a_run_that_settles_late_is_not_settled():
    errors = from_preset(400)
    settle = loop.settled_cycle(errors)
    assert loop.settled_cycle(errors[:settle + 8]) is None
    assert loop.settled_cycle(errors[:settle + 80]) is not None
    # a last step of 10 ps must lie a whole window before the end
    steps = np.r_[from_preset(150), np.full(10, 14e-12), np.full(40, 4e-12)]
    assert loop.settled_cycle(steps[:160 + loop.LOCK_CYCLES]) == 160
    assert loop.settled_cycle(steps[:160 + loop.LOCK_CYCLES - 1]) is None


def test_a_run_that_never_settles_is_not_settled():
    index = np.arange(300)
    # a limit cycle of 3 ps, and a drift of 0.1 ps a cycle that spreads 3.1 ps over the window
    assert loop.settled_cycle(4e-12 + 3e-12 * np.sin(2 * np.pi * index / 7)) is None
    assert loop.settled_cycle(4e-12 + 0.1e-12 * index) is None


def test_a_missing_feedback_edge_in_the_window_is_not_settled():
    errors = np.full(100, 4e-12)
    errors[90] = np.nan
    assert loop.settled_cycle(errors) is None
    errors[90] = 4e-12
    errors[10] = np.nan
    assert loop.settled_cycle(errors) == 11


def test_a_settled_judgement_needs_its_window():
    with pytest.raises(ValueError):
        loop.settled_cycle(np.zeros(loop.LOCK_CYCLES - 1))


def test_errors_pair_each_reference_edge_with_its_own_feedback_edge():
    ref_edges = PERIOD * np.arange(6)
    # late, early, none within half a period, two within it, late again
    fb_edges = np.array([0.3e-9, PERIOD - 0.2e-9, 2 * PERIOD + 2.5e-9, 3 * PERIOD - 1e-9, 3 * PERIOD + 1e-9,
                         4 * PERIOD + 5e-12, 5 * PERIOD + 7e-12])
    errors = loop.cycle_errors(ref_edges, fb_edges)
    assert errors[:2] == pytest.approx([0.3e-9, -0.2e-9])
    assert np.isnan(errors[2]) and np.isnan(errors[3])
    assert errors[4:] == pytest.approx([5e-12, 7e-12])


# settling run from the file

def settling_file(path, errors, times):
    """The settling run's columns: reference edges from times["first_s"], feedback later by errors, vctrl at 0.36 V.

    The clocks are piecewise linear, so a few points a cycle, at their corners, hold them exactly."""
    count = len(errors)
    ref_edges = times["first_s"] + PERIOD * np.arange(-2, count + 1)
    fb_edges = ref_edges[2:2 + count] + np.asarray(errors)
    stop = ref_edges[-1] + PERIOD / 4
    time = np.unique(np.concatenate([[0.0, stop], corners(ref_edges, PERIOD / 2), corners(fb_edges, PERIOD / 2),
                                     np.arange(0, stop, 0.1e-9)]))
    columns = np.column_stack([time, square(time, ref_edges, PERIOD / 2), square(time, fb_edges, PERIOD / 2),
                               np.full_like(time, 0.36), np.zeros_like(time), np.full_like(time, 0.36)])
    np.savetxt(path, columns, header="time v(ref) v(fb) v(vctrl) v(xring.phase) v(xcp.rep)", comments="")
    return path


TIMES = loop.run_times(13.2e-9, 220) | {"enable_s": 13.2e-9 - PERIOD}


def test_a_settled_run_gives_its_offset_spur_and_step_response(tmp_path):
    response = model.phase_step_response(parameters(), 6, 16, 0.35, STEP, loop.RESPONSE_CYCLES)
    errors = np.r_[from_preset(TIMES["step_cycle"], offset=-4e-12), -4e-12 + response]
    path = settling_file(tmp_path / "run.txt", errors, TIMES)
    figures, ref_edges, measured, run = loop.judge_settling(path, TIMES, VDD, MARGIN)
    assert figures["settling_locked"] == 1
    window = errors[TIMES["step_cycle"] - loop.LOCK_CYCLES:TIMES["step_cycle"]]
    assert figures["spe_signed_ps"] == pytest.approx(np.mean(window) * 1e12, abs=0.01)
    assert figures["spe_ps"] == pytest.approx(-np.mean(window) * 1e12, abs=0.01)
    assert 3.0 < figures["spe_ps"] < 4.0
    assert figures["start_error_ps"] == pytest.approx(250.0, abs=0.02)
    assert figures["settle_ns"] == pytest.approx(last_outside(errors[:TIMES["step_cycle"]], loop.SETTLED_PS * 1e-12) * 4.0, abs=1e-6)
    # the ring holds its phase, so its edges carry no spur
    assert figures["spur_dbc"] < -150
    assert len(ref_edges) == TIMES["step_cycle"] + loop.RESPONSE_CYCLES
    assert np.max(np.abs(run - (response - 4e-12 - np.mean(window)))) < 0.02e-12


def test_a_run_still_moving_at_the_step_is_not_locked(tmp_path):
    errors = np.r_[from_preset(TIMES["step_cycle"], slow=60.0), np.zeros(loop.RESPONSE_CYCLES)]
    path = settling_file(tmp_path / "run.txt", errors, TIMES)
    figures, _, _, run = loop.judge_settling(path, TIMES, VDD, MARGIN)
    assert figures["settling_locked"] == 0
    assert run is None
    assert "spe_ps" not in figures and "spur_dbc" not in figures


def test_a_run_that_the_detector_never_locks_is_not_locked(tmp_path):
    # settled at 45 ps, past a 40 ps window but inside a 90 ps one
    errors = np.r_[from_preset(TIMES["step_cycle"], offset=45e-12), np.zeros(loop.RESPONSE_CYCLES)]
    path = settling_file(tmp_path / "run.txt", errors, TIMES)
    figures, _, _, run = loop.judge_settling(path, TIMES, VDD, MARGIN)
    assert figures["settled"] == 1 and figures["controller_locked"] == 0
    assert figures["settling_locked"] == 0 and run is None
    figures, _, _, run = loop.judge_settling(path, TIMES, VDD, 90e-12)
    assert figures["settling_locked"] == 1 and run is not None


def test_a_settled_run_locks_by_the_detector_before_the_step(tmp_path):
    errors = np.r_[from_preset(TIMES["step_cycle"], offset=-4e-12), np.zeros(loop.RESPONSE_CYCLES)]
    path = settling_file(tmp_path / "run.txt", errors, TIMES)
    figures, _, _, _ = loop.judge_settling(path, TIMES, VDD, MARGIN)
    assert figures["controller_locked"] == 1
    assert figures["controller_lock_ns"] <= TIMES["step_cycle"] * 4.0


def test_a_settling_run_without_a_window_margin_fails(tmp_path):
    errors = np.r_[from_preset(TIMES["step_cycle"]), np.zeros(loop.RESPONSE_CYCLES)]
    path = settling_file(tmp_path / "run.txt", errors, TIMES)
    with pytest.raises(ValueError):
        loop.judge_settling(path, TIMES, VDD, None)


def test_a_garbled_settling_file_fails(tmp_path):
    (tmp_path / "run.txt").write_text("time v(ref) v(fb) v(vctrl) v(xring.phase)\n1e-9 0.0 0.7 x 0\n")
    with pytest.raises(ValueError):
        loop.judge_settling(tmp_path / "run.txt", TIMES, VDD, MARGIN)


def test_a_run_cut_short_fails(tmp_path):
    errors = from_preset(TIMES["step_cycle"] + 10)
    path = settling_file(tmp_path / "run.txt", errors, TIMES)
    with pytest.raises(ValueError):
        loop.judge_settling(path, TIMES, VDD, MARGIN)


# step alignment and agreement

def test_the_response_starts_at_the_cycle_that_first_sees_the_step():
    errors = np.r_[np.full(40, 5e-12), 5e-12 + np.array([300e-12, 200e-12, 120e-12]), np.full(20, 5e-12)]
    run = loop.step_response(errors, 40, 3, 5e-12)
    assert run == pytest.approx([300e-12, 200e-12, 120e-12], abs=1e-18)


def test_a_response_one_cycle_off_disagrees_with_the_model():
    response = model.phase_step_response(parameters(), 6, 16, 0.35, STEP, loop.RESPONSE_CYCLES + 1)
    errors = np.r_[np.zeros(40), response]
    assert loop.agreement(loop.step_response(errors, 40, loop.RESPONSE_CYCLES, 0.0),
                          response[:-1])["model_error_pct"] < 1e-9
    late = loop.step_response(np.r_[0.0, errors], 40, loop.RESPONSE_CYCLES, 0.0)
    assert loop.agreement(late, response[:-1])["model_error_pct"] > 20


def test_the_agreement_of_a_known_pair():
    nominal = model.phase_step_response(parameters(), 6, 16, 0.35, STEP, loop.RESPONSE_CYCLES)
    assert loop.agreement(nominal, nominal)["model_error_pct"] == 0.0
    # 3 ps off at one cycle is 1 % of the step
    shifted = nominal.copy()
    shifted[7] += 3e-12
    assert loop.agreement(shifted, nominal)["model_error_pct"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("order", ["run doubled", "model doubled"])
def test_a_loop_gain_off_by_two_disagrees(order):
    nominal = model.phase_step_response(parameters(), 6, 16, 0.35, STEP, loop.RESPONSE_CYCLES)
    doubled = model.phase_step_response(parameters(current_per_code=10e-6), 6, 16, 0.35, STEP, loop.RESPONSE_CYCLES)
    run, expected = (doubled, nominal) if order == "run doubled" else (nominal, doubled)
    assert loop.agreement(run, expected)["model_error_pct"] > 20


def test_a_response_of_the_wrong_sign_disagrees():
    nominal = model.phase_step_response(parameters(), 6, 16, 0.35, STEP, loop.RESPONSE_CYCLES)
    assert loop.agreement(-nominal, nominal)["model_error_pct"] == pytest.approx(200.0)


def test_a_response_with_a_missing_edge_fails():
    errors = np.zeros(100)
    errors[60] = np.nan
    with pytest.raises(ValueError):
        loop.step_response(errors, 50, 20, 0.0)
    with pytest.raises(ValueError):
        loop.step_response(np.zeros(60), 50, 20, 0.0)


# start and length of the run

def test_the_start_puts_the_feedback_at_the_early_end_of_the_release_window():
    values = parameters()
    start = loop.start_timing(values, 6, 0.294)
    period = loop.feedback_period(values, 6, 0.294)
    frequency = float(values.search.frequency(6, 0.294))
    feedback = start["enable_s"] + 14 / frequency + values.divider_delay_s
    assert (feedback / period - 0.25) == pytest.approx(round(feedback / period - 0.25), abs=1e-9)
    assert loop.ACQUIRE_NS * 1e-9 <= start["enable_s"] < loop.ACQUIRE_NS * 1e-9 + period
    assert start["first_s"] == pytest.approx(start["enable_s"] + PERIOD)
    assert start["acquire_s"] - start["enable_s"] == pytest.approx(loop.ENABLE_DELAY_PS * 1e-12)
    # the feedback leads the first counted edge by two ring cycles, less the divider's delay
    assert start["start_error_s"] == pytest.approx(feedback - start["first_s"])
    assert start["start_error_s"] == pytest.approx(16 / frequency - PERIOD - 2 / frequency + values.divider_delay_s)


def test_the_model_starts_as_the_run_does():
    values = parameters()
    start = loop.start_timing(values, 6, 0.294)
    errors = loop.model_errors(values, 6, model.pump_code(6), 0.294, 4)
    assert errors[0] == pytest.approx(start["start_error_s"], abs=0.1e-12)


def quiet_run(dips_mv, cycles=12, enable_s=4e-9):
    """vctrl at 0.3 V with a dip to 0.1 V in cycle 2, and the replica off by dips_mv[k] over cycle k."""
    time = np.arange(0, enable_s + (cycles + 2) * PERIOD, 10e-12)
    vctrl = np.full_like(time, 0.3)
    vctrl[(time > enable_s + 2 * PERIOD) & (time < enable_s + 2.5 * PERIOD)] = 0.1
    replica = vctrl.copy()
    for cycle, dip in enumerate(dips_mv):
        replica[(time >= enable_s + cycle * PERIOD) & (time < enable_s + (cycle + 1) * PERIOD)] += dip * 1e-3
    ref_edges = enable_s + PERIOD * np.arange(1, cycles + 1)
    return time, vctrl, replica, ref_edges


@pytest.mark.parametrize("dips, recovered_cycle", [([5, 5, 5], 3), ([0, 5, 0], 2), ([5, 1, 1], 1), ([1.5], 0)])
def test_start_figures_of_a_known_start(dips, recovered_cycle):
    time, vctrl, replica, ref_edges = quiet_run(dips)
    found = loop.start_figures(time, vctrl, replica, ref_edges, 4e-9, start_cycles=6)
    assert found["start_vctrl_min_v"] == pytest.approx(0.1)
    # sampled 1 ns before each edge, so cycle k's error shows at edge k
    assert found["replica_recovery_ns"] == pytest.approx((recovered_cycle + 1) * 4 - 1, abs=0.02)


def test_start_figures_of_a_replica_never_back_fail():
    time, vctrl, replica, ref_edges = quiet_run([5] * 14)
    with pytest.raises(ValueError):
        loop.start_figures(time, vctrl, replica, ref_edges, 4e-9)
    with pytest.raises(ValueError):
        loop.start_figures(time, vctrl, replica, ref_edges, 1.0)


def test_the_run_is_planned_past_the_model_settling():
    values = parameters()
    times = loop.plan(values, 6, model.pump_code(6), 0.294)
    settle = times["model_settle_cycles"]
    assert settle == loop.settled_cycle(loop.model_errors(values, 6, model.pump_code(6), 0.294, loop.MODEL_CYCLES))
    assert times["step_cycle"] == max(min(max(int(np.ceil(loop.SETTLE_MARGIN * settle)) + loop.LOCK_CYCLES,
                                              loop.SHORTEST_SETTLING_CYCLES), loop.LONGEST_SETTLING_CYCLES),
                                      settle + loop.LOCK_CYCLES + loop.SETTLED_GUARD_CYCLES)


def test_the_cap_never_opens_the_judged_window_before_the_model_settles(monkeypatch):
    values = parameters()
    monkeypatch.setattr(loop, "settled_cycle", lambda errors: 290)
    times = loop.plan(values, 6, model.pump_code(6), 0.294)
    assert times["step_cycle"] - loop.LOCK_CYCLES >= 290 + loop.SETTLED_GUARD_CYCLES
    monkeypatch.setattr(loop, "settled_cycle", lambda errors: 100)
    assert loop.plan(values, 6, model.pump_code(6), 0.294)["step_cycle"] == 152
    assert times["step_edge_s"] == pytest.approx(times["first_s"] + times["step_cycle"] * PERIOD)
    assert times["step_edge_s"] - times["step_at_s"] == pytest.approx(loop.STEP_LEAD_NS * 1e-9)


def test_one_measured_band_is_spread_over_every_band_number():
    full = parameters()
    data = full.to_dict()
    for name in ("search", "lock"):
        data[name]["hertz"] = [data[name]["hertz"][6]]
    data["notes"] = {"bands": [6]}
    spread = loop.every_band(model.Parameters.from_dict(data))
    assert spread.lock.bands == 16
    assert np.allclose(spread.lock.hertz[6], full.lock.hertz[6])
    assert np.allclose(model.phase_step_response(spread, 6, 16, 0.35, STEP, 20),
                       model.phase_step_response(full, 6, 16, 0.35, STEP, 20))
    data["notes"] = {"bands": [5, 6]}
    with pytest.raises(ValueError):
        loop.every_band(model.Parameters.from_dict(data))


# in-lock transistor run

def test_the_start_levels_come_from_the_printed_operating_point():
    log = """v(ibn) = 3.993658813e-01
v(xvco.vb) = 3.993658716e-01
n.xcp.nal1#di = 6.9999999734e-01
xcp.pg = 5.148790017e-01
xcp.su = 3.864465075e-01
xvco.n0 = 1.0e-03
"""
    levels = loop.node_levels(log)
    assert levels == {"ibn": pytest.approx(0.3993658813), "xvco.vb": pytest.approx(0.3993658716),
                      "xcp.pg": pytest.approx(0.5148790017), "xcp.su": pytest.approx(0.3864465075)}


@pytest.mark.parametrize("log", ["", "v(ibn) = 0.4\nv(xvco.vb) = 0.4\n", "v(ibn) = 0.4\nxcp.pg = 0.5\n",
                                 "v(ibn) = 0.4\nv(xvco.vb) = x\nxcp.pg = 0.5\n"])
def test_start_levels_missing_from_the_log_fail(log):
    with pytest.raises(loop.SimulationError):
        loop.node_levels(log)


def in_lock(errors, steps, ring_counts=None):
    """TRANSISTOR_CYCLES reference cycles with feedback later by errors, the filter's charge stepping by steps
    after each reference edge, and ring_counts ring periods in each feedback period (RATIO by
    default)."""
    cycles = loop.TRANSISTOR_CYCLES
    ring_counts = ring_counts or [loop.RATIO] * (cycles + 1)
    time = np.arange(0, 2e-9 + (cycles + 1) * PERIOD, 1e-12)
    ref_edges = 1e-9 + PERIOD * np.arange(cycles)
    fb_edges = np.r_[ref_edges + np.asarray(errors), ref_edges[-1] + PERIOD + errors[-1]]
    ring_edges = np.concatenate([np.linspace(start, end, count, endpoint=False) - 1e-12
                                 for start, end, count in zip(fb_edges[:-1], fb_edges[1:], ring_counts)])
    charge = 6e-12 + sum(step * (time > edge + 0.2e-9) for edge, step in zip(ref_edges, steps))
    ring = square(time, ring_edges, 50e-12)
    return (time, square(time, ref_edges, PERIOD / 2), square(time, fb_edges, PERIOD / 2), charge, ring)


def test_right_count_and_sign():
    errors = np.linspace(30e-12, -12e-12, loop.TRANSISTOR_CYCLES)
    figures = loop.transistor_figures(*in_lock(errors, 1e-15 * errors / 1e-12), 0.5e-9, VDD)
    assert figures["count_ok"] == 1 and figures["correction_ok"] == 1
    assert figures["first_error_ps"] == pytest.approx(30.0, abs=0.01)
    assert figures["last_error_ps"] == pytest.approx(-12.0, abs=0.01)


def test_a_correction_of_the_wrong_sign_fails():
    errors = np.linspace(30e-12, -12e-12, loop.TRANSISTOR_CYCLES)
    figures = loop.transistor_figures(*in_lock(errors, -1e-15 * errors / 1e-12), 0.5e-9, VDD)
    assert figures["correction_ok"] == 0 and figures["count_ok"] == 1


def test_one_period_off_by_a_ring_cycle_fails():
    errors = np.full(loop.TRANSISTOR_CYCLES, 20e-12)
    counts = [loop.RATIO] * (loop.TRANSISTOR_CYCLES + 1)
    counts[4] = loop.RATIO + 1
    figures = loop.transistor_figures(*in_lock(errors, np.full(loop.TRANSISTOR_CYCLES, 1e-15), counts), 0.5e-9, VDD)
    assert figures["count_ok"] == 0
    assert figures["ring_cycles_max"] == loop.RATIO + 1


def test_no_feedback_fails():
    time, ref, fb, charge, ring = in_lock(np.full(loop.TRANSISTOR_CYCLES, 20e-12), np.full(loop.TRANSISTOR_CYCLES, 1e-15))
    with pytest.raises(ValueError):
        loop.transistor_figures(time, ref, np.zeros_like(fb), charge, ring, 0.5e-9, VDD)


class PausedRun:
    """A context whose one run prints what the paused in-lock run prints, or leaves lines out."""

    def __init__(self, printed):
        self.printed = printed
        self.decks = {}

    def run(self, name, body):
        self.decks[name] = body
        return dict(self.printed)


PRINTED = {"free1": 6.945944e-09, "enable_at": 7.945944e-09, "first_ref": 10.874208e-09, "stop_at": 51.874208e-09}


def test_the_paused_run_gives_its_enable_and_reference_in_ns(monkeypatch):
    monkeypatch.setattr(loop, "line_levels", lambda *arguments: {"ibn": 0.4})
    context = PausedRun(PRINTED)
    figures = loop.lock_run(context, 6, 7, 0.37, "in_lock", 41.0)
    assert figures["enable_ns"] == pytest.approx(7.945944)
    assert figures["first_ns"] == pytest.approx(10.874208)
    assert figures["free1_ns"] == pytest.approx(6.945944)
    deck = context.decks["in_lock"]
    assert "alter @vref[pulse]" in deck and "vref ref_in 0 pulse(" in deck
    assert "alter @vcp_en[pwl]" in deck and "vcp_en cp_en_in 0 pwl(" in deck
    assert f"- {loop.OFFSET_PS:g}p" in deck and "let stop_at = first_ref + 41n" in deck


def test_the_power_run_puts_the_reference_on_the_feedback_edge(monkeypatch):
    monkeypatch.setattr(loop, "line_levels", lambda *arguments: {"ibn": 0.4})
    context = PausedRun(PRINTED)
    loop.lock_run(context, 6, 7, 0.37, "power", 40.6, ratio=18, offset_ps=0)
    assert "let first_ref = free1 + 18*(ring_end - ring_start)/4 - 0p" in context.decks["power"]


@pytest.mark.parametrize("missing", sorted(PRINTED))
def test_a_paused_run_that_printed_no_placement_fails(monkeypatch, missing):
    monkeypatch.setattr(loop, "line_levels", lambda *arguments: {"ibn": 0.4})
    printed = {name: value for name, value in PRINTED.items() if name != missing}
    with pytest.raises(loop.SimulationError):
        loop.lock_run(PausedRun(printed), 6, 7, 0.37, "in_lock", 41.0)


# band search at the preset

def ladder_frequency(context, band, vctrl):
    return 2.0e9 + band * 0.3e9


@pytest.mark.parametrize("target, band", [(4.0e9, 6), (4.05e9, 6), (4.1e9, 7), (1.0e9, 0), (9.0e9, 15)])
def test_the_search_returns_its_band_and_the_band_frequency(monkeypatch, target, band):
    monkeypatch.setattr(loop.vco, "frequency", ladder_frequency)
    found, hertz = loop.search_band(None, 0.3, target)
    assert found == band
    assert hertz == (None if band == 0 else pytest.approx(2.0e9 + band * 0.3e9))


# the model against the in-lock run

def test_the_model_agrees_with_itself_and_reads_a_gain_off_by_two():
    values = parameters()
    vctrl = values.search.lock_point(6, 4e9)
    ring = float(values.search.frequency(6, vctrl))
    run = loop.model_transistor_errors(values, 6, 7, vctrl, 200e-12, ring, 0.0, loop.TRANSISTOR_CYCLES)
    assert run[0] == pytest.approx(200e-12, abs=0.5e-12)
    assert loop.transistor_agreement(run, run) == 0
    for scale in (2.0, 0.5):
        data = values.to_dict()
        data["pump"] = dict(data["pump"], up=[[scale * i for i in row] for row in data["pump"]["up"]],
                            down=[[scale * i for i in row] for row in data["pump"]["down"]])
        other = loop.model_transistor_errors(model.Parameters.from_dict(data), 6, 7, vctrl, 200e-12, ring, 0.0,
                                             loop.TRANSISTOR_CYCLES)
        assert loop.transistor_agreement(run, other) > 25
    # a correction of the wrong sign runs away from the start
    assert loop.transistor_agreement(run, 2 * run[0] - run) > 100


def test_the_model_takes_the_runs_ring_and_offset():
    values = parameters()
    vctrl = values.search.lock_point(6, 4e9)
    ring = float(values.search.frequency(6, vctrl))
    base = loop.model_transistor_errors(values, 6, 7, vctrl, 200e-12, ring, 0.0, loop.TRANSISTOR_CYCLES)
    # a ring 0.1 % fast walks the feedback early by about 4 ps a cycle on its own
    fast = loop.model_transistor_errors(values, 6, 7, vctrl, 200e-12, 1.001 * ring, 0.0, loop.TRANSISTOR_CYCLES)
    assert fast[-1] < base[-1] - 10e-12
    # a zero-charge offset of 5 ps leaves the loop 5 ps later in the end
    late = loop.model_transistor_errors(values, 6, 7, vctrl, 200e-12, ring, 5e-12, loop.TRANSISTOR_CYCLES)
    assert late[-1] > base[-1]


@pytest.mark.parametrize("run, other", [([200e-12, 150e-12, float("nan")], [200e-12, 150e-12, 100e-12]),
                                        ([200e-12, 150e-12], [200e-12, 150e-12, 100e-12])])
def test_an_agreement_of_broken_errors_fails(run, other):
    with pytest.raises(ValueError):
        loop.transistor_agreement(run, other)


# the controller's lock detector on a run

FULL = [loop.DETECTOR_WINDOW] * 12


def first_window_end(window):
    return loop.DETECTOR_LAG + (window + 1) * loop.DETECTOR_WINDOW


def test_a_quiet_run_locks_at_the_fourth_window():
    assert loop.controller_lock(np.zeros(400), FULL, MARGIN) == (first_window_end(3), None)


def test_wide_pulses_hold_lock_off_until_two_quiet_windows():
    errors = np.r_[np.full(150, 100e-12), np.zeros(250)]
    # seen two cycles late, the last wide pulse falls in window 4, so windows 5 and 6 are quiet
    assert loop.controller_lock(errors, FULL, MARGIN) == (first_window_end(6), None)
    assert loop.controller_lock(-errors, FULL, MARGIN) == (first_window_end(6), None)
    # a window of twice the error passes none of them
    assert loop.controller_lock(errors, FULL, 200e-12) == (first_window_end(3), None)


def test_two_wide_pulses_are_allowed_and_three_are_not():
    errors = np.zeros(400)
    errors[[100, 110]] = 60e-12
    assert loop.controller_lock(errors, FULL, MARGIN)[0] == first_window_end(3)
    errors[120] = 60e-12
    assert loop.controller_lock(errors, FULL, MARGIN)[0] == first_window_end(5)


def test_a_missing_feedback_edge_is_a_wide_pulse():
    errors = np.zeros(400)
    errors[[100, 110, 120]] = np.nan
    assert loop.controller_lock(errors, FULL, MARGIN)[0] == first_window_end(5)


def test_a_run_of_wide_pulses_after_lock_is_a_loss():
    errors = np.zeros(400)
    errors[200:216] = 80e-12
    lock, loss = loop.controller_lock(errors, FULL, MARGIN)
    assert lock == first_window_end(3)
    assert loss == first_window_end(6)
    errors[215] = 0
    assert loop.controller_lock(errors, FULL, MARGIN)[1] is None


def test_the_count_holds_lock_off_and_a_slip_is_a_loss():
    counts = [32, 34, 32, 32, 32, 32, 32, 32, 32, 32, 32, 32]
    # the window off by two stays among the last four until window 5
    assert loop.controller_lock(np.zeros(400), counts, MARGIN)[0] == first_window_end(5)
    counts = [32] * 5 + [31, 31] + [32] * 5
    assert loop.controller_lock(np.zeros(400), counts, MARGIN) == (first_window_end(3), first_window_end(6))


def test_no_lock_within_a_short_run():
    assert loop.controller_lock(np.zeros(100), FULL, MARGIN) == (None, None)


def test_the_detector_needs_errors_and_a_margin():
    with pytest.raises(ValueError):
        loop.controller_lock(np.array([]), FULL, MARGIN)
    with pytest.raises(ValueError):
        loop.controller_lock(np.zeros(400), FULL, 0.0)
    with pytest.raises(ValueError):
        loop.controller_lock(np.zeros(400), FULL, None)


def test_window_counts_split_the_feedback_edges_at_the_reference_edges():
    edges = 1e-9 + PERIOD * np.arange(1, 65) + 10e-12
    assert list(loop.window_counts(1e-9, edges, 2)) == [31, 32]
    assert list(loop.window_counts(1e-9, edges - 20e-12, 2)) == [32, 32]
