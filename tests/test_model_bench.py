"""Fits and extractions of the model bench, on inputs with known answers."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from benches import model as bench
from benches import ring_noise, vco
from loupe_lock import model
from loupe_lock.spice import ROOT, SimulationError

CASES = ROOT / "tests" / "cases"

VOLTS = bench.TUNING_VOLTS
FREQ_HZ = np.geomspace(1e4, 1e9, 51)


def straight(volts, start=3e9, slope=2e9):
    return start + slope * (np.asarray(volts) - 0.35)


def ladder_parameters(gain_of_band=lambda band: 2.2e9, **changes):
    """Sixteen bands 280 MHz apart, each straight with its own gain, and a flat pump of 5 uA a code."""
    hertz = [[2.1e9 + 0.28e9 * band + gain_of_band(band) * (v - 0.2) for v in VOLTS] for band in range(16)]
    tuning = model.Tuning(VOLTS, hertz)
    pump_volts = np.linspace(0.1, 0.6, 21)
    codes = list(bench.CODES)
    currents = np.array([[5e-6 * code] * len(pump_volts) for code in codes])
    values = dict(corner="tt", vdd=0.7, search=tuning, lock=tuning, pump=model.Pump(pump_volts, codes, currents, currents),
                  r_ohm=7.5e3, c1_f=17e-12, c2_f=0.7e-12, preset_v=0.294, preset_ohm=1.9e3, line_tau_s=1e-6)
    return model.Parameters(**(values | changes))


# tuning points and windows

def curved(volts, band=0):
    volts = np.asarray(volts, dtype=float)
    return 2e9 + 0.3e9 * band + 3e9 * volts - 2e9 * (volts - 0.3) ** 2 + 4e9 * np.maximum(0.2 - volts, 0) ** 2


def test_range_points_give_the_same_curve_over_the_control_range():
    full = model.Tuning(VOLTS, [curved(VOLTS)])
    narrow = model.Tuning(bench.RANGE_VOLTS, [curved(bench.RANGE_VOLTS)])
    inside = np.linspace(*model.CONTROL_RANGE, 61)
    assert narrow.frequency(0, inside) == pytest.approx(full.frequency(0, inside), rel=1e-12)
    assert narrow.gain(0, inside) == pytest.approx(full.gain(0, inside), rel=1e-12)
    # outside the range the two differ, so the comparison above can see a change
    assert abs(narrow.frequency(0, 0.12) / full.frequency(0, 0.12) - 1) > 1e-4


class SweepRecorder:
    """vco.sweep stand-in: each band's frequency from curved(), and the floors that each run was given."""

    def __init__(self):
        self.floors = {}

    def __call__(self, context, name, band, volts, line=0.0, below_hz=vco.LOWEST_HZ):
        self.floors[band] = below_hz
        return [{"hz": float(curved(vctrl, band))} for vctrl in volts]


def test_band_stream_sizes_each_band_from_the_one_below(monkeypatch):
    sweeps = SweepRecorder()
    monkeypatch.setattr(vco, "sweep", sweeps)
    lowest = bench.band_stream(None, [0], [0], bench.RANGE_VOLTS)
    assert sweeps.floors[0] == vco.LOWEST_HZ
    assert sorted(lowest[0]) == sorted(bench.RANGE_VOLTS + bench.CHECK_VOLTS)

    found = bench.band_stream(None, [1, 3], [0], bench.RANGE_VOLTS, lowest[0])
    points = bench.RANGE_VOLTS
    assert sweeps.floors[1] == pytest.approx(vco.floors_below(lowest[0], points))
    assert sweeps.floors[3] == pytest.approx(vco.floors_below(found[1], points))
    assert sweeps.floors[3] == pytest.approx(curved(points, 1))
    assert all(floor < hz for floor, hz in zip(sweeps.floors[1], curved(points, 1)))


def test_pfd_run_measures_its_second_cycle():
    deck = bench.pfd_deck()
    assert f"pulse({{vdd}} 0 {bench.PFD_START:g} 30p" in deck
    # the first cycle's reset is over well before PFD_AFTER, and the second edge comes after it
    assert bench.PFD_START + 0.5e-9 < bench.PFD_AFTER < bench.PFD_START + 2e-9
    assert bench.PFD_STOP > bench.PFD_START + 2e-9 + 0.2e-9
    assert f"tran 1p {bench.PFD_STOP:g} 0 2p" in deck


# tuning resolution

