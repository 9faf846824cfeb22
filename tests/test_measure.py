import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from loupe_lock.measure import crossings, edge_errors, frequency, mismatch_pct, phase_offset, read_columns, settled, spur_dbc

CASES = Path(__file__).resolve().parent / "cases"


def trapezoid(edges, high=0.7, ramp=20e-12, step=1e-12, stop=None):
    """A clock that starts low and toggles at each of edges, with linear ramps of the given length."""
    stop = stop if stop is not None else edges[-1] + 5 * ramp
    time = np.arange(0, stop, step)
    volts = np.zeros_like(time)
    for index, edge in enumerate(edges):
        ramp_up = np.clip((time - edge) / ramp, 0, 1) * high
        volts = volts + ramp_up if index % 2 == 0 else volts - ramp_up
    return time, volts


def modulated_clock(beta, modulation_hz, carrier_hz=4e9, count=400, start=1.234e-9, angle=0.0):
    """Rising edges of a clock whose phase is beta * sin(2 pi modulation_hz t + angle)."""
    index = np.arange(count)
    edges = start + index / carrier_hz
    for _ in range(5):
        phase = beta * np.sin(2 * np.pi * modulation_hz * edges + angle)
        edges = start + (index - phase / (2 * np.pi)) / carrier_hz
    return edges


def write_wrdata(path, columns, names=None):
    """Columns in the layout that ngspice's wrdata writes, with a line of names first if given."""
    lines = [" " + "".join(f"{name:<16}" for name in names)] if names else []
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# crossings

def test_crossings_of_a_sine():
    period = 1e-9
    time = np.linspace(0, 5 * period, 5001)
    volts = 0.35 + 0.35 * np.sin(2 * np.pi * time / period)
    level = 0.35 + 0.35 * 0.5

    rises = crossings(time, volts, level, "rise")
    falls = crossings(time, volts, level, "fall")
    assert rises == pytest.approx((np.arange(5) + 1 / 12) * period, abs=1e-4 * period)
    assert falls == pytest.approx((np.arange(5) + 5 / 12) * period, abs=1e-4 * period)


def test_crossings_of_a_clock_with_known_edges():
    edges = [100e-12, 400e-12, 600e-12, 950e-12]
    time, volts = trapezoid(edges, ramp=20e-12)
    assert crossings(time, volts, 0.35, "rise") == pytest.approx([110e-12, 610e-12], abs=1e-16)
    assert crossings(time, volts, 0.35, "fall") == pytest.approx([410e-12, 960e-12], abs=1e-16)
    assert crossings(time, volts, 0.07, "rise") == pytest.approx([102e-12, 602e-12], abs=1e-16)
    assert crossings(time, volts, 0.07, "fall") == pytest.approx([418e-12, 968e-12], abs=1e-16)


def test_crossings_of_samples_on_the_level():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    volts = [0.0, 0.5, 0.0, 0.5, 1.0]
    assert list(crossings(time, volts, 0.5, "rise")) == [1.0, 3.0]
    assert list(crossings(time, volts, 0.5, "fall")) == [1.0]
    assert len(crossings(time, volts, 2.0, "rise")) == 0


def test_crossings_across_repeated_time_stamps():
    time = [0.0, 1.0, 1.0, 1.0, 2.0, 3.0]
    volts = [0.0, 0.2, 0.4, 0.8, 1.0, 0.0]
    assert list(crossings(time, volts, 0.5, "rise")) == [1.0]
    assert crossings(time, volts, 0.5, "fall") == pytest.approx([2.5])


@pytest.mark.parametrize("edge", ["rising", "Rise", "both", None])
def test_crossings_refuse_an_unknown_edge(edge):
    with pytest.raises(ValueError, match="edge"):
        crossings([0, 1, 2], [0, 1, 0], 0.5, edge)


@pytest.mark.parametrize("time, volts", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1, 3], [0, 1, 0, 1]),
    ([0, 1, 2], [0, math.nan, 1]),
    ([0, math.nan, 2], [0, 1, 0]),
    ([0], [1]),
    ([], []),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]]),
])
def test_crossings_refuse_garbled_waveforms(time, volts):
    with pytest.raises(ValueError):
        crossings(time, volts, 0.5, "rise")


