"""Mismatch draw and zero-charge offset of the PFD and pump bench."""

import re
from pathlib import Path

import pytest

from benches import pfdcp
from loupe_lock.spice import ROOT, Context, SimulationError, parse

CASES = Path(__file__).resolve().parent / "cases"
ICP = 20e-6


# device list

def test_devices_of_nested_subcircuits():
    text = (CASES / "mismatch_netlist.sp").read_text()
    assert pfdcp.devices(text, {"xdut": "shell"}) == ["n.xdut.xinner.nptop", "n.xdut.xinner.xleft.na",
                                                      "n.xdut.xinner.xright.na"]
    assert pfdcp.devices(text, {"xa": "unit", "xB": "PAIR"})[:2] == ["n.xa.na", "n.xb.nptop"]


def test_devices_of_the_cells_cover_every_transistor_line():
    text = "\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in ("bias", "pfd", "cp"))
    names = pfdcp.devices(text, pfdcp.CELLS)
    pump_slices = [name for name in names if re.fullmatch(r"n\.xcp\.xb\ds\d\.xs[1-4]\.n[pn](main|rep)", name)]
    # 38 slices (2, 4, 16 and 16 for bits 0 to 3), four transistors each
    assert len(pump_slices) == 38 * 4
    assert "n.xcp.xb3s4.xs4.nnrep" in names and "n.xcp.xb0s1.xs2.npmain" in names
    for cell, instance in (("pfd", "xpfd"), ("bias", "xbias")):
        lines = re.findall(r"^N\w+", (ROOT / "cells" / f"{cell}.sp").read_text(), re.M)
        assert len([name for name in names if name.startswith(f"n.{instance}.")]) == len(lines)
    assert len(set(names)) == len(names)


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nxb x missing\n.ends\n", "missing"),
    (".subckt a x\nM1 x x 0 0 nmos\n.ends\n", "MOSFET"),
    (".subckt a x\nNa x x 0 0 nmos_lvt\n", "no .ends"),
    (".subckt a x\nR1 x 0 1k\n.ends\n", "no transistor"),
])
def test_devices_of_a_bad_netlist_fail(text, message):
    with pytest.raises(ValueError, match=message):
        pfdcp.devices(text, {"xa": "a"})


# zero-charge offset

def charges(zero_ps, offsets_ps=(-20, 0, 20), late=ICP, early=ICP):
    """Charge per cycle with its zero at zero_ps, rising by late above it and early below it."""
    return [(late if offset > zero_ps else early) * (offset - zero_ps) * 1e-12 for offset in offsets_ps]


@pytest.mark.parametrize("zero_ps", [4.0, -7.0, 0.0, 13.5])
def test_zero_charge_offset_of_a_linear_charge(zero_ps):
    offsets = [-20e-12, 0.0, 20e-12]
    assert pfdcp.zero_charge_offset(offsets, charges(zero_ps)) == pytest.approx(zero_ps * 1e-12, abs=1e-16)


def test_zero_charge_offset_has_the_sign_of_a_late_feedback():
    # charge left over at zero offset pushes vctrl up, so the loop settles with feedback early
    offsets = [-20e-12, 0.0, 20e-12]
    assert pfdcp.zero_charge_offset(offsets, [q + 0.1e-15 for q in charges(0.0)]) == pytest.approx(-5e-12)
    assert pfdcp.zero_charge_offset(offsets, [q - 0.1e-15 for q in charges(0.0)]) == pytest.approx(5e-12)


def test_zero_charge_offset_with_unequal_slopes_takes_its_own_segment():
    # the slope changes where the edges meet, at zero offset
    offsets = [-20e-12, 0.0, 20e-12]
    late, early = 30e-6, 10e-6
    assert pfdcp.zero_charge_offset(offsets, [-1.2e-16 + early * -20e-12, -1.2e-16, -1.2e-16 + late * 20e-12]) \
        == pytest.approx(4e-12, abs=1e-16)
    assert pfdcp.zero_charge_offset(offsets, [1.2e-16 + early * -20e-12, 1.2e-16, 1.2e-16 + late * 20e-12]) \
        == pytest.approx(-12e-12, abs=1e-16)


def test_zero_charge_offset_beyond_the_points_and_in_any_order():
    offsets = [20e-12, -20e-12, 0.0]
    assert pfdcp.zero_charge_offset(offsets, charges(30.0, (20, -20, 0))) == pytest.approx(30e-12)
    assert pfdcp.zero_charge_offset(offsets, charges(-25.0, (20, -20, 0))) == pytest.approx(-25e-12)


