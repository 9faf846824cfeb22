"""Wire-load sensitivity: every row of the sign-off configuration at 0.15 fF and at 0.30 fF of
wire load, read from the spec/values.csv files that signoff sim leaves, written as a table."""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

THIN = 0.15e-15
DOUBLED = 0.30e-15
HEADER = ["row", "where", "value", "unit", "netlist"]
SCRIPT = "loupe_lock/wire_table.py"

MISS = "miss"
UNPARSED = "unparsed"


@dataclass
class Row:
    name: str
    bench: str
    low: float | None
    high: float | None
    unit: str
    corners: list
    at: dict
    stretch: bool
    project: bool

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"

    def margin(self, value):
        """Distance to the nearer limit, positive while the row holds."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


@dataclass
class Config:
    corners: dict
    rows: list
    benches: dict


@dataclass
class Side:
    wire: float
    values: dict = field(default_factory=dict)
    files: list = field(default_factory=list)
    errors: list = field(default_factory=list)


def load_config(path, root="."):
    """Corners with their default wire, rows (specification first) and benches of a configuration."""
    root = Path(root)
    corners, rows, benches = {}, [], {}

    def read(file, project):
        data = tomllib.loads((root / file).read_text())
        for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            read(include, False)
        for corner in data.get("corner", []):
            corners[corner["name"]] = float(corner.get("params", {}).get("wire", THIN))
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise ValueError(f"{file}: row {spec['name']} has no limit")
            if any(isinstance(value, list) for value in spec.get("at", {}).values()):
                raise ValueError(f"{file}: row {spec['name']} sweeps a setting, which the table does not read")
            rows.append(Row(
                name=spec["name"], bench=spec["figure"].split(".")[0],
                low=float(spec["min"]) if "min" in spec else None,
                high=float(spec["max"]) if "max" in spec else None,
                unit=spec.get("unit", ""), corners=list(spec.get("corners", [])),
                at={name: float(value) for name, value in spec.get("at", {}).items()},
                stretch=bool(spec.get("stretch", False)), project=project))

    read(path, True)
    if not corners:
        raise ValueError(f"{path}: no corners")
    rows.sort(key=lambda row: row.project)
    return Config(corners, rows, benches)


def wire_benches(config):
    """Benches that run at a corner, shortest first, so the long command benches start last."""
    benches = [bench for bench in config.benches.values() if "no_corners" not in bench]
    benches.sort(key=lambda bench: bench.get("minutes", 0))
    return [bench["name"] for bench in benches]


def parse_where(where):
    """'ss temp=-40 wire=3e-16' as ('ss', {'temp': -40.0, 'wire': 3e-16})."""
    words = where.split()
    if not words:
        raise ValueError("empty where")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise ValueError(f"setting {word!r} is not NAME=VALUE")
        settings[name] = float(value)
    return words[0], settings


def read_values(path):
    """{(row, corner, settings): value} of one values.csv, with None for a value that is not a number.

    A line that does not split into the five columns, or a where that does not parse, rejects the
    whole file, since its row can no longer be trusted."""
    path = Path(path)
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: first line is not the header {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER) or not fields[0]:
            raise ValueError(f"{path}:{number}: garbled line {','.join(fields)!r}")
        try:
            corner, settings = parse_where(fields[1])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        try:
            value = float(fields[2])
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        values[fields[0], corner, tuple(sorted(settings.items()))] = value
    return values


def collect(paths, wire):
    """One side of the table from values.csv files, or folders searched for them."""
    side = Side(wire)
    for path in map(Path, paths):
        if path.is_dir():
            found = sorted(path.rglob("values.csv"))
            if not found:
                side.errors.append(f"{path}: no values.csv")
            side.files += found
        elif path.is_file():
            side.files.append(path)
        else:
            side.errors.append(f"{path}: missing")
    for path in side.files:
        try:
            values = read_values(path)
        except (OSError, ValueError) as error:
            side.errors.append(str(error))
            continue
        for key, value in values.items():
            if key in side.values and side.values[key] != value:
                side.errors.append(f"{path}: {key[0]} at {key[1]} differs from another run")
                value = None
            side.values[key] = value
    return side


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-6, abs_tol=0.0)


def lookup(row, corner, side, config):
    """A row's figure at one corner on one side: a number, MISS, UNPARSED, or None where the row
    fixes its own wire load at the other side's value."""
    wanted = row.at.get("wire", side.wire)
    if not same(wanted, side.wire):
        return None
    others = {name: value for name, value in row.at.items() if name != "wire"}
    found = []
    for (name, where, settings), value in side.values.items():
        if name != row.name or where != corner:
            continue
        settings = dict(settings)
        wire = settings.pop("wire", config.corners.get(corner, THIN))
        if not same(wire, wanted) or settings.keys() != others.keys():
            continue
        if all(same(settings[key], others[key]) for key in others):
            found.append(value)
    if not found:
        return MISS
    if any(value is None for value in found) or len(set(found)) > 1:
        return UNPARSED
    return found[0]


def number(value, signed=False):
    if isinstance(value, float):
        return f"{value:+.4g}" if signed else f"{value:.4g}"
    return value