def test_resolution_of_a_straight_band_is_exact():
    check = bench.CHECK_VOLTS
    frequency_pct, gain_pct = bench.resolution(VOLTS, straight(VOLTS), check, straight(check))
    assert frequency_pct == pytest.approx(0, abs=1e-9)
    assert gain_pct == pytest.approx(0, abs=1e-9)


def test_resolution_sees_a_bump_between_the_points():
    check = bench.CHECK_VOLTS
    measured = straight(check)
    measured[1] *= 1.01
    frequency_pct, gain_pct = bench.resolution(VOLTS, straight(VOLTS), check, measured)
    assert frequency_pct == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-6)
    # the interval 0.35 to 0.40 V loses the bump, so its secant falls furthest below the line's slope
    secant = (straight(0.4) - measured[1]) / 0.05
    assert gain_pct == pytest.approx(100 * (2e9 / secant - 1), rel=1e-6)


@pytest.mark.parametrize("case", ["nan", "outside", "repeated", "falling", "short"])
def test_resolution_refuses_bad_points(case):
    volts, hertz = list(VOLTS), list(straight(VOLTS))
    check, measured = list(bench.CHECK_VOLTS), list(straight(bench.CHECK_VOLTS))
    if case == "nan":
        measured[0] = float("nan")
    elif case == "outside":
        check[0] = 0.7
    elif case == "repeated":
        check[0] = 0.3
    elif case == "falling":
        hertz = hertz[::-1]
    else:
        volts, hertz = volts[:2], hertz[:2]
    with pytest.raises(ValueError):
        bench.resolution(volts, hertz, check, measured)


# lock tuning from the band line

def test_carried_values_run_straight_and_hold_at_the_ends():
    assert bench.carried([0, 5, 15], {0: 30e9, 15: 45e9}) == pytest.approx([30e9, 35e9, 45e9])
    assert bench.carried([0, 15], {4: 1.0, 8: 2.0}) == pytest.approx([1.0, 2.0])
    with pytest.raises(ValueError):
        bench.carried([3], {})
    with pytest.raises(ValueError):
        bench.carried([3], {0: float("nan")})


def test_lock_tuning_moves_by_line_gain_times_shift():
    search = model.Tuning(VOLTS, [straight(VOLTS, 2e9 + 0.3e9 * band) for band in range(16)])
    gains = np.linspace(30e9, 45e9, 16)
    shifts = {(band, vctrl): -1e-3 for band in (0, 15) for vctrl in bench.LINE_SHIFT_VOLTS}
    lock = bench.lock_hertz(search, list(range(16)), gains, shifts)
    assert lock[0] - search.hertz[0] == pytest.approx(np.full(len(VOLTS), -30e6))
    assert lock[5] - search.hertz[5] == pytest.approx(np.full(len(VOLTS), -35e6))
    # a line above ibn speeds the ring up, and the shift follows vctrl between its points
    shifts = {(0, 0.2): 1e-3, (0, 0.5): 3e-3, (15, 0.2): 1e-3, (15, 0.5): 3e-3}
    lock = bench.lock_hertz(search, list(range(16)), np.full(16, 30e9), shifts)
    assert lock[0] - search.hertz[0] == pytest.approx(30e9 * np.interp(VOLTS, (0.2, 0.5), (1e-3, 3e-3)))


@pytest.mark.parametrize("case", ["pairing", "gains", "empty"])
def test_lock_tuning_refuses_incomplete_line_figures(case):
    search = model.Tuning(VOLTS, [straight(VOLTS), straight(VOLTS, 3.3e9)])
    gains, shifts = [30e9, 31e9], {(0, 0.2): 1e-3, (0, 0.5): 1e-3}
    if case == "pairing":
        shifts = {(0, 0.2): 1e-3, (1, 0.5): 1e-3}
    elif case == "gains":
        gains = [30e9]
    else:
        shifts = {}
    with pytest.raises(ValueError):
        bench.lock_hertz(search, [0, 1], gains, shifts)


def test_line_gain_is_carried_as_a_share_of_kvco():
    # Kvco falls from 2.5 to 2.0 GHz/V over the ladder, and the share of the line rises from 8 to 23
    kvco = {band: 2.5e9 - 0.5e9 * band / 15 for band in range(16)}
    share = {band: 8 + band for band in range(16)}
    rows = [0, 5, 15]
    search = model.Tuning(VOLTS, [straight(VOLTS, 2e9 + 0.3e9 * band, kvco[band]) for band in rows])
    gains = bench.line_gains(search, rows, {0: share[0] * kvco[0], 15: share[15] * kvco[15]})
    assert gains == pytest.approx([share[band] * kvco[band] for band in rows], rel=1e-9)
    # a straight line in band number through the two ends would miss band 5 by 4 %
    straight_line = np.interp(5, (0, 15), (share[0] * kvco[0], share[15] * kvco[15]))
    assert abs(straight_line / (share[5] * kvco[5]) - 1) > 0.03


