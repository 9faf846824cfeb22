"""The crossings run: each block's shortest bench at the ends of the ranges that the corners do not pair."""

import argparse
import csv
import json
import re
import subprocess
import sys
import textwrap
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from loupe_lock import cpu
from loupe_lock.spice import CONFIGURATION, LIMITS, ROOT, parse

CROSSINGS = {
    "slow_cold": ("ss", ("temp=-40",)),
    "fast_hot_low_supply": ("ff", ("temp=100", "vdd=0.665")),
    "slow_low_passives": ("ss", ("rscale=0.8", "cscale=0.8")),
    "fast_high_passives": ("ff", ("rscale=1.2", "cscale=1.2")),
    "fast_hot_slow_clock": ("ff", ("temp=100", "vdd=0.665", "slow_clock=1")),
}
HEADINGS = {
    "slow_cold": "ss, -40 C",
    "fast_hot_low_supply": "ff, 100 C, 0.665 V",
    "slow_low_passives": "ss, R and C -20 %",
    "fast_high_passives": "ff, R and C +20 %",
    "fast_hot_slow_clock": "ff, 100 C, 0.665 V, N = 12, band 0 at 0.2 V",
}

# A crossing with a setting of one bench's own deck runs on that bench alone. The divider's
# slow clock is the ring's lowest band at the bottom of the control range, below the 3.0 GHz of
# N = 12 in lock, where the counter's dynamic nodes float longest.
ONLY = {"fast_hot_slow_clock": ("divider",)}

# Shortest first, so that a run cut short still leaves the block benches. The model bench
# keeps two simulations going on its own, so it takes both slots.
BENCHES = {"bias": 1, "filter": 1, "pfd": 1, "pump": 1, "pump_start": 1, "divider": 1, "vco": 1, "model": 2}
SLOTS = 2

# figures that no row reads, shown beside the rows
FIGURES = {
    "bias": ("ibn_ua", "ibp_ua", "power_uw"),
    "divider": ("fin_ghz",),
    "filter": ("preset_ratio",),
    "pump": ("icp4_ua", "icp12_ua"),
    "vco": ("unit_ua", "bias_start_ns", "fine_span_steps_min", "band_monotonic", "duty_pct"),
    "model": ("pfd_reset_ps", "preset_ohm", "preset_ratio", "line_jitter_ps"),
}

FOLDER = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")


@dataclass
class Run:
    bench: str
    crossing: str
    exit_code: int
    cpu_s: float | None = None
    reason: str = ""
    rows: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)

    @property
    def failed(self):
        return not self.rows and self.exit_code != 0


def covers(bench, crossing):
    return bench in ONLY.get(crossing, (bench,))


def name(bench, crossing):
    return f"{bench}_{crossing}"


def command(bench, crossing, folder):
    corner, settings = CROSSINGS[crossing]
    line = ["signoff", "sim", str(CONFIGURATION.relative_to(ROOT)), bench, "--corner", corner]
    for setting in settings:
        line += ["--at", setting]
    return line + ["--out", str(folder / name(bench, crossing)), "-j", "1"]


# runs