@dataclass
class Line:
    row: Row
    corner: str
    thin: object
    doubled: object

    def margins(self):
        thin = self.row.margin(self.thin) if isinstance(self.thin, float) else self.thin
        doubled = self.row.margin(self.doubled) if isinstance(self.doubled, float) else self.doubled
        if isinstance(thin, float) and isinstance(doubled, float):
            change = doubled - thin
        else:
            change = MISS
        return thin, doubled, change

    def cells(self):
        thin, doubled, change = self.margins()
        name = f"{self.row.name} (stretch)" if self.row.stretch else self.row.name
        shown = [number(value) if value is not None else "fixed by row" for value in (self.thin, self.doubled)]
        margins = [number(value, signed=True) if value is not None else "" for value in (thin, doubled)]
        return [name, self.corner, self.row.limit(), *shown, *margins, number(change, signed=True)]

    def missed(self):
        return any(value in (MISS, UNPARSED) for value in (self.thin, self.doubled))

    def fails(self):
        thin, doubled, _ = self.margins()
        return [wire for wire, margin in (("0.15", thin), ("0.30", doubled))
                if isinstance(margin, float) and margin < 0]


def build(config, thin, doubled):
    """Table lines for every row and each of its corners, and the rows left out (no corners)."""
    lines, left_out = [], []
    for row in config.rows:
        bench = config.benches.get(row.bench)
        if bench is not None and "no_corners" in bench:
            left_out.append(row)
            continue
        for corner in config.corners:
            if bench is None:
                figures = (MISS, MISS)
            else:
                figures = (lookup(row, corner, thin, config), lookup(row, corner, doubled, config))
            # A row held at fewer corners is shown at the others only where a run measured it.
            if row.corners and corner not in row.corners and all(value in (MISS, None) for value in figures):
                continue
            lines.append(Line(row, corner, *figures))
    return lines, left_out


COLUMNS = ["row", "corner", "limit", "0.15 fF", "0.30 fF", "margin at 0.15", "margin at 0.30",
           "margin moves"]


def rst_table(cells):
    widths = [max(len(str(row[column])) for row in [COLUMNS, *cells]) for column in range(len(COLUMNS))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(title.ljust(width) for title, width in zip(COLUMNS, widths)).rstrip(), rule]
    for row in cells:
        text.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    text.append(rule)
    return text


def sources(side, wire):
    """A list item for each values file of a side, named by its run folder."""
    folders = [path.parent.parent if path.parent.name == "spec" else path for path in side.files]
    if not folders:
        return [f"- {wire} fF: none", ""]
    return [f"- {wire} fF: ``{folder}``" for folder in folders] + [""]


def render(thin, doubled, lines, left_out):
    text = [f".. Generated by {SCRIPT} from the values files listed below. Do not edit.", "",
            "Wire-load sensitivity", "=====================", "",
            "Every row at each of its corners with the wire load of every local net at 0.15 fF (the",
            "corners as signed off) and at 0.30 fF (every wire load doubled, which stands in for the",
            "layout). The margin is the distance to the nearer limit, positive while the row holds, and",
            "it moves by the 0.30 fF margin less the 0.15 fF margin. A figure that no run gave, or that",
            "did not parse, is shown as miss or unparsed. Rows held at fewer corners are also shown at",
            "any other corner that a run measured.", "",
            "The figures come from the signoff sim runs in these folders:", "",
            *sources(thin, "0.15"), *sources(doubled, "0.30")]
    for project, title in ((False, "Specification rows"), (True, "Project rows")):
        cells = [line.cells() for line in lines if line.row.project == project]
        if cells:
            text += [title, "-" * len(title), "", *rst_table(cells), ""]
    if left_out:
        names = ", ".join(row.name for row in left_out)
        text += [f"Rows of benches without corners hold no wire load and are left out: {names}.", ""]
    missed = [line for line in lines if line.missed()]
    errors = thin.errors + doubled.errors
    failing = [(line, wire) for line in lines for wire in line.fails()]
    text += ["Misses and failures", "-------------------", ""]
    text.append(f"{len(missed)} of {len(lines)} lines miss a figure on at least one side.")
    if failing:
        text.append("Rows outside their limit: "
                    + ", ".join(f"{line.row.name} at {line.corner} and {wire} fF" for line, wire in failing) + ".")
    else:
        text.append("No figure that was read is outside its limit.")
    if errors:
        text += ["", "Runs that could not be read:", ""]
        text += [f"- {error}" for error in errors]
    text.append("")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="signoff/loupe_lock.toml")
    parser.add_argument("--root", default=".", help="project root, where the configuration's paths start")
    parser.add_argument("--benches", action="store_true", help="print the benches that run at a corner and stop")
    parser.add_argument("--thin", nargs="*", default=[], help="values files or run folders at 0.15 fF")
    parser.add_argument("--doubled", nargs="*", default=[], help="values files or run folders at 0.30 fF")
    parser.add_argument("--out", help="table to write (reStructuredText)")
    arguments = parser.parse_args(argv)
    try:
        config = load_config(arguments.config, arguments.root)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"wire table: {error}")
    if arguments.benches:
        print(" ".join(wire_benches(config)))
        return 0
    if not arguments.out:
        sys.exit("wire table: --out is needed")

    thin, doubled = collect(arguments.thin, THIN), collect(arguments.doubled, DOUBLED)
    if not thin.files and not thin.errors:
        thin.errors.append("no run at 0.15 fF was given")
    if not doubled.files and not doubled.errors:
        doubled.errors.append("no run at 0.30 fF was given")
    lines, left_out = build(config, thin, doubled)
    Path(arguments.out).write_text(render(thin, doubled, lines, left_out))

    missed = [line for line in lines if line.missed()]
    for error in thin.errors + doubled.errors:
        print(f"wire table: {error}", file=sys.stderr)
    print(f"wire table: {arguments.out}, {len(lines)} lines, {len(missed)} with a miss")
    return 1 if missed or thin.errors or doubled.errors else 0


if __name__ == "__main__":
    sys.exit(main())
