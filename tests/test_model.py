"""The loop model: its sampled loop gain, step response, noise integral, search and time-domain loop."""

import json
import math

import numpy as np
import pytest
from scipy import signal

from loupe_lock import model

VOLTS = np.linspace(0.1, 0.6, 6)


def ladder(step_hz=0.28e9, gain_hz_per_v=2.1e9, bottom_hz=2.1e9):
    """Band b at bottom + b steps at 0.2 V, straight with the given gain."""
    return [[bottom_hz + band * step_hz + gain_hz_per_v * (volts - 0.2) for volts in VOLTS] for band in range(16)]


def nominal(current_per_code=5e-6, lock_shift=0.0, **changes):
    hertz = ladder()
    values = {
        "corner": "tt", "vdd": 0.7,
        "search": {"volts": VOLTS, "hertz": hertz},
        "lock": {"volts": VOLTS, "hertz": [[f * (1 + lock_shift) for f in band] for band in hertz]},
        "pump": {"volts": VOLTS, "codes": list(range(4, 13)),
                 "up": [[current_per_code * code] * len(VOLTS) for code in range(4, 13)],
                 "down": [[current_per_code * code] * len(VOLTS) for code in range(4, 13)]},
        "r_ohm": 7.5e3, "c1_f": 17e-12, "c2_f": 0.7e-12, "preset_v": 0.294, "preset_ohm": 2e3, "line_tau_s": 1e-6,
    }
    values.update(changes)
    return model.Parameters.from_dict(values)


# table

@pytest.mark.parametrize("band, code", [(0, 4), (1, 5), (2, 5), (6, 7), (7, 8), (14, 11), (15, 12)])
def test_pump_code_table(band, code):
    assert model.pump_code(band) == code


@pytest.mark.parametrize("band", [-1, 16])
def test_pump_code_refuses_a_band_out_of_range(band):
    with pytest.raises(ValueError):
        model.pump_code(band)


# parameters

def test_parameters_survive_a_file(tmp_path):
    parameters = nominal()
    parameters.save(tmp_path / "p.json")
    again = model.Parameters.load(tmp_path / "p.json")
    assert again.to_dict() == parameters.to_dict()


@pytest.mark.parametrize("change", [{"r_ohm": -1.0}, {"c1_f": float("nan")}, {"line_tau_s": 0.0}])
def test_parameters_refuse_bad_values(change):
    with pytest.raises(ValueError):
        nominal(**change)


def test_parameters_refuse_a_missing_or_unknown_key(tmp_path):
    data = nominal().to_dict()
    del data["r_ohm"]
    with pytest.raises(ValueError, match="missing"):
        model.Parameters.from_dict(data)
    data = nominal().to_dict() | {"resistance": 1.0}
    with pytest.raises(ValueError, match="unknown"):
        model.Parameters.from_dict(data)
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(ValueError):
        model.Parameters.load(tmp_path / "bad.json")


def test_tuning_refuses_a_short_or_unsorted_curve():
    with pytest.raises(ValueError):
        model.Tuning(volts=[0.2, 0.5], hertz=[[1e9, 2e9]])
    with pytest.raises(ValueError):
        model.Tuning(volts=[0.5, 0.2, 0.3], hertz=[[1e9, 2e9, 3e9]])


def test_tuning_is_held_flat_beyond_its_points():
    tuning = model.Tuning(volts=VOLTS, hertz=ladder())
    assert float(tuning.frequency(3, 0.0)) == pytest.approx(2.1e9 + 3 * 0.28e9 - 0.1 * 2.1e9, rel=1e-9)
    assert float(tuning.frequency(3, 0.7)) == pytest.approx(2.1e9 + 3 * 0.28e9 + 0.4 * 2.1e9, rel=1e-9)
    assert float(tuning.gain(3, 0.35)) == pytest.approx(2.1e9, rel=1e-6)
    assert float(tuning.gain(3, 0.65)) == 0.0 and float(tuning.gain(3, 0.05)) == 0.0


