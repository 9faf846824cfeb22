"""Band edges and overlaps of the mismatch ladder bench."""

from pathlib import Path

import numpy as np
import pytest

from benches import vco_mismatch
from benches.pfdcp import devices
from loupe_lock.spice import Context, SimulationError, parse

CASES = Path(__file__).resolve().parent / "cases"


def ladder(*bands):
    return {(band, point): hz * 1e9 for band, edges in enumerate(bands) for point, hz in zip(("bottom", "top"), edges)}


def test_overlap_is_the_top_over_the_next_bottom():
    overlaps = vco_mismatch.overlaps_pct(ladder((2.0, 2.6), (2.4, 3.0), (3.1, 3.6)))
    assert overlaps == pytest.approx({0: 100 * (2.6 / 2.4 - 1), 1: 100 * (3.0 / 3.1 - 1)})
    assert overlaps[1] < 0


def test_overlap_needs_adjacent_bands():
    with pytest.raises(ValueError):
        vco_mismatch.overlaps_pct(ladder((2.0, 2.6)))
    found = ladder((2.0, 2.6), (2.4, 3.0), (3.1, 3.6))
    del found[1, "bottom"], found[1, "top"]
    with pytest.raises(ValueError):
        vco_mismatch.overlaps_pct(found)


@pytest.mark.parametrize("passes, worst", [
    ({"s1": {0: 3.0, 1: -1.0}, "s2": {0: 2.0, 1: 5.0}}, (-1.0, "s1", 1)),
    ({"s2": {1: 5.0, 0: 2.0}, "s1": {1: -1.0, 0: 3.0}}, (-1.0, "s1", 1)),
    ({"s1": {0: -2.0, 1: 4.0}, "s2": {0: 1.0, 1: -0.5}}, (-2.0, "s1", 0)),
    ({"s2": {1: -0.5, 0: 1.0}, "s1": {1: 4.0, 0: -2.0}}, (-2.0, "s1", 0)),
])
def test_worst_overlap_in_both_orders(passes, worst):
    assert vco_mismatch.worst_overlap(passes) == worst


def test_worst_overlap_of_nothing_fails():
    with pytest.raises(ValueError):
        vco_mismatch.worst_overlap({})
    with pytest.raises(ValueError):
        vco_mismatch.worst_overlap({"s1": {0: float("nan")}})


@pytest.mark.parametrize("order", [("s1", "s2"), ("s2", "s1")])
def test_worst_shift_in_both_orders(order):
    edges = {"nominal": (2.0, 4.0), "s1": (2.2, 3.8), "s2": (1.9, 3.6)}
    ladders = {tag: {(0, "bottom"): edges[tag][0] * 1e9, (0, "top"): edges[tag][1] * 1e9}
               for tag in ("nominal",) + order}
    assert vco_mismatch.worst_shift_pct(ladders, 0, "top", -1) == pytest.approx((10.0, 2))
    assert vco_mismatch.worst_shift_pct(ladders, 0, "bottom", 1) == pytest.approx((10.0, 1))
    assert vco_mismatch.worst_shift_pct(ladders, 0, "bottom", -1) == pytest.approx((5.0, 2))


def test_a_shift_that_only_rises_is_negative():
    ladders = {"nominal": {(0, "top"): 4e9}, "s1": {(0, "top"): 4.2e9}}
    assert vco_mismatch.worst_shift_pct(ladders, 0, "top", -1) == pytest.approx((-5.0, 1))


@pytest.mark.parametrize("ladders", [
    {"s1": {(0, "top"): 4e9}},
    {"nominal": {(0, "top"): 4e9}},
    {"nominal": {(0, "top"): 0.0}, "s1": {(0, "top"): 4e9}},
    {"nominal": {(0, "top"): 4e9}, "s1": {(0, "top"): float("nan")}},
])
def test_a_shift_without_its_passes_fails(ladders):
    with pytest.raises(ValueError):
        vco_mismatch.worst_shift_pct(ladders, 0, "top", -1)


@pytest.mark.parametrize("order", [("s1", "s2", "s3"), ("s3", "s1", "s2")])
def test_shift_at_three_sd_in_both_orders(order):
    # bottom moves +10, -5 and +5 %: mean 3.333, sd 7.638
    edges = {"nominal": 2.0, "s1": 2.2, "s2": 1.9, "s3": 2.1}
    ladders = {tag: {(0, "bottom"): edges[tag] * 1e9} for tag in ("nominal",) + order}
    assert vco_mismatch.shift_3sd_pct(ladders, 0, "bottom", 1) == pytest.approx(26.246, abs=1e-3)
    assert vco_mismatch.shift_3sd_pct(ladders, 0, "bottom", -1) == pytest.approx(19.579, abs=1e-3)


@pytest.mark.parametrize("ladders", [
    {"s1": {(0, "top"): 4e9}, "s2": {(0, "top"): 4.1e9}},
    {"nominal": {(0, "top"): 4e9}, "s1": {(0, "top"): 4.2e9}},
    {"nominal": {(0, "top"): 4e9}, "s1": {(0, "top"): 4.2e9}, "s2": {(0, "top"): float("nan")}},
    {"nominal": {(0, "top"): -4e9}, "s1": {(0, "top"): 4.2e9}, "s2": {(0, "top"): 4.1e9}},
])
def test_shift_at_three_sd_without_its_passes_fails(ladders):
    with pytest.raises(ValueError):
        vco_mismatch.shift_3sd_pct(ladders, 0, "top", -1)


def run_values():
    return parse((CASES / "mismatch_vco_run.txt").read_text())