# frequency

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_frequency_of_a_sine(edge):
    hertz = 3.7e9
    time = np.linspace(0.13e-9, 4.1e-9, 20001)
    volts = 0.35 + 0.3 * np.sin(2 * np.pi * hertz * time + 0.4)
    assert frequency(time, volts, 0.35, edge) == pytest.approx(hertz, rel=1e-6)


def test_frequency_of_a_clock_over_whole_periods():
    edges = np.arange(8) * 125e-12 + 30e-12
    time, volts = trapezoid(list(edges), ramp=10e-12, step=0.5e-12, stop=edges[-1] + 60e-12)
    assert frequency(time, volts, 0.35) == pytest.approx(4e9, rel=1e-9)
    assert frequency(time, volts, 0.35, "fall") == pytest.approx(4e9, rel=1e-9)


def test_frequency_needs_two_crossings():
    time, volts = trapezoid([100e-12, 300e-12])
    with pytest.raises(ValueError, match="two"):
        frequency(time, volts, 0.35)
    with pytest.raises(ValueError, match="two"):
        frequency(time, volts, 0.9)
    with pytest.raises(ValueError):
        frequency(time, volts, 0.35, "up")


# phase offset

REFERENCE = np.arange(12) * 4e-9 + 1e-9


@pytest.mark.parametrize("delay", [15e-12, -15e-12, 1.5e-9, -1.5e-9])
def test_phase_offset_of_a_known_delay(delay):
    assert phase_offset(REFERENCE, REFERENCE + delay) == pytest.approx(delay, abs=1e-18)


def test_phase_offset_is_the_mean_over_the_pairs():
    delays = np.resize([10e-12, 20e-12, 30e-12, 20e-12], len(REFERENCE))
    assert phase_offset(REFERENCE, REFERENCE + delays) == pytest.approx(20e-12, abs=1e-18)
    assert phase_offset(REFERENCE, REFERENCE - delays) == pytest.approx(-20e-12, abs=1e-18)


def test_phase_offset_keeps_the_reference_window():
    feedback = np.arange(-2, 15) * 4e-9 + 1e-9 + 25e-12
    assert phase_offset(REFERENCE, feedback) == pytest.approx(25e-12, abs=1e-18)
    assert phase_offset(REFERENCE[3:9], feedback) == pytest.approx(25e-12, abs=1e-18)
    assert phase_offset(REFERENCE[5:6], feedback[7:8]) == pytest.approx(25e-12, abs=1e-18)


@pytest.mark.parametrize("reference, feedback", [
    (REFERENCE, []),
    ([], REFERENCE),
    (REFERENCE, np.arange(24) * 2e-9 + 1.01e-9),
    (REFERENCE[:1], REFERENCE[:3]),
    (REFERENCE, REFERENCE + 100e-9),
    (REFERENCE, np.where(np.arange(12) == 4, math.nan, REFERENCE)),
    (REFERENCE[::-1], REFERENCE),
])
def test_phase_offset_refuses_unpaired_edges(reference, feedback):
    with pytest.raises(ValueError):
        phase_offset(reference, feedback)


# reference spur

@pytest.mark.parametrize("angle", [0.0, math.pi / 2, 2.0])
@pytest.mark.parametrize("beta, expected", [(1e-3, -66.02), (1e-2, -46.02)])
def test_spur_of_a_known_phase_modulation(beta, expected, angle):
    edges = modulated_clock(beta, 250e6, angle=angle)
    assert spur_dbc(edges, 250e6) == pytest.approx(expected, abs=0.01)


def test_spur_over_a_window_of_partial_periods():
    edges = modulated_clock(1e-3, 250e6, count=16 * 9 + 7, start=0.3e-9)
    assert spur_dbc(edges, 250e6) == pytest.approx(-66.02, abs=0.01)


def test_spur_is_judged_on_the_latest_periods():
    edges = modulated_clock(1e-3, 250e6)
    edges[:12] += 1e-13 * np.sin(2 * np.pi * 250e6 * edges[:12])
    assert spur_dbc(edges, 250e6) == pytest.approx(-66.02, abs=0.01)


def test_spur_ignores_other_frequencies():
    assert spur_dbc(modulated_clock(1e-2, 500e6, count=16 * 24 + 1), 250e6) < -100
    assert spur_dbc(modulated_clock(1e-2, 250e6, count=16 * 24 + 1), 500e6) < -100


