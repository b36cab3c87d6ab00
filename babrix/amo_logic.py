import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "babrix_amo.sv"
BENCH = [ROOT / "tests" / "amo" / "babrix_amo_ref.sv", ROOT / "tests" / "amo" / "babrix_amo_tb.sv"]
TOP = "babrix_amo_tb"

COUNTS = ("checks", "failures", "unknown_outputs")
REPORTED = ("failures", "unknown_outputs")
NAMED = re.compile(r"^\s*(\w+)\s*=(.*)$")


class LogicBenchError(Exception):
    pass


def counts(output):
    """The bench's counts, each printed once as a whole number, with at least one check made."""
    found = {}
    for line in output.splitlines():
        match = NAMED.match(line)
        if not match:
            continue
        name, value = match[1], match[2].strip()
        if name not in COUNTS or not re.fullmatch(r"[0-9]+", value):
            raise LogicBenchError(f"unreadable line in the bench's output: {line.strip()!r}")
        if name in found:
            raise LogicBenchError(f"{name} printed twice")
        found[name] = int(value)

    missing = [name for name in COUNTS if name not in found]
    if missing:
        raise LogicBenchError(f"the bench printed no {', '.join(missing)}")
    if found["checks"] == 0:
        raise LogicBenchError("the bench made no check")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} is not on PATH")
    return path


def step(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicBenchError(f"{command[0]}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def run(rtl, folder):
    """Compile the logic with its bench into folder and simulate it; returns what the bench printed."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    for source in [rtl, *BENCH]:
        if not Path(source).is_file():
            raise LogicBenchError(f"{source} not found")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "amo_logic.vvp"
    step([iverilog, "-g2012", "-s", TOP, "-o", str(image), str(rtl), *map(str, BENCH)], folder / "iverilog.log")
    return step([vvp, "-n", str(image)], folder / "amo_logic.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the self-checking bench of babrix_amo in Icarus.")
    parser.add_argument("--rtl", type=Path, default=RTL, help="logic under test (default: rtl/babrix_amo.sv)")
    args = parser.parse_args(argv)

    # without SIGNOFF_DIR the build goes to a folder that is removed afterwards
    try:
        if os.environ.get("SIGNOFF_DIR"):
            output = run(args.rtl, Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="amo_logic_") as folder:
                output = run(args.rtl, Path(folder))
        for line in output.splitlines():
            if line.startswith("mismatch"):
                print(line, file=sys.stderr)
        found = counts(output)
    except LogicBenchError as error:
        print(f"amo_logic: {error}", file=sys.stderr)
        return 1

    print(f"amo_logic: {found['checks']} checks", file=sys.stderr)
    for name in REPORTED:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
