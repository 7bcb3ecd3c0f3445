# ==============================================================================
# cli.py    pasize command line
# ==============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time

from pasize import ROOT, PasizeError
from pasize.config import load_toml, section, write_atomic
from pasize.draw import default_sizes, draw, setup
from pasize.topology import topology
from pasize.views import add_parser as add_views


# ------------------------------------------------------------------------------
# Sign-off configuration of one cell
# ------------------------------------------------------------------------------

# Drawn checks that judge a cell without the routed block
CELL_CHECKS = ("drc", "abutment", "lvs", "pex", "lef", "original")

# Keys of the library configuration that judge the whole library or the block
LIBRARY_KEYS = ("name", "rebuilt", "routed")

BARE_KEY = re.compile(r"[A-Za-z0-9_-]+")


def _toml_key(key):
    return key if BARE_KEY.fullmatch(key) else json.dumps(key)


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        pairs = (f"{_toml_key(key)} = {_toml_value(item)}" for key, item in value.items())
        return "{" + ", ".join(pairs) + "}"
    raise PasizeError(f"cannot write {value!r} as TOML")


def _is_table_array(value):
    return isinstance(value, list) and bool(value) and all(isinstance(item, dict) for item in value)


def _pairs(table, keys):
    width = max((len(_toml_key(key)) for key in keys), default=0)
    return [f"{_toml_key(key):<{width}} = {_toml_value(table[key])}" for key in keys]


def toml_lines(table, prefix=""):
    """TOML text of what tomllib read, each table after the keys of its parent."""
    keys = [key for key, value in table.items()
            if not isinstance(value, dict) and not _is_table_array(value)]
    lines = _pairs(table, keys)
    for key, value in table.items():
        name = prefix + _toml_key(key)
        if isinstance(value, dict):
            lines += ["", f"[{name}]", *toml_lines(value, name + ".")]
        elif _is_table_array(value):
            for item in value:
                lines += ["", f"[[{name}]]", *_pairs(item, list(item))]
    return lines


def check_config(cells, template):
    """The library configuration cut down to some cells and the tap cell."""
    path = ROOT / "signoff" / f"{template.library}.toml"
    config = load_toml(path)
    library = section(config, "library", path)
    tap = library.get("tap")
    if not isinstance(tap, str) or not tap:
        raise PasizeError(f"{path}: key 'tap' of [library] must name the tap cell")
    cells = list(dict.fromkeys([*cells, tap]))

    # Cell entries and the benches that they name
    entries = [entry for entry in config.get("cell", []) if entry.get("name") in cells]
    named = {entry.get("bench") for entry in entries}
    benches = [bench for bench in config.get("bench", []) if bench.get("name") in named]

    written = {key: value for key, value in config.items()
               if key not in LIBRARY_KEYS + ("cell", "bench")}
    written["library"] = {**library, "cells": cells}
    if entries:
        written["cell"] = entries
    if benches:
        written["bench"] = benches
    return written


def write_check_config(cells, template, path):
    """Writes the configuration of some cells to path and returns it."""
    rule = "# " + "=" * 78
    title = f"# {path.name}    sign-off of {', '.join(cells)}, written by pasize"
    lines = [rule, title, rule, "", *toml_lines(check_config(cells, template))]
    write_atomic(path, "\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def command_draw(arguments):
    template, _ = setup(arguments.kit)
    sizes = arguments.sizes or default_sizes(arguments.cell, template)
    gds, summary = draw(arguments.cell, sizes, arguments.out, kit=arguments.kit,
                        topology_path=arguments.topology)
    print(f"pasize: wrote {gds} ({summary})")
    return 0


def command_check(arguments):
    """Runs signoff on the drawn cell and passes its output and status through."""
    template, _ = setup(arguments.kit)
    cell = template.full_name(topology(arguments.cell, template).name)
    if shutil.which("signoff") is None:
        print("pasize: the command 'signoff' is not installed", file=sys.stderr)
        return 2
    config = write_check_config([cell], template, ROOT / "build" / "check" / f"{cell}.toml")
    command = ["signoff", "run", os.path.relpath(config, ROOT), "--only", ",".join(CELL_CHECKS)]
    return subprocess.run(command, cwd=ROOT).returncode


def command_char(arguments):
    from pasize.char import characterise, pick_corners, topology_cell

    template, _ = setup(arguments.kit)
    corners = pick_corners([name for name in arguments.corner.split(",") if name])
    cells = [topology_cell(cell, template, arguments.out, arguments.kit)
             for cell in arguments.cell]
    started = time.monotonic()
    for path in characterise(cells, corners, arguments.out, workers=arguments.jobs):
        print(f"pasize: wrote {path}")
    print(f"pasize: characterised {len(cells)} cells at {len(corners)} corners in "
          f"{time.monotonic() - started:.0f} s")
    return 0


def command_compare(arguments):
    from pasize.char import pick_corners
    from pasize.compare import compare

    template, _ = setup(arguments.kit)
    corners = pick_corners([name for name in arguments.corner.split(",") if name])
    path = compare(template.short_name(arguments.cell), template, corners, arguments.build,
                   arguments.reports, arguments.jobs)
    print(f"pasize: wrote {os.path.relpath(path, ROOT)}")
    return 0


def parser():
    main = argparse.ArgumentParser(prog="pasize", description="pa15t cell generator")
    main.add_argument("--kit", default=None, help="kit folder under PDK_ROOT (default: the template's)")
    commands = main.add_subparsers(dest="command", required=True)

    drawing = commands.add_parser("draw", help="draw a cell into GDS, CDL and LEF")
    drawing.add_argument("cell")
    drawing.add_argument("--sizes", default=None)
    drawing.add_argument("--topology", default=None,
                         help="Python file whose TOPOLOGY is drawn instead of a library cell")
    drawing.add_argument("-o", "--out", default="build")
    drawing.set_defaults(run=command_draw)

    checking = commands.add_parser("check", help="run signoff on a drawn cell")
    checking.add_argument("cell")
    checking.set_defaults(run=command_check)

    characterising = commands.add_parser("char", help="characterise extracted cells in ngspice")
    characterising.add_argument("cell", nargs="+")
    characterising.add_argument("--corner", default="tt", help="corner names, comma-separated")
    characterising.add_argument("-o", "--out", default="build")
    characterising.add_argument("-j", "--jobs", type=int, default=None,
                                help="parallel ngspice runs (default: the usable cores)")
    characterising.set_defaults(run=command_char)

    add_views(commands)

    comparing = commands.add_parser("compare", help="compare a cell with its kit neighbour")
    comparing.add_argument("cell")
    comparing.add_argument("--corner", default="tt,ss", help="corner names, comma-separated")
    comparing.add_argument("--build", default="build")
    comparing.add_argument("--reports", default=str(ROOT / "reports"))
    comparing.add_argument("-j", "--jobs", type=int, default=None)
    comparing.set_defaults(run=command_compare)
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except PasizeError as error:
        print(f"pasize: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
