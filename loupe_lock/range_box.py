"""The range box run: the end bands at every point of the box of process, supply, temperature and
passives, the whole ladder at the box's worst top and worst bottom, and the ladder's mismatch
spreads at tt, with the generated table that judges the range on a mismatched part."""

import argparse
import itertools
import json
import os
import subprocess
import sys
import textwrap
import threading
from pathlib import Path

from loupe_lock.crossings import grid
from loupe_lock.spice import ROOT, parse

PROCESSES = ("ss", "ff")
TEMPERATURES = (-40, 100)
SUPPLIES = (0.665, 0.735)
PASSIVES = (0.8, 1.2)
BOTTOM_HZ, TOP_HZ = 3.0e9, 4.5e9
SLOTS = 8

FOLDER = ROOT / "build" / "range_box"
DOCUMENT = ROOT / "doc" / "range_box.rst"

ENDS = ("fmin_ghz", "fmax_ghz", "unit_ua")
LADDER = ("fmin_ghz", "fmax_ghz", "overlap_min_pct")
MISMATCH = ("s0_pct", "s0_seed", "s0_3sd_pct", "s15_pct", "s15_seed", "s15_3sd_pct",
            "overlap_nominal_pct", "overlap_worst_pct", "overlap_3sd_pct", "seeds")


def box_points():
    """[(name, corner, {setting: value})]: tt, then every corner of the box."""
    points = [("tt", "tt", {})]
    for process, temp, vdd, passives in itertools.product(PROCESSES, TEMPERATURES, SUPPLIES, PASSIVES):
        name = f"{process}_{'m' if temp < 0 else ''}{abs(temp)}c_{vdd * 1e3:.0f}mv_rc{passives * 10:.0f}"
        points.append((name, process, {"temp": temp, "vdd": vdd, "rscale": passives, "cscale": passives}))
    return points


def describe(corner, settings):
    if not settings:
        return f"{corner}, the corner itself"
    return (f"{corner}, {settings['temp']:g} C, {settings['vdd']:.3f} V, "
            f"RC x{settings['rscale']:.1f}")


# runs

