#!/usr/bin/env python3
# ==============================================================================
# generate.py    structural netlist of the routed block
# ==============================================================================

import argparse
import math
import re
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from pasize import ROOT, PasizeError
from pasize.config import load_toml, read_text, relative, section, write_atomic
from pasize.lef import read_lef
from pasize.template import load_template
from pasize.views import library_cells

DESIGN     = "pa15t_block"
COPIES     = 24             # instances of each cell with signal pins
DATA_WIDTH = 8
CLOCK_PORT = "clk"
DATA_PORT  = "din"
OUT_PORT   = "dout"
TYPICAL    = "tt_025C_1v80"

SUPPLY_USES = ("POWER", "GROUND")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The core starts half a site and 0.07 um off the site and met1 grids, so
# every routed block shows that the pins are reached off the cells' own
# track crossings. Its rows are 130 sites long, and there are at least 12 of
# them, so two met4 and two met5 stripes cross it.
CORE_ORIGIN = (9.43, 10.27)
ROW_SITES   = 130
MIN_ROWS    = 12
UTILISATION = 0.4


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

@dataclass
class Library:
    name: str
    cells: list
    tap: str
    build: Path


def read_config(path, build=None):
    """Library name, configured cells, tap cell and build folder of a sign-off file."""
    path = Path(path)
    table = load_toml(path)
    library = section(table, "library", path)
    cells = library_cells(path)
    name = table.get("name", path.stem)
    if build is None:
        build = ROOT / table.get("vars", {}).get("build", "build")
    return Library(name, cells, library.get("tap", ""), Path(build))


def library_lef(library):
    return library.build / "lef" / f"{library.name}.lef"


def library_liberty(library):
    return library.build / "lib" / f"{library.name}__{TYPICAL}.lib"


# ------------------------------------------------------------------------------
# LEF pins
# ------------------------------------------------------------------------------

def read_lef_macros(paths):
    """{name: macro} over LEF files, the first file holding a macro winning."""
    macros = {}
    for path in paths:
        for name, macro in read_lef(path).macros.items():
            macros.setdefault(name, macro)
    return macros


# ------------------------------------------------------------------------------
# Liberty pins
# ------------------------------------------------------------------------------

GROUP     = re.compile(r'(\w+)\s*\(([^)]*)\)\s*\{')
ATTRIBUTE = re.compile(r'(\w+)\s*:\s*"?([^";]*?)"?\s*;')


def _groups(text, start, end):
    """(kind, name, body start, body end) of each group directly inside text[start:end]."""
    position = start
    while True:
        match = GROUP.search(text, position, end)
        if not match:
            return
        depth, index = 1, match.end()
        while depth and index < end:
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        if depth:
            raise PasizeError(f"group {match[1]} ({match[2]}) has no closing brace")
        yield match[1], match[2].strip().strip('"'), match.end(), index - 1
        position = index


# Storage groups of a cell and the attribute that names their clock
STORAGE = {"ff": "clocked_on", "ff_bank": "clocked_on",
           "latch": "enable", "latch_bank": "enable"}


def read_liberty_pins(path):
    """{cell: {pin: {"direction": ..., "clock": bool}}} of a Liberty file's signal pins.

    A clock pin is one marked `clock : true` or one named by the clocked_on or
    enable expression of a flip-flop or latch group."""
    text = re.sub(r"/\*.*?\*/", "", read_text(path), flags=re.S)
    library = next((group for group in _groups(text, 0, len(text)) if group[0] == "library"), None)
    if library is None:
        raise PasizeError(f"{path}: no library group")
    cells = {}
    try:
        for kind, name, start, end in _groups(text, library[2], library[3]):
            if kind != "cell":
                continue
            pins = cells.setdefault(name, {})
            clocks = []
            for group, label, group_start, group_end in _groups(text, start, end):
                values = dict(ATTRIBUTE.findall(_top_level(text, group_start, group_end)))
                if group == "pin":
                    pins[label] = {"direction": values.get("direction", ""),
                                   "clock": values.get("clock", "false") == "true"}
                elif group in STORAGE:
                    clocks.append((group, values.get(STORAGE[group], "")))
            for group, expression in clocks:
                named = [word for word in re.findall(r"\w+", expression) if word in pins]
                if not named:
                    raise PasizeError(f"cell {name}: {group} group has no {STORAGE[group]} pin "
                                      f"(found {expression!r})")
                for pin in named:
                    pins[pin]["clock"] = True
    except PasizeError as error:
        raise PasizeError(f"{path}: {error}") from None
    return cells


def _top_level(text, start, end):
    """text[start:end] without the bodies of its nested groups."""
    kept, depth = [], 0
    for char in text[start:end]:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0:
            kept.append(char)
    return "".join(kept)