def test_lock_point_is_none_where_the_band_cannot_reach():
    tuning = model.Tuning(volts=VOLTS, hertz=ladder())
    top = 2.1e9 + 3 * 0.28e9 + 0.4 * 2.1e9
    assert tuning.lock_point(3, top - 2.1e7) == pytest.approx(0.59, abs=1e-5)
    assert tuning.lock_point(3, top + 2.1e7) is None
    assert tuning.lock_point(3, top - 2.1e7, high=0.55) is None


# sampled loop gain

def test_open_loop_is_the_sampled_impulse_response():
    parameters = nominal()
    band, ratio, vctrl = 6, 16, 0.35
    current, gain, _, _, _ = model.loop_constants(parameters, band, ratio, vctrl)
    assert current == pytest.approx(35e-6)
    # the continuous feedback movement after a unit phase error, from the filter's own impedance
    r, c1, c2, period = 7.5e3, 17e-12, 0.7e-12, 4e-9
    numerator = np.polymul([r * c1, 1.0], [current * gain * period / ratio])
    denominator = np.polymul([r * c1 * c2, c1 + c2], [1.0, 0.0, 0.0])
    times = period * np.arange(40)
    _, continuous = signal.impulse((numerator, denominator), T=times)
    numerator_z, denominator_z = model.open_loop(parameters, band, ratio, vctrl)
    impulse = np.zeros(40)
    impulse[0] = 1.0
    sampled = signal.lfilter(numerator_z, denominator_z, impulse)
    assert np.allclose(sampled, continuous, rtol=1e-6, atol=1e-9 * np.max(np.abs(continuous)))


def continuous_crossover(parameters, band, ratio, vctrl):
    """Bandwidth and margin of G(s) = Icp Kvco Z(s) / (N s), without the sampling."""
    current, gain, _, _, _ = model.loop_constants(parameters, band, ratio, vctrl)
    r, c1, c2 = parameters.r_ohm, parameters.c1_f, parameters.c2_f
    freq = np.geomspace(1e5, 1e8, 200001)
    s = 2j * np.pi * freq
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    loop = current * gain * impedance / (ratio * s)
    index = np.flatnonzero(np.abs(loop) >= 1)[-1]
    return freq[index], 180 + math.degrees(np.angle(loop[index]))


def test_crossover_matches_the_continuous_loop_less_the_sampling_delay():
    parameters = nominal()
    bandwidth, margin = model.crossover(parameters, 6, 16, 0.35)
    continuous_bandwidth, continuous_margin = continuous_crossover(parameters, 6, 16, 0.35)
    assert bandwidth == pytest.approx(continuous_bandwidth, rel=0.03)
    # The kick lands as a charge at the reference edge, so the sampled loop lags the continuous
    # one by less than the half period that a hold would add.
    half_period_lag = 180 * bandwidth * parameters.period_s
    assert continuous_margin - half_period_lag < margin < continuous_margin - 0.1 * half_period_lag
    assert 3e6 < bandwidth < 10e6 and 50 < margin < 75


def test_crossover_moves_with_the_pump_current():
    low = model.crossover(nominal(), 6, 16, 0.35)[0]
    high = model.crossover(nominal(current_per_code=10e-6), 6, 16, 0.35)[0]
    assert 1.6 < high / low < 2.2


def test_crossover_refuses_a_dead_loop():
    with pytest.raises(ValueError):
        model.crossover(nominal(current_per_code=0.0), 6, 16, 0.35)


# loop delay

def test_zero_delay_gives_the_undelayed_loop_exactly():
    parameters = nominal()
    _, _, k, tz, tp = model.loop_constants(parameters, 6, 16, 0.35)
    a = math.exp(-4e-9 / tp)
    zero = (tz - tp) * (1 - a)
    numerator, denominator = model.open_loop(parameters, 6, 16, 0.35)
    assert np.array_equal(numerator, [0.0, k * (4e-9 + zero), -k * (a * 4e-9 + zero)])
    assert np.array_equal(denominator, [1.0, -(2 + a), 1 + 2 * a, -a])


