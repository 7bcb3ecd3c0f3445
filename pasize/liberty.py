# ==============================================================================
# liberty.py    whole Liberty libraries from characterised tables
# ==============================================================================

import math
import re
from dataclasses import dataclass

from pasize import PasizeError
from pasize.config import load_toml

# ------------------------------------------------------------------------------
# Table format
# ------------------------------------------------------------------------------

FORMAT        = "pasize-char-1"
DELAY_TABLES  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES  = ("rise_power", "fall_power")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES  = ("combinational", "rising_edge")
CONSTRAINTS   = ("setup_falling", "hold_falling", "min_pulse_width")
CORNER_KEYS   = ("name", "process", "vdd", "temp")

CELL_KEYS   = {"format", "cell", "corner", "slew_index", "load_index",
               "pins", "leakage", "arcs", "input_power"}
SOURCE_KEYS = {"netlist", "decks"}
LATCH_KEYS  = {"latch", "constraints"}
LATCH_GROUP = {"state", "state_n", "enable", "data_in"}
ADDED_KEYS  = {"area", "path"}
PIN_KEYS    = {
    "input":  {"direction", "rise_capacitance", "fall_capacitance", "max_transition"},
    "output": {"direction", "function", "max_capacitance"},
}
ARC_KEYS    = {"related_pin", "pin", "timing_sense", "timing_type", *DELAY_TABLES, *POWER_TABLES}

# Supply pin, its pg_type, its bias pin and whether it sits at vdd
SUPPLIES = {
    "VGND": ("primary_ground", "VNB", False),
    "VNB":  ("pwell",          None,  False),
    "VPB":  ("nwell",          None,  True),
    "VPWR": ("primary_power",  "VPB", True),
}
POWER_PIN  = "VPWR"
GROUND_PIN = "VGND"

NAME = re.compile(r"[A-Za-z_]\w*")


@dataclass(frozen=True)
class Grid:
    """Index length and thresholds that every table of a library was measured with."""
    points: int
    delay_pct: float
    slew_low_pct: float
    slew_high_pct: float

    @property
    def delay_template(self):
        return f"delay_{self.points}x{self.points}"

    @property
    def power_template(self):
        return f"power_{self.points}x{self.points}"

    @property
    def input_power_template(self):
        return f"power_{self.points}"


def constraint_template(entry):
    """Template name of a constraint table from the length of its indexes."""
    sizes = [len(entry[key]) for key in ("index_1", "index_2") if key in entry]
    return "constraint_" + "x".join(map(str, sizes))


def middle_entry(table):
    """The middle entry of a table of one or two dimensions."""
    row = table[len(table) // 2]
    return row[len(row) // 2] if isinstance(row, list) else row


def number(value):
    """A Liberty number, as the kit writes them, with no negative zero."""
    return f"{round(value, 10) + 0.0:.10f}"


# ------------------------------------------------------------------------------
# Boolean functions
# ------------------------------------------------------------------------------

TOKEN     = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<constant>[01])|(?P<operator>[!&|^()]))")
OPERATORS = (("or", "|"), ("and", "&"), ("xor", "^"))


def _tokens(text, where, key):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            bad = text[position:].strip()[0]
            raise PasizeError(f"{where}: key '{key}' = {text!r} holds '{bad}', which is not "
                              f"a pin name, 0, 1 or one of ! & | ^ ( )")
        tokens.append(match.group(match.lastgroup))
        position = match.end()
    return tokens


def parse_function(text, names, where, key):
    """Liberty function as a tree of ("pin", name), ("constant", 0 or 1),
    ("not", tree) and (operator, left, right), operator one of or, and, xor."""
    if not isinstance(text, str) or not text.strip():
        raise PasizeError(f"{where}: key '{key}' must be a non-empty Liberty function, not {text!r}")
    tokens = _tokens(text, where, key)
    position = 0

    def fail(message):
        raise PasizeError(f"{where}: key '{key}' = {text!r}: {message}")

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        if token is None:
            fail("ends too early")
        position += 1
        return token

    # Liberty binds ! first, then ^, then &, then |
    def binary(level):
        if level == len(OPERATORS):
            return unary()
        kind, symbol = OPERATORS[level]
        tree = binary(level + 1)
        while peek() == symbol:
            take()
            tree = (kind, tree, binary(level + 1))
        return tree

    def unary():
        token = take()
        if token == "!":
            return ("not", unary())
        if token == "(":
            tree = binary(0)
            if take() != ")":
                fail("has an unclosed parenthesis")
            return tree
        if token in ("0", "1"):
            return ("constant", int(token))
        if NAME.fullmatch(token):
            if token not in names:
                fail(f"names '{token}', which is not an input pin")
            return ("pin", token)
        fail(f"has '{token}' where a pin name was expected")

    tree = binary(0)
    if peek() is not None:
        fail(f"has '{peek()}' after a complete expression")
    return tree