# ------------------------------------------------------------------------------
# Cells of the block
# ------------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    width: float = 0.0
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    clocks: list = field(default_factory=list)

    @property
    def short(self):
        return self.name.split("__", 1)[-1]

    @property
    def signal(self):
        return bool(self.inputs or self.outputs or self.clocks)


def block_cells(cells, lef_paths, liberty_path):
    """Each configured cell's signal pins, agreed between its LEF macro and Liberty cell."""
    macros = read_lef_macros(lef_paths)
    liberty = read_liberty_pins(liberty_path)
    searched = ", ".join(str(path) for path in lef_paths)
    found = []
    for name in cells:
        if name not in macros:
            raise PasizeError(f"cell {name} has no LEF macro in {searched}")
        if name not in liberty:
            raise PasizeError(f"cell {name} has no Liberty cell in {liberty_path}")
        macro = macros[name]
        if not macro.size:
            raise PasizeError(f"cell {name} has no SIZE in {searched}")
        cell = Cell(name, macro.size[0])
        signals = {pin: value.direction for pin, value in macro.pins.items()
                   if value.use not in SUPPLY_USES}
        if set(signals) != set(liberty[name]):
            raise PasizeError(f"cell {name}: LEF signal pins {sorted(signals)} differ from "
                             f"Liberty pins {sorted(liberty[name])}")
        for pin, direction in signals.items():
            timing = liberty[name][pin]
            if direction.lower() != timing["direction"]:
                raise PasizeError(f"cell {name} pin {pin}: LEF direction {direction or 'none'} differs "
                                 f"from Liberty direction {timing['direction'] or 'none'}")
            if direction == "OUTPUT":
                cell.outputs.append(pin)
            elif direction == "INPUT" and timing["clock"]:
                cell.clocks.append(pin)
            elif direction == "INPUT":
                cell.inputs.append(pin)
            else:
                raise PasizeError(f"cell {name} pin {pin}: direction {direction or 'none'} "
                                 f"cannot be driven in the block")
        found.append(cell)
    return found


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Netlist:
    instances: list                 # (cell, instance name, {pin: net})
    inputs: list                    # data input nets, in port order
    outputs: list                   # nets that leave on the output bus, in port order

    def port_name(self, net):
        if net == CLOCK_PORT:
            return net
        if net in self.inputs:
            return f"{DATA_PORT}[{self.inputs.index(net)}]"
        if net in self.outputs:
            return f"{OUT_PORT}[{self.outputs.index(net)}]"
        return net


def connect(cells, copies=COPIES, width=DATA_WIDTH):
    """Instances of every signal cell, wired as lanes that start at the input ports.

    An instance's first data input continues a lane and its first output
    becomes the lane's new end. A second data input takes a tie output while
    one is free, and further inputs take the ends of other lanes. Lane ends,
    further outputs and free tie outputs leave on the output bus.
    """
    # Cells with no signal pin (tap_1, fill_1) enter the routed block through
    # tapcell and filler placement, so they are not instantiated here
    placed = [cell for cell in cells if cell.signal]
    if not any(cell.inputs for cell in placed):
        raise PasizeError("no configured cell has a data input, so the block has nothing to drive")
    clocked = any(cell.clocks for cell in placed)

    # With no clock pin yet the clock port starts a lane of its own
    inputs = [f"{DATA_PORT}_{bit}" for bit in range(width)]
    lanes = ([] if clocked else [CLOCK_PORT]) + inputs
    constants, spare = deque(), []
    instances, counter, turn = [], 0, 0

    for copy in range(copies):
        for cell in placed:
            pins = {pin: CLOCK_PORT for pin in cell.clocks}
            lane = turn % len(lanes)
            for order, pin in enumerate(cell.inputs):
                if order == 0:
                    pins[pin] = lanes[lane]
                elif order == 1 and constants:
                    pins[pin] = constants.popleft()
                else:
                    pins[pin] = lanes[(lane + order) % len(lanes)]
            for order, pin in enumerate(cell.outputs):
                pins[pin] = f"n{counter}"
                counter += 1
                if not cell.inputs:
                    constants.append(pins[pin])
                elif order == 0:
                    lanes[lane] = pins[pin]
                else:
                    spare.append(pins[pin])
            if cell.inputs:
                turn += 1
            instances.append((cell.name, f"{cell.short}_{copy:02d}", pins))

    idle = [net for net in lanes if net in inputs or net == CLOCK_PORT]
    if idle:
        raise PasizeError(f"input ports {', '.join(idle)} reach no instance input first; raise the "
                         f"copies or lower the data width")
    return Netlist(instances, inputs, lanes + spare + list(constants))


