import json
import re
import shutil
from collections import namedtuple

import pytest

from benches import logic

PERIOD_PS = 4000


def samples(locked):
    return [index * PERIOD_PS for index in range(len(locked))], locked


# lock time

def test_lock_time_from_release_to_rise():
    times, locked = samples([0, 0, 0, 0, 0, 1, 1, 1])
    assert logic.lock_rise_us(times, locked, 1000) == pytest.approx((5 * PERIOD_PS - 1000) / 1e6)


def test_lock_time_skips_a_lock_held_from_before_the_release():
    times, locked = samples([1, 1, 1, 0, 0, 0, 1, 1])
    assert logic.lock_rise_us(times, locked, 2000) == pytest.approx((6 * PERIOD_PS - 2000) / 1e6)


def test_lock_time_takes_the_first_rise_after_the_release():
    times, locked = samples([0, 1, 0, 0, 1, 0, 0, 1])
    assert logic.lock_rise_us(times, locked, 2 * PERIOD_PS) == pytest.approx(2 * PERIOD_PS / 1e6)


def test_lock_time_raises_without_a_rise():
    times, locked = samples([0, 1, 1, 1, 1])
    with pytest.raises(ValueError, match="never rises"):
        logic.lock_rise_us(times, locked, 2 * PERIOD_PS)


@pytest.mark.parametrize("times, locked", [([0, 4000, 8000], [0, 1]), ([0, 8000, 4000], [0, 0, 1]),
                                           ([0, 4000, 8000], [0, "x", 1])])
def test_lock_time_raises_on_a_garbled_trace(times, locked):
    with pytest.raises(ValueError):
        logic.lock_rise_us(times, locked, 0)


# code lead before cp_en

Edge = namedtuple("Edge", "time_ps state band icp pre fast div_hold cp_en")
SEARCH, LOAD, ACQUIRE = 2, 3, 4


def start(lead=4, code=7, band=6, settle=2, run=3, first_ps=0):
    """Samples of one start: search on band 7 code 8, lead cycles of load, then run cycles with cp_en high."""
    edges = ([(SEARCH, 7, 8, 1, 1, 0, 0)] * settle + [(LOAD, band, code, 1, 1, 1, 0)] * lead
             + [(ACQUIRE, band, code, 0, 0, 0, 1)] * run)
    return [Edge(first_ps + index * PERIOD_PS, *edge) for index, edge in enumerate(edges)]


def test_enable_rise_with_its_lead():
    rises = logic.enable_rises(start(), 4, LOAD)
    assert rises == [(6 * PERIOD_PS, 4 * PERIOD_PS, [])]
    assert logic.shortest_lead_ns(rises) == pytest.approx(16.0)


def test_enable_rise_with_a_short_load_missed():
    (_, lead_ps, misses), = logic.enable_rises(start(lead=3), 4, LOAD)
    assert lead_ps == 3 * PERIOD_PS
    assert misses == ["3 cycles in load, not 4"]


def test_enable_rise_with_the_code_loaded_on_the_enable_edge_missed():
    samples = [edge._replace(band=7, icp=8) if edge.state == LOAD else edge for edge in start()]
    assert logic.enable_rises(samples, 4, LOAD)[0][2] == ["band or icp moved in load"]


def test_enable_rise_with_the_code_moved_while_enabled_missed():
    samples = start()
    samples[-1] = samples[-1]._replace(icp=9)
    assert logic.enable_rises(samples, 4, LOAD)[0][2] == ["band or icp moved with cp_en high"]


@pytest.mark.parametrize("index, field, expected", [(3, "pre", "preset or fast released in load"),
                                                    (6, "fast", "preset or fast still on with cp_en")])
def test_enable_rise_with_the_preset_out_of_step_missed(index, field, expected):
    samples = start()
    samples[index] = samples[index]._replace(**{field: 1 - getattr(samples[index], field)})
    assert expected in logic.enable_rises(samples, 4, LOAD)[0][2]