@pytest.mark.parametrize("delay", [1.3e-9, 5.3e-9])
def test_delayed_loop_samples_the_impulse_response_late(delay):
    parameters = nominal(pfd_delay_s=0.3e-9, divider_delay_s=delay - 0.3e-9)
    current, gain, _, _, _ = model.loop_constants(parameters, 6, 16, 0.35)
    r, c1, c2, period = 7.5e3, 17e-12, 0.7e-12, 4e-9
    numerator = np.polymul([r * c1, 1.0], [current * gain * period / 16])
    denominator = np.polymul([r * c1 * c2, c1 + c2], [1.0, 0.0, 0.0])
    # both delays are whole multiples of the 0.1 ns grid
    grid = 0.1e-9 * np.arange(1601)
    _, response = signal.impulse((numerator, denominator), T=grid)
    times = period * np.arange(40) - delay
    continuous = np.where(times > 0, response[np.clip(np.rint(times / 0.1e-9).astype(int), 0, None)], 0.0)
    numerator_z, denominator_z = model.open_loop(parameters, 6, 16, 0.35)
    impulse = np.zeros(40)
    impulse[0] = 1.0
    sampled = signal.lfilter(numerator_z, denominator_z, impulse)
    assert np.allclose(sampled, continuous, rtol=1e-6, atol=1e-9 * np.max(np.abs(continuous)))


def test_a_delay_of_one_period_lowers_the_margin_by_360_fc_t():
    bandwidth, margin = model.crossover(nominal(), 6, 16, 0.35)
    late_bandwidth, late_margin = model.crossover(nominal(divider_delay_s=4e-9), 6, 16, 0.35)
    assert late_bandwidth == pytest.approx(bandwidth, rel=1e-9)
    assert margin - late_margin == pytest.approx(360 * bandwidth * 4e-9, rel=1e-5)
    # a period and a half costs what the half costs alone, and a period at its crossover
    half_bandwidth, half_margin = model.crossover(nominal(pfd_delay_s=2e-9), 6, 16, 0.35)
    longer = model.crossover(nominal(pfd_delay_s=2e-9, divider_delay_s=4e-9), 6, 16, 0.35)
    assert longer[0] == pytest.approx(half_bandwidth, rel=1e-9)
    assert half_margin - longer[1] == pytest.approx(360 * half_bandwidth * 4e-9, rel=1e-5)


def test_a_short_delay_costs_less_margin_than_the_same_delay_continuous():
    # The first sample after a kick carries the fast step through R and C2, so a delay
    # shorter than a period lowers that sample more than it turns the phase.
    bandwidth, margin = model.crossover(nominal(), 6, 16, 0.35)
    drops = [margin - model.crossover(nominal(pfd_delay_s=0.04e-9, divider_delay_s=delay - 0.04e-9), 6, 16, 0.35)[1]
             for delay in (0.13e-9, 0.26e-9)]
    for drop, delay in zip(drops, (0.13e-9, 0.26e-9)):
        assert 0.6 < drop / (360 * bandwidth * delay) < 0.8
    assert drops[1] == pytest.approx(2 * drops[0], rel=0.05)


@pytest.mark.parametrize("name", ["pfd_delay_s", "divider_delay_s"])
def test_parameters_refuse_a_negative_delay(name):
    with pytest.raises(ValueError):
        nominal(**{name: -1e-12})
    with pytest.raises(ValueError):
        nominal(**{name: float("nan")})


# step response and agreement

def test_step_response_starts_at_the_step_and_settles_to_zero():
    response = model.phase_step_response(nominal(), 6, 16, 0.35, 300e-12, 400)
    assert response[0] == pytest.approx(300e-12)
    _, _, k, tz, tp = model.loop_constants(nominal(), 6, 16, 0.35)
    first = k * (4e-9 + (tz - tp) * (1 - math.exp(-4e-9 / tp)))
    assert response[1] == pytest.approx(300e-12 * (1 - first), rel=1e-9)
    assert abs(response[-1]) < 1e-13
    assert response.min() < 0  # a second-order loop overshoots


def test_model_error_of_a_response_against_itself_is_zero():
    response = model.phase_step_response(nominal(), 6, 16, 0.35, 300e-12, 200)
    assert model.model_error_pct(response, response, 300e-12) == 0.0


