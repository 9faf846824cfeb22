"""Seed pick and step figures of the follower's mismatch steps."""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import follower


def second_order(zeta, omega=5e9, step=-0.05, start=1e-9, stop=10e-9, level=0.35):
    time = np.linspace(0, stop, 90001)
    after = np.clip(time - start, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    error = np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta * omega / damped * np.sin(damped * after))
    return time, level + step * (1 - error)


def last_outside(time, signal, final, tolerance):
    return time[np.flatnonzero(np.abs(signal - final) > tolerance)[-1]]


@pytest.mark.parametrize("zeta", [0.2, 0.5, 0.8])
@pytest.mark.parametrize("step", [-0.05, 0.05])
def test_step_response_of_a_second_order(zeta, step):
    time, signal = second_order(zeta, step=step)
    overshoot, settle = follower.step_response(time, signal, 1e-9, 9.9e-9, step)
    assert overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=2e-3)
    final = signal[np.searchsorted(time, 9.9e-9)]
    assert settle == pytest.approx(last_outside(time, signal, final, 2e-3) - 1e-9, abs=2e-12)


def test_step_response_of_a_first_order_has_no_overshoot():
    time = np.linspace(0, 10e-9, 10001)
    signal = 0.35 - 0.05 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 0.5e-9))
    overshoot, settle = follower.step_response(time, signal, 1e-9, 9.9e-9, -0.05)
    assert overshoot == pytest.approx(0.0, abs=1e-9)
    assert settle == pytest.approx(0.5e-9 * math.log(0.05 / 2e-3), abs=2e-12)


def test_step_response_has_the_sign_of_the_step():
    # a rise read as a fall would report the whole swing before the step as overshoot
    time, signal = second_order(0.8, step=0.05)
    rising, _ = follower.step_response(time, signal, 1e-9, 9.9e-9, 0.05)
    falling, _ = follower.step_response(time, signal, 1e-9, 9.9e-9, -0.05)
    assert rising < 0.02
    assert falling > 0.9


@pytest.mark.parametrize("time, signal, start, end, step", [
    ([0, 1e-9, 2e-9], [0.3, 0.3], 0.5e-9, 1.5e-9, 0.05),
    ([0, 1e-9, 1e-9], [0.3, 0.3, 0.3], 0.5e-9, 0.9e-9, 0.05),
    ([0, 1e-9, 2e-9], [0.3, float("nan"), 0.3], 0.5e-9, 1.5e-9, 0.05),
    ([0, 1e-9, 2e-9], [0.3, 0.35, 0.35], 0.5e-9, 3e-9, 0.05),
    ([0, 1e-9, 2e-9], [0.3, 0.35, 0.35], 0.5e-9, 1.5e-9, 0.0),
    ([0, 1e-9, 2e-9], [0.3, 0.3, 0.3], 0.5e-9, 1.5e-9, 0.05),
])
def test_step_response_of_bad_input_fails(time, signal, start, end, step):
    with pytest.raises(ValueError):
        follower.step_response(time, signal, start, end, step)


@pytest.mark.parametrize("differences, picked", [
    ({1: 2e-6, 2: -5e-6, 3: 8e-6, 4: 1e-6, 5: 6e-6}, [3, 5, 1]),
    ({1: 6e-6, 2: 8e-6, 3: -5e-6, 4: 2e-6, 5: 1e-6}, [2, 1, 4]),
])
def test_strongest_up_arrays_in_any_order(differences, picked):
    assert follower.strongest(differences) == picked


@pytest.mark.parametrize("differences", [{1: 1e-6, 2: 2e-6}, {1: 1e-6, 2: float("nan"), 3: 0.0}])
def test_strongest_of_too_few_or_garbled_seeds_fails(differences):
    with pytest.raises(ValueError):
        follower.strongest(differences)


def unit_second_order(after, zeta, omega=5e9):
    after = np.clip(after, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta * omega / damped * np.sin(damped * after))


def test_figures_of_a_written_step(tmp_path):
    # dump rings with a damping of 0.5 after both steps, rep settles with 0.3 ns down and 0.2 ns up
    time = np.linspace(0, 21e-9, 210001)
    dump = 0.35 - 0.05 * unit_second_order(time - 1e-9, 0.5) + 0.05 * unit_second_order(time - 11e-9, 0.5)
    rep = (0.35 - 0.05 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 0.3e-9))
           + 0.05 * (1 - np.exp(-np.clip(time - 11e-9, 0, None) / 0.2e-9)))
    path = tmp_path / "step.txt"
    np.savetxt(path, np.column_stack([time, dump, rep, np.full_like(time, 0.35)]), header="time dump rep vctrl",
               comments="")
    found = follower.figures_of(path)
    assert found["follower_overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.2)
    assert found["amplifier_overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["amplifier_settle_ns"] == pytest.approx(0.3 * math.log(0.05 / 2e-3), abs=0.01)


def test_figures_of_a_garbled_step_fail(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("time dump rep vctrl\n0 0.35 0.35\n")
    with pytest.raises(ValueError):
        follower.figures_of(path)


def test_difference_is_up_less_down(tmp_path):
    # the stand-in pump's down current is short of its up current by the share, 5 uA a code step
    from loupe_lock.spice import Context

    cases = Path(__file__).resolve().parent / "cases"
    context = Context(folder=tmp_path, corner="tt")
    stub = tmp_path / "stub.spice"
    parameters = {"base": 0.1, "odd": 0.1, "odd_code": 7, "slope_up": 0.0, "slope_down": 0.0, "kick8": 0.0,
                  "kick12": 0.0, "kick_edge": 0.0, "rise_tau": 0.3e-9, "fall_tau": 0.3e-9, "tau_code4": 1.0,
                  "dump_zeta": 0.5}
    stub.write_text("".join(f".param {name}={value:g}\n" for name, value in parameters.items())
                    + (cases / "pump_stub.sp").read_text())
    context.netlist = stub
    control = ["let supply = @vdd[dc]", "setplot new", "set figures = $curplot", "set tag = nominal"]
    values = context.run("difference", follower.circuit() + ".control\n" + "\n".join(control + follower.difference_block())
                         + "\n.endc\n")
    assert values["difference_nominal_c4"] == pytest.approx(0.1 * 20e-6, rel=1e-3)
    assert values["difference_nominal_c12"] == pytest.approx(0.1 * 60e-6, rel=1e-3)