@pytest.mark.parametrize("index, expected", [(3, "counter not held in load"), (6, "counter held with cp_en high"),
                                             (8, "counter held with cp_en high")])
def test_enable_rise_with_the_hold_out_of_step_missed(index, expected):
    samples = start()
    samples[index] = samples[index]._replace(div_hold=1 - samples[index].div_hold)
    assert logic.enable_rises(samples, 4, LOAD)[0][2] == [expected]


def test_enable_rise_with_the_hold_released_a_cycle_early_missed():
    samples = start()
    samples[5] = samples[5]._replace(div_hold=0)
    assert logic.enable_rises(samples, 4, LOAD)[0][2] == ["counter not held in load"]


def test_held_in_search_counts_held_search_cycles_only():
    samples = start(settle=3)
    assert logic.held_in_search(samples, SEARCH) == 0
    samples[1] = samples[1]._replace(div_hold=1)
    samples[2] = samples[2]._replace(div_hold=1)
    assert logic.held_in_search(samples, SEARCH) == 2
    assert logic.held_in_search(samples, LOAD) == 4


def test_held_in_search_raises_on_a_garbled_hold():
    samples = start()
    samples[0] = samples[0]._replace(div_hold="z")
    with pytest.raises(ValueError):
        logic.held_in_search(samples, SEARCH)


@pytest.mark.parametrize("leads", [(4, 3), (3, 4)])
def test_shortest_lead_is_taken_in_either_order(leads):
    first = start(lead=leads[0])
    samples = first + start(lead=leads[1], first_ps=first[-1].time_ps + PERIOD_PS)
    rises = logic.enable_rises(samples, 4, LOAD)
    assert len(rises) == 2
    assert logic.shortest_lead_ns(rises) == pytest.approx(12.0)


def test_shortest_lead_without_a_rise_raises():
    with pytest.raises(ValueError, match="no rise"):
        logic.shortest_lead_ns(logic.enable_rises(start(run=0), 4, LOAD))


@pytest.mark.parametrize("change", [{"cp_en": "x"}, {"div_hold": "x"}, {"time_ps": -1}])
def test_enable_rises_raise_on_a_garbled_trace(change):
    samples = start()
    samples[4] = samples[4]._replace(**change)
    with pytest.raises(ValueError):
        logic.enable_rises(samples, 4, LOAD)


# sequencer counts read from the RTL

def sequencer_copy(tmp_path, monkeypatch, line):
    """A copy of the RTL with the sequencer's LEAD_CYCLES line replaced by line."""
    copy = tmp_path / "rtl"
    shutil.copytree(logic.RTL, copy)
    sequencer = copy / "sequencer.sv"
    text, count = re.subn(r"^ *localparam int LEAD_CYCLES = .*$", line, sequencer.read_text(), flags=re.MULTILINE)
    assert count == 1
    sequencer.write_text(text)
    monkeypatch.setattr(logic, "RTL", copy)


def test_sequencer_counts_read():
    assert logic.sequencer_count("BIAS_CYCLES") == 75
    assert logic.sequencer_count("LEAD_CYCLES") >= 1


def test_sequencer_count_follows_the_source(tmp_path, monkeypatch):
    sequencer_copy(tmp_path, monkeypatch, "    localparam int LEAD_CYCLES = 11;")
    assert logic.sequencer_count("LEAD_CYCLES") == 11


@pytest.mark.parametrize("line", ["    localparam int LEAD_CYCLES = 2 * 2;", "    localparam int LEAD_STEPS = 4;",
                                  "    localparam int LEAD_CYCLES = 4;\n    localparam int LEAD_CYCLES = 5;"])
def test_sequencer_count_garbled_or_missing(tmp_path, monkeypatch, line):
    sequencer_copy(tmp_path, monkeypatch, line)
    with pytest.raises(logic.BenchError):
        logic.sequencer_count("LEAD_CYCLES")