def test_model_error_catches_a_loop_gain_off_by_two():
    response = model.phase_step_response(nominal(), 6, 16, 0.35, 300e-12, 200)
    doubled = model.phase_step_response(nominal(current_per_code=10e-6), 6, 16, 0.35, 300e-12, 200)
    assert model.model_error_pct(doubled, response, 300e-12) > 20
    assert model.model_error_pct(response, doubled, 300e-12) > 20


def test_model_error_catches_a_response_of_the_wrong_sign():
    response = model.phase_step_response(nominal(), 6, 16, 0.35, 300e-12, 200)
    assert model.model_error_pct(-response, response, 300e-12) == pytest.approx(200.0)


@pytest.mark.parametrize("run, step", [([1e-12, float("nan")], 1e-10), ([1e-12], 1e-10), ([1e-12, 2e-12, 3e-12], 1e-10),
                                       ([1e-12, 2e-12], 0.0)])
def test_model_error_refuses_garbled_input(run, step):
    with pytest.raises(ValueError):
        model.model_error_pct(run, [1e-12, 2e-12], step)


# noise

def test_white_frequency_noise_without_a_loop_integrates_in_closed_form():
    parameters = nominal(current_per_code=1e-18)
    freq = np.geomspace(1e5, 1e9, 50)
    level = 1e6
    jitter = model.loop_jitter_s(parameters, 6, 16, 0.35, freq, np.full_like(freq, level))
    expected = math.sqrt(level / (4 * math.pi ** 2) * (1 / 1e6 - 1 / 100e6)) / 4e9
    assert jitter == pytest.approx(expected, rel=2e-3)


def test_flicker_frequency_noise_without_a_loop_integrates_in_closed_form():
    parameters = nominal(current_per_code=1e-18)
    freq = np.geomspace(1e5, 1e9, 50)
    jitter = model.loop_jitter_s(parameters, 6, 16, 0.35, freq, 1e12 / freq)
    expected = math.sqrt(1e12 / (8 * math.pi ** 2) * (1 / 1e6 ** 2 - 1 / 100e6 ** 2)) / 4e9
    assert jitter == pytest.approx(expected, rel=2e-3)


def test_the_loop_suppresses_ring_noise_below_its_bandwidth():
    freq = np.geomspace(1e5, 1e9, 50)
    open_jitter = model.loop_jitter_s(nominal(current_per_code=1e-18), 6, 16, 0.35, freq, 1e12 / freq)
    closed_jitter = model.loop_jitter_s(nominal(), 6, 16, 0.35, freq, 1e12 / freq)
    assert closed_jitter < 0.5 * open_jitter


@pytest.mark.parametrize("freq, psd", [([1e6, 1e7], [1.0, 1.0]), ([1e5, 1e9], [1.0, -1.0]), ([1e5, 1e9], [1.0]),
                                       ([1e9, 1e5], [1.0, 1.0]), ([1e5, 1e9], [1.0, float("nan")])])
def test_noise_refuses_short_or_garbled_input(freq, psd):
    with pytest.raises(ValueError):
        model.loop_jitter_s(nominal(), 6, 16, 0.35, freq, psd)


# band search and lock points

def test_search_keeps_the_highest_band_slow_at_the_preset():
    # at 0.27 V no band lies within the count's quantisation of any ratio
    parameters = nominal(preset_v=0.27)
    preset = parameters.preset_v
    for ratio in model.RATIOS:
        target = ratio * 250e6
        frequencies = [float(parameters.search.frequency(band, preset)) for band in range(16)]
        assert not any(target < frequency < target * 65 / 64 for frequency in frequencies)
        slow = [band for band, frequency in enumerate(frequencies) if frequency <= target]
        assert model.search_outcomes(parameters, ratio) == [max(slow)]


def test_search_gives_both_bands_inside_the_count_quantisation():
    hertz = ladder()
    # band 6 at the preset lands half an edge over the window at N = 16
    shift = 4e9 * 64.5 / 64 - (2.1e9 + 6 * 0.28e9 + 2.1e9 * (0.294 - 0.2))
    hertz = [[f + shift for f in band] for band in hertz]
    parameters = nominal(search={"volts": VOLTS, "hertz": hertz})
    assert model.search_outcomes(parameters, 16) == [5, 6]