def run_one(folder, name, module, corner, settings):
    """python3 -m module at the corner with the settings, in its own run folder; stdout to NAME.out."""
    line = [sys.executable, "-m", module, "--corner", corner]
    for key, value in settings.items():
        line += ["--at", f"{key}={value:g}"]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder / name)
    status = folder / f"{name}.json"
    status.unlink(missing_ok=True)
    with open(folder / f"{name}.out", "w") as handle:
        exit_code = subprocess.run(line, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    status.write_text(json.dumps({"name": name, "command": line, "corner": corner, "settings": settings,
                                  "exit_code": exit_code}) + "\n")
    print(f"{name}: exit {exit_code}", flush=True)


def run_pool(folder, jobs, slots):
    """Every (name, module, corner, settings) of jobs, slots at a time."""
    pending = list(jobs)
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not pending:
                    return
                job = pending.pop(0)
            run_one(folder, *job)

    threads = [threading.Thread(target=worker) for _ in range(min(slots, len(pending)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def run_all(folder, slots=SLOTS):
    """The end bands at every point, then the mismatch ladder at tt beside the whole ladder at the
    worst top and worst bottom that the end bands gave."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.json").write_text(json.dumps(source_state()) + "\n")
    run_pool(folder, [(f"ends_{name}", "benches.range_ends", corner, settings) for name, corner, settings in box_points()],
             slots)
    bottom, top = worst_points(read_ends(folder))
    points = {name: (corner, settings) for name, corner, settings in box_points()}
    jobs = [("mismatch", "benches.vco_mismatch", "tt", {})]
    jobs += [(f"ladder_{kind}", "benches.vco", *points[name]) for kind, name in (("bottom", bottom), ("top", top))]
    run_pool(folder, jobs, slots)


def source_state():
    """{"commit", "changed"}: the checkout that a run simulates, and whether its cells or benches
    differ from that commit."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    commit = git("rev-parse", "--short=7", "HEAD")
    changed = bool(git("status", "--porcelain", "--", "cells", "benches", "loupe_lock"))
    return {"commit": commit, "changed": changed}


def read_source(folder):
    path = folder / "run.json"
    try:
        state = json.loads(path.read_text())
    except OSError:
        raise ValueError(f"{path}: no record of the checkout that the run simulated") from None
    if not isinstance(state.get("commit"), str) or not isinstance(state.get("changed"), bool):
        raise ValueError(f"{path}: not a record of a checkout")
    return state


# results

def read_run(folder, name, wanted):
    """{figure: value} that the run printed, each of wanted present; a failed or garbled run raises."""
    status_path = folder / f"{name}.json"
    if not status_path.is_file():
        raise ValueError(f"{status_path}: no record of the run {name}")
    status = json.loads(status_path.read_text())
    if status.get("name") != name or not isinstance(status.get("exit_code"), int):
        raise ValueError(f"{status_path}: not a record of the run {name}")
    output = folder / f"{name}.out"
    text = output.read_text(errors="replace") if output.is_file() else ""
    if status["exit_code"] != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        raise ValueError(f"{name}: exit {status['exit_code']}: {lines[-1] if lines else 'no output'}")
    printed = parse(text)
    if missing := [figure for figure in wanted if figure not in printed]:
        raise ValueError(f"{output}: {', '.join(missing)} not printed")
    return {figure: printed[figure] for figure in (*wanted, "cpu_s") if figure in printed}


def read_ends(folder):
    """{point name: figures} of the end bands at every point of the box."""
    found = {}
    for name, _, _ in box_points():
        figures = read_run(folder, f"ends_{name}", ENDS)
        if not 0 < figures["fmin_ghz"] < figures["fmax_ghz"]:
            raise ValueError(f"ends_{name}: band 0 at {figures['fmin_ghz']:g} GHz and band 15 at "
                             f"{figures['fmax_ghz']:g} GHz")
        found[name] = figures
    return found


def worst_points(ends):
    """(point with the fastest bottom, point with the slowest top), of the box's own points."""
    box = {name: figures for name, figures in ends.items() if name != "tt"}
    if not box:
        raise ValueError("no point of the box was run")
    bottom = max(box, key=lambda name: box[name]["fmin_ghz"])
    top = min(box, key=lambda name: box[name]["fmax_ghz"])
    return bottom, top


def spreads(mismatch):
    """(s0, s15, overlap loss) in %: each spread the worse of the worst seed and mean + 3 sd, and
    the loss the nominal pass's worst overlap less mean - 3 sd of each seed's worst overlap."""
    if mismatch["seeds"] < 2:
        raise ValueError("the spreads at 3 sd need at least two seeds")
    s0 = max(mismatch["s0_pct"], mismatch["s0_3sd_pct"])
    s15 = max(mismatch["s15_pct"], mismatch["s15_3sd_pct"])
    return s0, s15, mismatch["overlap_nominal_pct"] - mismatch["overlap_3sd_pct"]


def limits(s0, s15):
    """(highest bottom, lowest top) in GHz that a mismatched part with spreads s0 and s15 allows."""
    if not -100 < s0 or not s15 < 100:
        raise ValueError(f"spreads s0 {s0:g} % and s15 {s15:g} % leave no range")
    return BOTTOM_HZ / 1e9 / (1 + s0 / 100), TOP_HZ / 1e9 / (1 - s15 / 100)


def judge(ends, s0, s15):
    """[(point, bottom, top, nominal met, mismatched met)] and the misses' words."""
    highest_bottom, lowest_top = limits(s0, s15)
    rows, missed = [], []
    for name, figures in ends.items():
        bottom, top = figures["fmin_ghz"], figures["fmax_ghz"]
        nominal = bottom <= BOTTOM_HZ / 1e9 and top >= TOP_HZ / 1e9
        mismatched = bottom <= highest_bottom and top >= lowest_top
        rows.append((name, bottom, top, nominal, mismatched))
        if bottom > highest_bottom:
            missed.append(f"{name}: band 0 at 0.2 V is {bottom:.3f} GHz, over {highest_bottom:.3f} GHz")
        if top < lowest_top:
            missed.append(f"{name}: band 15 at 0.5 V is {top:.3f} GHz, under {lowest_top:.3f} GHz")
    return rows, missed


def collect(folder):
    source = read_source(folder)
    ends = read_ends(folder)
    mismatch = read_run(folder, "mismatch", MISMATCH)
    ladders = {kind: read_run(folder, f"ladder_{kind}", LADDER) for kind in ("bottom", "top")}
    return source, ends, mismatch, ladders


def document(folder, source, ends, mismatch, ladders):
    points = {name: (corner, settings) for name, corner, settings in box_points()}
    s0, s15, loss = spreads(mismatch)
    highest_bottom, lowest_top = limits(s0, s15)
    rows, missed = judge(ends, s0, s15)
    bottom, top = worst_points(ends)
    for kind, name in (("bottom", bottom), ("top", top)):
        at_three_sd = ladders[kind]["overlap_min_pct"] - loss
        if at_three_sd < 0:
            missed.append(f"{name}: adjacent bands overlap by {at_three_sd:.2f} % at 3 sd")

    def mark(flag):
        return "met" if flag else "missed"

    body = [[describe(*points[name]), f"{bottom_ghz:.3f}", f"{top_ghz:.3f}", f"{ends[name]['unit_ua']:.2f}",
             mark(nominal), mark(mismatched)] for name, bottom_ghz, top_ghz, nominal, mismatched in rows]
    spread_body = [
        ["s0, rise of band 0 at 0.2 V", f"{mismatch['s0_pct']:.2f} (seed {mismatch['s0_seed']:.0f})",
         f"{mismatch['s0_3sd_pct']:.2f}", f"{s0:.2f}", f"{100 * (3.0 / ends[bottom]['fmin_ghz'] - 1):.2f}"],
        ["s15, fall of band 15 at 0.5 V", f"{mismatch['s15_pct']:.2f} (seed {mismatch['s15_seed']:.0f})",
         f"{mismatch['s15_3sd_pct']:.2f}", f"{s15:.2f}", f"{100 * (1 - 4.5 / ends[top]['fmax_ghz']):.2f}"],
    ]
    ladder_body = [[kind, describe(*points[name]), f"{ladders[kind]['fmin_ghz']:.3f}",
                    f"{ladders[kind]['fmax_ghz']:.3f}", f"{ladders[kind]['overlap_min_pct']:.2f}",
                    f"{ladders[kind]['overlap_min_pct'] - loss:.2f}"]
                   for kind, name in (("bottom", bottom), ("top", top))]
    cpu_body = [[name, f"{figures.get('cpu_s', 0):.0f}"] for name, figures in
                [(f"ends_{name}", ends[name]) for name in ends]
                + [("mismatch", mismatch)] + [(f"ladder_{kind}", ladders[kind]) for kind in ladders]]
    parts = [
        ".. Generated by loupe_lock/range_box.py (make range-box). Do not edit.",
        "",
        "Range over the box",
        "==================",
        "",
        textwrap.fill(
            f"The bias, ring, buffer and prescaler cells of commit {source['commit']}"
            f"{' with uncommitted changes' if source['changed'] else ''} were run on the schematic at every corner of the box of "
            "process (ss, ff), temperature (-40, 100 C), supply (0.665, 0.735 V) and passives (R and C x0.8, "
            "x1.2), and at tt, by the end bands bench (band 0 at 0.2 V and band 15 at 0.5 V), one run folder a "
            f"point under {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}. The ladder "
            "mismatch bench ran at tt, and the oscillator bench ran the whole ladder at the box's worst bottom "
            "and worst top.", 100),
        "",
        textwrap.fill(
            "A mismatched part is judged with the spreads s0 and s15, each the worse of the worst seed and "
            f"mean + 3 sd over the {mismatch['seeds']:.0f} seeds: band 0 at 0.2 V must stay at or under "
            f"3.0/(1 + s0) = {highest_bottom:.3f} GHz and band 15 at 0.5 V at or over 4.5/(1 - s15) = "
            f"{lowest_top:.3f} GHz at every point.", 100),
        "",
        "Spreads over the mismatch seeds (%)",
        "-----------------------------------",
        "",
        grid(["spread", "worst seed", "mean + 3 sd", "judged", "left by the box"], spread_body),
        "",
        textwrap.fill("The last column is the spread that the box's worst point leaves: 3.0 GHz over its bottom, "
                      "less one, and one less 4.5 GHz over its top.", 100),
        "",
        "End bands at each point",
        "-----------------------",
        "",
        grid(["point", "band 0, 0.2 V (GHz)", "band 15, 0.5 V (GHz)", "unit (uA)", "nominal part",
              "mismatched part"], body),
        "",
        "Whole ladder at the worst points",
        "--------------------------------",
        "",
        textwrap.fill(
            f"The overlap at 3 sd is the run's worst adjacent-band overlap less {loss:.2f} %, the fall of the "
            "worst overlap at mean - 3 sd over the mismatch seeds from the nominal pass at tt.", 100),
        "",
        grid(["worst", "point", "lowest (GHz)", "highest (GHz)", "overlap (%)", "overlap at 3 sd (%)"], ladder_body),
        "",
        "Misses",
        "------",
        "",
    ]
    parts += ["\n".join(f"- {line}" for line in missed) if missed else
              "Every point keeps the range on a mismatched part at 3 sd, and adjacent bands overlap.", ""]
    parts += ["CPU", "---", "", "CPU seconds that each run printed.", "", grid(["run", "CPU (s)"], cpu_body), ""]
    return "\n".join(parts), missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("run", "table", "all"))
    parser.add_argument("--slots", type=int, default=SLOTS, help="simulations at once")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()

    try:
        if arguments.step in ("run", "all"):
            run_all(folder, arguments.slots)
        if arguments.step in ("table", "all"):
            text, missed = document(folder, *collect(folder))
            arguments.document.write_text(text)
            print(f"{arguments.document}: {len(missed)} misses")
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"range box: {error}")


if __name__ == "__main__":
    main()