def run_one(bench, crossing, folder):
    """One bench at one crossing. Its console goes to NAME.log and its exit code to NAME.json."""
    line = command(bench, crossing, folder)
    log = folder / f"{name(bench, crossing)}.log"
    status = folder / f"{name(bench, crossing)}.json"
    status.unlink(missing_ok=True)
    with open(log, "w") as handle:
        exit_code = subprocess.run(line, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    status.write_text(json.dumps({"bench": bench, "crossing": crossing, "command": line, "exit_code": exit_code}) + "\n")
    print(f"{name(bench, crossing)}: exit {exit_code}", flush=True)


def run_all(benches, crossings, folder, slots=SLOTS):
    """Every bench at every crossing, in order, with at most slots simulations at once."""
    folder.mkdir(parents=True, exist_ok=True)
    free = [slots]
    ready = threading.Condition()
    threads = []

    def job(bench, crossing, weight):
        try:
            run_one(bench, crossing, folder)
        finally:
            with ready:
                free[0] += weight
                ready.notify_all()

    for bench in benches:
        weight = min(BENCHES[bench], slots)
        for crossing in filter(lambda crossing: covers(bench, crossing), crossings):
            with ready:
                ready.wait_for(lambda: free[0] >= weight)
                free[0] -= weight
            thread = threading.Thread(target=job, args=(bench, crossing, weight))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()


# results

def configured_rows():
    """{name: row} of every [[spec]] of the sign-off configuration and the limits that it includes."""
    rows = {}
    for path in (LIMITS, CONFIGURATION):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def bench_rows(bench, rows):
    return [key for key, row in rows.items() if row["figure"].split(".")[0] == bench]


def read_table(path, rows):
    """{row name: (limit, worst, status)} from a run's spec/table.md."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("|"):
        raise ValueError(f"{path}: no table")
    columns = tuple(cell.strip() for cell in lines[0].strip("|").split("|"))
    if columns != TABLE_COLUMNS:
        raise ValueError(f"{path}: columns {columns}, not {TABLE_COLUMNS}")
    if set(lines[1].replace("|", "").replace(" ", "")) - {"-", ":"}:
        raise ValueError(f"{path}: no rule under the header")
    by_about = {}
    for key, row in rows.items():
        by_about.setdefault(row.get("about", ""), []).append(key)
    found = {}
    for number, line in enumerate(lines[2:], 3):
        # A row's own words may hold a bar (|Iup - Idn|), escaped or not, and no other cell does.
        cells = re.split(r"(?<!\\)\|", line[1:-1])
        extra = len(cells) - len(TABLE_COLUMNS)
        if extra > 0:
            cells = ["|".join(cells[:extra + 1])] + cells[extra + 1:]
        cells = [cell.strip().replace("\\|", "|") for cell in cells]
        if not line.startswith("|") or not line.endswith("|") or len(cells) != len(TABLE_COLUMNS):
            raise ValueError(f"{path}:{number}: not a row of {len(TABLE_COLUMNS)} cells")
        entry = dict(zip(TABLE_COLUMNS, cells))
        keys = by_about.get(entry["Row"], [])
        if len(keys) != 1:
            raise ValueError(f"{path}:{number}: row '{entry['Row'][:60]}' matches {len(keys)} rows of the configuration")
        if not entry["Status"]:
            raise ValueError(f"{path}:{number}: no status")
        found[keys[0]] = (entry["Limit"], entry["Worst"], entry["Status"])
    return found


def read_values(path):
    """{row name: [values]} from a run's spec/values.csv, which has a line for each row and place."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != VALUE_COLUMNS:
            raise ValueError(f"{path}: header {header}, not {VALUE_COLUMNS}")
        values = {}
        for number, cells in enumerate(reader, 2):
            if len(cells) != len(VALUE_COLUMNS):
                raise ValueError(f"{path}:{number}: {len(cells)} cells, not {len(VALUE_COLUMNS)}")
            try:
                values.setdefault(cells[0], []).append(float(cells[2]))
            except ValueError:
                raise ValueError(f"{path}:{number}: value '{cells[2]}' is not a number") from None
    return values


def read_run(folder, bench, crossing, rows):
    """One run's rows and figures. A run that left no table is a failed run, unless it exited 0."""
    status_path = folder / f"{name(bench, crossing)}.json"
    if not status_path.is_file():
        raise ValueError(f"{status_path}: no record of the run of {bench} at {crossing}")
    status = json.loads(status_path.read_text())
    if not isinstance(status.get("exit_code"), int) or (status.get("bench"), status.get("crossing")) != (bench, crossing):
        raise ValueError(f"{status_path}: not a record of {bench} at {crossing}")
    out = folder / name(bench, crossing)
    run = Run(bench, crossing, status["exit_code"])
    try:
        run.cpu_s = sum(cpu.collect(out).values())
    except (OSError, ValueError):
        run.cpu_s = None

    table, values = out / "spec" / "table.md", out / "spec" / "values.csv"
    if not table.is_file() and not values.is_file() and run.exit_code != 0:
        console = folder / f"{name(bench, crossing)}.log"
        lines = [line.strip() for line in console.read_text(errors="replace").splitlines() if line.strip()] \
            if console.is_file() else []
        run.reason = lines[-1] if lines else "no console output"
        return run
    found = read_table(table, rows)
    numbers = read_values(values)
    if unknown := sorted(set(numbers) - set(found)):
        raise ValueError(f"{values}: rows {', '.join(unknown)} are not in {table}")
    run.rows = found

    # A row with its own settings adds runs with those on top of the crossing's, in folders of
    # longer names, so the figures come from the shortest.
    logs = [log for pattern in ("*/run.log", "*/command.log") for log in (out / "spec" / bench).glob(pattern)]
    printed = {}
    if logs:
        log = min(logs, key=lambda path: (len(path.parent.name), path.parent.name))
        printed = parse(log.read_text(errors="replace"))
    run.figures = {figure: printed.get(figure) for figure in FIGURES.get(bench, ())}
    return run


def passed(status):
    return status.lower().startswith("met")


def cell(run, key):
    if run is False:
        return ""
    if run is None:
        return "not run"
    if run.failed:
        return f"run failed (exit {run.exit_code})"
    if key not in run.rows:
        return "not judged"
    _, worst, status = run.rows[key]
    if passed(status):
        return worst
    return f"{worst} ({status})" if worst else status


def misses(runs, rows):
    """(bench, crossing, row or '', what) of every failed run and every row that did not pass."""
    found = []
    for run in runs:
        if run.failed:
            found.append((run.bench, run.crossing, "", f"the run failed with exit code {run.exit_code}: {run.reason}"))
            continue
        for key in bench_rows(run.bench, rows):
            shown = f"{key} (stretch)" if rows[key].get("stretch") else key
            if key not in run.rows:
                found.append((run.bench, run.crossing, shown, "not judged"))
            elif not passed(run.rows[key][2]):
                found.append((run.bench, run.crossing, shown, cell(run, key)))
        for figure, value in run.figures.items():
            if value is None:
                found.append((run.bench, run.crossing, figure, "not printed"))
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def seconds(run):
    return "" if run is None or run.cpu_s is None else f"{run.cpu_s:.0f}"


def grid(header, body):
    """An rst simple table."""
    widths = [max(len(str(line[column])) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join(text + [rule])


def document(runs, rows, crossings):
    """The generated rst page of every run's rows, figures, misses and CPU."""
    by_key = {(run.bench, run.crossing): run for run in runs}
    benches = list(dict.fromkeys(run.bench for run in runs))
    crossings = [crossing for crossing in crossings if any(covers(bench, crossing) for bench in benches)]

    def find(bench, crossing):
        """The run of a bench at a crossing, False where the crossing does not cover the bench."""
        return by_key.get((bench, crossing)) if covers(bench, crossing) else False

    header = ["bench", "row", "limit"] + [HEADINGS[crossing] for crossing in crossings]
    body = []
    for bench in benches:
        for key in bench_rows(bench, rows):
            shown = f"{key} (stretch)" if rows[key].get("stretch") else key
            body.append([bench, shown, limit_text(rows[key])] + [cell(find(bench, crossing), key) for crossing in crossings])
    figures = []
    for bench in benches:
        for figure in FIGURES.get(bench, ()):
            values = []
            for crossing in crossings:
                run = find(bench, crossing)
                value = None if not run else run.figures.get(figure)
                values.append("" if run is False else "not run" if run is None else "run failed" if run.failed
                              else "not printed" if value is None else f"{value:.4g}")
            figures.append([bench, figure] + values)
    cpu_body = [[bench] + [seconds(find(bench, crossing) or None) for crossing in crossings] for bench in benches]
    missed = misses(runs, rows)
    settings = "\n".join(f"{HEADINGS[crossing]}: ``--corner {CROSSINGS[crossing][0]} "
                         + " ".join(f"--at {setting}" for setting in CROSSINGS[crossing][1]) + "``"
                         for crossing in crossings)

    left_out = [bench for bench in BENCHES if bench not in benches]
    parts = [
        ".. Generated by loupe_lock/crossings.py (make crossings). Do not edit.",
        "",
        "Crossings run",
        "=============",
        "",
        textwrap.fill("Each block's shortest bench was run once on the schematic at each crossing, by ``signoff "
                      "sim signoff/loupe_lock.toml BENCH`` with the settings below, one run folder each under "
                      "build/crossings. A cell holds the worst figure of the row and, where the row was not met, "
                      "the status that signoff gave it.", 100),
        "",
    ]
    if left_out:
        which = f"the bench {left_out[0]}, which was" if len(left_out) == 1 else f"the benches {', '.join(left_out)}, which were"
        parts += [textwrap.fill(f"This table does not hold {which} not run.", 100), ""]
    parts += [
        "\n".join("- " + line for line in settings.splitlines()),
        "",
        "Rows",
        "----",
        "",
        grid(header, body),
        "",
    ]
    if figures:
        parts += ["Figures that no row reads", "-------------------------", "",
                  grid(["bench", "figure"] + [HEADINGS[crossing] for crossing in crossings], figures), ""]
    parts += ["Misses", "------", ""]
    if missed:
        parts += [grid(["bench", "crossing", "row", "result"],
                       [[bench, HEADINGS[crossing], key, what] for bench, crossing, key, what in missed]), ""]
    else:
        parts += ["Every run finished and every row was met.", ""]
    parts += ["CPU", "---", "", "CPU seconds of each run, from its logs (blank where none was left).", "",
              grid(["bench"] + [HEADINGS[crossing] for crossing in crossings], cpu_body), ""]
    return "\n".join(parts)


def collect(folder, benches, crossings, rows=None):
    rows = configured_rows() if rows is None else rows
    return [read_run(folder, bench, crossing, rows) for bench in benches for crossing in crossings if covers(bench, crossing)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("run", "table", "all"))
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="these benches only (default: all)")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="these crossings only")
    parser.add_argument("--slots", type=int, default=SLOTS, help="simulations at once")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    arguments = parser.parse_args()
    benches = arguments.bench or list(BENCHES)
    crossings = arguments.crossing or list(CROSSINGS)

    if arguments.step in ("run", "all"):
        run_all(benches, crossings, arguments.folder, arguments.slots)
    if arguments.step in ("table", "all"):
        try:
            rows = configured_rows()
            runs = collect(arguments.folder, benches, list(CROSSINGS), rows)
        except (OSError, ValueError, json.JSONDecodeError) as error:
            sys.exit(f"crossings table: {error}")
        arguments.document.write_text(document(runs, rows, list(CROSSINGS)))
        missed = misses(runs, rows)
        print(f"{arguments.document}: {len(runs)} runs, {len(missed)} misses")


if __name__ == "__main__":
    main()
