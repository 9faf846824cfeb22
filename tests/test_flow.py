import shutil
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).parent / "cases" / "flow"
REPORTS = CASES / "reports"
LOGS = CASES / "logs"


def case(name):
    return (CASES / name).read_text()


# corner slack tables

def test_slack_of_a_routed_run_in_ns():
    slacks = flow.corner_slacks((REPORTS / "6_corner_slack.rpt").read_text())
    assert slacks["slow"]["setup"] == pytest.approx(0.44127)
    assert slacks["fast"]["setup"] == pytest.approx(0.44448)
    assert slacks["slow"]["hold"] == pytest.approx(0.06390)
    assert slacks["fast"]["hold"] == pytest.approx(0.01854)


def test_slack_takes_the_least_group_of_a_table():
    slacks = flow.corner_slacks(case("slack_fast_first.rpt"))
    assert slacks["fast"]["setup"] == pytest.approx(-0.1205)
    assert slacks["slow"]["hold"] == pytest.approx(-0.0035)


def test_slack_follows_the_time_unit():
    in_ps = flow.corner_slacks(case("slack_fast_first.rpt"))
    in_ns = flow.corner_slacks(case("slack_in_ns.rpt"))
    for corner in flow.CORNERS:
        for check in flow.CHECKS:
            assert in_ns[corner][check] == pytest.approx(in_ps[corner][check])


def test_worst_slack_at_the_slow_corner_for_setup_and_the_fast_for_hold():
    slacks = flow.corner_slacks((REPORTS / "6_corner_slack.rpt").read_text())
    assert flow.worst_slack(slacks, "setup") == (pytest.approx(0.44127), "slow")
    assert flow.worst_slack(slacks, "hold") == (pytest.approx(0.01854), "fast")


def test_worst_slack_at_the_fast_corner_for_setup_and_the_slow_for_hold():
    slacks = flow.corner_slacks(case("slack_fast_first.rpt"))
    assert flow.worst_slack(slacks, "setup") == (pytest.approx(-0.1205), "fast")
    assert flow.worst_slack(slacks, "hold") == (pytest.approx(-0.0035), "slow")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_does_not_hang_on_the_corner_order(order):
    slacks = {"slow": {"setup": -0.2, "hold": 0.03}, "fast": {"setup": 0.5, "hold": -0.01}}
    assert flow.worst_slack(slacks, "setup", order) == (-0.2, "slow")
    assert flow.worst_slack(slacks, "hold", order) == (-0.01, "fast")


def test_worst_slack_fails_without_the_fast_corner():
    slacks = flow.corner_slacks(case("slack_no_fast.rpt"))
    with pytest.raises(ValueError, match="fast"):
        flow.worst_slack(slacks, "hold")


def test_worst_slack_fails_on_a_corner_the_flow_does_not_define():
    slacks = {"slow": {"setup": 0.1}, "fast": {"setup": 0.2}, "typical": {"setup": 0.3}}
    with pytest.raises(ValueError, match="typical"):
        flow.worst_slack(slacks, "setup")


def test_time_scale_of_a_report():
    assert flow.time_scale((REPORTS / "6_corner_slack.rpt").read_text()) == pytest.approx(1e-3)
    assert flow.time_scale(case("slack_in_ns.rpt")) == pytest.approx(1.0)


@pytest.mark.parametrize("name, message", [("slack_garbled.rpt", "not understood"),
                                           ("slack_no_unit.rpt", "time unit"),
                                           ("slack_empty_table.rpt", "not understood")])
def test_slack_fails_on_a_garbled_report(name, message):
    with pytest.raises(ValueError, match=message):
        flow.corner_slacks(case(name))


def test_slack_fails_on_a_table_without_rows():
    text = (REPORTS / "6_corner_slack.rpt").read_text() + "corner typical setup\nGroup   Slack\n----\n"
    with pytest.raises(ValueError, match="typical setup: no path group"):
        flow.corner_slacks(text)


# final report

def test_final_report_counts():
    assert flow.finish_counts(case("finish_counts.rpt")) == {"max slew": 3, "max fanout": 1, "max cap": 2,
                                                             "setup": 7, "hold": 4}
    assert flow.finish_worst_setup_ns(case("finish_counts.rpt"), 1e-3) == pytest.approx(-0.1205)


@pytest.mark.parametrize("name", ["finish_no_hold_count.rpt", "finish_garbled_count.rpt"])
def test_final_report_fails_without_a_readable_count(name):
    with pytest.raises(ValueError, match="violation count"):
        flow.finish_counts(case(name))


# DRC and antenna reports

def test_drc_report_counts_each_violation():
    assert flow.drc_count(case("drc_three.rpt")) == 3
    assert flow.drc_count("") == 0


def test_drc_report_fails_when_garbled():
    with pytest.raises(ValueError, match="not understood"):
        flow.drc_count(case("drc_garbled.rpt"))


def test_antenna_report_counts_each_net():
    assert flow.antenna_count(case("antenna_two.rpt")) == 2
    assert flow.antenna_count("") == 0


@pytest.mark.parametrize("name, message", [("antenna_garbled.rpt", "not understood"),
                                           ("antenna_not_violated.rpt", "no violated ratio")])
def test_antenna_report_fails_when_garbled(name, message):
    with pytest.raises(ValueError, match=message):
        flow.antenna_count(case(name))


def test_design_size_fails_without_its_metric():
    assert flow.design_size('{"finish__design__instance__count": 2015, "finish__design__instance__area": 236.269}') \
        == (2015, pytest.approx(236.269))
    with pytest.raises(ValueError):
        flow.design_size('{"finish__design__instance__count": 2015}')
    with pytest.raises(ValueError):
        flow.design_size("{not json")


# every report of a run

def copy_run(tmp_path):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    shutil.copytree(REPORTS, reports)
    shutil.copytree(LOGS, logs)
    return reports, logs


def test_figures_of_a_routed_run():
    figures = flow.read_reports(REPORTS, LOGS)
    assert figures["setup"] == pytest.approx(0.44127)
    assert figures["setup_corner"] == "slow"
    assert figures["hold"] == pytest.approx(0.01854)
    assert figures["hold_corner"] == "fast"
    assert figures["drc"] + figures["antenna"] + sum(figures["counts"].values()) == 0
    assert (figures["cells"], figures["area"]) == (2015, pytest.approx(236.269))


@pytest.mark.parametrize("missing", ["reports/6_corner_slack.rpt", "reports/6_finish.rpt",
                                     "reports/5_route_drc.rpt", "reports/drt_antennas.log", "logs/6_report.json"])
def test_a_missing_report_fails(tmp_path, missing):
    reports, logs = copy_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(flow.BenchError, match=Path(missing).name):
        flow.read_reports(reports, logs)


def test_corner_tables_must_reach_the_final_reports_worst_slack(tmp_path):
    reports, logs = copy_run(tmp_path)
    final = reports / "6_finish.rpt"
    final.write_text(final.read_text().replace("worst slack max 441.27", "worst slack max 220.64"))
    with pytest.raises(flow.BenchError, match="final report"):
        flow.read_reports(reports, logs)


def test_a_garbled_report_fails(tmp_path):
    reports, logs = copy_run(tmp_path)
    shutil.copy(CASES / "drc_garbled.rpt", reports / "5_route_drc.rpt")
    with pytest.raises(flow.BenchError, match="not understood"):
        flow.read_reports(reports, logs)


def test_the_flow_fails_without_its_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(flow.BenchError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "run")