def test_lock_points_on_a_straight_ladder():
    parameters = nominal()
    (low, low_ratio, low_band), (high, high_ratio, high_band) = model.lock_points(parameters)
    for volts, ratio, band in ((low, low_ratio, low_band), (high, high_ratio, high_band)):
        assert volts == pytest.approx(0.2 + (ratio * 250e6 - 2.1e9 - band * 0.28e9) / 2.1e9, abs=2e-6)
    assert low < high


def test_a_line_shift_moves_the_lock_points():
    slow_lock = model.lock_points(nominal(lock_shift=-0.01))
    plain = model.lock_points(nominal())
    # a ring 1 % slower in lock needs about 19 mV more vctrl at 4 GHz
    assert slow_lock[1][0] - plain[1][0] > 0.015


def test_a_lock_point_past_the_measured_points_is_a_loss():
    # on the straight line through the points band 6 would lock 4 GHz at 0.65 V, and at 0.75 V
    for bottom, straight_v in ((1.375e9, 0.65), (1.165e9, 0.75)):
        parameters = nominal(search={"volts": VOLTS, "hertz": ladder(bottom_hz=bottom)},
                             lock={"volts": VOLTS, "hertz": ladder(bottom_hz=bottom)})
        assert bottom + 6 * 0.28e9 + 2.1e9 * (straight_v - 0.2) == pytest.approx(4e9)
        assert model.lock_vctrl(parameters, 6, 16) is None
        assert model.lock_rail(parameters, 6, 16) == 0.7
        assert model.lock_vctrl(parameters, 6, 14) is not None


def test_a_band_too_fast_at_0_v_is_a_loss_at_the_low_rail():
    parameters = nominal()
    assert model.lock_vctrl(parameters, 15, 12) is None
    assert model.lock_rail(parameters, 15, 12) == 0.0


def test_lock_points_count_a_loss_at_its_rail():
    (low, _, _), (high, _, _) = model.lock_points(nominal(lock_shift=-0.25))
    assert high == 0.7
    assert not model.lockable(nominal(lock_shift=-0.6))


def test_lockable_bands_lie_in_the_control_range():
    found = model.lockable(nominal())
    assert {ratio for ratio, _, _ in found} == set(model.RATIOS)
    assert all(0.2 <= volts <= 0.5 for _, _, volts in found)


# time-domain loop

def nearest_errors(edges, periods):
    """Feedback edge less the nearest reference edge, for each reference edge."""
    edges = np.asarray(edges)
    return np.array([edges[np.argmin(np.abs(edges - k * 4e-9))] - k * 4e-9 for k in range(periods)])


CONTROLS = {"vco_en": 1, "cp_en": 1, "pre": 0, "fast": 0, "band": 6, "icp": 7}


def test_free_ring_gives_feedback_edges_at_its_own_rate():
    parameters = nominal()
    loop = model.Loop(parameters, 16, vctrl=0.35)
    edges = []
    for period in range(50):
        edges += [period * 4e-9 + edge for edge in loop.period(CONTROLS | {"cp_en": 0})]
    expected = 16 / float(parameters.lock.frequency(6, 0.35))
    assert np.allclose(np.diff(edges), expected, rtol=1e-9)
    assert loop.vctrl == pytest.approx(0.35)


def test_loop_locks_from_the_preset_at_the_lock_point():
    parameters = nominal()
    loop = model.Loop(parameters, 16)
    edges = []
    for period in range(750):
        edges += [period * 4e-9 + edge for edge in loop.period(CONTROLS)]
    assert loop.vctrl == pytest.approx(parameters.lock.lock_point(6, 4e9), abs=2e-3)
    assert np.max(np.abs(nearest_errors(edges, 750)[-50:])) < 2e-12


def step_run_errors(parameters, vctrl):
    """Phase errors of the time-domain loop at N = 16 from lock, with a 300 ps step in period 400."""
    loop = model.Loop(parameters, 16, vctrl=vctrl, steps=400)
    edges = []
    for period in range(550):
        delay = 300e-12 if period == 400 else 0.0
        edges += [period * 4e-9 + edge for edge in loop.period(CONTROLS | {"delay_s": delay})]
    return nearest_errors(edges, 549)