def test_line_gain_refuses_a_band_outside_the_tuning():
    search = model.Tuning(VOLTS, [straight(VOLTS)])
    with pytest.raises(ValueError):
        bench.line_gains(search, [3], {4: 30e9})


# pump

def pump_columns(codes=bench.CODES, scale=lambda code: 1.0, high=0.7):
    volts = np.linspace(0.0, high, 29)
    columns = [volts]
    for code in codes:
        columns += [np.full(len(volts), 5e-6 * code * scale(code)), np.full(len(volts), 5.01e-6 * code)]
    return columns


def test_pump_table_pairs_up_and_down_with_their_codes():
    pump = bench.pump_table(pump_columns(), bench.CODES, 0.7)
    assert pump.currents(7, 0.35) == pytest.approx((35e-6, 35.07e-6))
    assert pump.currents(12, 0.35) == pytest.approx((60e-6, 60.12e-6))


@pytest.mark.parametrize("case", ["sign", "columns", "order", "nan", "short of the rail", "from 0.1 V"])
def test_pump_table_refuses_a_bad_sweep(case):
    columns = pump_columns()
    if case == "sign":
        columns[3] = -columns[3]
    elif case == "columns":
        columns = columns[:-1]
    elif case == "order":
        columns = pump_columns(scale=lambda code: 2.0 if code == 5 else 1.0)
    elif case == "nan":
        columns[0] = columns[0].copy()
        columns[0][3] = float("nan")
    elif case == "short of the rail":
        columns = pump_columns(high=0.6)
    else:
        columns[0] = np.linspace(0.1, 0.7, 29)
    with pytest.raises(ValueError):
        bench.pump_table(columns, bench.CODES, 0.7)


def test_pump_deck_holds_each_code_on_its_bits():
    assert "xup vdd 0 high high low low high low high low low ibn up cp" in bench.pump_deck(4, 0.7)
    assert "xdn vdd 0 high low high high low high low low high ibn dn cp" in bench.pump_deck(9, 0.7)


@pytest.mark.parametrize("vdd, steps", [(0.7, 28), (0.665, 27), (0.735, 29)])
def test_pump_sweep_runs_down_from_the_supply_to_0_v(vdd, steps):
    start, stop, step = bench.pump_sweep(vdd)
    assert (start, stop) == (vdd, 0.0)
    assert -vdd / step == pytest.approx(steps, abs=1e-9)
    assert abs(abs(step) - bench.PUMP_STEP_V) < 0.001
    # the sweep is told to stop half a step below 0 V, so 0 V stays in it and nothing below
    points = start + step * np.arange(steps + 2)
    stop_at = bench.pump_stop(step)
    assert np.sum(points >= stop_at) == steps + 1
    assert f"dc vsweep {vdd:.9g} {stop_at:.9g} {step:.9g}" in bench.pump_deck(4, vdd)
    with pytest.raises(ValueError):
        bench.pump_sweep(float("nan"))


class PumpContext:
    """Pump decks that write a sweep down from the supply, with up and down currents of 5 uA a code."""

    def __init__(self, folder, vdd=0.7, short=None):
        self.folder, self.vdd, self.short = folder, vdd, short

    def run(self, name, deck):
        code = int(name.rsplit("_", 1)[1])
        start, _, step = bench.pump_sweep(self.vdd)
        volts = start + step * np.arange(round(-start / step) + 1)
        if code == self.short:
            volts = volts[:-1]
        rows = np.c_[volts, 5e-6 * code * (1 + volts), 5e-6 * code * (1 - volts)]
        np.savetxt(self.folder / f"pump_{code}.txt", rows)
        return {}


def test_pump_currents_turn_the_sweep_round(tmp_path):
    pump = bench.pump_currents(PumpContext(tmp_path), bench.CODES)
    assert pump.volts[0] == pytest.approx(0.0, abs=1e-12) and pump.volts[-1] == pytest.approx(0.7)
    assert pump.currents(7, 0.35) == pytest.approx((35e-6 * 1.35, 35e-6 * 0.65))
    assert pump.currents(12, 0.0) == pytest.approx((60e-6, 60e-6))
    with pytest.raises(ValueError):
        bench.pump_currents(PumpContext(tmp_path, short=4), bench.CODES)
    with pytest.raises(ValueError):
        bench.pump_currents(PumpContext(tmp_path, short=9), bench.CODES)


