"""Figures of the pump bench, checked against a stand-in pump whose currents, kick and settling are known."""

import math
import re
from pathlib import Path

import pytest

from loupe_lock.spice import ROOT, Context, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "pump.sp"
VDD = 0.70
LN_25 = math.log(50e-3 / 2e-3)
QUIET = {"base": 0.002, "odd": 0.002, "odd_code": 7, "slope_up": 0.0, "slope_down": 0.0, "kick4": 0.0, "kick12": 0.0,
         "rise_tau": 0.3e-9, "fall_tau": 0.3e-9}


def run_bench(tmp_path, **changes):
    """The pump bench at tt around the stand-in pump, with its parameters changed as given."""
    values = {**QUIET, **changes}
    context = Context(folder=tmp_path, corner="tt")
    stub = tmp_path / "pump_stub.spice"
    stub.write_text("".join(f".param {name}={value:g}\n" for name, value in values.items())
                    + (CASES / "pump_stub.sp").read_text())
    context.netlist = stub
    body = BENCH.read_text().split("\n", 1)[1]
    return context.run("pump", body)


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


@pytest.mark.parametrize("kick4, kick12", [(0.5e-15, 0.2e-15), (0.2e-15, 0.5e-15), (-0.5e-15, 0.0)])
def test_kick_is_the_larger_charge_at_enable(tmp_path, kick4, kick12):
    figures = run_bench(tmp_path, kick4=kick4, kick12=kick12)
    assert figures["kick_code4_fc"] == pytest.approx(abs(kick4) * VDD * 1e15, abs=0.01)
    assert figures["kick_code12_fc"] == pytest.approx(abs(kick12) * VDD * 1e15, abs=0.01)
    assert figures["kick_fc"] == pytest.approx(0.5 * VDD, abs=0.01)


def test_kick_leaves_out_the_charge_of_each_pulse(tmp_path):
    # down at half the up current: each 40 ps pulse (about 60 ps at half swing from the bench's
    # 20 ps edges) leaves 10 uA x 60 ps at code 4 and three times that at code 12
    figures = run_bench(tmp_path, base=0.5, odd=0.5, kick4=0.2e-15, kick12=0.2e-15)
    assert figures["kick_fc"] == pytest.approx(0.2 * VDD, abs=0.01)
    assert figures["pulse_code4_fc"] == pytest.approx(10e-6 * 60e-12 * 1e15, rel=0.25)
    assert figures["pulse_code12_fc"] == pytest.approx(3 * figures["pulse_code4_fc"], rel=0.02)


def test_no_kick_from_a_matched_start(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["kick_fc"] < 0.01


@pytest.mark.parametrize("rise_tau, fall_tau", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_settling_is_the_slower_direction(tmp_path, rise_tau, fall_tau):
    figures = run_bench(tmp_path, rise_tau=rise_tau, fall_tau=fall_tau)
    assert figures["settle_ns"] == pytest.approx(0.6 * LN_25, abs=0.05)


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
