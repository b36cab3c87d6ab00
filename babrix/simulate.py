import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from babrix import probes

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "babrix.spice"
TIMEOUT_S = 1200

SPICEINIT = """set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
setcs sourcepath = ( $sourcepath '{root}' )
{probes}
"""

# ngspice's own complaints that void a run, as they would in signoff
ERROR_MARKS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no convergence|timestep too small", re.I | re.M)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I | re.M)


class SimulationError(Exception):
    pass


def top_subckt(path=TOP):
    """The babrix subcircuit alone, since the netlist already holds its children."""
    lines = Path(path).read_text().splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if re.match(r"\.subckt\s+babrix\s", line, re.I))
        end = next(index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.I))
    except StopIteration:
        raise SimulationError(f"{path}: no .subckt babrix ... .ends") from None
    return lines[start:end + 1]


def compose(deck, header, netlist, with_top=False, params=None):
    """A deck as signoff would run it: its own cell and model includes give way to the corner's header and netlist."""
    deck = Path(deck)
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{deck}: can't read ({error.strerror})") from None
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.I)
        matches = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(matches) != 1:
            raise SimulationError(f"{deck}: .param {name} is set on {len(matches)} lines, so it can't be changed")
        lines[matches[0]] = f".param {name}={value}"
    if not lines or lines[0].lstrip().startswith("."):
        raise SimulationError(f"{deck}: a deck starts with its title line")
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if include:
            target = (deck.parent / include[1]).resolve()
            if target.parent.name in ("cells", "models"):
                continue
            line = f'.include "{target}"'
        body.append(line)
    top = top_subckt() if with_top else []
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *top, *body, ""])


def core_probes(netlist):
    """The output devices' own nodes in the netlist's core, as signoff's start-up script names them."""
    try:
        return probes.read_nodes(netlist)
    except probes.ProbeError as error:
        raise SimulationError(str(error)) from None


def run(deck, folder, header, netlist, with_top=False, params=None, timeout=TIMEOUT_S):
    """Runs one deck in its own folder and returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT, probes=probes.setting(core_probes(netlist))))
    (folder / "run.sp").write_text(compose(deck, header, netlist, with_top, params))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode} (see run.log)")
    error = ERROR_MARKS.search(log)
    if error:
        raise SimulationError(f"{folder}: ngspice reported {error[0].strip()!r} (see run.log)")
    return log


def figures(log, names, source="run"):
    """The named figures that a deck printed, each exactly once and finite."""
    found = {}
    for name, value in FIGURE.findall(log):
        found.setdefault(name.lower(), []).append(float(value))
    values = {}
    for name in names:
        printed = found.get(name.lower(), [])
        if len(printed) != 1:
            raise SimulationError(f"{source}: {name} printed {len(printed)} times, once expected")
        if not math.isfinite(printed[0]):
            raise SimulationError(f"{source}: {name} is not finite")
        values[name] = printed[0]
    return values


def corner_inputs(environment=os.environ):
    try:
        return Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set, so this must run as a signoff command bench") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one block deck on a corner's header and netlist")
    parser.add_argument("deck")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--top", action="store_true", help="add the babrix subcircuit")
    arguments = parser.parse_args(argv)
    try:
        log = run(arguments.deck, arguments.out, Path(arguments.header).resolve(), Path(arguments.netlist).resolve(), arguments.top)
    except SimulationError as error:
        print(f"simulate: {error}", file=sys.stderr)
        return 1
    for name, value in FIGURE.findall(log):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