# filter

def impedance(r_ohm=7.5e3, c1_f=17e-12, c2_f=0.7e-12):
    return 1 / bench.filter_admittance(FREQ_HZ, r_ohm, c1_f, c2_f)


def test_filter_fit_returns_the_network():
    r_ohm, c1_f, c2_f, error = bench.fit_filter(FREQ_HZ, impedance())
    assert (r_ohm, c1_f, c2_f) == pytest.approx((7.5e3, 17e-12, 0.7e-12), rel=1e-4)
    assert error < 0.01


@pytest.mark.parametrize("changed", [{"r_ohm": 15e3}, {"c1_f": 34e-12}, {"c2_f": 1.4e-12}])
def test_filter_fit_sees_each_part_doubled(changed):
    nominal = {"r_ohm": 7.5e3, "c1_f": 17e-12, "c2_f": 0.7e-12}
    fitted = dict(zip(nominal, bench.fit_filter(FREQ_HZ, impedance(**(nominal | changed)))))
    for name, value in (nominal | changed).items():
        assert fitted[name] == pytest.approx(value, rel=0.01)


def test_filter_fit_within_one_percent_on_noisy_data():
    noise = 1 + 0.002 * np.random.default_rng(1).standard_normal(len(FREQ_HZ))
    fitted = bench.fit_filter(FREQ_HZ, impedance() * noise)
    assert fitted[:3] == pytest.approx((7.5e3, 17e-12, 0.7e-12), rel=0.01)


@pytest.mark.parametrize("case", ["capacitor", "nan", "short", "mismatched"])
def test_filter_fit_refuses_a_bad_impedance(case):
    freq_hz, z = FREQ_HZ, impedance()
    if case == "capacitor":
        z = 1 / (2j * np.pi * freq_hz * 17.7e-12)
    elif case == "nan":
        z = z.copy()
        z[10] = complex("nan")
    elif case == "short":
        freq_hz, z = freq_hz[:4], z[:4]
    else:
        z = z[:-1]
    with pytest.raises(ValueError):
        bench.fit_filter(freq_hz, z)


def test_preset_source_from_two_forced_voltages():
    level, ohm = 0.294, 1.9e3
    currents = [(level - v) / ohm for v in bench.PRESET_VOLTS]
    assert bench.preset_source(bench.PRESET_VOLTS, currents, 0.7) == pytest.approx((level, ohm))
    assert bench.preset_source(bench.PRESET_VOLTS[::-1], currents[::-1], 0.7) == pytest.approx((level, ohm))


@pytest.mark.parametrize("currents", [(1e-5, 1e-5), (-1e-5, 1e-5), (4e-4, 3.5e-4), (float("nan"), 1e-5)])
def test_preset_source_refuses_bad_currents(currents):
    with pytest.raises(ValueError):
        bench.preset_source(bench.PRESET_VOLTS, currents, 0.7)


# band line

@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_line_fit_returns_the_time_constant(tau):
    freq_hz = np.geomspace(1e3, 1e8, 51)
    found, error = bench.fit_line(freq_hz, 1 / (1 + 2j * np.pi * freq_hz * tau))
    assert found == pytest.approx(tau, rel=1e-6)
    assert error < 1e-6


def test_line_fit_shows_a_second_pole():
    freq_hz = np.geomspace(1e3, 1e8, 51)
    _, error = bench.fit_line(freq_hz, 1 / (1 + 2j * np.pi * freq_hz * 0.5e-6) ** 2)
    assert error > bench.LINE_FIT_PCT


@pytest.mark.parametrize("case", ["nan", "flat", "late", "mismatched"])
def test_line_fit_refuses_a_bad_response(case):
    freq_hz = np.geomspace(1e3, 1e8, 51)
    response = 1 / (1 + 2j * np.pi * freq_hz * 1e-6)
    if case == "nan":
        response[5] = complex("nan")
    elif case == "flat":
        response = np.ones(len(freq_hz), complex)
    elif case == "late":
        freq_hz = freq_hz[25:]
        response = response[25:]
    else:
        response = response[:-1]
    with pytest.raises(ValueError):
        bench.fit_line(freq_hz, response)


# PFD reset

def pulse(time, rise, fall, edge=5e-12, level=0.7):
    return np.interp(time, [0, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, 1], [0, 0, level, level, 0, 0])


