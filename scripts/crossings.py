#!/usr/bin/env python3
"""Run each block's shortest bench at the corner crossings and table every figure against the rows."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# figures that every run must print, bench by bench
FIGURES = {
    "rx_loop": ["phase_margin_deg"],
    "rx_startup": ["settle_ns"],
    "peak": ["pout_dbm", "de_pct", "pae_pct", "ptot_mw", "excursion_v", "h2_dbc", "h3_dbc", "h5_dbc", "vds_max_v", "vgs_max_v"],
    "phic": ["de_pct", "pout_dbm", "excursion_v", "h2_dbc", "h3_dbc", "h5_dbc"],
    "null": ["ratio_db", "skew_ps"],
    "am": ["p45_rel_db"],
}


class CrossingError(Exception):
    pass


# configuration

def read_config(path):
    """Corners, rows and bench names of a configuration, its included files first."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None
    includes = data.get("include", [])
    config = {"corners": [], "rows": [], "benches": []}
    for name in [includes] if isinstance(includes, str) else includes:
        inner = read_config(ROOT / name)
        for key in config:
            config[key] += inner[key]
    config["corners"] += [corner["name"] for corner in data.get("corner", [])]
    config["rows"] += data.get("spec", [])
    config["benches"] += [bench["name"] for bench in data.get("bench", [])]
    return config


def rows_of(config, bench, figure):
    return [row for row in config["rows"] if row["figure"] == f"{bench}.{figure}" and "samples" not in row]


def applies(row, corner):
    return corner in row.get("corners", [corner])


def holds(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


# signoff sim output

def parse_figures(text):
    """{figure: value} from the part of a run's line after 'BENCH CORNER: '."""
    values = {}
    for item in text.split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item.strip())
        if not match:
            raise CrossingError(f"not a figure: {item.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingError(f"{match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{match[1]} = {match[2]} is not finite")
        values[match[1]] = value
    return values


def parse_output(text, bench, corners):
    """Figures of every run of one bench, by corner, and a message for every run that failed or fell short."""
    results, failures = {}, []
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) (\S+): (.*)", line.strip())
        if not match or match[1] != bench or match[2] not in corners:
            continue
        try:
            results[match[2]] = parse_figures(match[3])
        except CrossingError as error:
            failures.append(f"{bench} at {match[2]}: {error} in {line.strip()!r}")

    for corner in corners:
        if corner not in results:
            if not any(failure.startswith(f"{bench} at {corner}:") for failure in failures):
                failures.append(f"{bench} at {corner}: no figures were printed")
            continue
        missing = [figure for figure in FIGURES[bench] if figure not in results[corner]]
        if missing:
            failures.append(f"{bench} at {corner}: {', '.join(missing)} missing")
    return results, failures


# runs

def run_bench(config_path, bench, corners, jobs):
    command = ["signoff", "sim", config_path, bench, "--corner", ",".join(corners), "--samples", "0", "-j", str(jobs)]
    print("$ " + " ".join(command), flush=True)
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return {}, [f"{bench}: signoff can't be started ({error.strerror})"]
    print(run.stdout, end="")
    print(run.stderr, end="", file=sys.stderr, flush=True)

    # exit status 1 also means a missed row, which the table shows
    results, failures = parse_output(run.stdout, bench, corners)
    if run.returncode not in (0, 1):
        failures.insert(0, f"{bench}: signoff sim exited with status {run.returncode}")
    return results, failures


# table

def number(value):
    return f"{value:.3f}" if abs(value) < 1 else f"{value:.2f}"


def table(config, results, corners):
    lines = [
        "| figure | rows | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    misses = []
    for bench, figures in FIGURES.items():
        if bench not in results:
            continue
        for figure in figures:
            rows = rows_of(config, bench, figure)
            everywhere = [f"{row['name']} ({bound(row)})" for row in rows if "corners" not in row]
            cells = []
            for corner in corners:
                value = results[bench].get(corner, {}).get(figure)
                if value is None:
                    cells.append("none")
                    continue
                missed = [row for row in rows if applies(row, corner) and not holds(row, value)]
                misses += [(row, corner, value) for row in missed]
                cells.append(number(value) + (f" (missed {', '.join(row['name'] for row in missed)})" if missed else ""))
            lines.append(f"| {bench}.{figure} | {', '.join(everywhere)} | " + " | ".join(cells) + " |")

    for row, corner, value in misses:
        stretch = ", a stretch row" if row.get("stretch") else ""
        lines.append(f"missed {row['name']} at {corner}: {number(value)} {row.get('unit', '')} ({bound(row)}{stretch})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration whose corners are run, for example extra/crossings.toml")
    parser.add_argument("--corner", help="these corners, with commas between them (default: every corner of the configuration)")
    parser.add_argument("--bench", default=",".join(FIGURES), help="these benches, with commas between them")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="cores for signoff sim")
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    corners = args.corner.split(",") if args.corner else config["corners"]
    benches = args.bench.split(",")
    unknown = [name for name in corners if name not in config["corners"]]
    unknown += [name for name in benches if name not in FIGURES or name not in config["benches"]]
    if unknown:
        print(f"crossings: no corner or bench {', '.join(unknown)} in {args.config}", file=sys.stderr)
        return 2

    # signoff takes paths from the project's root
    config_path = os.path.relpath(Path(args.config).resolve(), ROOT)
    results, failures = {}, []
    for bench in benches:
        results[bench], bench_failures = run_bench(config_path, bench, corners, args.jobs)
        failures += bench_failures

    print()
    print(table(config, results, corners))
    if failures:
        print(f"\ncrossings: {len(failures)} failed", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