def test_figures_of_a_known_run():
    ladders, found = vco_mismatch.figures(run_values(), seeds=range(1, 3), bands=range(3))
    assert found["overlap_worst_pct"] == pytest.approx(100 * (2.5 / 2.55 - 1), abs=1e-4)
    assert found["overlap_worst_seed"] == 1
    assert found["overlap_worst_band"] == 0
    assert found["overlap_mean_pct"] == pytest.approx(50 * (2.5 / 2.55 - 1) + 50 * (3.0 / 3.05 - 1), abs=1e-4)
    assert found["overlap_nominal_pct"] == pytest.approx(100 * (3.0 / 2.8 - 1), abs=1e-4)
    assert found["fmin_worst_ghz"] == pytest.approx(2.1)
    assert found["fmax_worst_ghz"] == pytest.approx(3.23)
    assert found["s15_pct"] == pytest.approx(5.0, abs=1e-6)
    assert found["s15_seed"] == 1
    assert found["s0_pct"] == pytest.approx(5.0, abs=1e-6)
    assert found["s0_seed"] == 2
    moves_top = [-100 * (ladders[tag][2, "top"] / ladders["nominal"][2, "top"] - 1) for tag in ("s1", "s2")]
    assert found["s15_3sd_pct"] == pytest.approx(np.mean(moves_top) + 3 * np.std(moves_top, ddof=1))
    assert found["s15_3sd_pct"] > found["s15_pct"]
    per_seed = [100 * (2.5 / 2.55 - 1), 100 * (3.0 / 3.05 - 1)]
    assert found["overlap_3sd_pct"] == pytest.approx(np.mean(per_seed) - 3 * np.std(per_seed, ddof=1), abs=1e-4)
    assert ladders["s2"][2, "bottom"] == pytest.approx(3.05e9)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("hz_s2_b1_top"), "hz_s2_b1_top"),
    (lambda values: values.pop("offset_rms_mv_s1"), "read-back"),
    (lambda values: values.update(offset_rms_mv_s2=15.0), "mV rms"),
    (lambda values: values.update(hz_s1_b0_bottom=-2e9), "hz_s1_b0_bottom"),
    (lambda values: values.pop("hz_nominal_b2_top"), "hz_nominal_b2_top"),
])
def test_figures_of_a_broken_run_fail(change, message):
    values = run_values()
    change(values)
    with pytest.raises(SimulationError, match=message):
        vco_mismatch.figures(values, seeds=range(1, 3), bands=range(3))


def test_figures_of_a_garbled_log_fail():
    text = (CASES / "mismatch_vco_run.txt").read_text().replace("hz_s2_b2_top = 3.6E+09", "hz_s2_b2_top = 3.6E+0?")
    with pytest.raises(SimulationError, match="hz_s2_b2_top"):
        vco_mismatch.figures(parse(text), seeds=range(1, 3), bands=range(3))


def test_figures_of_seeds_that_moved_nothing_fail():
    values = run_values()
    for band in range(3):
        for point in ("bottom", "top"):
            values[f"hz_s2_b{band}_{point}"] = values[f"hz_s1_b{band}_{point}"]
    with pytest.raises(SimulationError, match="moved nothing"):
        vco_mismatch.figures(values, seeds=range(1, 3), bands=range(3))


def test_band_bits_are_set_at_the_opposite_level():
    assert vco_mismatch.band_steps(5, 0.7) == ["alter vband0 dc = 0", "alter vband1 dc = 0.7",
                                               "alter vband2 dc = 0", "alter vband3 dc = 0.7"]


def test_ladder_of_a_stand_in_clock(tmp_path):
    # the stand-in runs at 2 GHz + 0.5 GHz a band + 4 GHz/V above 0.2 V
    context = Context(folder=tmp_path, corner="tt")
    context.netlist = CASES / "mismatch_clock_stub.sp"
    names = devices(context.netlist.read_text(), {"xstand_in": "stand_in"})
    control = vco_mismatch.control(names, 0.7, seeds=range(1, 2), bands=range(3))
    values = context.run("stand_in", control)
    for tag in ("nominal", "s1"):
        found = vco_mismatch.ladder_of(values, tag, bands=range(3))
        for band in range(3):
            # one period between edges interpolated on 2 ps steps: within 0.05 %
            assert found[band, "bottom"] == pytest.approx(2e9 + 0.5e9 * band, rel=5e-4)
            assert found[band, "top"] == pytest.approx(2e9 + 0.5e9 * band + 4e9 * 0.3, rel=1e-3)


def test_every_operating_point_is_at_the_bottom_of_the_range():
    text = vco_mismatch.circuit()
    assert "Vc vctrl_in" not in text
    assert "Bc vctrl_in 0 V=0.2 + 0.3*min(max((time - v(vat))/1e-11, 0), 1)" in text
    # the step's time is set before each band's run, after the bottom window
    block = vco_mismatch.band_block(3, 0.7)
    assert block.index("alter vat dc = $first_text") < block.index("tran 2p $&stop 0 2p")
    assert any(line.startswith("if bottom_rise2 ge $first_text") for line in block)


def test_a_bottom_window_that_reaches_the_step_is_an_error(tmp_path):
    # the stand-in runs band 0 at 2 GHz; a floor of 4 GHz makes the bottom window too short
    context = Context(folder=tmp_path, corner="tt")
    context.netlist = CASES / "mismatch_clock_stub.sp"
    lines = ["setplot new", "set figures = $curplot", "set tag = nominal", "let below_bottom = 4.4e9",
             "let below_top = 4.4e9"] + vco_mismatch.band_block(0, 0.7)
    with pytest.raises(SimulationError):
        context.run("short_window", ".control\n" + "\n".join(lines) + "\n.endc\n")