def test_time_domain_step_response_follows_the_sampled_model():
    parameters = nominal()
    vctrl = parameters.lock.lock_point(6, 4e9)
    errors = step_run_errors(parameters, vctrl)
    assert np.max(np.abs(errors[350:401])) < 1e-12
    # the step lands in the middle of period 400, so the next reference edge sees it first
    run = errors[401:541]
    expected = model.phase_step_response(parameters, 6, 16, vctrl, 300e-12, len(run))
    assert model.model_error_pct(run, expected, 300e-12) < 5


def test_time_domain_loop_follows_the_delayed_model():
    parameters = nominal(pfd_delay_s=0.5e-9, divider_delay_s=1.5e-9)
    vctrl = parameters.lock.lock_point(6, 4e9)
    errors = step_run_errors(parameters, vctrl)
    # the delays are inside the loop, so the error at the PFD's inputs still settles to zero
    assert np.max(np.abs(errors[350:401])) < 1e-12
    run = errors[401:541]
    delayed = model.phase_step_response(parameters, 6, 16, vctrl, 300e-12, len(run))
    plain = model.phase_step_response(nominal(), 6, 16, vctrl, 300e-12, len(run))
    assert model.model_error_pct(run, delayed, 300e-12) < 1
    assert model.model_error_pct(run, plain, 300e-12) > 3


def test_divider_delay_moves_the_feedback_edges_later():
    plain = model.Loop(nominal(), 16, vctrl=0.35)
    late = model.Loop(nominal(divider_delay_s=0.7e-9), 16, vctrl=0.35)
    edges = [[], []]
    for period in range(20):
        for loop, found in zip((plain, late), edges):
            found += [period * 4e-9 + edge for edge in loop.period(CONTROLS | {"cp_en": 0})]
    assert np.allclose(np.array(edges[1][:len(edges[0]) - 1]) - edges[0][:-1], 0.7e-9, rtol=0, atol=1e-15)


def test_loop_at_a_band_that_cannot_lock_slips_at_the_rail():
    # band 6 would need 0.75 V on the straight line; held flat it tops out at its 0.6 V point
    parameters = nominal(search={"volts": VOLTS, "hertz": ladder(bottom_hz=1.165e9)},
                         lock={"volts": VOLTS, "hertz": ladder(bottom_hz=1.165e9)})
    top = float(parameters.lock.frequency(6, 0.6))
    loop = model.Loop(parameters, 16)
    counts = []
    for period in range(800):
        counts.append(len(loop.period(CONTROLS)))
        assert 0.0 <= loop.vctrl <= 0.7 and 0.0 <= loop.c1 <= 0.7
    assert loop.vctrl > 0.69
    assert sum(counts[-400:]) == pytest.approx(400 * top / 4e9, abs=1.5)
    assert sum(counts[-400:]) < 390


def test_preset_holds_vctrl_and_the_pump_off_drives_nothing():
    parameters = nominal()
    loop = model.Loop(parameters, 16, vctrl=0.1)
    for _ in range(100):
        loop.period(CONTROLS | {"pre": 1, "fast": 1, "cp_en": 0})
    assert loop.vctrl == pytest.approx(parameters.preset_v, abs=1e-4)
    assert loop.c1 == pytest.approx(parameters.preset_v, abs=1e-3)


# the controller's start: the enabling edge and the counter's hold

def test_the_enabling_reference_edge_is_missed():
    # feedback half a cycle into the first period: a PFD that took the enabling edge would
    # pump up, and the cell, which misses it, pumps down until the next reference edge
    parameters = nominal()
    vctrl = 0.35
    for enabled, sign in ((False, -1), (True, 1)):
        loop = model.Loop(parameters, 16, vctrl=vctrl, phase=0.5, enabled=enabled)
        loop.period(CONTROLS)
        assert sign * (loop.vctrl - vctrl) > 1e-4


