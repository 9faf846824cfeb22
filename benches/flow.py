"""Flow bench: the controller RTL through the kit's stock OpenROAD flow on asap7, timed at its slow and fast corners."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from loupe_lock.spice import cpu_seconds

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
RTL = ROOT / "rtl"
PLATFORM = "asap7"
DESIGN = "controller"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# One thread, so that the routed result does not hang on the machine's core count
THREADS = 1

NUMBER = r"-?\d+(?:\.\d+)?"
TIME_PREFIXES = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6, "": 1e9}
UNIT_LINE = re.compile(r"^\s*(time|capacitance|resistance|voltage|current|power|distance)\s+1(\S*)\s*$")
SECTION_LINE = re.compile(r"^corner (\S+) (\S+)$")
GROUP_HEADER = re.compile(r"^Group\s+Slack$")
RULE_LINE = re.compile(r"^-+$")
GROUP_LINE = re.compile(rf"^(\S.*?)\s+({NUMBER})$")
COUNT_NAMES = ("max slew", "max fanout", "max cap", "setup", "hold")
WORST_SETUP = re.compile(rf"^worst slack max ({NUMBER})\s*$", re.M)
DRC_LINES = (re.compile(r"^violation type: .+$"), re.compile(r"^\s+srcs:.*$"), re.compile(r"^\s+comment: .*$"),
             re.compile(rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+$"))
ANTENNA_LINES = (re.compile(r"^Net: \S+$"), re.compile(r"^  Pin: .+$"), re.compile(r"^    Layer: \S+$"),
                 re.compile(rf"^      (Partial|Cumulative) area ratio:\s+{NUMBER}$"),
                 re.compile(rf"^      Required ratio:\s+{NUMBER} \([A-Za-z ]+\)\s*(\(VIOLATED\))?\s*$"))


class BenchError(RuntimeError):
    """The bench could not give its figures: a tool missing, a failed flow step or a report missing or garbled."""


# Report readers

def time_scale(text):
    """ns in one time unit of a report that lists OpenSTA's units, as in 'time 1ps'."""
    found = [unit for name, unit in (match.groups() for match in map(UNIT_LINE.match, text.splitlines()) if match)
             if name == "time"]
    if len(found) != 1 or not found[0].endswith("s") or found[0][:-1] not in TIME_PREFIXES:
        raise ValueError(f"the report gives the time unit as {found!r}, not once as 1ps, 1ns or the like")
    return TIME_PREFIXES[found[0][:-1]]


def corner_slacks(text):
    """{corner: {check: worst slack in ns}} from the per-corner slack report.

    The report holds OpenSTA's units, then a slack table for each corner and check, each headed
    'corner NAME setup' or 'corner NAME hold'. A table's worst slack is the least over its path
    groups."""
    scale = time_scale(text)
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line.strip() or GROUP_HEADER.match(line) or RULE_LINE.match(line):
            continue
        if UNIT_LINE.match(line):
            continue
        if header := SECTION_LINE.match(line):
            corner, check = header.groups()
            if check not in CHECKS:
                raise ValueError(f"line {number}: no check named {check!r}")
            if check in slacks.get(corner, {}):
                raise ValueError(f"line {number}: corner {corner} {check} given twice")
            section = (corner, check)
            slacks.setdefault(corner, {})[check] = None
            continue
        if (row := GROUP_LINE.match(line)) and section:
            corner, check = section
            value = float(row.group(2)) * scale
            held = slacks[corner][check]
            slacks[corner][check] = value if held is None else min(held, value)
            continue
        raise ValueError(f"line {number}: not understood: {line!r}")
    for corner, checks in slacks.items():
        for check, value in checks.items():
            if value is None:
                raise ValueError(f"corner {corner} {check}: no path group with a slack")
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    """(worst slack in ns, its corner) for one check over the named corners, every one of which must be given."""
    found = []
    for corner in corners:
        value = slacks.get(corner, {}).get(check)
        if value is None:
            raise ValueError(f"no {check} slack at the {corner} corner")
        found.append((value, corner))
    extra = set(slacks) - set(corners)
    if extra:
        raise ValueError(f"slack at corners that the flow does not define: {', '.join(sorted(extra))}")
    return min(found)