# ------------------------------------------------------------------------------
# Checking the characterised tables
# ------------------------------------------------------------------------------

def where_of(cell):
    if isinstance(cell, dict) and cell.get("path"):
        return str(cell["path"])
    name = cell.get("cell") if isinstance(cell, dict) else None
    return f"cell {name}" if name else "characterised cell"


def _keys(table, wanted, where, key, optional=()):
    if not isinstance(table, dict):
        what = f"key '{key}'" if key else "the file"
        raise PasizeError(f"{where}: {what} must be a JSON object, not {type(table).__name__}")
    unknown = sorted(set(table) - set(wanted) - set(optional))
    inside = f"{key}." if key else ""
    if unknown:
        raise PasizeError(f"{where}: unknown key(s) {', '.join(inside + name for name in unknown)}")
    missing = sorted(set(wanted) - set(table))
    if missing:
        raise PasizeError(f"{where}: missing key '{inside}{missing[0]}'")


def _number(value, where, key, minimum=None, above=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PasizeError(f"{where}: key '{key}' must be a number, not {value!r}")
    if minimum is not None and value < minimum:
        raise PasizeError(f"{where}: key '{key}' = {value} is under the limit {minimum}")
    if above is not None and value <= above:
        raise PasizeError(f"{where}: key '{key}' = {value} must be above {above}")
    return float(value)


def _text(value, where, key):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise PasizeError(f"{where}: key '{key}' must be one word, not {value!r}")
    return value


def _vector(values, where, key, size, minimum=None, above=None):
    if not isinstance(values, list):
        raise PasizeError(f"{where}: key '{key}' must be a list of {size} numbers")
    if len(values) != size:
        raise PasizeError(f"{where}: key '{key}' has {len(values)} values, not {size}")
    return [_number(value, where, f"{key}[{index}]", minimum, above)
            for index, value in enumerate(values)]


def _index(values, where, key, size):
    values = _vector(values, where, key, size, above=0)
    for index in range(1, size):
        if values[index] <= values[index - 1]:
            raise PasizeError(f"{where}: key '{key}[{index}]' = {values[index]} does not "
                              f"rise above the value before it ({values[index - 1]})")
    return values


def _table(rows, where, key, size, above=None):
    if not isinstance(rows, list):
        raise PasizeError(f"{where}: key '{key}' must be {size} rows of {size} numbers")
    if len(rows) != size:
        raise PasizeError(f"{where}: key '{key}' has {len(rows)} rows, not {size}")
    return [_vector(row, where, f"{key}[{index}]", size, above=above)
            for index, row in enumerate(rows)]


def check_corner(corner, where, key="corner"):
    _keys(corner, CORNER_KEYS, where, key, optional=("lib",))
    for name in ("name", "process"):
        _text(corner[name], where, f"{key}.{name}")
    _number(corner["vdd"], where, f"{key}.vdd", above=0)
    _number(corner["temp"], where, f"{key}.temp", minimum=-273.15)


def load_corners(path):
    """[[corner]] tables of the limits file, each with one Liberty file name."""
    table = load_toml(path)
    corners = table.get("corner")
    if not isinstance(corners, list) or not corners:
        raise PasizeError(f"{path}: missing [[corner]] tables")
    names = set()
    for index, corner in enumerate(corners):
        key = f"corner[{index}]"
        check_corner(corner, path, key)
        libraries = corner.get("lib")
        if not (isinstance(libraries, list) and len(libraries) == 1
                and isinstance(libraries[0], str) and libraries[0].endswith(".lib")):
            raise PasizeError(f"{path}: key '{key}.lib' must hold one .lib path, "
                              f"not {libraries!r}")
        if corner["name"] in names:
            raise PasizeError(f"{path}: key '{key}.name' = {corner['name']!r} is given twice")
        names.add(corner["name"])
    return corners


def _check_pins(cell, where):
    pins = cell["pins"]
    if not isinstance(pins, dict):
        raise PasizeError(f"{where}: key 'pins' must be a JSON object, not {pins!r}")
    slews, loads = cell["slew_index"], cell["load_index"]
    for name, pin in pins.items():
        key = f"pins.{name}"
        _text(name, where, key)
        if name in SUPPLIES:
            raise PasizeError(f"{where}: key '{key}' is a supply pin, which Liberty holds as a pg_pin")
        direction = pin.get("direction") if isinstance(pin, dict) else None
        if direction not in PIN_KEYS:
            raise PasizeError(f"{where}: key '{key}.direction' must be one of "
                              f"{', '.join(PIN_KEYS)}, not {direction!r}")
        _keys(pin, PIN_KEYS[direction], where, key)
        if direction == "input":
            for field in ("rise_capacitance", "fall_capacitance"):
                _number(pin[field], where, f"{key}.{field}", above=0)
            limit = _number(pin["max_transition"], where, f"{key}.max_transition", above=0)
            if limit > slews[-1]:
                raise PasizeError(f"{where}: key '{key}.max_transition' = {limit} is past "
                                  f"the last slew index {slews[-1]}")
        else:
            limit = _number(pin["max_capacitance"], where, f"{key}.max_capacitance", above=0)
            if not math.isclose(limit, loads[-1], rel_tol=1e-9):
                raise PasizeError(f"{where}: key '{key}.max_capacitance' = {limit} is not "
                                  f"the last load index {loads[-1]}")

    inputs = inputs_of(cell)
    if "latch" in cell:
        inputs = [cell["latch"].get("state"), cell["latch"].get("state_n")]
    for name in outputs_of(cell):
        parse_function(pins[name]["function"], inputs, where, f"pins.{name}.function")


def _check_leakage(cell, where):
    states = cell["leakage"]
    if not isinstance(states, list) or not states:
        raise PasizeError(f"{where}: key 'leakage' must be a list of one or more states")
    inputs = inputs_of(cell) + (outputs_of(cell) if "latch" in cell else [])
    seen = set()
    for index, state in enumerate(states):
        key = f"leakage[{index}]"
        _keys(state, ("when", "value"), where, key)
        _number(state["value"], where, f"{key}.value", minimum=0)
        when = state["when"]
        if when == "":
            if inputs or len(states) != 1:
                raise PasizeError(f"{where}: key '{key}.when' is empty, which only a cell "
                                  f"with no input pin and one state may have")
        else:
            parse_function(when, inputs, where, f"{key}.when")
        if when in seen:
            raise PasizeError(f"{where}: key '{key}.when' = {when!r} is listed twice")
        seen.add(when)


def _check_arcs(cell, where, size):
    arcs = cell["arcs"]
    if not isinstance(arcs, list):
        raise PasizeError(f"{where}: key 'arcs' must be a list")
    inputs, outputs = inputs_of(cell), outputs_of(cell)
    seen = set()
    for index, arc in enumerate(arcs):
        key = f"arcs[{index}]"
        _keys(arc, ARC_KEYS, where, key)
        if arc["related_pin"] not in inputs:
            raise PasizeError(f"{where}: key '{key}.related_pin' = {arc['related_pin']!r} "
                              f"is not an input pin")
        if arc["pin"] not in outputs:
            raise PasizeError(f"{where}: key '{key}.pin' = {arc['pin']!r} is not an output pin")
        if arc["timing_sense"] not in TIMING_SENSES:
            raise PasizeError(f"{where}: key '{key}.timing_sense' = {arc['timing_sense']!r} "
                              f"is not one of {', '.join(TIMING_SENSES)}")
        allowed = TIMING_TYPES if "latch" in cell else TIMING_TYPES[:1]
        if arc["timing_type"] not in allowed:
            raise PasizeError(f"{where}: key '{key}.timing_type' = {arc['timing_type']!r} "
                              f"is not one of {', '.join(allowed)}")
        pair = (arc["related_pin"], arc["pin"])
        if pair in seen:
            raise PasizeError(f"{where}: key '{key}' repeats the arc from {pair[0]} to {pair[1]}")
        seen.add(pair)
        for table in DELAY_TABLES:
            above = 0 if table.endswith("transition") else None
            _table(arc[table], where, f"{key}.{table}", size, above=above)
        for table in POWER_TABLES:
            _table(arc[table], where, f"{key}.{table}", size)


def _check_input_power(cell, where, size):
    _keys(cell["input_power"], (), where, "input_power", optional=inputs_of(cell))
    for name, tables in cell["input_power"].items():
        key = f"input_power.{name}"
        _keys(tables, POWER_TABLES, where, key)
        for table in POWER_TABLES:
            _vector(tables[table], where, f"{key}.{table}", size)


def _check_latch(cell, where):
    latch = cell["latch"]
    _keys(latch, LATCH_GROUP, where, "latch")
    for key in LATCH_GROUP:
        _text(latch[key], where, f"latch.{key}")
    inputs = inputs_of(cell)
    for key in ("enable", "data_in"):
        if latch[key] not in inputs:
            raise PasizeError(f"{where}: key 'latch.{key}' = {latch[key]!r} is not an input pin")
    if "constraints" not in cell:
        raise PasizeError(f"{where}: missing key 'constraints', which a latch must have")
    constraints = cell["constraints"]
    if not isinstance(constraints, list):
        raise PasizeError(f"{where}: key 'constraints' must be a list")
    for index, entry in enumerate(constraints):
        key = f"constraints[{index}]"
        two = isinstance(entry, dict) and entry.get("timing_type") != "min_pulse_width"
        wanted = {"pin", "related_pin", "timing_type", "index_1", "rise_constraint"}
        wanted |= {"index_2", "fall_constraint"} if two else set()
        _keys(entry, wanted, where, key)
        if entry["timing_type"] not in CONSTRAINTS:
            raise PasizeError(f"{where}: key '{key}.timing_type' = {entry['timing_type']!r} "
                              f"is not one of {', '.join(CONSTRAINTS)}")
        for pin in ("pin", "related_pin"):
            if entry[pin] not in inputs:
                raise PasizeError(f"{where}: key '{key}.{pin}' = {entry[pin]!r} is not an input pin")
        rows = _index(entry["index_1"], where, f"{key}.index_1", len(entry["index_1"]))
        if two:
            columns = _index(entry["index_2"], where, f"{key}.index_2", len(entry["index_2"]))
            if len(rows) != len(columns):
                raise PasizeError(f"{where}: key '{key}' has indexes of {len(rows)} and "
                                  f"{len(columns)} values")
            for table in ("rise_constraint", "fall_constraint"):
                _table(entry[table], where, f"{key}.{table}", len(rows))
        else:
            _vector(entry["rise_constraint"], where, f"{key}.rise_constraint", len(rows), above=0)


def check_cell(cell, grid, where=None):
    """Stops on any key or value of the tables that the writers do not handle."""
    where = where or where_of(cell)
    _keys(cell, CELL_KEYS, where, "", optional=SOURCE_KEYS | ADDED_KEYS | LATCH_KEYS)
    if "constraints" in cell and "latch" not in cell:
        raise PasizeError(f"{where}: key 'constraints' is given without a latch")
    if cell["format"] != FORMAT:
        raise PasizeError(f"{where}: key 'format' = {cell['format']!r} is not {FORMAT!r}")
    _text(cell["cell"], where, "cell")
    check_corner(cell["corner"], where)
    _index(cell["slew_index"], where, "slew_index", grid.points)
    _index(cell["load_index"], where, "load_index", grid.points)
    _check_pins(cell, where)
    if "latch" in cell:
        _check_latch(cell, where)
    _check_leakage(cell, where)
    _check_arcs(cell, where, grid.points)
    _check_input_power(cell, where, grid.points)
    if "area" in cell:
        _number(cell["area"], where, "area", above=0)
    return cell


def inputs_of(cell):
    return sorted(name for name, pin in cell["pins"].items() if pin["direction"] == "input")


def outputs_of(cell):
    return sorted(name for name, pin in cell["pins"].items() if pin["direction"] == "output")


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

def worst_leakage(states):
    """cell_leakage_power as the largest state."""
    return max(state["value"] for state in states)


def worst_capacitance(pin):
    """capacitance of an input as the larger of its rise and fall values."""
    return max(pin["rise_capacitance"], pin["fall_capacitance"])


def worst_transition(arcs, pin):
    """max_transition of an output as the largest entry of its transition tables,
    or None when no arc ends on it."""
    values = [value
              for arc in arcs if arc["pin"] == pin
              for table in ("rise_transition", "fall_transition")
              for row in arc[table]
              for value in row]
    return max(values) if values else None


# ------------------------------------------------------------------------------
# Library header
# ------------------------------------------------------------------------------

def condition_name(corner):
    """Operating condition name in the kit's form (tt_025C_1v80)."""
    temp = round(corner["temp"])
    degrees = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    volts = f"{corner['vdd']:.2f}".replace(".", "v")
    return f"{corner['process']}_{degrees}C_{volts}"


def _template_lines(kind, name, variables, size):
    points = ", ".join(str(point) for point in range(1, size + 1))
    lines = [f"    {kind} (\"{name}\") {{"]
    for position, variable in enumerate(variables, start=1):
        lines.append(f"        variable_{position} : {variable};")
    for position in range(1, len(variables) + 1):
        lines.append(f"        index_{position} (\"{points}\");")
    return lines + ["    }"]


def _header_lines(library, corner, source, grid, cells=None):
    vdd, temp = corner["vdd"], corner["temp"]
    condition = condition_name(corner)
    lines = [
        f"/* {library}.lib written by pasize views from {source} */",
        f"library (\"{library}\") {{",
        "    technology (\"cmos\");",
        "    delay_model      : \"table_lookup\";",
        "    bus_naming_style : \"%s[%d]\";",
        "    in_place_swap_mode : \"match_footprint\";",
        "",
        "    /* Units */",
        "    time_unit               : \"1ns\";",
        "    voltage_unit            : \"1V\";",
        "    current_unit            : \"1mA\";",
        "    leakage_power_unit      : \"1nW\";",
        "    pulling_resistance_unit : \"1kohm\";",
        "    capacitive_load_unit (1, \"pf\");",
        "",
        "    /* Thresholds */",
        f"    input_threshold_pct_rise      : {grid.delay_pct:g};",
        f"    input_threshold_pct_fall      : {grid.delay_pct:g};",
        f"    output_threshold_pct_rise     : {grid.delay_pct:g};",
        f"    output_threshold_pct_fall     : {grid.delay_pct:g};",
        f"    slew_lower_threshold_pct_rise : {grid.slew_low_pct:g};",
        f"    slew_lower_threshold_pct_fall : {grid.slew_low_pct:g};",
        f"    slew_upper_threshold_pct_rise : {grid.slew_high_pct:g};",
        f"    slew_upper_threshold_pct_fall : {grid.slew_high_pct:g};",
        "    slew_derate_from_library      : 1.0;",
        "",
        "    /* Operating conditions */",
        "    nom_process     : 1.0;",
        f"    nom_voltage     : {vdd:g};",
        f"    nom_temperature : {temp:g};",
        f"    operating_conditions (\"{condition}\") {{",
        "        process     : 1.0;",
        f"        voltage     : {vdd:g};",
        f"        temperature : {temp:g};",
        "        tree_type   : \"balanced_tree\";",
        "    }",
        f"    default_operating_conditions : \"{condition}\";",
        "",
        "    /* Supplies */",
    ]
    for pin, (_, _, high) in SUPPLIES.items():
        lines.append(f"    voltage_map (\"{pin}\", {vdd if high else 0:g});")

    lines += ["", "    /* Table templates */"]
    lines += _template_lines("lu_table_template", grid.delay_template,
                             ("input_net_transition", "total_output_net_capacitance"), grid.points)
    lines += _template_lines("power_lut_template", grid.power_template,
                             ("input_transition_time", "total_output_net_capacitance"),
                             grid.points)
    lines += _template_lines("power_lut_template", grid.input_power_template,
                             ("input_transition_time",), grid.points)
    for name, size in sorted(constraint_sizes(cells or [])):
        variables = ("related_pin_transition", "constrained_pin_transition")[:len(size)]
        lines += _constraint_template_lines(name, variables, size)
    return lines


def constraint_sizes(cells):
    """{(template name, index lengths)} of the constraint tables of the cells."""
    return {(constraint_template(entry),
             tuple(len(entry[key]) for key in ("index_1", "index_2") if key in entry))
            for cell in cells for entry in cell.get("constraints", [])}


def _constraint_template_lines(name, variables, size):
    lines = [f"    lu_table_template (\"{name}\") {{"]
    for position, variable in enumerate(variables, start=1):
        lines.append(f"        variable_{position} : {variable};")
    for position, count in enumerate(size, start=1):
        points = ", ".join(str(point) for point in range(1, count + 1))
        lines.append(f"        index_{position} (\"{points}\");")
    return lines + ["    }"]


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def _values_lines(group, template, indexes, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{group} (\"{template}\") {{"]
    for position, index in enumerate(indexes, start=1):
        lines.append(f"{pad}    index_{position} (\"{', '.join(map(number, index))}\");")
    texts = [f"\"{', '.join(map(number, row))}\"" for row in rows]
    start = f"{pad}    values ("
    for position, text in enumerate(texts):
        lead = start if position == 0 else " " * len(start)
        tail = ");" if position == len(texts) - 1 else ", \\"
        lines.append(f"{lead}{text}{tail}")
    return lines + [f"{pad}}}"]


def footprint(name):
    """Cell name without its drive strength (pa15t__inv_2 to pa15t__inv)."""
    stem, _, drive = name.rpartition("_")
    return stem if stem and drive.isdigit() else name


def _pg_pin_lines():
    lines = []
    for pin, (kind, bias, _) in SUPPLIES.items():
        lines.append(f"        pg_pin (\"{pin}\") {{")
        lines.append(f"            pg_type      : \"{kind}\";")
        lines.append(f"            voltage_name : \"{pin}\";")
        if bias:
            lines.append(f"            related_bias_pin : \"{bias}\";")
        else:
            lines.append("            physical_connection : \"device_layer\";")
        lines.append("        }")
    return lines


def _leakage_lines(states):
    lines = []
    for state in states:
        lines.append("        leakage_power () {")
        if state["when"]:
            lines.append(f"            when  : \"{state['when']}\";")
        lines.append(f"            value : {number(state['value'])};")
        lines.append("        }")
    return lines


def _input_lines(cell, name, grid):
    pin = cell["pins"][name]
    lines = [f"        pin (\"{name}\") {{",
             "            direction          : \"input\";",
             f"            capacitance        : {number(worst_capacitance(pin))};",
             f"            rise_capacitance   : {number(pin['rise_capacitance'])};",
             f"            fall_capacitance   : {number(pin['fall_capacitance'])};",
             f"            max_transition     : {number(pin['max_transition'])};",
             f"            related_power_pin  : \"{POWER_PIN}\";",
             f"            related_ground_pin : \"{GROUND_PIN}\";"]
    if "latch" in cell:
        clock = "true" if cell["latch"]["enable"] == name else "false"
        lines.insert(2, f"            clock              : \"{clock}\";")
    power = cell["input_power"].get(name)
    if power:
        lines.append("            internal_power () {")
        for table in POWER_TABLES:
            lines += _values_lines(table, grid.input_power_template, [cell["slew_index"]],
                                   [power[table]], 16)
        lines.append("            }")
    for entry in cell.get("constraints", []):
        if entry["pin"] == name:
            lines += _constraint_lines(cell, entry)
    return lines + ["        }"]


def _constraint_lines(cell, entry):
    lines = ["            timing () {",
             f"                related_pin  : \"{entry['related_pin']}\";",
             f"                timing_type  : \"{entry['timing_type']}\";"]
    if entry["timing_type"] == "min_pulse_width":
        lines.insert(1, f"                related_output_pin : \"{outputs_of(cell)[0]}\";")
    indexes = [entry[key] for key in ("index_1", "index_2") if key in entry]
    for table in ("rise_constraint", "fall_constraint"):
        if table in entry:
            rows = entry[table] if len(indexes) == 2 else [entry[table]]
            lines += _values_lines(table, constraint_template(entry), indexes, rows, 16)
    return lines + ["            }"]


def _output_lines(cell, name, grid):
    pin = cell["pins"][name]
    arcs = [arc for arc in cell["arcs"] if arc["pin"] == name]
    indexes = [cell["slew_index"], cell["load_index"]]
    lines = [f"        pin (\"{name}\") {{",
             "            direction          : \"output\";",
             f"            function           : \"{pin['function']}\";",
             f"            max_capacitance    : {number(pin['max_capacitance'])};"]
    transition = worst_transition(arcs, name)
    if transition is not None:
        lines.append(f"            max_transition     : {number(transition)};")
    lines += [f"            related_power_pin  : \"{POWER_PIN}\";",
              f"            related_ground_pin : \"{GROUND_PIN}\";"]

    for arc in sorted(arcs, key=lambda arc: arc["related_pin"]):
        lines += ["            internal_power () {",
                  f"                related_pin : \"{arc['related_pin']}\";"]
        for table in POWER_TABLES:
            lines += _values_lines(table, grid.power_template, indexes, arc[table], 16)
        lines.append("            }")

    for arc in sorted(arcs, key=lambda arc: arc["related_pin"]):
        lines += ["            timing () {",
                  f"                related_pin  : \"{arc['related_pin']}\";",
                  f"                timing_sense : \"{arc['timing_sense']}\";",
                  f"                timing_type  : \"{arc['timing_type']}\";"]
        for table in DELAY_TABLES:
            lines += _values_lines(table, grid.delay_template, indexes, arc[table], 16)
        lines.append("            }")
    return lines + ["        }"]


def _cell_lines(cell, grid):
    name = cell["cell"]
    lines = ["",
             f"    cell (\"{name}\") {{",
             f"        area               : {number(cell['area'])};",
             f"        cell_footprint     : \"{footprint(name)}\";",
             f"        cell_leakage_power : {number(worst_leakage(cell['leakage']))};"]

    # Cells with no signal pin (taps, fillers) are placed by the flow, not chosen by synthesis
    if not cell["pins"]:
        lines += ["        dont_touch         : true;",
                  "        dont_use           : true;"]

    if "latch" in cell:
        latch = cell["latch"]
        lines += [f"        latch (\"{latch['state']}\", \"{latch['state_n']}\") {{",
                  f"            enable  : \"{latch['enable']}\";",
                  f"            data_in : \"{latch['data_in']}\";",
                  "        }"]
    lines += _pg_pin_lines()
    lines += _leakage_lines(cell["leakage"])
    for pin in inputs_of(cell):
        lines += _input_lines(cell, pin, grid)
    for pin in outputs_of(cell):
        lines += _output_lines(cell, pin, grid)
    return lines + ["    }"]


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def _same_corner(cell, corner, where):
    for key in CORNER_KEYS:
        stated, wanted = cell["corner"][key], corner[key]
        same = (stated == wanted if isinstance(wanted, str)
                else math.isclose(stated, wanted, rel_tol=1e-9, abs_tol=1e-9))
        if not same:
            raise PasizeError(f"{where}: key 'corner.{key}' = {stated!r} is not the "
                              f"{corner['name']} corner's {wanted!r}")


def liberty_text(library, corner, cells, grid, source="the characterised tables"):
    """Whole Liberty library of one corner, cells in the order given."""
    check_corner(corner, f"library {library}")
    names = set()
    for cell in cells:
        where = where_of(cell)
        check_cell(cell, grid, where)
        if "area" not in cell:
            raise PasizeError(f"{where}: missing key 'area'")
        _same_corner(cell, corner, where)
        if cell["cell"] in names:
            raise PasizeError(f"{where}: cell {cell['cell']} is given twice")
        names.add(cell["cell"])

    lines = _header_lines(library, corner, source, grid, cells)
    for cell in cells:
        lines += _cell_lines(cell, grid)
    lines.append("}")
    return "\n".join(lines) + "\n"