def test_sequencer_count_without_a_source(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", tmp_path)
    with pytest.raises(logic.BenchError):
        logic.sequencer_count("LEAD_CYCLES")


# reset test output

def test_unknown_outputs_read():
    text = "unknown: icp\nunknown: band\nsamples: 1210 of 11 outputs\nunknown_outputs = 2\n"
    assert logic.parse_unknown_outputs(text) == 2


@pytest.mark.parametrize("text", ["samples: 1210 of 11 outputs\n", "unknown_outputs = x\n", "unknown_outputs = -1\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n", ""])
def test_unknown_outputs_missing_or_garbled(text):
    with pytest.raises(ValueError):
        logic.parse_unknown_outputs(text)


# case results

def results(tmp_path, statuses, records=None):
    """A cocotb results file with one testcase a status, and the cases' own result files."""
    cases = []
    for name, status in statuses.items():
        inner = {"failed": '<failure message="missed" type="AssertionError" />', "error": '<error message="crash" />',
                 "crashed": '<failure message="planted" type="KeyError" />', "passed": ""}[status]
        cases.append(f'<testcase classname="benches.logic_cases" name="{name}" time="1.0">{inner}</testcase>')
    xml = tmp_path / "results.xml"
    xml.write_text(f'<?xml version="1.0"?><testsuites><testsuite name="benches.logic_cases">{"".join(cases)}'
                   '</testsuite></testsuites>')
    folder = tmp_path / "cases"
    folder.mkdir()
    for name, passed in (records if records is not None else {n: s == "passed" for n, s in statuses.items()}).items():
        (folder / f"{name}.json").write_text(json.dumps({"case": name, "passed": passed, "checks": []}))
    return xml, folder


def test_case_outcomes_count_misses(tmp_path):
    xml, folder = results(tmp_path, {"one": "passed", "two": "failed", "three": "passed"})
    outcomes = logic.case_outcomes(xml, folder, ["one", "two", "three"])
    assert outcomes == {"one": True, "two": False, "three": True}
    assert sum(not passed for passed in outcomes.values()) == 1


def test_case_outcomes_crash_raises(tmp_path):
    xml, folder = results(tmp_path, {"one": "passed", "two": "error"}, {"one": True})
    with pytest.raises(logic.BenchError, match="two: error"):
        logic.case_outcomes(xml, folder, ["one", "two"])


def test_case_outcomes_exception_other_than_a_miss_raises(tmp_path):
    xml, folder = results(tmp_path, {"one": "crashed"}, {})
    with pytest.raises(logic.BenchError, match="one: crashed .KeyError"):
        logic.case_outcomes(xml, folder, ["one"])


def test_case_outcomes_missing_case_raises(tmp_path):
    xml, folder = results(tmp_path, {"one": "passed"})
    with pytest.raises(logic.BenchError, match="two: no result"):
        logic.case_outcomes(xml, folder, ["one", "two"])


def test_case_outcomes_missing_result_file_raises(tmp_path):
    xml, folder = results(tmp_path, {"one": "passed", "two": "failed"}, {"one": True})
    with pytest.raises(logic.BenchError, match="no readable result file"):
        logic.case_outcomes(xml, folder, ["one", "two"])


def test_case_outcomes_disagreement_raises(tmp_path):
    xml, folder = results(tmp_path, {"one": "passed"}, {"one": False})
    with pytest.raises(logic.BenchError, match="says passed"):
        logic.case_outcomes(xml, folder, ["one"])


def test_case_outcomes_garbled_file_raises(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text("<testsuites><testsuite>")
    with pytest.raises(logic.BenchError):
        logic.case_outcomes(xml, tmp_path, ["one"])


# reset testbench on the RTL, and on a copy with one reset value taken out

def test_reset_test_of_the_controller(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_counts_an_output_left_unknown(tmp_path, monkeypatch):
    copy = tmp_path / "rtl"
    shutil.copytree(logic.RTL, copy)
    sequencer = copy / "sequencer.sv"
    text = sequencer.read_text()
    assert text.count("icp <= 4'd4;") == 1
    sequencer.write_text(text.replace("icp <= 4'd4;", ""))
    monkeypatch.setattr(logic, "RTL", copy)
    assert logic.reset_test(tmp_path / "run") == 1
