import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RUN = FLOW / "run.sh"
STA = FLOW / "sta.tcl"
SDC = FLOW / "constraint.sdc"
CORNERS = ("slow", "fast")
SETTINGS = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")

NUMBER = r"[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?"
WHOLE = r"[0-9]+"


class FlowBenchError(Exception):
    pass


def route_violations(text):
    """Violations in the detailed router's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if re.fullmatch(r"\s*violation type: \S.*", line):
            count += 1
        elif count and re.fullmatch(r"\s+(srcs:.*|bbox = .*)", line):
            continue
        else:
            raise FlowBenchError(f"unreadable line in the route DRC report: {line.strip()!r}")
    return count


def antenna_violations(log):
    """Pin violations of the antenna check after detailed routing, the last one in the route log."""
    found = {}
    for line in log.splitlines():
        if "ANT-0001" not in line and "ANT-0002" not in line:
            continue
        match = re.fullmatch(rf"\[INFO (ANT-000[12])\] Found ({WHOLE}) (pin|net) violations\.", line.strip())
        if not match:
            raise FlowBenchError(f"unreadable antenna line in the route log: {line.strip()!r}")
        found[match[3]] = int(match[2])
    if set(found) != {"pin", "net"}:
        raise FlowBenchError("the route log holds no antenna check")
    return found["pin"]


def drc_violations(text):
    """The flow's count of KLayout DRC markers on the final GDS, one whole number."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not re.fullmatch(WHOLE, lines[0]):
        raise FlowBenchError(f"unreadable final DRC count: {text.strip()!r}")
    return int(lines[0])


def worst_slacks(log):
    """Worst setup and hold slack in ns from one corner's timing log."""
    unit = re.search(r"^\s*time (\S+)\s*$", log, re.MULTILINE)
    if unit is None:
        raise FlowBenchError("the timing log gives no time unit")
    if unit[1] != "1ns":
        raise FlowBenchError(f"the timing log is in {unit[1]}, not ns")

    found = {}
    for line in log.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if not match:
            raise FlowBenchError(f"unreadable slack line: {line.strip()!r}")
        if match[1] in found:
            raise FlowBenchError(f"worst {match[1]} slack printed twice")
        found[match[1]] = float(match[2])
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise FlowBenchError(f"the timing log has no worst {' or '.join(missing)} slack")
    return found["max"], found["min"]


def settings(text):
    """The flow's variables as printed by its print-NAME targets."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+): (.*)", line.strip())
        if match and match[1] in SETTINGS:
            found[match[1]] = match[2].strip()
    missing = [name for name in SETTINGS if not found.get(name)]
    if missing:
        raise FlowBenchError(f"the flow printed no {', '.join(missing)}")
    for corner in CORNERS:
        name = f"{corner.upper()}_LIB_FILES"
        if len(found[name].split()) != 1:
            raise FlowBenchError(f"{name} must name exactly one Liberty file: {found[name]!r}")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowBenchError(f"{name} is not on PATH")
    return path


def step(command, log, env=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=env)
    except OSError as error:
        raise FlowBenchError(f"{command[0]}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowBenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def read(path, what):
    if not path.is_file():
        raise FlowBenchError(f"no {what}: {path}")
    return path.read_text(errors="replace")


def figures(work):
    """Run the flow into work, time the final design one corner at a time, and return the figures."""
    for name in ("openroad", "yosys", "klayout", "make"):
        tool(name)
    if not os.environ.get("FLOW_HOME"):
        raise FlowBenchError("FLOW_HOME is not set")

    # make would keep an earlier run's stages, which need not follow the present configuration
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    step([str(RUN), str(work)], work / "flow.log")
    found = settings(step([str(RUN), str(work), *(f"print-{name}" for name in SETTINGS)], work / "settings.log"))
    results, reports, logs = (Path(found[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    route = route_violations(read(reports / "5_route_drc.rpt", "route DRC report"))
    antenna = antenna_violations(read(logs / "5_2_route.log", "route log"))
    drc = drc_violations(read(reports / "6_drc_count.rpt", "final DRC count"))
    print(f"amo_flow: {route} route DRC, {antenna} antenna and {drc} final DRC violations", file=sys.stderr)

    design = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (design, spef):
        read(path, "final design file")
    values = {"violations": route + antenna + drc}
    openroad = tool("openroad")
    for corner in CORNERS:
        env = dict(os.environ, BABRIX_DESIGN=str(design), BABRIX_SPEF=str(spef), BABRIX_SDC=str(SDC),
                   BABRIX_LIBERTY=found[f"{corner.upper()}_LIB_FILES"])
        log = step([openroad, "-no_init", "-exit", str(STA)], work / f"sta_{corner}.log", env)
        setup, hold = worst_slacks(log)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Take babrix_amo through the stock OpenROAD flow and time it.")
    parser.add_argument("--work", type=Path, help="flow folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    args = parser.parse_args(argv)

    if args.work:
        work = args.work
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"

    try:
        values = figures(work.resolve())
    except FlowBenchError as error:
        print(f"amo_flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {values['violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {values[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values[f'hold_slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
