#!/usr/bin/env python3
# ==============================================================================
# draw_times.py    time every case draw on one core
# ==============================================================================

import os

# Set before pasize loads numpy, which sizes its thread pool at import
os.environ["OMP_NUM_THREADS"] = "1"

import argparse
import csv
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import run_cases
from pasize import ROOT, PasizeError
from pasize.draw import default_sizes, draw, setup

REPORT = ROOT / "reports" / "draw_times.csv"
HEADER = ["build", "cell", "sites", "rounds", "nodes", "edges", "seconds"]

# A cell of ties alone is not routed. Its summary gives the width only, and
# its row has zero rounds, nodes and edges.
SUMMARY = re.compile(r"(\d+) sites?"
                     r"(?:, (\d+) rounds?, graph of (\d+) nodes and (\d+) edges)?"
                     r"(?:, tracks: .*)?")


def commit_name():
    """Short commit of HEAD, marked dirty when tracked files differ."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return f"{commit}-dirty" if changed.strip() else commit


def figures(name, summary):
    """Sites, rounds, nodes and edges of a draw summary."""
    found = SUMMARY.fullmatch(summary)
    if not found:
        raise PasizeError(f"{name}: the summary '{summary}' does not parse")
    return [int(value) if value else 0 for value in found.groups()]


# ------------------------------------------------------------------------------
# Timed draws
# ------------------------------------------------------------------------------

def time_build(build, table, library, misses, template, folder):
    """Rows of one build, each cell drawn and timed on its own."""
    rows = []
    for cell, topology_path, sizes in run_cases.cells_of(build, table, library):
        key = f"pasize:case:{build}:{cell}"
        out = folder / build / cell
        start = time.perf_counter()
        try:
            _, summary = draw(cell, sizes or default_sizes(cell, template), out,
                              topology_path=topology_path)
        except PasizeError as error:
            if key not in misses:
                raise PasizeError(f"{build}/{cell} does not draw: {error}") from None
            print(f"draw-times: {build}/{cell} is a listed miss ({key})")
            rows.append([build, cell, "miss", "", "", "", ""])
            continue
        seconds = time.perf_counter() - start

        sites, rounds, nodes, edges = figures(f"{build}/{cell}", summary)
        print(f"draw-times: {build}/{cell}: {seconds:.2f} s, {summary}", flush=True)
        rows.append([build, cell, sites, rounds, nodes, edges, f"{seconds:.3f}"])
    return rows


def write_report(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    with open(temporary, "w", newline="") as handle:
        handle.write(f"# written by tests/draw_times.py at commit {commit_name()}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        writer.writerows(rows)
    temporary.replace(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="time every case draw on one core")
    parser.add_argument("build", nargs="*", help="builds to time (default: all)")
    arguments = parser.parse_args(argv)

    table, library = run_cases.load_tables()
    builds = arguments.build or list(table["build"])
    unknown = sorted(set(builds) - set(table["build"]))
    if unknown:
        print(f"draw-times: unknown build(s) {', '.join(unknown)}", file=sys.stderr)
        return 1

    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    print(f"draw-times: on cpu {core}", flush=True)

    template, _ = setup()
    misses = run_cases.listed_misses()
    rows = []
    with tempfile.TemporaryDirectory(prefix="draw_times_") as folder:
        try:
            for build in builds:
                rows += time_build(build, table, library, misses, template, Path(folder))
        except PasizeError as error:
            print(f"draw-times: {error}", file=sys.stderr)
            return 1
    write_report(rows, REPORT)
    print(f"draw-times: wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
