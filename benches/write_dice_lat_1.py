#!/usr/bin/env python3
# ==============================================================================
# write_dice_lat_1.py    write testbench of dice_lat_1 at both seeds
# ==============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pasize import ROOT, PasizeError
from pasize.bench import NUMBER, BenchError, first_error
from pasize.char import pick_corners
from pasize.draw import setup
from pasize.sizes import finger_count, load_sizes
from pasize.spice import POWER_PORTS, control, header, parse_blocks, require, run_all, write_block
from pasize.topology.base import write_cdl
from pasize.topology.dice import DICE_LAT_1, STORAGE

# ------------------------------------------------------------------------------
# Cell and seeds
# ------------------------------------------------------------------------------

CELL         = "pa15t__dice_lat_1"
SEEDS        = {"seed_a": "tests/cases/dice_lat_1_seed_a.toml",
                "seed_b": "tests/cases/dice_lat_1_seed_b.toml"}
CORNERS      = ("tt", "ss")
VALUES       = (0, 1)
WORK         = "build/write_dice_lat_1"

WRITE_GROUPS = ("nw", "nwi", "pwi")
SCALE_STEP   = 1.25
SCALE_STEPS  = 8
ROUND_STEPS  = 4

# ------------------------------------------------------------------------------
# Stimulus and judgement
# ------------------------------------------------------------------------------

# GATE rises at START_NS, and the pulse width is taken between the 50% points
# of its two edges

START_NS     = 0.5
EDGE_NS      = 0.05
CHECK_NS     = 0.45
SETTLE_NS    = 1.0
STEP_NS      = 0.01
RAIL_MARGIN  = 0.10

# Labels of sizes files
LABEL        = re.compile(r"[a-z][a-z0-9_]*")


@dataclass(frozen=True)
class Variant:
    label: str
    steps: int
    sizes: dict

    @property
    def scale(self):
        return SCALE_STEP ** self.steps

    @property
    def tag(self):
        return self.label if self.steps == 0 else f"{self.label}_s{self.steps}"

    @property
    def subckt(self):
        return f"{CELL}__{self.tag}"


# ------------------------------------------------------------------------------
# GATE pulse from the Liberty
# ------------------------------------------------------------------------------

def groups(text, kind, name=None):
    """Bodies of the Liberty groups of one kind, optionally with one name."""
    wanted = r'[^)]*' if name is None else rf'\s*"?{re.escape(name)}"?\s*'
    bodies = []
    for match in re.finditer(rf'\b{kind}\s*\({wanted}\)\s*\{{', text):
        depth, index = 1, match.end()
        while depth and index < len(text):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        if depth:
            raise BenchError(f"the Liberty group {kind} ({name or ''}) is not closed")
        bodies.append(text[match.end():index - 1])
    return bodies


def liberty_pulse_ns(path, cell=CELL, pin="GATE"):
    """Shortest high pulse on pin that the Liberty states as min_pulse_width,
    or None when the file does not hold the cell."""
    text = Path(path).read_text()
    unit = re.search(r'\btime_unit\s*:\s*"?([^";]+)"?\s*;', text)
    if not unit or unit[1].strip() != "1ns":
        raise BenchError(f"{path}: time_unit is not 1ns")
    cells = groups(text, "cell", cell)
    if not cells:
        return None
    pins = groups(cells[0], "pin", pin)
    if not pins:
        raise BenchError(f"{path}: {cell} has no pin {pin}")

    stated = re.findall(r'\bmin_pulse_width_high\s*:\s*([^;]+);', pins[0])
    for timing in groups(pins[0], "timing"):
        if re.search(r'\btiming_type\s*:\s*"?min_pulse_width"?\s*;', timing):
            for table in groups(timing, "rise_constraint"):
                rows = re.search(r'\bvalues\s*\(([^)]*)\)', table)
                stated += re.findall(r'[^",\s\\]+', rows[1]) if rows else []
    if not stated:
        raise BenchError(f"{path}: {cell} states no min_pulse_width on {pin}")

    widths = []
    for item in stated:
        if not NUMBER.fullmatch(item.strip().strip('"')):
            raise BenchError(f"{path}: min_pulse_width of {pin} holds {item.strip()!r}")
        widths.append(float(item.strip().strip('"')))
    return min(widths)