@pytest.mark.parametrize("offsets, values, message", [
    ([-20e-12, 0.0, 20e-12], [1e-16, 0.0, -1e-16], "does not rise"),
    ([-20e-12, 0.0, 20e-12], [-1e-16, 1e-16, 1e-16], "does not rise"),
    ([-20e-12, 0.0, 0.0], [-1e-16, 0.0, 1e-16], "share"),
    ([-20e-12, 0.0, 20e-12], [-1e-16, float("nan"), 1e-16], "NaN"),
    ([-20e-12, 0.0], [-1e-16, 0.0, 1e-16], "equal"),
])
def test_zero_charge_offset_of_bad_points_fails(offsets, values, message):
    with pytest.raises(ValueError, match=message):
        pfdcp.zero_charge_offset(offsets, values)


@pytest.mark.parametrize("values, worst, index", [
    ([3.0, -7.0], 7.0, 1), ([-7.0, 3.0], 7.0, 0), ([7.0, -3.0], 7.0, 0), ([-3.0, 7.0], 7.0, 1)])
def test_worst_magnitude_in_both_orders(values, worst, index):
    assert pfdcp.worst_magnitude(values) == (worst, index)


def test_worst_magnitude_of_nothing_fails():
    with pytest.raises(ValueError):
        pfdcp.worst_magnitude([])


@pytest.mark.parametrize("values", [[-1.0, -3.0], [-3.0, -1.0]])
def test_three_sigma_of_a_negative_mean_in_both_orders(values):
    # mean -2, sd 1.414
    assert pfdcp.three_sigma_magnitude(values) == pytest.approx(2 + 3 * 2 ** 0.5)


@pytest.mark.parametrize("values", [[], [2.0], [1.0, float("nan")], [[1.0, 2.0]]])
def test_three_sigma_of_bad_values_fails(values):
    with pytest.raises(ValueError):
        pfdcp.three_sigma_magnitude(values)


# figures from a run's output

def run_values():
    return parse((CASES / "mismatch_pfdcp_run.txt").read_text())


def test_figures_of_a_known_run():
    rows, found = pfdcp.figures(run_values(), seeds=range(1, 4))
    assert [row["pass"] for row in rows] == ["nominal", "s1", "s2", "s3"]
    assert [row["spe_ps"] for row in rows] == pytest.approx([4.0, -6.0, 9.0, -2.0], abs=1e-6)
    assert found["spe_worst_ps"] == pytest.approx(9.0, abs=1e-6)
    assert found["spe_worst_seed"] == 2
    assert found["spe_mean_ps"] == pytest.approx(1 / 3, abs=1e-6)
    assert found["spe_sigma_ps"] == pytest.approx(7.7675, abs=1e-3)
    assert found["spe_3sd_ps"] == pytest.approx(1 / 3 + 3 * 7.7675, abs=1e-2)
    assert found["spe_nominal_ps"] == pytest.approx(4.0, abs=1e-6)
    assert found["icp_ua"] == pytest.approx(20.0, rel=1e-6)
    assert found["seeds"] == 3


def scaled(values, tag, factor):
    """The run's values with one pass's charges scaled, so its current scales and its zero stays."""
    for cycle in (1, 2, 3):
        values[f"charge_{tag}_c{cycle}"] *= factor
    return values


@pytest.mark.parametrize("weak, other", [("s1", "s3"), ("s3", "s1")])
def test_weakest_pump_current_in_both_orders(weak, other):
    values = scaled(scaled(run_values(), weak, 0.6), other, 0.8)
    rows, found = pfdcp.figures(values, seeds=range(1, 4))
    assert found["icp_nominal_ua"] == pytest.approx(20.0, rel=1e-6)
    assert found["icp_weakest_ua"] == pytest.approx(12.0, rel=1e-6)
    assert found["icp_weakest_seed"] == int(weak[1:])
    assert found["icp_weakest_share"] == pytest.approx(0.6, rel=1e-6)
    assert found["spe_worst_ps"] == pytest.approx(9.0, abs=1e-6)


