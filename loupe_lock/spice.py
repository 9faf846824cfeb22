"""Runs ngspice decks for the command benches, at the corner that signoff or the caller names."""

import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "loupe_lock.limits.toml"
CONFIGURATION = ROOT / "signoff" / "loupe_lock.toml"
CELLS = ["bias", "pfd", "lock_window", "cp", "filter", "vco", "prescaler", "counter", "buffer"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|is not a valid", re.I | re.M)
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed|measure\s+(\w+)\s+failed|^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", re.I | re.M)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"

# static high and low levels for a deck, each from an inverter tied to the other rail
LEVEL = """.subckt level vdd vss in out
Nn out in vss vss nmos_lvt l=21n nfin=1
Np out in vdd vdd pmos_lvt l=21n nfin=1
Cout out vss {wire}
.ends
xhigh vdd 0 0 high level
xlow vdd 0 vdd low level
.nodeset v(high)={vdd} v(low)=0
"""


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """User and system CPU of this process and every simulator run that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def corner_table(name):
    """The corner's supply, temperature and parameters, from the specification's limits file."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SimulationError(f"no corner named {name} in {LIMITS.name}")
    return corners[name]


def header_for(name, overrides=None):
    """A deck header equal in content to the one signoff writes: models, temperature and parameters."""
    entry = corner_table(name)
    params = {"vdd": entry["vdd"], **entry.get("params", {}), **(overrides or {})}
    temp = params.pop("temp", entry["temp"])
    lines = [f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             f".option seed=1 {options()}", f".temp {temp}"] + [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def options():
    """The simulator options that the sign-off configuration gives every deck."""
    return tomllib.loads(CONFIGURATION.read_text()).get("spice", {}).get("options", "")


class Context:
    """Where decks are written, and the header and netlist that they include."""

    def __init__(self, folder=None, corner=None, overrides=None):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sim").resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
        if "SIGNOFF_HEADER" in os.environ and corner is None and not overrides:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
        else:
            self.header = self.folder / f"header_{self.corner}.spice"
            self.header.write_text(header_for(self.corner, overrides))
        if "SIGNOFF_NETLIST" in os.environ:
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS))
        self.parameters = {**corner_table(self.corner).get("params", {}), **(overrides or {})}
        self.vdd = float(os.environ.get("SIGNOFF_VDD", corner_table(self.corner)["vdd"])) if not overrides or "vdd" not in overrides \
            else float(overrides["vdd"])

    def run(self, name, body, may_fail=()):
        """Run one deck and return its printed figures. Any ngspice error or failed measure raises."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {name}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        environment = dict(os.environ)
        if "SPICE_USERINIT_DIR" not in environment:
            # Written once and swapped in whole, since runs in other threads may be reading it.
            init = self.folder / ".spiceinit"
            text = SPICEINIT.format(pdk=os.environ["PDK_ROOT"])
            if not init.is_file() or init.read_text() != text:
                partial = self.folder / f".spiceinit.{os.getpid()}.{id(self)}"
                partial.write_text(text)
                os.replace(partial, init)
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        # No wall-clock limit here: on a loaded machine a run takes longer without being wrong.
        # The bench's own time-out in the sign-off configuration bounds the whole bench.
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True,
                              env=environment)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if match := ERROR.search(log):
            raise SimulationError(f"{name}: ngspice: {match.group(0).strip()} (see {self.folder / name}.log)")
        if done.returncode:
            raise SimulationError(f"{name}: ngspice exit code {done.returncode}")
        failed = [next(filter(None, match.groups())).lower() for match in FAILED.finditer(log)]
        if missed := [measure for measure in failed if measure not in may_fail]:
            raise SimulationError(f"{name}: measure {', '.join(missed)} failed")
        return parse(log)


def parse(text):
    """{name: last value} of the lines 'name = number' in a log."""
    found = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    return found