def pulse_widths(corners, stated_ns):
    """GATE pulse of each corner and where it came from."""
    pulses = {}
    for corner in corners:
        if stated_ns is not None:
            pulses[corner.name] = (stated_ns, "command line")
            continue
        liberty = ROOT / corner.lib
        found = liberty_pulse_ns(liberty) if liberty.is_file() else None
        if found is None:
            raise BenchError(f"{corner.lib} does not hold {CELL}, so the GATE pulse must be "
                             f"given with --pulse-ns")
        pulses[corner.name] = (found, corner.lib)
    for name, (width, _) in pulses.items():
        if not width > EDGE_NS:
            raise BenchError(f"the GATE pulse at {name} ({width:g} ns) must be longer than "
                             f"its edges ({EDGE_NS:g} ns)")
    return pulses


# ------------------------------------------------------------------------------
# Sizes and schematics
# ------------------------------------------------------------------------------

def load_variant(label, path, rules):
    if not LABEL.fullmatch(label):
        raise BenchError(f"the label {label!r} must be lower-case letters, digits and '_'")
    return Variant(label, 0, load_sizes(path, DICE_LAT_1.groups, rules))


def scaled(variant, steps, template, rules):
    """The variant with groups nw, nwi and pwi scaled by SCALE_STEP**steps
    and as many fingers as those widths need."""
    maxima = {"n": template.nfet_finger_max, "p": template.pfet_finger_max}
    kinds = DICE_LAT_1.kinds()
    sizes = {group: dict(entry) for group, entry in variant.sizes.items()}
    for group in WRITE_GROUPS:
        width = rules.snap(sizes[group]["width"] * SCALE_STEP ** steps)
        sizes[group] = {"width": width,
                        "max_fingers": max(sizes[group]["max_fingers"],
                                           finger_count(width, maxima[kinds[group]]))}
    return Variant(variant.label, variant.steps + steps, sizes)


def schematics(variants, template, rules):
    """One subcircuit per variant, each written by write_cdl from the topology."""
    text = []
    for variant in variants:
        widths = DICE_LAT_1.widths(variant.sizes, template, rules, variant.label)
        text.append(write_cdl(DICE_LAT_1, variant.subckt, widths))
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def targets(value, vdd):
    """Rail of each storage node once the latch holds value. D reaches X0 and
    X2 through two inversions and X1 and X3 through one."""
    return {node: vdd * (value if index % 2 == 0 else 1 - value)
            for index, node in enumerate(STORAGE)}


def times(pulse_ns):
    """Start of the GATE fall and the time at which the nodes are judged."""
    fall_ns = START_NS + pulse_ns
    judge_ns = fall_ns + EDGE_NS / 2 + SETTLE_NS
    return fall_ns, judge_ns


def block_name(variant, value):
    return f"{variant.tag}_v{value}"


# Each latch starts in the opposite value through .ic, so the write has to
# turn the loop over. The nodes are read again at CHECK_NS, before GATE
# rises, to confirm that the start held.
def deck(corner, pulse_ns, variants, netlist, kit):
    vdd = corner.vdd
    fall_ns, judge_ns = times(pulse_ns)
    lines = header(f"write testbench of dice_lat_1 at {corner.name}", kit, corner.process,
                   corner.temp, netlist)

    lines += [f"vvpwr vpwr 0 {vdd:g}",
              f"vd1 d1 0 {vdd:g}",
              "vd0 d0 0 0",
              f"vgate gate 0 pwl(0 0 {START_NS:g}n 0 {START_NS + EDGE_NS:g}n {vdd:g} "
              f"{fall_ns:g}n {vdd:g} {fall_ns + EDGE_NS:g}n 0)"]
    commands = [f"tran {STEP_NS:g}n {judge_ns + EDGE_NS:g}n"]

    for variant in variants:
        for value in VALUES:
            instance = f"x{block_name(variant, value)}"
            nets = {**POWER_PORTS, "D": f"d{value}", "GATE": "gate",
                    "Q": f"q_{block_name(variant, value)}"}
            lines.append(f"{instance} {' '.join(nets[port] for port, _ in DICE_LAT_1.ports)} "
                         f"{variant.subckt}")
            start = targets(1 - value, vdd)
            lines.append(".ic " + " ".join(f"v({instance}.{node.lower()})={level:g}"
                                           for node, level in start.items()))
            measures = []
            for node in STORAGE:
                probe = f"v({instance}.{node.lower()})"
                measures += [f"meas tran start_{node.lower()} find {probe} at={CHECK_NS:g}n",
                             f"meas tran end_{node.lower()} find {probe} at={judge_ns:g}n"]
            commands += write_block(block_name(variant, value), measures)
    return "\n".join(lines + control(commands))


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def off_rail(voltages, value, vdd, margin=RAIL_MARGIN):
    """Storage nodes further than margin times vdd from the rail of value."""
    return [node for node, target in targets(value, vdd).items()
            if not abs(voltages[node] - target) <= margin * vdd]


