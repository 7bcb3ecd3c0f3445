# ==============================================================================
# cli.py    pasize command line
# ==============================================================================

import argparse
import os
import shutil
import subprocess
import sys
import time

from pasize import ROOT, PasizeError
from pasize.checks import CELL_CHECKS, write_check_config
from pasize.config import Interrupted
from pasize.draw import draw, setup
from pasize.topology import topology
from pasize.views import add_parser as add_views


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def command_draw(arguments):
    try:
        gds, summary = draw(arguments.cell, arguments.sizes, arguments.out, kit=arguments.kit,
                            topology_path=arguments.topology)
    except Interrupted as error:
        raise PasizeError(str(error)) from None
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


def command_spacing(arguments):
    from pasize.compare import run_name
    from pasize.spacing import Junctions, closest, distances, topology_pairs, write_report

    template, _ = setup(arguments.kit)
    cell = topology(arguments.cell, template)
    name = template.full_name(cell.name)
    junctions = Junctions(os.path.join(arguments.build, "gds", f"{name}.gds"), name)
    found = distances(junctions, topology_pairs(cell))
    path = write_report(os.path.join(arguments.reports, "spacing", f"{cell.name}.csv"),
                        cell.name, found, run_name())
    nearest = closest(found)
    print(f"pasize: wrote {os.path.relpath(path, ROOT)}; nearest pair {nearest.pair.first} and "
          f"{nearest.pair.second} at {nearest.distance_um:.3f} um ({len(found)} pairs)")
    return 0


def command_strike(arguments):
    from pasize.char import pick_corners
    from pasize.strike import load_waveform, strike, strike_cell

    template, _ = setup(arguments.kit)
    corners = pick_corners([name for name in arguments.corner.split(",") if name])
    cell, how = strike_cell(arguments.cell, template, arguments.build)
    if how:
        print(f"pasize: {how}")
    command = (f"pasize strike {arguments.cell} "
               + ("--pairs" if arguments.pairs else f"--node {arguments.node}")
               + f" --corner {arguments.corner}")
    started = time.monotonic()
    written = strike(cell, corners, load_waveform(), arguments.build, arguments.reports,
                     arguments.kit or template.kit, command, nodes=arguments.node,
                     pairs=arguments.pairs, workers=arguments.jobs)
    for path in written:
        print(f"pasize: wrote {os.path.relpath(path, ROOT)}")
    print(f"pasize: struck {cell.name} at {len(corners)} corners in "
          f"{time.monotonic() - started:.0f} s")
    return 0


def parser():
    main = argparse.ArgumentParser(prog="pasize", description="pa15t cell generator")
    main.add_argument("--kit", default=None,
                      help="kit folder name under PDK_ROOT, which must be the template's")
    commands = main.add_subparsers(dest="command", required=True)

    drawing = commands.add_parser("draw", help="draw a cell into GDS, CDL and LEF")
    drawing.add_argument("cell")
    drawing.add_argument("--sizes", default=None,
                         help="sizes file of a cell with devices (default: sizes/CELL.toml)")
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

    spacing = commands.add_parser("spacing", help="distance between a cell's flip pairs")
    spacing.add_argument("cell")
    spacing.add_argument("--build", default="build")
    spacing.add_argument("--reports", default=str(ROOT / "reports"))
    spacing.set_defaults(run=command_spacing)

    striking = commands.add_parser("strike", help="critical charge of a latch under strikes")
    striking.add_argument("cell", help="library latch, or kit_NAME for a kit latch")
    striking.add_argument("--node", default="storage",
                          help="storage, all, or node names, comma-separated")
    striking.add_argument("--pairs", action="store_true",
                          help="strike every pair of storage nodes and write lines at Qmax")
    striking.add_argument("--corner", default="tt", help="corner names, comma-separated")
    striking.add_argument("--build", default="build")
    striking.add_argument("--reports", default=str(ROOT / "reports"))
    striking.add_argument("-j", "--jobs", type=int, default=None)
    striking.set_defaults(run=command_strike)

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