@pytest.mark.parametrize("order", ["up first", "dn first"])
def test_reset_width_from_the_later_rise_to_the_first_fall(order):
    time = np.linspace(0, 2e-9, 20001)
    early, late = pulse(time, 1.0e-9, 1.05e-9), pulse(time, 1.01e-9, 1.052e-9)
    up, dn = (early, late) if order == "up first" else (late, early)
    assert bench.reset_width(time, up, dn, 0.35, 0.5e-9) == pytest.approx(40e-12, abs=0.2e-12)


def test_reset_width_refuses_pulses_that_never_overlap():
    time = np.linspace(0, 2e-9, 20001)
    with pytest.raises(ValueError):
        bench.reset_width(time, pulse(time, 1.0e-9, 1.02e-9), pulse(time, 1.03e-9, 1.06e-9), 0.35)
    with pytest.raises(ValueError):
        bench.reset_width(time, pulse(time, 1.0e-9, 1.02e-9), np.zeros(len(time)), 0.35)


class PfdContext:
    """Model bench context whose PFD run writes pulses and a ref edge path with known delays."""

    STAGES_PS = (10, 20, 15, 12, 8, 9)

    def __init__(self, folder, path=True):
        self.folder, self.vdd, self.path = folder, 0.7, path

    def run(self, name, deck):
        time = np.linspace(0, bench.PFD_STOP, 46001)
        up = pulse(time, 2.274e-9, 2.32e-9)
        dn = pulse(time, 2.28e-9, 2.321e-9)
        np.savetxt(self.folder / "pfd.txt", np.c_[time, up, dn])
        if self.path:
            moment, waves = 2.2e-9, [ramp(time, 2.2e-9, True)]
            for index, delay in enumerate(self.STAGES_PS):
                moment += delay * 1e-12
                waves.append(ramp(time, moment, index % 2 == 1))
            np.savetxt(self.folder / "pfd_path.txt", np.c_[time, np.array(waves).T])
        return {}


def ramp(time, at, rising, width=6e-12, vdd=0.7):
    share = np.clip((time - at) / width + 0.5, 0, 1)
    return vdd * (share if rising else 1 - share)


def test_pfd_run_gives_the_reset_and_each_stage_of_the_ref_path(tmp_path):
    reset, delays = bench.pfd_run(PfdContext(tmp_path))
    assert reset == pytest.approx(40e-12, abs=0.2e-12)
    assert delays == pytest.approx([delay * 1e-12 for delay in PfdContext.STAGES_PS], abs=0.05e-12)
    (tmp_path / "missing").mkdir()
    with pytest.raises(SimulationError):
        bench.pfd_run(PfdContext(tmp_path / "missing", path=False))


# delays in the rows

def test_loop_rows_give_the_margin_that_the_delay_costs():
    plain = bench.loop_rows(ladder_parameters())
    late = bench.loop_rows(ladder_parameters(pfd_delay_s=1e-9, divider_delay_s=3e-9))
    assert plain["pm_min_delay_cost_deg"] == 0.0
    # a delay of one period costs exactly 360 f_c T at the poorest case, so it may move that case
    ratio, band, vctrl = late["pm_min_at"]
    bandwidth, margin = model.crossover(ladder_parameters(), band, ratio, vctrl)
    assert late["pm_min_delay_cost_deg"] == pytest.approx(360 * bandwidth * 4e-9, rel=1e-5)
    assert margin - late["pm_min_deg"] == pytest.approx(late["pm_min_delay_cost_deg"], rel=1e-9)
    assert plain["pm_min_deg"] > late["pm_min_deg"]


def test_edge_sources_need_the_stage_delays():
    with pytest.raises(ValueError):
        ring_noise.edge_sources(None, ladder_parameters())
    with pytest.raises(ValueError):
        ring_noise.edge_sources(None, ladder_parameters(notes={"pfd_delays_s": [1e-11], "divider_delays_s": []}))


def test_jitter_needs_the_divider_measured_at_its_ratio():
    with ThreadPoolExecutor(2) as pool:
        with pytest.raises(ValueError, match="N = 16"):
            bench.jitter(None, ladder_parameters(notes={"divider_ratio": 12}), pool)


def test_ac_columns_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e4 1 0\n 1e5 1 0\n")
    assert len(bench.ac_columns(path, 2)) == 3
    path.write_text(" 1e5 1 0\n 1e4 1 0\n")
    with pytest.raises(ValueError):
        bench.ac_columns(path, 2)
    path.write_text(" 1e4 1 0\n 1e5 1\n")
    with pytest.raises(ValueError):
        bench.ac_columns(path, 2)