def read_run(run, variants, vdd):
    """Settled node voltages of every variant and value in one corner's log."""
    deck_path, _, log = run
    if error := first_error(log):
        raise BenchError(f"{deck_path}: ngspice printed '{error}'")
    try:
        blocks = parse_blocks(*run)
    except PasizeError as error:
        raise BenchError(str(error)) from None

    names = [f"{edge}_{node.lower()}" for node in STORAGE for edge in ("start", "end")]
    found = {}
    for variant in variants:
        for value in VALUES:
            block = block_name(variant, value)
            try:
                values = dict(zip(names, require(deck_path, blocks, block, names)))
            except PasizeError as error:
                raise BenchError(str(error)) from None
            if bad := [name for name, number in values.items() if not math.isfinite(number)]:
                raise BenchError(f"{deck_path}: block '{block}' holds no finite value for "
                                 f"{', '.join(bad)}")

            start = {node: values[f"start_{node.lower()}"] for node in STORAGE}
            if held := off_rail(start, 1 - value, vdd):
                raise BenchError(f"{deck_path}: {variant.tag} did not hold {1 - value} before "
                                 f"the write ({', '.join(held)} off the rail)")
            found[variant.tag, value] = {node: values[f"end_{node.lower()}"] for node in STORAGE}
    return found


def verdicts(variants, corners, voltages):
    """Storage nodes off their rail by (variant tag, corner, value), empty where it writes."""
    return {(variant.tag, corner.name, value):
            off_rail(voltages[variant.tag, corner.name, value], value, corner.vdd)
            for variant in variants for corner in corners for value in VALUES}


def simulate(variants, corners, pulses, work, template, rules):
    """Settled node voltages by (variant tag, corner, value), one ngspice per corner."""
    netlist = work / "cells.cdl"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(schematics(variants, template, rules))
    jobs = [(work / corner.name, "write", deck(corner, pulses[corner.name][0], variants,
                                               netlist, template.kit)) for corner in corners]
    try:
        runs = run_all(jobs, workers=len(jobs))
    except PasizeError as error:
        raise BenchError(str(error)) from None

    voltages = {}
    for corner, run in zip(corners, runs):
        for (tag, value), nodes in read_run(run, variants, corner.vdd).items():
            voltages[tag, corner.name, value] = nodes
    return voltages


# ------------------------------------------------------------------------------
# Recovery
# ------------------------------------------------------------------------------

# The ladder runs ROUND_STEPS steps in each ngspice process and stops after
# the first round that writes, to avoid simulating the larger steps
def recovery(variant, corners, pulses, work, template, rules):
    """Smallest step of SCALE_STEP on the write path that writes at every
    corner, with the voltages of its round, or None."""
    voltages = {}
    for first in range(1, SCALE_STEPS + 1, ROUND_STEPS):
        ladder = [scaled(variant, steps, template, rules)
                  for steps in range(first, min(first + ROUND_STEPS, SCALE_STEPS + 1))]
        voltages = simulate(ladder, corners, pulses, work / f"steps_{first}", template, rules)
        missed = verdicts(ladder, corners, voltages)
        for step in ladder:
            if not any(missed[step.tag, corner.name, value]
                       for corner in corners for value in VALUES):
                return step, voltages
    return None, voltages


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def volts(value):
    return f"{round(value, 3) + 0.0:>8.3f}"


