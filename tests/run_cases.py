#!/usr/bin/env python3
# ==============================================================================
# run_cases.py    draw the case builds and run the drawn checks
# ==============================================================================

import argparse
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from pasize import ROOT, PasizeError
from pasize.checks import write_check_config
from pasize.draw import default_sizes, draw, setup

CASES   = ROOT / "tests" / "cases"
PENDING = ROOT / "signoff" / "pending"
CHECKS  = "drc,abutment,lvs,lef"


def listed_misses():
    """Case rows of the pending list, pasize:case:BUILD:CELL."""
    rows = set()
    for line in PENDING.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith("pasize:case:"):
            rows.add(key)
    return rows


def stale_rows(misses, table, library):
    """Case rows that name no build or no cell."""
    cells = set(table["cells"]) | set(library)
    stale = []
    for row in sorted(misses):
        _, _, build, cell = (row.split(":") + ["", ""])[:4]
        if build not in table["build"] or cell not in cells:
            stale.append(row)
    return stale


def load_tables():
    """The builds table and the short names of the library cells."""
    with open(CASES / "builds.toml", "rb") as handle:
        table = tomllib.load(handle)
    with open(ROOT / "signoff" / "pa15t.toml", "rb") as handle:
        library = [cell.split("__", 1)[1] for cell in tomllib.load(handle)["library"]["cells"]]
    return table, library


def cells_of(build, table, library):
    """(cell, topology file or None, sizes file) of every cell of a build."""
    sizes = table["build"][build]
    found = []
    for cell in library:
        chosen = sizes.get(cell)
        found.append((cell, None, CASES / chosen if chosen else None))
    for cell, entry in table["cells"].items():
        found.append((cell, CASES / entry["topology"], CASES / sizes.get(cell, entry["sizes"])))
    return found


def run_build(build, table, library, misses):
    """Draws one build and checks it; returns the problems found."""
    template, _ = setup()
    out = ROOT / "build" / "cases" / build
    shutil.rmtree(out, ignore_errors=True)
    problems = []
    drawn = []
    for cell, topology_path, sizes in cells_of(build, table, library):
        key = f"pasize:case:{build}:{cell}"
        try:
            _, summary = draw(cell, sizes or default_sizes(cell, template), out,
                              topology_path=topology_path)
        except PasizeError as error:
            if key in misses:
                print(f"cases: {build}/{cell} is a listed miss ({key}): {error}")
            else:
                problems.append(f"{build}/{cell} does not draw: {error}")
            continue
        print(f"cases: {build}/{cell}: {summary}")
        if key in misses:
            problems.append(f"{build}/{cell} draws, so the row {key} must be removed")
        drawn.append(template.full_name(cell))

    config = write_check_config(drawn, template, out / "pa15t_cases.toml")
    command = ["signoff", "run", str(config.relative_to(ROOT)), "-D",
               f"build={out.relative_to(ROOT)}", "--only", CHECKS]
    print(f"cases: {build}: {' '.join(command)}", flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        problems.append(f"{build}: signoff fails on {', '.join(drawn)}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw and check the case builds")
    parser.add_argument("build", nargs="*", help="builds to run (default: all)")
    arguments = parser.parse_args(argv)

    table, library = load_tables()
    builds = arguments.build or list(table["build"])
    unknown = sorted(set(builds) - set(table["build"]))
    if unknown:
        print(f"cases: unknown build(s) {', '.join(unknown)}", file=sys.stderr)
        return 1

    misses = listed_misses()
    problems = []
    for build in builds:
        problems += run_build(build, table, library, misses)
    problems += [f"the row {row} names no build or cell" for row in stale_rows(misses, table, library)]
    for problem in problems:
        print(f"cases: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