def verilog_text(netlist, sources):
    width = len(netlist.inputs)
    lines = [f"// {DESIGN}.v written by block/generate.py from {', '.join(sources)}",
             f"module {DESIGN} ({CLOCK_PORT}, {DATA_PORT}, {OUT_PORT});",
             f"  input {CLOCK_PORT};",
             f"  input [{width - 1}:0] {DATA_PORT};",
             f"  output [{len(netlist.outputs) - 1}:0] {OUT_PORT};",
             ""]
    wires = sorted({net for _, _, pins in netlist.instances for net in pins.values()
                    if netlist.port_name(net) == net and net != CLOCK_PORT},
                   key=lambda net: int(net[1:]))
    lines += [f"  wire {net};" for net in wires] + [""]
    for cell, name, pins in netlist.instances:
        joined = ", ".join(f".{pin}({netlist.port_name(net)})" for pin, net in pins.items())
        lines.append(f"  {cell} {name} ({joined});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def core_area(netlist, cells, template):
    """Core and die boxes in um whose rows hold the instances at the utilisation."""
    widths = {cell.name: cell.width for cell in cells}
    used = sum(widths[cell] for cell, _, _ in netlist.instances)
    row = ROW_SITES * template.site_width
    rows = max(MIN_ROWS, math.ceil(used / (UTILISATION * row)))
    left, bottom = CORE_ORIGIN
    right, top = left + row, bottom + rows * template.height
    core = tuple(round(value, 3) for value in (left, bottom, right, top))
    die = (0.0, 0.0, round(right + left, 3), round(top + bottom, 3))
    return core, die, used


def area_text(netlist, cells, template):
    core, die, used = core_area(netlist, cells, template)
    return "\n".join([
        f"# area.mk written by block/generate.py for {len(netlist.instances)} instances "
        f"of {used:.2f} um in all",
        f"export CORE_AREA = {' '.join(f'{value:g}' for value in core)}",
        f"export DIE_AREA  = {' '.join(f'{value:g}' for value in die)}",
        ""])


# ------------------------------------------------------------------------------
# Instances kept by the flow
# ------------------------------------------------------------------------------

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\(", re.M)


def instances_of(path):
    """{instance: cell} of a structural Verilog file."""
    return {name: cell for cell, name in INSTANCE.findall(read_text(path)) if cell != "module"}


def check_kept(netlist_path, final_path):
    """Every generated instance is in the flow's final netlist as the same cell, and no
    instance of a netlist cell is added. Taps and fillers are cells the netlist does not use."""
    wanted = instances_of(netlist_path)
    if not wanted:
        raise PasizeError(f"{netlist_path}: no instance")
    final = instances_of(final_path)
    lost = sorted(name for name in wanted if name not in final)
    changed = sorted(name for name in wanted if name in final and final[name] != wanted[name])
    added = sorted(name for name, cell in final.items() if name not in wanted and cell in wanted.values())
    problems = []
    for what, names in (("lost", lost), ("changed", changed), ("added", added)):
        if names:
            problems.append(f"{len(names)} {what} ({', '.join(names[:5])})")
    if problems:
        raise PasizeError(f"{final_path} does not keep {netlist_path}: {'; '.join(problems)}")
    return len(wanted)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def reported(program, action):
    """Runs action, printing its message, or the error and exit status 1."""
    try:
        message = action()
    except PasizeError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print(f"{program}: {message}")
    return 0


def generate(config, output, build=None, lefs=None, liberty=None, copies=COPIES):
    """Writes the block netlist and returns it."""
    library = read_config(config, build)
    lefs = lefs or [library_lef(library)]
    liberty = liberty or library_liberty(library)
    cells = block_cells(library.cells, lefs, liberty)
    netlist = connect(cells, copies)
    write_atomic(output, verilog_text(netlist, [relative(config), *map(relative, lefs), relative(liberty)]))
    write_atomic(Path(output).with_name("area.mk"), area_text(netlist, cells, load_template()))
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the structural netlist of the routed block.")
    parser.add_argument("--config", default=ROOT / "signoff" / "pa15t.toml", type=Path)
    parser.add_argument("--build", type=Path, help="build folder (default: [vars] build of the config)")
    parser.add_argument("--lef", action="append", type=Path, help="LEF file (default: the library LEF)")
    parser.add_argument("--liberty", type=Path, help="Liberty file (default: the typical corner)")
    parser.add_argument("--copies", type=int, default=COPIES)
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "build" / "block" / f"{DESIGN}.v")
    parser.add_argument("--kept", type=Path, metavar="FINAL_V",
                        help="check that the flow's final netlist keeps every instance of the output")
    arguments = parser.parse_args(argv)
    if arguments.copies < 20:
        parser.error("--copies must be at least 20")
    if arguments.kept:
        return reported("generate.py", lambda: f"{relative(arguments.kept)} keeps all "
                        f"{check_kept(arguments.output, arguments.kept)} instances")

    def write():
        netlist = generate(arguments.config, arguments.output, arguments.build, arguments.lef,
                           arguments.liberty, arguments.copies)
        return f"wrote {relative(arguments.output)} with {len(netlist.instances)} instances"
    return reported("generate.py", write)

if __name__ == "__main__":
    sys.exit(main())