@pytest.mark.parametrize("edges, reference_hz", [
    (modulated_clock(1e-3, 250e6, count=1), 250e6),
    (modulated_clock(1e-3, 250e6, count=16 * 3 + 10), 250e6),
    (modulated_clock(1e-3, 250e6, count=400), 2e9),
    (modulated_clock(1e-3, 250e6)[::-1], 250e6),
    (np.where(np.arange(400) == 200, math.nan, modulated_clock(1e-3, 250e6)), 250e6),
    (modulated_clock(1e-3, 250e6), 0.0),
    (modulated_clock(1e-3, 250e6), math.nan),
])
def test_spur_refuses_short_or_garbled_edges(edges, reference_hz):
    with pytest.raises(ValueError):
        spur_dbc(edges, reference_hz)


# pump mismatch

VCTRL = np.linspace(0.1, 0.6, 51)


@pytest.mark.parametrize("up_scale, down_scale", [(1.02, 1.0), (1.0, 1.02)])
def test_mismatch_of_two_percent_either_way(up_scale, down_scale):
    current = 40e-6 * np.ones_like(VCTRL)
    assert mismatch_pct(VCTRL, up_scale * current, down_scale * current) == pytest.approx(100 * 0.02 / 1.01, rel=1e-9)


@pytest.mark.parametrize("worst", [0, -1])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("outside", [False, True])
def test_mismatch_takes_the_worst_point_in_the_window(worst, sign, outside):
    vctrl = np.linspace(0.2, 0.5, 31)
    error = np.full(31, 0.01)
    error[worst] = 0.05
    if outside:
        vctrl = np.concatenate([[0.15], vctrl, [0.55]])
        error = np.concatenate([[0.3], error, [0.3]])
    down = 40e-6 * np.ones_like(vctrl)
    up = down * (1 + sign * error)
    expected = 100 * 0.05 / (1 + sign * 0.05 / 2)
    assert mismatch_pct(vctrl, up, down) == pytest.approx(expected, rel=1e-9)
    assert mismatch_pct(vctrl, down, up) == pytest.approx(expected, rel=1e-9)


def test_mismatch_window_is_inclusive_and_movable():
    vctrl = np.array([0.1, 0.2, 0.35, 0.5, 0.6])
    up = 1e-6 * np.array([2.0, 1.03, 1.0, 1.01, 2.0])
    down = 1e-6 * np.ones(5)
    assert mismatch_pct(vctrl, up, down) == pytest.approx(100 * 0.03 / 1.015, rel=1e-9)
    assert mismatch_pct(vctrl, up, down, low=0.3, high=0.55) == pytest.approx(100 * 0.01 / 1.005, rel=1e-9)


@pytest.mark.parametrize("vctrl, up, down", [
    (VCTRL, np.ones(51), np.ones(50)),
    (VCTRL[:50], np.ones(51), np.ones(51)),
    (VCTRL, np.where(VCTRL > 0.3, math.nan, 1.0), np.ones(51)),
    (np.where(VCTRL > 0.3, math.nan, VCTRL), np.ones(51), np.ones(51)),
    (VCTRL[VCTRL < 0.19], np.ones(10), np.ones(10)),
    (VCTRL, np.zeros(51), np.zeros(51)),
    ([], [], []),
])
def test_mismatch_refuses_garbled_sweeps(vctrl, up, down):
    with pytest.raises(ValueError):
        mismatch_pct(vctrl, up, down)


# settling

def test_settled_on_a_decaying_error():
    errors = 1e-9 * np.exp(-np.arange(60) / 5.0) + 3e-12
    assert settled(errors, 1e-12, 20)
    assert not settled(errors, 1e-12, 50)


@pytest.mark.parametrize("worst", [-8, -1])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("length", [8, 30])
def test_settled_judges_the_worst_point_at_either_end(worst, sign, length):
    tolerance = 2e-12
    for offset, expected in [(0.9, True), (1.1, False)]:
        errors = np.full(length, 5e-12)
        errors[worst] += sign * offset * tolerance * 8 / 7
        assert settled(errors, tolerance, 8) is expected


