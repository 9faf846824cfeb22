"""Logic bench: the controller RTL against the loop model under cocotb, and its reset test in Icarus."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from loupe_lock.spice import cpu_seconds

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
RESET_TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"
TOP = "controller"
TIMESCALE = ("1ns", "1ps")
CASE_NAMES = ("every_ratio_locks", "calibration_fails", "end_band_locks", "loss_of_lock", "count_backstop",
              "ratio_write_relocks", "relock_on_loss", "manual_codes", "first_window", "rail_short_fails",
              "short_locks_fail", "lock_in_window", "noisy_lock_holds", "release_window_ends", "code_leads_enable",
              "reset_mid_search", "unused_address_write")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\S+)$", re.MULTILINE)
LEAD_FIGURE = ("code_leads_enable", "code_lead_ns")


class BenchError(RuntimeError):
    """The bench could not give its figures: a tool missing, a crash or a missing result."""


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {RTL}")
    return files


def sequencer_count(name):
    """A count that the sequencer declares as localparam int NAME, read from its source.

    The benches take the code's lead before cp_en from here, so that the RTL holds the only copy."""
    path = RTL / "sequencer.sv"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"sequencer source: {error}") from None
    found = re.findall(rf"^\s*localparam\s+int\s+{re.escape(name)}\s*=\s*([^;]*?)\s*;", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{path} declares {name} {len(found)} times, not once")
    if not found[0].isdigit():
        raise BenchError(f"{name} in {path} is {found[0]!r}, not a plain count")
    return int(found[0])


# Measurements

def lock_rise_us(times_ps, locked, release_ps):
    """Time from release_ps to the first rise of locked after it, in us.

    A rise needs a sample with locked low before it, so a lock held over from before the
    release is never taken for a new one."""
    if len(times_ps) != len(locked):
        raise ValueError(f"{len(times_ps)} times against {len(locked)} lock samples")
    for index in range(1, len(times_ps)):
        if times_ps[index] < times_ps[index - 1]:
            raise ValueError("sample times must not go backwards")
        if locked[index] not in (0, 1, False, True):
            raise ValueError(f"lock sample {locked[index]!r} is not 0 or 1")
        if times_ps[index] > release_ps and locked[index] and not locked[index - 1]:
            return (times_ps[index] - release_ps) / 1e6
    raise ValueError(f"locked never rises after {release_ps / 1e6:.3f} us")


def enable_rises(samples, lead, load_state):
    """Each rise of cp_en in a trace as (time in ps, lead in ps, misses), misses empty when it keeps the sequence.

    samples have time_ps, state, band, icp, pre, fast, div_hold and cp_en, one a reference edge.
    The band and icp must be loaded in a run of exactly lead samples in load_state, with the
    preset, fast and div_hold on and cp_en low, and must then hold until cp_en falls. The
    preset, fast and div_hold fall with the rise, and div_hold stays low while cp_en is high."""
    for index, sample in enumerate(samples):
        for name in ("cp_en", "div_hold"):
            if getattr(sample, name) not in (0, 1, False, True):
                raise ValueError(f"{name} sample {getattr(sample, name)!r} is not 0 or 1")
        if index and sample.time_ps < samples[index - 1].time_ps:
            raise ValueError("sample times must not go backwards")
    rises = []
    for index in range(1, len(samples)):
        sample = samples[index]
        if not sample.cp_en or samples[index - 1].cp_en:
            continue
        misses = []
        loading = 0
        while index - loading > 0 and samples[index - loading - 1].state == load_state:
            loading += 1
        if loading != lead:
            misses.append(f"{loading} cycles in load, not {lead}")
        before = samples[index - loading:index]
        codes = (sample.band, sample.icp)
        if any((s.band, s.icp) != codes for s in before):
            misses.append("band or icp moved in load")
        if not all(s.pre and s.fast and not s.cp_en for s in before):
            misses.append("preset or fast released in load")
        if sample.pre or sample.fast:
            misses.append("preset or fast still on with cp_en")
        if not all(s.div_hold for s in before):
            misses.append("counter not held in load")
        end = next((later for later in range(index, len(samples)) if not samples[later].cp_en), len(samples))
        if any((s.band, s.icp) != codes for s in samples[index:end]):
            misses.append("band or icp moved with cp_en high")
        if any(s.div_hold for s in samples[index:end]):
            misses.append("counter held with cp_en high")
        lead_ps = sample.time_ps - samples[index - loading].time_ps if loading else 0
        rises.append((sample.time_ps, lead_ps, misses))
    return rises


def held_in_search(samples, search_state):
    """The count of samples in search_state with div_hold high, which must be none because the search counts edges."""
    held = 0
    for sample in samples:
        if sample.div_hold not in (0, 1, False, True):
            raise ValueError(f"div_hold sample {sample.div_hold!r} is not 0 or 1")
        held += sample.state == search_state and bool(sample.div_hold)
    return held


def shortest_lead_ns(rises):
    """The shortest lead of the code before cp_en over the rises that enable_rises gives, in ns."""
    if not rises:
        raise ValueError("no rise of cp_en")
    return min(lead_ps for _, lead_ps, _ in rises) / 1e3


def parse_unknown_outputs(text):
    """The count of outputs with x or z bits that the reset testbench prints, exactly once."""
    found = UNKNOWN_LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"the reset test printed {len(found)} unknown_outputs lines, not one")
    if not found[0].isdigit():
        raise ValueError(f"unknown_outputs is not a count: {found[0]!r}")
    return int(found[0])