def test_weakest_pump_current_against_a_stronger_nominal():
    values = scaled(run_values(), "nominal", 2.0)
    _, found = pfdcp.figures(values, seeds=range(1, 4))
    assert found["icp_nominal_ua"] == pytest.approx(40.0, rel=1e-6)
    assert found["icp_weakest_share"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("values, smallest, index", [([3.0, -1.0, 2.0], -1.0, 1), ([2.0, 5.0, 1.5], 1.5, 2)])
def test_smallest_in_both_orders(values, smallest, index):
    assert pfdcp.smallest(values) == (smallest, index)
    assert pfdcp.smallest(values[::-1]) == (smallest, len(values) - 1 - index)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0, 2.0]]])
def test_smallest_of_bad_values_fails(values):
    with pytest.raises(ValueError):
        pfdcp.smallest(values)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("charge_s2_c3"), "charge_s2_c3"),
    (lambda values: values.pop("offset_s1_c1"), "offset_s1_c1"),
    (lambda values: values.pop("offset_rms_mv_s3"), "read-back"),
    (lambda values: values.update(offset_rms_mv_s2=4.0), "mV rms"),
    (lambda values: values.update(offset_rms_mv_nominal=0.5), "nominal"),
    (lambda values: values.update(offset_s3_c3=-20e-12), "planned"),
    (lambda values: values.update(charge_s1_c1=6e-16), "does not rise"),
])
def test_figures_of_a_broken_run_fail(change, message):
    values = run_values()
    change(values)
    with pytest.raises(SimulationError, match=message):
        pfdcp.figures(values, seeds=range(1, 4))


def test_figures_of_a_garbled_log_fail():
    text = (CASES / "mismatch_pfdcp_run.txt").read_text().replace("charge_s1_c2 = 1.2E-16", "charge_s1_c2 = nan")
    with pytest.raises(SimulationError, match="charge_s1_c2"):
        pfdcp.figures(parse(text), seeds=range(1, 4))


def test_figures_of_seeds_that_moved_nothing_fail():
    values = run_values()
    for seed in (2, 3):
        for cycle in (1, 2, 3):
            for kind in ("charge", "offset"):
                values[f"{kind}_s{seed}_c{cycle}"] = values[f"{kind}_s1_c{cycle}"]
    with pytest.raises(SimulationError, match="moved nothing"):
        pfdcp.figures(values, seeds=range(1, 4))


def test_a_run_past_the_seeds_fails():
    with pytest.raises(SimulationError, match="s4"):
        pfdcp.figures(run_values(), seeds=range(1, 5))


# the deck

def test_clock_inputs_carry_their_offsets():
    reference, feedback = pfdcp.edge_times()
    assert [f - r for r, f in zip(reference, feedback)] == pytest.approx([-20e-12, 0.0, 20e-12])
    source = re.search(r"^vfb fb_in 0 pwl\((.*)\)$", pfdcp.circuit(), re.M)[1].split()
    times = [float(token[:-1]) for token in source[::2]]
    assert times[:3] == pytest.approx([0.0, 1970.0, 1990.0])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_seed_loop_needs_a_run_of_seeds():
    with pytest.raises(ValueError):
        pfdcp.seed_loop(["n.xa.na"], [1, 3], list)
    with pytest.raises(ValueError):
        pfdcp.seed_loop(["n.xa.na"], [], list)


# in ngspice

def twin_currents(tmp_path, seeds):
    """Drain current of two parallel NMOS instances, nominal and at each seed, from one ngspice session."""
    context = Context(folder=tmp_path, corner="tt")
    context.netlist = CASES / "mismatch_delvtrand.sp"
    names = pfdcp.devices(context.netlist.read_text(), {"xtwin": "twin"})
    block = ["op", "let drain = -i(vd)", "set name = drain_{$tag}", 'echo "$name = $&drain"', "setplot $figures"]
    deck = ("vdd vdd 0 0.7\nvg g 0 0.35\nvd d 0 0.35\nxtwin vdd 0 g d twin\n.control\n"
            + "\n".join(pfdcp.seed_loop(names, seeds, lambda: block)) + "\n.endc\n")
    return names, context.run("twin", deck)


def test_delvtrand_moves_the_drain_current(tmp_path):
    context = Context(folder=tmp_path, corner="tt")
    context.netlist = CASES / "mismatch_delvtrand.sp"
    deck = ("vdd vdd 0 0.7\nvg g 0 0.35\nvd d 0 0.35\nxtwin vdd 0 g d twin\n.control\n"
            "op\nlet before = -i(vd)\nprint before\nalter @n.xtwin.na[delvtrand] = 0.01\n"
            "op\nlet after = -i(vd)\nprint after\n.endc\n")
    values = context.run("twin_step", deck)
    # one of the two devices 10 mV off: near threshold its current moves by 5 to 30 %
    change = values["after"] / values["before"] - 1
    assert 0.025 < abs(change) < 0.15


