# ==============================================================================
# cli.py    pasize command line
# ==============================================================================

import argparse
import os
import subprocess
import sys

from pasize import ROOT, PasizeError
from pasize.draw import default_sizes, draw, setup
from pasize.topology import topology


def command_draw(arguments):
    template, _ = setup(arguments.kit)
    sizes = arguments.sizes or default_sizes(arguments.cell, template)
    gds = draw(arguments.cell, sizes, arguments.out, kit=arguments.kit)
    print(f"pasize: wrote {gds}")
    return 0


def command_check(arguments):
    """Runs signoff on the drawn cell and passes its output and status through."""
    template, _ = setup(arguments.kit)
    topology(arguments.cell, template)
    config = os.path.relpath(ROOT / "signoff" / f"{template.library}.toml", ROOT)
    command = ["signoff", "run", config, "--only", "drawn"]
    try:
        return subprocess.run(command, cwd=ROOT).returncode
    except FileNotFoundError:
        print("pasize: the command 'signoff' is not installed", file=sys.stderr)
        return 2


def parser():
    main = argparse.ArgumentParser(prog="pasize", description="pa15t cell generator")
    main.add_argument("--kit", default=None, help="kit folder under PDK_ROOT (default: the template's)")
    commands = main.add_subparsers(dest="command", required=True)

    drawing = commands.add_parser("draw", help="draw a cell into GDS, CDL and LEF")
    drawing.add_argument("cell")
    drawing.add_argument("--sizes", default=None)
    drawing.add_argument("-o", "--out", default="build")
    drawing.set_defaults(run=command_draw)

    checking = commands.add_parser("check", help="run signoff on a drawn cell")
    checking.add_argument("cell")
    checking.set_defaults(run=command_check)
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
