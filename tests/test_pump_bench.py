"""Figures of the pump and pump start benches, checked against a stand-in pump whose currents, kick and settling are known."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from loupe_lock.spice import ROOT, Context, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "pump.sp"
START = ROOT / "benches" / "pump_start.sp"
VDD = 0.70
LN_25 = math.log(50e-3 / 2e-3)
QUIET = {"base": 0.002, "odd": 0.002, "odd_code": 7, "slope_up": 0.0, "slope_down": 0.0, "kick8": 0.0, "kick12": 0.0,
         "kick_edge": 0.0, "rise_tau": 0.3e-9, "fall_tau": 0.3e-9, "tau_code4": 1.0, "dump_zeta": 0.5}


def run_bench(tmp_path, bench=BENCH, **changes):
    """A bench at tt around the stand-in pump, with its parameters changed as given."""
    values = {**QUIET, **changes}
    context = Context(folder=tmp_path, corner="tt")
    stub = tmp_path / "pump_stub.spice"
    stub.write_text("".join(f".param {name}={value:g}\n" for name, value in values.items())
                    + (CASES / "pump_stub.sp").read_text())
    context.netlist = stub
    body = bench.read_text().split("\n", 1)[1]
    return context.run(bench.stem, body)


def mismatch(share):
    return 100 * share / (1 - share / 2)


@pytest.mark.parametrize("edge", ["slope_up", "slope_down"])
def test_mismatch_worst_code_and_window_edge(tmp_path, edge):
    # the share grows by 0.02 per volt beyond 0.35 V on one side, so 0.5 or 0.2 V is the
    # window's worst, and 0.55 or 0.15 V would read higher
    figures = run_bench(tmp_path, base=0.002, odd=0.012, odd_code=7, **{edge: 0.02})
    assert figures["mismatch_code7_pct"] == pytest.approx(mismatch(0.015), rel=1e-3)
    assert figures["mismatch_code8_pct"] == pytest.approx(mismatch(0.005), rel=1e-3)
    assert figures["mismatch_pct"] == pytest.approx(mismatch(0.015), rel=1e-3)
    assert sorted(name for name in figures if name.startswith("mismatch_code")) == sorted(
        f"mismatch_code{code}_pct" for code in range(4, 13))


@pytest.mark.parametrize("worst", [4, 12])
def test_mismatch_worst_at_either_end_of_the_codes(tmp_path, worst):
    figures = run_bench(tmp_path, base=0.004, odd=0.03, odd_code=worst)
    assert figures["mismatch_pct"] == pytest.approx(mismatch(0.03), rel=1e-3)
    assert figures[f"mismatch_code{worst}_pct"] == pytest.approx(mismatch(0.03), rel=1e-3)


def test_pump_current_per_code(tmp_path):
    figures = run_bench(tmp_path)
    for code in range(4, 13):
        assert figures[f"icp{code}_ua"] == pytest.approx(5 * code, rel=1e-3)


@pytest.mark.parametrize("kick8, kick12", [(0.5e-15, 0.2e-15), (0.2e-15, 0.5e-15), (-0.5e-15, 0.0)])
def test_kick_is_the_larger_charge_at_enable(tmp_path, kick8, kick12):
    figures = run_bench(tmp_path, START, kick8=kick8, kick12=kick12)
    assert figures["kick_code8_fc"] == pytest.approx(abs(kick8) * VDD * 1e15, abs=0.01)
    assert figures["kick_code12_fc"] == pytest.approx(abs(kick12) * VDD * 1e15, abs=0.01)
    assert figures["kick_fc"] == pytest.approx(0.5 * VDD, abs=0.01)


def test_kick_leaves_out_the_code_loaded_ahead_of_enable(tmp_path):
    # the code line's own charge lands 16 ns ahead of en in the judged cases, and inside the
    # first cycle when the code switches on the enable edge
    figures = run_bench(tmp_path, START, kick_edge=0.4e-15)
    assert figures["kick_fc"] < 0.01
    assert figures["kick_edge_fc"] == pytest.approx(0.4 * VDD, abs=0.01)


def test_kick_leaves_out_the_charge_of_each_pulse(tmp_path):
    # down at half the up current: each pulse of the stand-in PFD (about 60 ps, its RC delay and the driven edges)
    # leaves 20 uA x 60 ps at code 8 and one and a half times that at code 12
    figures = run_bench(tmp_path, START, base=0.5, odd=0.5, kick8=0.2e-15, kick12=0.2e-15)
    assert figures["kick_fc"] == pytest.approx(0.2 * VDD, abs=0.01)
    assert figures["pulse_code8_fc"] == pytest.approx(20e-6 * 60e-12 * 1e15, rel=0.25)
    assert figures["pulse_code12_fc"] == pytest.approx(1.5 * figures["pulse_code8_fc"], rel=0.02)


def test_no_kick_from_a_matched_start(tmp_path):
    figures = run_bench(tmp_path, START)
    assert figures["kick_fc"] < 0.01
    assert abs(figures["pulse_code12_fc"]) < 0.01


@pytest.mark.parametrize("rise_tau, fall_tau", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_settling_is_the_slower_direction(tmp_path, rise_tau, fall_tau):
    figures = run_bench(tmp_path, rise_tau=rise_tau, fall_tau=fall_tau)
    assert figures["settle_ns"] == pytest.approx(0.6 * LN_25, abs=0.05)


@pytest.mark.parametrize("tau_code4, slower", [(2.0, 4), (0.5, 12)])
def test_settling_is_the_slower_code(tmp_path, tau_code4, slower):
    figures = run_bench(tmp_path, tau_code4=tau_code4)
    tau = 0.3 * max(tau_code4, 1.0)
    assert figures[f"settle_code{slower}_ns"] == pytest.approx(tau * LN_25, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(tau * LN_25, abs=0.05)
    assert figures[f"settle_code{16 - slower}_ns"] == pytest.approx(0.3 * min(tau_code4, 1.0) * LN_25, abs=0.05)


def second_order(zeta, omega=5e9, step=0.05, tolerance=2e-3):
    """Overshoot share and the time to stay within tolerance, of an ideal second-order step."""
    time = np.linspace(0, 10e-9, 200001)
    damped = omega * math.sqrt(1 - zeta ** 2)
    error = step * np.exp(-zeta * omega * time) * (np.cos(damped * time) + zeta * omega / damped * np.sin(damped * time))
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), time[np.flatnonzero(np.abs(error) > tolerance)[-1]]


@pytest.mark.parametrize("zeta", [0.3, 0.7])
def test_follower_step_of_a_known_second_order(tmp_path, zeta):
    figures = run_bench(tmp_path, dump_zeta=zeta)
    overshoot, settle = second_order(zeta)
    for code in (4, 12):
        assert figures[f"follower_overshoot_code{code}_pct"] == pytest.approx(100 * overshoot, abs=1.0)
        assert figures[f"follower_settle_code{code}_ns"] == pytest.approx(settle * 1e9, abs=0.05)
    assert figures["follower_overshoot_pct"] == pytest.approx(100 * overshoot, abs=1.0)


def test_a_code_without_current_fails(tmp_path):
    # a share of 2 makes the down current cancel the up current in the mean, at code 9
    with pytest.raises(SimulationError):
        run_bench(tmp_path, odd=2.0, odd_code=9)


def test_a_pump_without_its_replica_node_fails(tmp_path):
    context = Context(folder=tmp_path, corner="tt")
    stub = tmp_path / "pump_stub.spice"
    text = re.sub(r"\brep\b", "replica", (CASES / "pump_stub.sp").read_text())
    stub.write_text("".join(f".param {name}={value:g}\n" for name, value in QUIET.items()) + text)
    context.netlist = stub
    with pytest.raises(SimulationError):
        context.run("pump", BENCH.read_text().split("\n", 1)[1])


def stub_run(tmp_path, bench, edit):
    """A bench around the stand-in, its text changed by edit, run at tt."""
    context = Context(folder=tmp_path, corner="tt")
    stub = tmp_path / "pump_stub.spice"
    stub.write_text("".join(f".param {name}={value:g}\n" for name, value in QUIET.items())
                    + edit((CASES / "pump_stub.sp").read_text()))
    context.netlist = stub
    return context.run(bench.stem, bench.read_text().split("\n", 1)[1])


def test_a_pump_without_its_dump_node_fails(tmp_path):
    with pytest.raises(SimulationError):
        stub_run(tmp_path, BENCH, lambda text: re.sub(r"\bdump\b", "held", text))


def test_a_start_without_a_pfd_fails(tmp_path):
    with pytest.raises(SimulationError):
        stub_run(tmp_path, START, lambda text: re.sub(r"\.subckt pfd .*?\.ends\n", "", text, flags=re.S))