def test_seeds_draw_an_offset_on_every_device(tmp_path):
    names, values = twin_currents(tmp_path, range(1, 4))
    assert names == ["n.xtwin.na", "n.xtwin.nb"]
    nominal = values["drain_nominal"]
    assert 1e-6 < nominal < 1e-4
    assert values["offset_rms_mv_nominal"] == 0
    seeded = [values[f"drain_s{seed}"] for seed in (1, 2, 3)]
    for seed, current in zip((1, 2, 3), seeded):
        assert 0.002 < abs(current / nominal - 1) < 1.0
        assert 0 < values[f"offset_rms_mv_s{seed}"] < 50
    assert len(set(seeded)) == 3


def test_the_seeds_repeat(tmp_path):
    _, first = twin_currents(tmp_path / "first", range(1, 3))
    _, second = twin_currents(tmp_path / "second", range(1, 3))
    assert first == second


def test_an_unknown_device_fails_the_run(tmp_path):
    context = Context(folder=tmp_path, corner="tt")
    context.netlist = CASES / "mismatch_delvtrand.sp"
    deck = ("vdd vdd 0 0.7\nvg g 0 0.35\nvd d 0 0.35\nxtwin vdd 0 g d twin\n.control\n"
            + "\n".join(pfdcp.offset_lines(["n.xtwin.nc"])) + "\nop\n.endc\n")
    with pytest.raises(SimulationError, match="ngspice: Error"):
        context.run("unknown", deck)


# step grid

def test_grid_of_graded_segments():
    times = pfdcp.grid([1e-9], ((-8, 8, 4), (8, 48, 20)))
    assert [round(t * 1e12 - 1000, 6) for t in times] == [-8, -4, 0, 4, 8, 28, 48]


def test_grid_merges_edges_in_order():
    times = pfdcp.grid([2e-9, 1e-9], ((0, 4, 4),))
    assert [round(t * 1e12) for t in times] == [1000, 1004, 2000, 2004]


@pytest.mark.parametrize("segments", [((0, 40, 0),), ((0, 40, -4),), ((40, 0, 4),)])
def test_grid_of_a_bad_segment_fails(segments):
    with pytest.raises(ValueError, match="grid segment"):
        pfdcp.grid([1e-9], segments)


def reference_corners_ps():
    source = re.search(r"^vref ref_in 0 pwl\((.*)\)$", pfdcp.circuit(), re.M)[1].split()
    return [float(token[:-1]) for token in source[::2]]


def test_reference_grid_is_dense_where_the_charge_flows():
    times = reference_corners_ps()
    for edge in pfdcp.edge_times()[0]:
        edge *= 1e12
        dense = [t - edge for t in times if edge - 40.5 < t < edge + 200.5]
        assert dense == pytest.approx(sorted({*range(-40, 201, 4), -10, 10}))
        tail = [t - edge for t in times if edge + 200.5 < t < edge + 400.5]
        assert tail == pytest.approx(list(range(220, 401, 20)))
        assert not [t for t in times if edge - 100 < t < edge - 40.5]
    falls = [edge * 1e12 + pfdcp.PERIOD_NS * 500 for edge in pfdcp.edge_times()[0]]
    for fall in falls:
        near = [t - fall for t in times if fall - 100 < t < fall + 200]
        assert min(near) == pytest.approx(-20) and max(near) == pytest.approx(160)
        assert [t for t in near if t > 80.5] == pytest.approx(list(range(100, 161, 20)))


def test_enable_carries_its_own_grid():
    source = re.search(r"^vcp_en cp_en_in 0 pwl\((.*)\)$", pfdcp.circuit(), re.M)[1].split()
    times = [float(token[:-1]) for token in source[::2]]
    enable = pfdcp.ENABLE_NS * 1e3
    assert [t - enable for t in times if enable - 40.5 < t < enable + 120.5] == pytest.approx(list(range(-20, 121, 4)))
    assert [t - enable for t in times if enable + 120.5 < t < enable + 400.5] == pytest.approx(list(range(140, 201, 20)))