def table(variants, corners, voltages):
    missed = verdicts(variants, corners, voltages)
    lines = []
    for variant in variants:
        for corner in corners:
            for value in VALUES:
                nodes = voltages[variant.tag, corner.name, value]
                result = missed[variant.tag, corner.name, value]
                lines.append(f"{variant.tag:<12} {corner.name:<6} {value:>5} "
                             + " ".join(volts(nodes[node]) for node in STORAGE)
                             + (f"  fails ({', '.join(result)})" if result else "  writes"))
    return lines


def failures(variants, corners, voltages):
    lines = []
    for (tag, corner, value), result in verdicts(variants, corners, voltages).items():
        if result:
            nodes = voltages[tag, corner, value]
            lines.append(f"{tag} at {corner} writing {value} leaves "
                         + ", ".join(f"{node} at {nodes[node]:.3f} V" for node in result))
    return lines


def recovery_line(variant, found):
    if found is None:
        return (f"{variant.tag} writes at no scale of its write path up to "
                f"{SCALE_STEP:g}^{SCALE_STEPS}")
    widths = ", ".join(f"{group} {found.sizes[group]['width']:g} um" for group in WRITE_GROUPS)
    return (f"{variant.tag} writes at every corner with its write path scaled by "
            f"{found.scale:.4g} ({SCALE_STEP:g}^{found.steps}): {widths}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="write_dice_lat_1.py",
                                     description="write test of dice_lat_1 in ngspice",
                                     epilog="Exits with 1 when a write fails and with 2 when "
                                            "the bench cannot judge.")
    parser.add_argument("--sizes", action="append", metavar="LABEL=FILE",
                        help="sizes file to test, once for each (default: seed_a and seed_b "
                             "of tests/cases)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--pulse-ns", type=float,
                        help="GATE pulse width between its 50%% points (default: the shortest "
                             "min_pulse_width of GATE in the Liberty of each corner)")
    parser.add_argument("--work", default=str(ROOT / WORK), help="folder of decks and logs")
    parser.add_argument("--no-recovery", action="store_true",
                        help="skip the scale search on the write path of a failing variant")
    return parser.parse_args(argv)


def variants_of(entries, rules):
    named = [entry.split("=", 1) for entry in entries or []]
    if any(len(entry) != 2 for entry in named):
        raise BenchError("--sizes takes LABEL=FILE")
    named = named or [(label, ROOT / path) for label, path in SEEDS.items()]
    if len({label for label, _ in named}) != len(named):
        raise BenchError("each --sizes label must be given once")
    return [load_variant(label, Path(path), rules) for label, path in named]


def main(argv=None):
    options = arguments(argv)
    try:
        template, rules = setup()
        corners = pick_corners(options.corners)
        pulses = pulse_widths(corners, options.pulse_ns)
        variants = variants_of(options.sizes, rules)
        work = Path(options.work)
        voltages = simulate(variants, corners, pulses, work, template, rules)
        failed = {tag for (tag, _, _), missed in verdicts(variants, corners, voltages).items()
                  if missed}

        recovered = []
        if not options.no_recovery:
            for variant in variants:
                if variant.tag in failed:
                    found, ladder = recovery(variant, corners, pulses,
                                             work / f"{variant.tag}_recovery", template, rules)
                    recovered.append((variant, found, ladder))
    except (BenchError, PasizeError, OSError) as error:
        print(f"write_dice_lat_1: {error}", file=sys.stderr)
        return 2

    print("GATE pulse: " + ", ".join(f"{name} {width:.3f} ns ({source})"
                                     for name, (width, source) in pulses.items()))
    print(f"{'sizes':<12} {'corner':<6} {'value':>5} "
          + " ".join(f"{node + ' (V)':>8}" for node in STORAGE) + "  result")
    print("\n".join(table(variants, corners, voltages)))
    for variant, found, ladder in recovered:
        if found is not None:
            print("\n".join(table([found], corners, ladder)))
        print(f"recovery: {recovery_line(variant, found)}")
    for line in failures(variants, corners, voltages):
        print(f"write_dice_lat_1: {line}, more than {RAIL_MARGIN:.0%} of vdd from the rail",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
