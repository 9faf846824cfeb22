"""Band line figures of the oscillator bench: settling, df/dV, shift and noise."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import vco

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


# settling

def charge(tau=20e-9, start=10e-9, final=0.4, first=0.0, stop=500e-9, step=0.1e-9):
    time = np.arange(0, stop, step)
    values = np.where(time < start, first, final + (first - final) * np.exp(-(time - start) / tau))
    return time, values


def test_settle_time_of_an_exponential():
    time, values = charge()
    assert vco.settle_time(time, values, 10e-9) == pytest.approx(20e-9 * math.log(1000), abs=0.05e-9)
    assert vco.settle_time(time, values, 10e-9, share=0.02) == pytest.approx(20e-9 * math.log(50), abs=0.05e-9)


def test_settle_time_counts_from_the_start():
    time, values = charge(start=30e-9)
    assert vco.settle_time(time, values, 10e-9) == pytest.approx(20e-9 + 20e-9 * math.log(1000), abs=0.05e-9)


def test_settle_time_of_a_fall():
    # from 0.7 V down to 0.4 V: the error is 0.3 V e^(-t/tau) against a band of 0.4 mV
    time, values = charge(first=0.7)
    assert vco.settle_time(time, values, 10e-9) == pytest.approx(20e-9 * math.log(0.3 / 0.4e-3), abs=0.05e-9)


def test_settle_time_takes_the_last_exit():
    # settled at 100 ns, then out by 1 % from 200 to 250 ns
    time = np.arange(0, 500e-9, 0.1e-9)
    values = np.where(time < 100e-9, 0.0, 0.4)
    values = np.where((time >= 200e-9) & (time < 250e-9), 0.404, values)
    assert vco.settle_time(time, values, 10e-9) == pytest.approx(240e-9, abs=0.2e-9)


def test_settle_time_refuses_a_waveform_still_moving():
    time = np.arange(0, 500e-9, 0.1e-9)
    with pytest.raises(vco.SimulationError):
        vco.settle_time(time, 0.4 * time / time[-1], 10e-9)
    time, values = charge(tau=100e-9)
    with pytest.raises(vco.SimulationError):
        vco.settle_time(time, values, 10e-9)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "flat", "late start"])
def test_settle_time_refuses_garbled_input(garble):
    time, values = charge()
    start = 10e-9
    if garble == "nan":
        values[100] = math.nan
    elif garble == "backwards":
        time[50], time[51] = time[51], time[50]
    elif garble == "short":
        values = values[:-1]
    elif garble == "flat":
        values = np.full_like(time, 0.4)
    else:
        start = 490e-9
    with pytest.raises(vco.SimulationError):
        vco.settle_time(time, values, start)


# df/dV on the line

def test_line_gain_is_the_slope_between_the_offsets(monkeypatch):
    calls = []

    def sweep(context, name, band, volts, line=0.0, below_hz=vco.LOWEST_HZ):
        calls.append((band, volts, line))
        return [{"hz": 4e9 + 37e9 * line}]

    monkeypatch.setattr(vco, "sweep", sweep)
    assert vco.line_gain(None, 5) == pytest.approx(37e9, rel=1e-9)
    assert sorted(line for _, _, line in calls) == pytest.approx([-vco.LINE_STEP_V, vco.LINE_STEP_V])
    assert all(band == 5 and volts == pytest.approx((0.35,)) for band, volts, _ in calls)


def test_line_gain_keeps_its_sign(monkeypatch):
    monkeypatch.setattr(vco, "sweep", lambda context, name, band, volts, line=0.0, below_hz=0: [{"hz": 4e9 - 10e9 * line}])
    assert vco.line_gain(None, 8) == pytest.approx(-10e9, rel=1e-9)


# starting guess of the sweeps

@pytest.mark.parametrize("line, guess", [(0.0, 0.4), (-2e-3, 0.398), (2e-3, 0.402)])
def test_sweep_guess_on_vb_carries_the_line_offset(line, guess):
    deck = vco.circuit(8, "0.35", line)
    guesses = [text for text in deck.splitlines() if text.startswith(".nodeset")]
    assert guesses == [f".nodeset v(ibn)=0.4 v(xvco.vb)={guess:g}"]


def test_enable_guess_only_when_asked():
    assert ".nodeset v(en)" not in vco.circuit(8, "0.35")
    assert ".nodeset v(en)={vdd}\n" in vco.circuit(8, "0.35", guess_enable=True)


class FailingContext:
    """A context whose first run fails with the given log text, and whose later runs give edges at 4 GHz."""

    vdd = 0.7

    def __init__(self, folder, first_log):
        self.folder = folder
        self.first_log = first_log
        self.decks = []

    def run(self, name, body):
        self.decks.append(body)
        if len(self.decks) == 1:
            (self.folder / f"{name}.log").write_text(self.first_log)
            raise vco.SimulationError(f"{name}: ngspice: Error")
        return DeckCatcher(4e9).run(name, body)


def test_sweep_runs_again_with_the_enable_guess_after_a_failed_operating_point(tmp_path):
    context = FailingContext(tmp_path, "Error: The operating point could not be simulated successfully.\n")
    found = vco.sweep(context, "band", 8, (0.35,), below_hz=2e9)
    assert found[0]["hz"] == pytest.approx(4e9)
    assert len(context.decks) == 2
    assert ".nodeset v(en)" not in context.decks[0] and ".nodeset v(en)={vdd}" in context.decks[1]


def test_sweep_does_not_run_again_after_another_failure(tmp_path):
    context = FailingContext(tmp_path, "Error: measure rise1_0 failed\n")
    with pytest.raises(vco.SimulationError):
        vco.sweep(context, "band", 8, (0.35,), below_hz=2e9)
    assert all(".nodeset v(en)" not in deck for deck in context.decks)


def test_operating_point_failure_needs_its_log(tmp_path):
    assert not vco.operating_point_failed(tmp_path / "missing.log")
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"en\"\n")
    assert vco.operating_point_failed(tmp_path / "run.log")


def test_start_up_run_has_no_guess():
    assert ".nodeset" not in vco.circuit(8, "0.35", start=True)


# shift when fast falls

class FakeContext:
    def __init__(self, values, folder=None):
        self.values = values
        self.vdd = 0.7
        self.folder = folder
        self.decks = []

    def run(self, name, body, **options):
        self.decks.append(body)
        return dict(self.values)


def ring_nodes(deck):
    line = next(line for line in deck.splitlines() if line.startswith("Xvco"))
    return dict(zip(["vdd", "vss", "en", "vctrl", "band3", "band2", "band1", "band0", "ibn", "fast", "out", "tap"],
                    line.split()[1:-1]))


def test_line_shift_is_vb_less_ibn_with_fast_low():
    context = FakeContext({"line_ibn": 0.40012, "line_vb": 0.40007})
    assert vco.line_shift(context, 1, 0.3) == pytest.approx(-50e-6, abs=1e-12)
    nodes = ring_nodes(context.decks[0])
    assert nodes["fast"] == "0"
    assert [nodes[f"band{bit}"] for bit in (3, 2, 1, 0)] == ["0", "0", "0", "vdd"]
    assert vco.line_shift(FakeContext({"line_ibn": 0.39, "line_vb": 0.3901}), 8, 0.35) == pytest.approx(100e-6, abs=1e-12)


@pytest.mark.parametrize("values", [{"line_ibn": 0.4}, {"line_vb": 0.4}, {"line_ibn": 0.0, "line_vb": 0.0},
                                    {"line_ibn": 0.9, "line_vb": 0.9}])
def test_line_shift_refuses_a_missing_or_wrong_point(values):
    with pytest.raises(vco.SimulationError):
        vco.line_shift(FakeContext(values), 8, 0.35)


# noise spectrum

def write_spectrum(path, freq, density):
    path.write_text("".join(f" {f:.9e}\t{d:.9e}\t\n" for f, d in zip(freq, density)))
    return path


def test_noise_spectrum_squares_the_density(tmp_path):
    freq = np.logspace(5, 9, 81)
    density = 1e-8 * 1e6 / freq
    found_freq, psd = vco.noise_spectrum(write_spectrum(tmp_path / "noise.txt", freq, density))
    assert found_freq == pytest.approx(freq, rel=1e-8)
    assert psd == pytest.approx(density ** 2, rel=1e-8)


@pytest.mark.parametrize("garble", ["missing", "text", "nan", "narrow", "backwards", "zero", "one column"])
def test_noise_spectrum_refuses_garbled_files(tmp_path, garble):
    freq = np.logspace(5, 9, 81)
    density = np.full(81, 1e-9)
    path = tmp_path / "noise.txt"
    if garble == "missing":
        pass
    elif garble == "text":
        path.write_text(write_spectrum(path, freq, density).read_text().replace("1.000000000e-09", "n/a", 1))
    elif garble == "nan":
        density[40] = math.nan
        write_spectrum(path, freq, density)
    elif garble == "narrow":
        write_spectrum(path, freq[freq <= 50e6], density[freq <= 50e6])
    elif garble == "backwards":
        write_spectrum(path, freq[::-1], density)
    elif garble == "zero":
        density[10] = 0
        write_spectrum(path, freq, density)
    else:
        path.write_text("".join(f"{f:.6e}\n" for f in freq))
    with pytest.raises(vco.SimulationError):
        vco.noise_spectrum(path)


def test_noise_spectrum_of_an_ngspice_rc(tmp_path):
    shutil.copy(CASES / "noise_rc.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    freq, psd = vco.noise_spectrum(tmp_path / "noise.txt")
    resistance, capacitance = 1e6, 1e-12
    expected = 4 * BOLTZMANN * 300.15 * resistance / (1 + (2 * math.pi * freq * resistance * capacitance) ** 2)
    assert psd == pytest.approx(expected, rel=1e-3)


# start-up run

class StartContext(FakeContext):
    def __init__(self, folder, columns):
        super().__init__({"bias_off": -12e-9, "bias_on": -38e-6, "line_final": 0.4}, folder)
        self.columns = columns

    def run(self, name, body, **options):
        rows = np.column_stack(self.columns)
        (self.folder / "vco_bias_start.txt").write_text("".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows))
        return super().run(name, body)


def gate(time, tau, first=0.7, final=0.42):
    return np.where(time < vco.ENABLE_AT, first, final + (first - final) * np.exp(-(time - vco.ENABLE_AT) / tau))


@pytest.mark.parametrize("slow", ["pg", "r"])
def test_bias_start_takes_the_slower_node(tmp_path, slow):
    time = np.arange(0, vco.START_STOP, 0.05e-9)
    _, vb = charge(tau=25e-9, start=vco.ENABLE_AT, stop=vco.START_STOP, step=0.05e-9)
    fast, late = gate(time, 2e-9), gate(time, 4e-9)
    pg, reference = (late, fast) if slow == "pg" else (fast, late)
    figures = vco.bias_start(StartContext(tmp_path, [time, vb, pg, reference]))
    assert figures["bias_start_ns"] == pytest.approx(4 * math.log(0.28 / (0.02 * 0.42)), abs=0.01)
    assert figures["line_settle_ns"] == pytest.approx(25 * math.log(1000), abs=0.05)
    assert figures["bias_off_na"] == pytest.approx(12)
    assert figures["bias_on_uw"] == pytest.approx(38 * 0.7)


def test_bias_start_refuses_a_line_that_never_settles(tmp_path):
    time = np.arange(0, vco.START_STOP, 0.05e-9)
    _, vb = charge(tau=200e-9, start=vco.ENABLE_AT, stop=vco.START_STOP, step=0.05e-9)
    with pytest.raises(vco.SimulationError):
        vco.bias_start(StartContext(tmp_path, [time, vb, gate(time, 2e-9), gate(time, 2e-9)]))


def test_bias_start_refuses_a_missing_waveform(tmp_path):
    with pytest.raises(vco.SimulationError):
        vco.bias_start(FakeContext({"bias_off": -12e-9, "bias_on": -38e-6, "line_final": 0.4}, tmp_path))


# window lengths of a sweep

class DeckCatcher:
    """A context that keeps each deck and answers with the edges of a ring at a fixed frequency."""

    vdd = 0.7

    def __init__(self, hertz):
        self.hertz = hertz
        self.decks = []

    def run(self, name, body):
        self.decks.append(body)
        ends = [float(value) for value in __import__("re").findall(r"td=([0-9.e+-]+)", body)]
        starts = sorted(set(ends))
        values = {}
        for index, after in enumerate(starts):
            first = after + 0.1 / self.hertz
            for count in range(1, vco.PERIODS + 2):
                values[f"rise{count}_{index}"] = first + (count - 1) / self.hertz
            for count in (1, 2):
                values[f"fall{count}_{index}"] = first + (count - 0.5) / self.hertz
            for supply in ("bias", "ring", "buffer", "unit"):
                values[f"{supply}_{index}"] = -1e-6
        return values


def run_length(deck):
    line = next(text for text in deck.splitlines() if text.startswith("tran "))
    return float(line.split()[2])


def test_sweep_sizes_each_window_from_its_own_floor():
    context = DeckCatcher(5e9)
    found = vco.sweep(context, "band", 8, (0.2, 0.5), below_hz=(2e9, 4e9))
    assert [point["hz"] for point in found] == pytest.approx([5e9, 5e9])
    low, high = (vco.SETTLE + (vco.PERIODS + 1.3) / floor for floor in (2e9, 4e9))
    assert run_length(context.decks[0]) == pytest.approx(low + high, rel=1e-5)
    assert f"{low + vco.STEP_EDGE:.6g} 0.5" in context.decks[0]


def test_sweep_with_one_floor_gives_equal_windows():
    context = DeckCatcher(5e9)
    vco.sweep(context, "band", 8, (0.2, 0.35, 0.5), below_hz=2e9)
    assert run_length(context.decks[0]) == pytest.approx(3 * (vco.SETTLE + (vco.PERIODS + 1.3) / 2e9), rel=1e-5)


@pytest.mark.parametrize("floors", [(2e9,) * 3, (2e9, -1.0), (2e9, float("nan")), ()])
def test_window_floors_refuse_a_wrong_count_or_value(floors):
    with pytest.raises(ValueError):
        vco.window_floors(floors, 2)


def test_floors_below_take_the_band_below_at_or_under_each_voltage():
    below = {0.2: 2.0e9, 0.35: 2.5e9, 0.5: 3.0e9}
    assert vco.floors_below(below, (0.1, 0.2, 0.3, 0.35, 0.6)) == [2.0e9, 2.0e9, 2.0e9, 2.5e9, 3.0e9]
    # the same points given in the other order
    assert vco.floors_below(dict(reversed(list(below.items()))), (0.5, 0.2)) == [3.0e9, 2.0e9]


def test_line_run_drops_the_ring_guess_after_a_failed_operating_point(tmp_path):
    class LineContext:
        folder = tmp_path
        vdd = 0.7
        decks = []

        def run(self, name, body):
            self.decks.append(body)
            if len(self.decks) == 1:
                (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
                raise vco.SimulationError(f"{name}: ngspice: Error")
            return {"line_ibn": 0.4, "line_vb": 0.39}

    context = LineContext()
    assert vco.line_shift(context, 6, 0.3716) == pytest.approx(-0.01)
    assert "v(xvco.n0)={vdd/2}" in context.decks[0]
    assert "v(xvco.n0)" not in context.decks[1] and ".nodeset v(ibn)=0.4 v(xvco.vb)=0.4\n" in context.decks[1]