def case_outcomes(results_xml, folder, names):
    """Passed (True) or missed (False) for each case; a crash or a missing result raises.

    A case that misses a check ends in an AssertionError, which cocotb reports as a failure of
    that type. Any other exception, reported as a failure of another type or as an error, is a
    crash. Each case also writes its checks to folder/NAME.json, which must agree."""
    try:
        root = ElementTree.parse(results_xml).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cocotb results {results_xml}: {error}") from None
    reported = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if testcase.find("error") is not None:
            reported[name] = "error"
        elif testcase.find("skipped") is not None:
            reported[name] = "skipped"
        elif (failure := testcase.find("failure")) is not None:
            kind = failure.get("type", "")
            reported[name] = "failed" if kind == "AssertionError" else f"crashed ({kind or 'no type'}: {failure.get('message')})"
        else:
            reported[name] = "passed"
    outcomes = {}
    for name in names:
        status = reported.get(name)
        if status is None:
            raise BenchError(f"case {name}: no result in {results_xml}")
        if status not in ("passed", "failed"):
            raise BenchError(f"case {name}: {status}, see the cocotb log")
        record = Path(folder) / f"{name}.json"
        try:
            passed = json.loads(record.read_text())["passed"]
        except (OSError, ValueError, KeyError) as error:
            raise BenchError(f"case {name}: no readable result file {record} ({error})") from None
        if passed != (status == "passed"):
            raise BenchError(f"case {name}: cocotb says {status}, its result file says passed = {passed}")
        outcomes[name] = passed
    return outcomes


# Runs

def cocotb_run(folder, names, environment):
    """Build the RTL afresh in folder and run the named cocotb cases; the results file."""
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on the path")
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    results = folder / "results.xml"
    runner = get_runner("icarus")
    environment = {"LOGIC_RESULTS": str(folder / "results"), **environment}
    # the runner hands its own sys.path to the simulator's Python, which must find the benches
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim", timescale=TIMESCALE,
                     always=True, log_file=folder / "build.log")
        runner.test(test_module="benches.logic_cases", hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                    testcase=list(names), results_xml=str(results), extra_env=environment,
                    log_file=folder / "cocotb.log")
    except (RuntimeError, subprocess.CalledProcessError) as error:
        raise BenchError(f"the build or simulation failed ({error}); see the logs in {folder}") from None
    except SystemExit as error:
        raise BenchError(f"the simulator stopped with code {error.code}; see {folder / 'cocotb.log'}") from None
    if not results.is_file():
        raise BenchError(f"cocotb left no results file in {folder}")
    return results


def run_cases(folder):
    results = cocotb_run(folder, CASE_NAMES, {})
    return case_outcomes(results, Path(folder) / "results", CASE_NAMES)


def reset_test(folder):
    """Compile the reset testbench with the RTL and count the outputs left unknown."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    if image.exists():
        image.unlink()
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "logic_reset_tb", str(RESET_TESTBENCH),
                        *map(str, sources())], check=True, capture_output=True, text=True)
        done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as error:
        raise BenchError(f"Icarus Verilog is missing: {error}") from None
    except subprocess.CalledProcessError as error:
        raise BenchError(f"reset test: {' '.join(error.cmd[:2])} failed: {error.stderr.strip()}") from None
    (folder / "reset_tb.log").write_text(done.stdout + done.stderr)
    try:
        return parse_unknown_outputs(done.stdout)
    except ValueError as error:
        raise BenchError(f"reset test: {error}") from None


def lock_time_us(parameters_path, ratio, folder, release_phase=None):
    """Reset release to locked rising (us), the RTL in Icarus driven against the model with these parameters.

    release_phase is the share of a feedback cycle done when the counter is released, by default
    the model's earliest release."""
    parameters_path = Path(parameters_path).resolve()
    if not parameters_path.is_file():
        raise BenchError(f"no parameter file {parameters_path}")
    folder = Path(folder).resolve()
    result = folder / "lock_time.json"
    environment = {"LOGIC_PARAMETERS": str(parameters_path), "LOGIC_RATIO": str(int(ratio)), "LOGIC_RESULT": str(result)}
    if release_phase is not None:
        environment["LOGIC_RELEASE_PHASE"] = f"{float(release_phase):.9g}"
    cocotb_run(folder, ["model_lock_time"], environment)
    try:
        found = json.loads(result.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"lock time at N = {ratio}: no result ({error})") from None
    if found.get("lock_us") is None:
        raise BenchError(f"no lock at N = {ratio} within {found.get('limit_us')} us of reset release")
    return float(found["lock_us"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()

    try:
        unknown = reset_test(folder / "reset")
        print(f"unknown_outputs = {unknown}")
        outcomes = run_cases(folder / "cases")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    records = {name: json.loads((folder / "cases" / "results" / f"{name}.json").read_text()) for name in CASE_NAMES}
    for name, record in records.items():
        missed = [check["check"] for check in record["checks"] if not check["ok"]]
        print(f"case {name}: {'passed' if outcomes[name] else 'missed ' + '; '.join(missed)}")
    case, figure = LEAD_FIGURE
    if figure in records[case]["figures"]:
        print(f"{figure} = {records[case]['figures'][figure]:.6g}")
    print(f"failures = {sum(not passed for passed in outcomes.values())}")
    print(f"cpu_s = {cpu_seconds():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
