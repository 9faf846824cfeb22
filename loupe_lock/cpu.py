"""CPU time of every bench run that a sign-off run left, as a table in core-minutes."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

COMMAND = re.compile(r"^cpu_s = ([-+0-9.eE]+)\s*$", re.M)
DECK = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$", re.M)


def run_seconds(log):
    """CPU seconds of one run: the bench's own cpu_s, or the sum of ngspice's analysis times."""
    text = Path(log).read_text(errors="replace")
    if found := COMMAND.findall(text):
        return float(found[-1])
    if found := DECK.findall(text):
        return sum(float(value) for value in found)
    raise ValueError(f"{log}: no cpu_s and no analysis time")


LOGS = ("run.log", "command.log")


def collect(folder):
    """{(bench, run): seconds} for every bench run under the folder's spec and fault runs.

    A deck bench leaves run.log in spec/BENCH/RUN, a command bench command.log."""
    folder = Path(folder)
    logs = sorted(log for name in LOGS for log in folder.rglob(name))
    if not logs:
        raise ValueError(f"{folder}: no run.log or command.log found")
    table = {}
    for log in logs:
        parts = log.relative_to(folder).parts[:-1]
        if "spec" not in parts or len(parts) - parts.index("spec") != 3:
            continue
        where = parts.index("spec")
        bench = parts[where + 1]
        run = "/".join(parts[:where] + parts[where + 2:])
        if (bench, run) in table:
            raise ValueError(f"{log.parent}: holds both a run.log and a command.log")
        table[bench, run] = run_seconds(log)
    if not table:
        raise ValueError(f"{folder}: no bench runs under a spec folder")
    return table


def format_table(table):
    """Rows of bench, runs, CPU minutes, and the total."""
    benches = defaultdict(list)
    for (bench, run), seconds in table.items():
        benches[bench].append((run, seconds))
    lines = [f"{'bench':<12} {'runs':>4} {'core-min':>9}  runs (s)"]
    total = 0.0
    for bench in sorted(benches):
        runs = sorted(benches[bench])
        minutes = sum(seconds for _, seconds in runs) / 60
        total += minutes
        detail = ", ".join(f"{run} {seconds:.0f}" for run, seconds in runs)
        lines.append(f"{bench:<12} {len(runs):>4} {minutes:>9.1f}  {detail}")
    lines.append(f"{'total':<12} {len(table):>4} {total:>9.1f}")
    return "\n".join(lines), total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/loupe_lock")
    arguments = parser.parse_args()
    try:
        text, _ = format_table(collect(arguments.folder))
    except (OSError, ValueError) as error:
        sys.exit(f"cpu table: {error}")
    print(text)


if __name__ == "__main__":
    main()