# rows

@pytest.mark.parametrize("fast_band", [3, 8])
def test_loop_rows_take_the_worst_band_in_either_order(fast_band):
    parameters = ladder_parameters(lambda band: 4.4e9 if band == fast_band else 2.2e9)
    rows = bench.loop_rows(parameters)
    cases = model.lockable(parameters)
    results = {(ratio, band): model.crossover(parameters, band, ratio, vctrl) for ratio, band, vctrl in cases}
    assert rows["cases"] == len(cases)
    assert rows["bw_max_at"][1] == fast_band
    assert rows["bw_max_mhz"] == pytest.approx(max(bw for bw, _ in results.values()) / 1e6)
    assert rows["bw_min_mhz"] == pytest.approx(min(bw for bw, _ in results.values()) / 1e6)
    assert rows["pm_min_deg"] == pytest.approx(min(pm for _, pm in results.values()))
    assert rows["bw_min_at"][1] != fast_band


def test_loop_rows_refuse_a_ladder_that_locks_nothing():
    parameters = ladder_parameters()
    far = model.Tuning(VOLTS, parameters.lock.hertz * 10)
    with pytest.raises(ValueError):
        bench.loop_rows(ladder_parameters(search=far, lock=far))


@pytest.mark.parametrize("slowest", [(12, "early"), (18, "full"), (14, "full"), (16, "early")])
def test_lock_time_is_the_worst_ratio_and_release_each_in_its_own_folder(monkeypatch, tmp_path, slowest):
    folders, phases = [], {}

    def lock_time_us(path, ratio, folder, phase):
        folders.append(folder)
        phases.setdefault(ratio, []).append(phase)
        return 2.5 if (ratio, phase) == (slowest[0], bench.release_phase(slowest[1], ratio)) else 2.0

    from benches import logic

    monkeypatch.setattr(logic, "lock_time_us", lock_time_us)
    with ThreadPoolExecutor(2) as pool:
        assert bench.lock_time(tmp_path / "p.json", tmp_path, pool) == (2.5, slowest[0])
    assert len(set(folders)) == 2 * len(model.RATIOS) and tmp_path not in folders
    assert all(sorted(found) == [0.0, 2 / ratio] for ratio, found in phases.items())


def test_measure_parameters_needs_a_band_and_a_code():
    with pytest.raises(ValueError):
        bench.measure_parameters(None, bands=[])


def test_a_floor_sizes_every_window_of_the_first_band(monkeypatch):
    seen = []

    def sweep(context, name, band, points, below_hz):
        seen.append(list(np.atleast_1d(below_hz)))
        return [{"hz": 3e9 + vctrl * 1e9} for vctrl in points]

    monkeypatch.setattr(bench.vco, "sweep", sweep)
    volts = bench.RANGE_VOLTS
    found = bench.band_stream(None, [6, 7], (), volts, {min(volts): 2.5e9})
    assert seen[0] == [2.5e9] * len(volts)
    assert seen[1] == [pytest.approx(3e9 + vctrl * 1e9) for vctrl in volts]
    assert found[7][0.3] == pytest.approx(3.3e9)


# weak pump

def test_a_weak_pump_scales_every_current_and_nothing_else():
    parameters = model.Parameters.load(CASES / "logic_nominal.json")
    weak = bench.scaled_pump(parameters, 0.85)
    assert np.allclose(weak.pump.up, 0.85 * np.asarray(parameters.pump.up))
    assert np.allclose(weak.pump.down, 0.85 * np.asarray(parameters.pump.down))
    assert weak.r_ohm == parameters.r_ohm and weak.c1_f == parameters.c1_f
    assert np.allclose(weak.lock.hertz, parameters.lock.hertz)


@pytest.mark.parametrize("share", [0.0, -0.5, 1.2, float("nan")])
def test_a_weak_pump_refuses_a_share_outside_zero_to_one(share):
    with pytest.raises(ValueError):
        bench.scaled_pump(model.Parameters.load(CASES / "logic_nominal.json"), share)


def test_a_weak_pump_lock_needs_a_parameter_file(tmp_path):
    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(ValueError):
        bench.weak_pump_lock(tmp_path / "garbled.json", 0.85, tmp_path / "run")
    with pytest.raises(OSError):
        bench.weak_pump_lock(tmp_path / "missing.json", 0.85, tmp_path / "run")