def test_a_held_counter_gives_no_edges_and_restarts_at_its_release_phase():
    parameters = nominal()
    frequency = float(parameters.search.frequency(6, 0.35))
    cycle = 16 / frequency
    for release in (0.0, model.Loop.earliest_release(16)):
        loop = model.Loop(parameters, 16, vctrl=0.35, release_phase=release)
        held = CONTROLS | {"cp_en": 0, "fast": 1, "div_hold": 1}
        assert all(not loop.period(held) for _ in range(5))
        edges = loop.period(held | {"div_hold": 0})
        edges += [4e-9 + edge for edge in loop.period(held | {"div_hold": 0})]
        first = (1 - release) * cycle + parameters.divider_delay_s
        assert edges[0] == pytest.approx(first, rel=1e-6)
        assert edges[1] - edges[0] == pytest.approx(cycle, rel=1e-6)


def test_the_earliest_release_is_one_counter_clock_early():
    assert model.Loop.earliest_release(12) == pytest.approx(1 / 6)
    assert model.Loop.earliest_release(18) == pytest.approx(1 / 9)
    with pytest.raises(ValueError):
        model.Loop(nominal(), 16, release_phase=1.0)


# the lock window

def off_by(parameters, error_s):
    """A loop whose feedback lags the reference by error_s, or leads it where error_s is negative.

    A lead is made from the missed enabling edge: the PFD misses the first reference edge, the
    feedback comes abs(error_s) before the second and starts a dn pulse that the second ends."""
    vctrl = parameters.lock.lock_point(6, 4e9)
    phase = 1 - (error_s % 4e-9) / (16 / 4e9)
    return model.Loop(parameters, 16, vctrl=vctrl, phase=phase, enabled=error_s > 0, steps=400)


@pytest.mark.parametrize("error_ps, margin_ps, wide", [(60, 40, True), (40, 60, False), (20, 40, False),
                                                      (-60, 40, True), (-40, 60, False)])
def test_a_pulse_past_the_margin_is_wide(error_ps, margin_ps, wide):
    parameters = nominal(window_margin_s=margin_ps * 1e-12)
    loop = off_by(parameters, error_ps * 1e-12)
    loop.period(CONTROLS | {"fast": 0})
    first = loop.wide
    loop.period(CONTROLS | {"fast": 0})
    # a lag ends in the first period, and a lead spans the reference edge into the second
    assert (first if error_ps > 0 else first or loop.wide) == wide


def test_a_pulse_over_several_periods_is_wide_once():
    # the ring stopped: up rises at the first reference edge and stays high
    parameters = nominal(window_margin_s=40e-12)
    loop = model.Loop(parameters, 16, vctrl=0.35, enabled=True)
    flags = []
    for _ in range(6):
        loop.period(CONTROLS | {"fast": 0, "vco_en": 0})
        flags.append(loop.wide)
    assert flags == [True] + [False] * 5 and loop.up


def test_no_window_gives_no_wide_flag():
    loop = off_by(nominal(), 60e-12)
    loop.period(CONTROLS | {"fast": 0})
    assert loop.wide is None
    with pytest.raises(ValueError):
        nominal(window_margin_s=-1e-12)


def test_a_static_error_settles_as_a_late_feedback_and_jitter_spreads_it():
    parameters = nominal(window_margin_s=40e-12)
    vctrl = parameters.lock.lock_point(6, 4e9)
    errors = {}
    for jitter in (0.0, 5e-12):
        loop = model.Loop(parameters, 16, vctrl=vctrl, enabled=True)
        loop.static_error_s, loop.jitter_s = 15e-12, jitter
        edges = []
        for period in range(800):
            edges += [period * 4e-9 + edge for edge in loop.period(CONTROLS | {"fast": 0})]
        errors[jitter] = nearest_errors(edges, 799)[-300:]
    assert np.mean(errors[0.0]) == pytest.approx(15e-12, abs=0.5e-12)
    assert np.std(errors[0.0]) < 0.1e-12
    assert np.mean(errors[5e-12]) == pytest.approx(15e-12, abs=1.5e-12)
    assert 3e-12 < np.std(errors[5e-12]) < 8e-12