def finish_counts(text):
    """Violation counts of the final timing report, each named exactly once: {name: count}."""
    counts = {}
    for name in COUNT_NAMES:
        found = re.findall(rf"^{name} violation count (\S+)\s*$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise ValueError(f"the final report gives the {name} violation count {found!r}, not one count")
        counts[name] = int(found[0])
    return counts


def finish_worst_setup_ns(text, scale):
    """Worst setup slack over every corner in ns, from the final report's report_worst_slack in units of scale ns."""
    found = WORST_SETUP.findall(text)
    if len(found) != 1:
        raise ValueError(f"the final report gives {len(found)} worst setup slacks, not one")
    return float(found[0]) * scale


def _count_blocks(text, allowed, name):
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not any(pattern.match(line) for pattern in allowed):
            raise ValueError(f"{name} line {number} not understood: {line!r}")
        if allowed[0].match(line):
            count += 1
    return count


def drc_count(text):
    """Violations in the detailed router's DRC report, one block each; an empty report has none."""
    return _count_blocks(text, DRC_LINES, "DRC report")


def antenna_count(text):
    """Nets in the antenna report, which lists only nets with a violated ratio; every one must show it."""
    count = _count_blocks(text, ANTENNA_LINES, "antenna report")
    blocks = re.split(r"^(?=Net: )", text, flags=re.M)
    for block in blocks:
        if block.startswith("Net: ") and "(VIOLATED)" not in block:
            raise ValueError(f"antenna report lists {block.splitlines()[0][5:]} with no violated ratio")
    return count


def design_size(text):
    """(cells, area in um2) from the final stage's metrics, fill cells left out."""
    try:
        metrics = json.loads(text)
        cells = metrics["finish__design__instance__count"]
        area = metrics["finish__design__instance__area"]
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"final metrics: {error!r}") from None
    if not isinstance(cells, int) or not isinstance(area, (int, float)):
        raise ValueError(f"final metrics give cells {cells!r} and area {area!r}")
    return cells, float(area)


def read_reports(reports, logs):
    """Every figure of the bench from the flow's reports and metrics; a missing or garbled one raises BenchError."""
    def text(path):
        try:
            return path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise BenchError(f"report {path}: {error}") from None

    try:
        corner_report = text(reports / "6_corner_slack.rpt")
        slacks = corner_slacks(corner_report)
        setup, setup_corner = worst_slack(slacks, "setup")
        hold, hold_corner = worst_slack(slacks, "hold")
        # the final report is written in the same session, in the same units
        finish = text(reports / "6_finish.rpt")
        counts = finish_counts(finish)
        stock_setup_ns = finish_worst_setup_ns(finish, time_scale(corner_report))
        drc = drc_count(text(reports / "5_route_drc.rpt"))
        antenna = antenna_count(text(reports / "drt_antennas.log"))
        cells, area = design_size(text(logs / "6_report.json"))
    except ValueError as error:
        raise BenchError(str(error)) from None

    # The final report's worst slack covers every corner at once, so the corner tables must reach it.
    if abs(stock_setup_ns - setup) > 2e-5:
        raise BenchError(f"worst setup slack {setup:.5f} ns over the corner tables, {stock_setup_ns:.5f} ns "
                         "in the final report")
    return {"slacks": slacks, "setup": setup, "setup_corner": setup_corner, "hold": hold,
            "hold_corner": hold_corner, "counts": counts, "drc": drc, "antenna": antenna, "cells": cells,
            "area": area}


# Run

def run_flow(folder):
    """Copy the flow's configuration and the RTL into folder/orfs and run the stock flow there to the final report."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError(f"no OpenROAD flow at FLOW_HOME ({flow_home!r})")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")

    # The run folder holds signoff's own log, so only the flow's part of it is emptied.
    run = Path(folder).resolve() / "orfs"
    if run.exists():
        shutil.rmtree(run)
    design = run / "design"
    shutil.copytree(FLOW, design)
    shutil.copytree(RTL, design / "rtl")
    work = run / "work"
    log = run / "flow.log"

    # Yosys's abc can hang with a long TMPDIR.
    environment = {**os.environ, "TMPDIR": "/tmp"}
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={design / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    with log.open("w") as output:
        done = subprocess.run(command, cwd=run, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise BenchError(f"the flow stopped with code {done.returncode}; {log} ends:\n" + "\n".join(tail))
    return outputs(run)


def outputs(run):
    """The flow's report and log folders in a run."""
    work = Path(run) / "work"
    return work / "reports" / PLATFORM / DESIGN / VARIANT, work / "logs" / PLATFORM / DESIGN / VARIANT


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    parser.add_argument("--reports", type=Path,
                        help="read the reports of an earlier flow run (its orfs folder) and run nothing")
    arguments = parser.parse_args()

    start = time.monotonic()
    try:
        if arguments.reports:
            reports, logs = outputs(arguments.reports.resolve())
        else:
            reports, logs = run_flow(arguments.folder)
        figures = read_reports(reports, logs)
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {figures['slacks'][corner][check]:.5f}")
    print(f"setup_slack_ns = {figures['setup']:.5f}")
    print(f"hold_slack_ns = {figures['hold']:.5f}")
    print(f"worst corners: setup {figures['setup_corner']}, hold {figures['hold_corner']}")
    for name, count in figures["counts"].items():
        print(f"{name.replace(' ', '_')}_violations = {count}")
    print(f"drc_violations = {figures['drc']}")
    print(f"antenna_violations = {figures['antenna']}")
    print(f"violations = {figures['drc'] + figures['antenna'] + sum(figures['counts'].values())}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area']:.2f}")
    if not arguments.reports:
        print(f"wall_s = {time.monotonic() - start:.1f}")
        print(f"cpu_s = {cpu_seconds():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
