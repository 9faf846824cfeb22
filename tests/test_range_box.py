"""Judging the range over the box: worst points, spreads at 3 sd, limits and run records."""

import json

import pytest

from loupe_lock import range_box


def ends(**points):
    return {name: {"fmin_ghz": bottom, "fmax_ghz": top, "unit_ua": 5.0} for name, (bottom, top) in points.items()}


def test_box_has_sixteen_corners_and_tt():
    points = range_box.box_points()
    assert len(points) == 17 and points[0] == ("tt", "tt", {})
    assert len({name for name, _, _ in points}) == 17
    settings = [(corner,) + tuple(sorted(setting.items())) for _, corner, setting in points[1:]]
    assert len(set(settings)) == 16 and {corner for corner, *_ in settings} == {"ss", "ff"}


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_worst_points_in_both_orders(order):
    found = ends(a=(2.1, 5.6), b=(1.3, 8.0), c=(1.9, 5.2))
    assert range_box.worst_points({name: found[name] for name in order}) == ("a", "c")


def test_worst_points_leave_tt_out():
    found = ends(tt=(2.5, 4.0), a=(2.1, 5.6), b=(1.3, 8.0))
    assert range_box.worst_points(found) == ("a", "a")
    with pytest.raises(ValueError):
        range_box.worst_points(ends(tt=(2.5, 4.0)))


def mismatch(s0, s0_3sd, s15, s15_3sd, seeds=10):
    return {"s0_pct": s0, "s0_3sd_pct": s0_3sd, "s15_pct": s15, "s15_3sd_pct": s15_3sd,
            "overlap_nominal_pct": 7.0, "overlap_3sd_pct": 4.5, "seeds": seeds}


@pytest.mark.parametrize("figures, expected", [
    (mismatch(23.9, 32.6, 3.4, 7.7), (32.6, 7.7, 2.5)),
    (mismatch(32.6, 23.9, 7.7, 3.4), (32.6, 7.7, 2.5)),
])
def test_spreads_take_the_worse_in_both_orders(figures, expected):
    assert range_box.spreads(figures) == pytest.approx(expected)


def test_spreads_of_one_seed_fail():
    with pytest.raises(ValueError):
        range_box.spreads(mismatch(1.0, 2.0, 1.0, 2.0, seeds=1))


def test_limits_of_known_spreads():
    # 3.0/1.326 and 4.5/0.923, the figures of the range budget
    assert range_box.limits(32.6, 7.7) == pytest.approx((2.2624, 4.8754), abs=1e-4)
    assert range_box.limits(0.0, 0.0) == pytest.approx((3.0, 4.5))
    with pytest.raises(ValueError):
        range_box.limits(10.0, 100.0)


def test_judge_names_each_miss():
    rows, missed = range_box.judge(ends(a=(2.30, 5.0), b=(2.0, 4.8), c=(2.2, 4.9)), 32.6, 7.7)
    assert [(name, nominal, mismatched) for name, _, _, nominal, mismatched in rows] == \
        [("a", True, False), ("b", True, False), ("c", True, True)]
    assert len(missed) == 2 and missed[0].startswith("a: band 0") and missed[1].startswith("b: band 15")


def record(folder, name, exit_code, text):
    (folder / f"{name}.json").write_text(json.dumps({"name": name, "exit_code": exit_code}))
    (folder / f"{name}.out").write_text(text)


def test_read_run_of_a_good_run(tmp_path):
    record(tmp_path, "ends_tt", 0, "fmin_ghz = 1.6\nfmax_ghz = 7.2\nunit_ua = 5.01\ncpu_s = 30\n")
    assert range_box.read_run(tmp_path, "ends_tt", range_box.ENDS) == \
        {"fmin_ghz": 1.6, "fmax_ghz": 7.2, "unit_ua": 5.01, "cpu_s": 30.0}


@pytest.mark.parametrize("exit_code, text, message", [
    (1, "range_ends bench failed: no edges\n", "exit 1"),
    (0, "fmin_ghz = 1.6\nfmax_ghz = 7.?\nunit_ua = 5.01\n", "fmax_ghz"),
    (0, "", "not printed"),
])
def test_read_run_of_a_bad_run_fails(tmp_path, exit_code, text, message):
    record(tmp_path, "ends_tt", exit_code, text)
    with pytest.raises(ValueError, match=message):
        range_box.read_run(tmp_path, "ends_tt", range_box.ENDS)


def test_read_run_without_a_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no record"):
        range_box.read_run(tmp_path, "ends_tt", range_box.ENDS)
    (tmp_path / "ends_tt.json").write_text(json.dumps({"name": "ends_ss", "exit_code": 0}))
    with pytest.raises(ValueError, match="not a record"):
        range_box.read_run(tmp_path, "ends_tt", range_box.ENDS)


def test_read_ends_rejects_a_top_under_the_bottom(tmp_path, monkeypatch):
    monkeypatch.setattr(range_box, "box_points", lambda: [("tt", "tt", {})])
    record(tmp_path, "ends_tt", 0, "fmin_ghz = 7.2\nfmax_ghz = 1.6\nunit_ua = 5.01\n")
    with pytest.raises(ValueError, match="band 0"):
        range_box.read_ends(tmp_path)


def test_a_run_without_its_checkout_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no record"):
        range_box.read_source(tmp_path)
    (tmp_path / "run.json").write_text(json.dumps({"commit": "abc1234"}))
    with pytest.raises(ValueError, match="not a record"):
        range_box.read_source(tmp_path)
    (tmp_path / "run.json").write_text(json.dumps({"commit": "abc1234", "changed": False}))
    assert range_box.read_source(tmp_path) == {"commit": "abc1234", "changed": False}
