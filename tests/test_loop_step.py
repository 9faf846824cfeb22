"""The fitted ring's phase step in ngspice lands on the planned reference cycle with its planned size."""

import subprocess

import numpy as np
import pytest

from benches import loop
from loupe_lock import measure, model
from loupe_lock.spice import ROOT

VDD = 0.7
VOLTS = np.linspace(0.1, 0.6, 6)
STEP_CYCLE = 6


def run_ring(folder, times):
    """The ring model at fnom with the bench's reference and step, and its feedback and reference edges."""
    deck = f"""fitted ring and reference
.param vdd={VDD}
.include {ROOT}/behavioural/models.sp
vdd vdd 0 {VDD}
vtune tune 0 0
{loop.clock_source("ref", times["first_s"])}{loop.ring_line(times)}.options method=trap
.control
set num_threads=1
tran 1p {times["stop_s"]:.6g} 0 2p
set wr_singlescale
wrdata ring.txt v(ref) v(fb_ring)
.endc
.end
"""
    (folder / "ring.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode or "error" in (done.stdout + done.stderr).lower():
        raise RuntimeError(f"ngspice failed:\n{done.stdout}\n{done.stderr}")
    time, ref, fb = measure.read_columns(folder / "ring.txt", 3)
    return loop.rising(time, ref, VDD / 2), loop.rising(time, fb, VDD / 2)


def test_the_step_lands_on_the_planned_cycle(tmp_path):
    # a band that runs at exactly fnom at this preset, so that the error holds still without a loop
    hertz = [[2.1e9 + band * 0.28e9 + 2.1e9 * (volts - 0.2) for volts in VOLTS] for band in range(16)]
    values = model.Parameters.from_dict({
        "corner": "tt", "vdd": VDD, "search": {"volts": VOLTS, "hertz": hertz}, "lock": {"volts": VOLTS, "hertz": hertz},
        "pump": {"volts": VOLTS, "codes": [7], "up": [[35e-6] * 6], "down": [[35e-6] * 6]},
        "r_ohm": 7.5e3, "c1_f": 17e-12, "c2_f": 0.7e-12, "preset_v": 0.3, "preset_ohm": 2e3, "line_tau_s": 1e-6})
    preset = 0.2 + (4e9 - 3.78e9) / 2.1e9
    start = loop.start_timing(values, 6, preset)
    times = loop.run_times(start["first_s"], STEP_CYCLE)
    times["stop_s"] = times["step_edge_s"] + 3.5 / loop.REFERENCE_HZ

    ref_edges, fb_edges = run_ring(tmp_path, times)
    cycles = loop.reference_cycles(ref_edges[ref_edges > start["enable_s"]], times["first_s"], STEP_CYCLE + 3)
    errors = loop.cycle_errors(cycles, fb_edges)
    assert cycles[0] == pytest.approx(times["first_s"], abs=0.05e-12)
    assert errors[:STEP_CYCLE] == pytest.approx(np.full(STEP_CYCLE, start["start_error_s"]), abs=0.05e-12)
    assert errors[STEP_CYCLE:] == pytest.approx(np.full(3, start["start_error_s"] + loop.STEP_PS * 1e-12), abs=0.05e-12)
    # one feedback edge a period, so the ramp made no glitch
    assert np.allclose(np.diff(fb_edges[fb_edges < cycles[STEP_CYCLE] - 1e-9]), 1 / loop.REFERENCE_HZ, atol=0.05e-12)
    assert len(fb_edges[(fb_edges > cycles[0] - 2e-9) & (fb_edges < cycles[-1] + 2e-9)]) == STEP_CYCLE + 3