@pytest.mark.parametrize("errors, tolerance, count", [
    (np.zeros(5), 1e-12, 6),
    ([], 1e-12, 1),
    (np.where(np.arange(10) == 9, math.nan, 0.0), 1e-12, 4),
    (np.zeros(10), 1e-12, 0),
    (np.zeros(10), 1e-12, 2.5),
    (np.zeros(10), -1e-12, 4),
    (np.zeros(10), math.nan, 4),
])
def test_settled_refuses_short_or_garbled_sequences(errors, tolerance, count):
    with pytest.raises(ValueError):
        settled(errors, tolerance, count)


# wrdata files

def test_read_columns_in_every_layout(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    first = np.sin(time * 1e9)
    second = -0.5 * time * 1e9
    paired = [time, first, time, second]
    single = [time, first, second]
    layouts = [
        (write_wrdata(tmp_path / "plain.txt", paired), paired),
        (write_wrdata(tmp_path / "named.txt", paired, ["time", "v(a)", "time", "v(b)"]), paired),
        (write_wrdata(tmp_path / "single.txt", single, ["time", "v(a)", "v(b)"]), single),
        (write_wrdata(tmp_path / "lone.txt", [time, second]), [time, second]),
    ]
    for path, columns in layouts:
        found = read_columns(path, len(columns))
        assert len(found) == len(columns)
        for expected, column in zip(columns, found):
            assert column == pytest.approx(expected, rel=1e-8, abs=1e-25)


def test_read_columns_of_an_ngspice_run(tmp_path):
    shutil.copy(CASES / "wrdata_rc.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "wrdata_rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    plain = read_columns(tmp_path / "plain.txt", 4)
    assert np.array_equal(plain[0], plain[2])
    for expected, found in zip(plain, read_columns(tmp_path / "named.txt", 4)):
        assert np.array_equal(expected, found)
    for expected, found in zip(plain[:2] + plain[3:], read_columns(tmp_path / "single.txt", 3)):
        assert np.array_equal(expected, found)

    # 50 % delay of an RC load after a linear ramp, from the ramp's response once the ramp has ended
    tau, ramp = 20e-12, 20e-12
    delay = tau * math.log(2 * tau / ramp * math.expm1(ramp / tau)) - ramp / 2
    time, clock, _, load = plain
    assert frequency(time, clock, 0.35) == pytest.approx(2e9, rel=1e-6)
    assert frequency(time, load, 0.35, "fall") == pytest.approx(2e9, rel=1e-6)
    rises = crossings(time, clock, 0.35, "rise")
    assert rises == pytest.approx(0.11e-9 + 0.5e-9 * np.arange(4), abs=1e-15)
    assert phase_offset(rises, crossings(time, load, 0.35, "rise")) == pytest.approx(delay, abs=0.2e-12)
    assert phase_offset(crossings(time, load, 0.35, "fall"), crossings(time, clock, 0.35, "fall")) == \
        pytest.approx(-delay, abs=0.2e-12)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "absent.txt", 4)


@pytest.mark.parametrize("text, count", [
    ("", 2),
    (" time v(a)\n", 2),
    (" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0\n", 4),
    (" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5 7.0\n", 4),
    (" 0.0 1.0 0.0 2.0\n\n 1.0 1.5 1.0 2.5\n", 4),
    (" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 x2.5\n", 4),
    (" 0.0 1.0 0.0 2.0\n 1.0 nan 1.0 2.5\n", 4),
    (" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n", 3),
    (" 0.0 1.0 x\n 0.0 1.0 2.0\n", 3),
    (" time v(a) v(b)\n 0.0 1.0 2.0\n", 2),
    (" time v(a) v(b)\n 0.0 1.0\n", 3),
    (" 0.0 1.0\n 1.0 2.0\n", 0),
])
def test_read_columns_refuses_garbled_files(tmp_path, text, count):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_columns(path, count)


# edge_errors

def test_edge_errors_follow_each_edge_with_sign():
    reference = np.arange(10) * 4e-9
    drift = np.linspace(-30e-12, 30e-12, 10)
    errors = edge_errors(reference, reference + drift)
    assert np.allclose(errors, drift, atol=1e-15)
    assert errors[0] < 0 < errors[-1]


def test_edge_errors_refuse_a_slip():
    reference = np.arange(10) * 4e-9
    feedback = np.sort(np.append(reference + 10e-12, reference[4] + 1.5e-9))
    with pytest.raises(ValueError):
        edge_errors(reference, feedback)


def test_edge_errors_refuse_empty_input():
    with pytest.raises(ValueError):
        edge_errors([], [1e-9])
