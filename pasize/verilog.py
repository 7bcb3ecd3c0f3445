# ==============================================================================
# verilog.py    functional Verilog models with path delays
# ==============================================================================

from pasize import PasizeError
from pasize.liberty import (SUPPLIES, check_cell, inputs_of, middle_entry, number,
                            outputs_of, parse_function, where_of)

BINARY = {"or": "|", "and": "&", "xor": "^"}


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def check_ports(cell, ports, where):
    """The abstract's ports must be the table's pins and the four supplies."""
    pins = cell["pins"]
    names = [name for name, _ in ports]
    missing = sorted(set(SUPPLIES) - set(names))
    if missing:
        raise PasizeError(f"{where}: no pin {', '.join(missing)}")
    for name, direction in ports:
        if name in SUPPLIES:
            continue
        if name not in pins:
            raise PasizeError(f"{where}: pin {name} is not in the tables of {cell['cell']}")
        if direction.lower() != pins[name]["direction"]:
            raise PasizeError(f"{where}: pin {name} is {direction.lower()} here and "
                              f"{pins[name]['direction']} in the tables of {cell['cell']}")
    absent = sorted(set(pins) - set(names))
    if absent:
        raise PasizeError(f"{where}: no pin {', '.join(absent)}, which the tables "
                          f"of {cell['cell']} hold")


# ------------------------------------------------------------------------------
# Functions and delays
# ------------------------------------------------------------------------------

def expression(tree):
    """Liberty function tree as a fully bracketed Verilog expression."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{expression(tree[1])}"
    return f"({expression(tree[1])} {BINARY[kind]} {expression(tree[2])})"


def delay_point(cell):
    """Row and column of the table entry that the path delays take."""
    return len(cell["slew_index"]) // 2, len(cell["load_index"]) // 2


def path_delays(cell, where=None):
    """(related pin, pin, rise, fall, timing type) of each arc at the delay point."""
    where = where or where_of(cell)
    row, column = delay_point(cell)
    delays = []
    for index, arc in enumerate(cell["arcs"]):
        pair = []
        for table in ("cell_rise", "cell_fall"):
            value = arc[table][row][column]
            if value < 0:
                raise PasizeError(f"{where}: key 'arcs[{index}].{table}[{row}][{column}]' = "
                                  f"{value} is negative, so it cannot be a path delay")
            pair.append(value)
        delays.append((arc["related_pin"], arc["pin"], *pair, arc["timing_type"]))
    return delays


def constraint_limits(cell):
    """(setup or hold, D edge, value) of each constraint at its middle entry,
    and the pulse widths as (pin, value)."""
    limits, widths = [], []
    for entry in cell.get("constraints", []):
        if entry["timing_type"] == "min_pulse_width":
            widths.append((entry["pin"], middle_entry(entry["rise_constraint"])))
            continue
        kind = entry["timing_type"].split("_")[0]
        for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
            limits.append((kind, entry["related_pin"], entry["pin"], edge,
                           middle_entry(entry[table])))
    return limits, widths


def path_line(cell, related, pin, rise, fall, kind):
    """A specify path: a plain one, or from the enable's rising edge with the
    data that it passes."""
    if kind == "rising_edge":
        data = cell["latch"]["data_in"]
        return f"        (posedge {related} => ({pin} +: {data})) = ({number(rise)}, {number(fall)});"
    return f"        ({related} => {pin}) = ({number(rise)}, {number(fall)});"


# ------------------------------------------------------------------------------
# Latch
# ------------------------------------------------------------------------------

def latch_lines(cell, inputs, where):
    """The state of a level-sensitive latch, from the Liberty latch group."""
    latch = cell["latch"]
    enable = expression(parse_function(latch["enable"], inputs, where, "latch.enable"))
    data = expression(parse_function(latch["data_in"], inputs, where, "latch.data_in"))
    return [f"    reg {latch['state']};",
            f"    wire {latch['state_n']} = ~{latch['state']};",
            "",
            f"    always @({latch['enable']} or {latch['data_in']})",
            f"        if ({enable})",
            f"            {latch['state']} = {data};",
            ""]


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def _port_list(name, ports):
    listed = ", ".join(ports)
    return f"module {name} ({listed});" if ports else f"module {name};"


def verilog_text(cell, ports, grid, source="its characterised tables"):
    """Model of one cell, ports in the order given as (name, LEF direction)."""
    where = where_of(cell)
    check_cell(cell, grid, where)
    check_ports(cell, ports, where)
    name = cell["cell"]
    order = [port for port, _ in ports]
    signals = [port for port in order if port not in SUPPLIES]
    inputs, outputs = inputs_of(cell), outputs_of(cell)

    lines = [f"// {name}.v written by pasize views from {source}",
             "`timescale 1ns/1ps",
             "",
             "`celldefine",
             "`ifdef USE_POWER_PINS",
             _port_list(name, order),
             "`else",
             _port_list(name, signals),
             "`endif"]

    declared = [("input ", port) for port in inputs] + [("output", port) for port in outputs]
    if declared:
        lines.append("")
        lines += [f"    {kind} {port};" for kind, port in declared]

    # Supplies
    lines += ["", "`ifdef USE_POWER_PINS"]
    lines += [f"    input  {port};" for port in order if port in SUPPLIES]
    lines.append("`else")
    for port in order:
        if port in SUPPLIES:
            kind = "supply1" if SUPPLIES[port][2] else "supply0"
            lines.append(f"    {kind} {port};")
    lines.append("`endif")

    # Outputs go to x unless VPWR is 1 and VGND is 0, as in the kit's power-aware
    # models, to show an unpowered cell in a power-aware simulation
    if outputs:
        lines += ["",
                  "`ifdef USE_POWER_PINS",
                  "    wire powered = (VPWR === 1'b1) && (VGND === 1'b0);",
                  "`else",
                  "    wire powered = 1'b1;",
                  "`endif",
                  ""]
        names = inputs
        if "latch" in cell:
            lines += latch_lines(cell, inputs, where)
            names = [cell["latch"]["state"], cell["latch"]["state_n"]]
        for port in outputs:
            tree = parse_function(cell["pins"][port]["function"], names, where,
                                  f"pins.{port}.function")
            lines.append(f"    assign {port} = powered ? {expression(tree)} : 1'bx;")

    delays = path_delays(cell, where)
    if delays:
        row, column = delay_point(cell)
        slew, load = cell["slew_index"][row], cell["load_index"][column]
        lines += ["",
                  f"    // cell_rise and cell_fall of the {cell['corner']['name']} tables at "
                  f"input_net_transition {number(slew)} ns and "
                  f"total_output_net_capacitance {number(load)} pF",
                  "    specify"]
        for related, pin, rise, fall, kind in delays:
            lines.append(path_line(cell, related, pin, rise, fall, kind))
        limits, widths = constraint_limits(cell)
        if limits or widths:
            lines.append("")
            lines.append("        // setup and hold at the middle entry of their tables, and the "
                         "pulse width at the slowest slew")
        pairs = {}
        for kind, clock, data, edge, value in limits:
            pairs.setdefault((clock, data, edge), {})[kind] = value
        for (clock, data, edge), values in pairs.items():
            lines.append(f"        $setuphold(negedge {clock}, {edge} {data}, "
                         f"{number(values['setup'])}, {number(values['hold'])});")
        for pin, value in widths:
            lines.append(f"        $width(posedge {pin}, {number(value)});")
        lines.append("    endspecify")

    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
