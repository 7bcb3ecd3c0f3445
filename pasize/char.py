# ==============================================================================
# char.py    characterisation of extracted cells in ngspice
# ==============================================================================

import json
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from pasize import ROOT, PasizeError
from pasize.config import load_toml, number, read_text, relative, section, write_atomic
from pasize.liberty import Grid, load_corners as read_corners
from pasize.logic import Expression, arcs as find_arcs, quiet_states, states, when
from pasize.spice import control, header, parse_blocks, require, run_all, write_block

LIMITS_PATH   = ROOT / "signoff" / "pa15t.limits.toml"
SETTINGS_PATH = ROOT / "char" / "pa15t.toml"
FORMAT        = "pasize-char-1"
POWER_PORTS   = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
LEAD_NS       = 0.05


# ------------------------------------------------------------------------------
# Corners and settings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str


def load_corners(path=LIMITS_PATH):
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                   entry["lib"][0]) for entry in read_corners(path)]


def pick_corners(names, path=LIMITS_PATH):
    if not names or len(set(names)) != len(names):
        raise PasizeError(f"corners {', '.join(names) or '(none)'} must be given once each")
    corners = {corner.name: corner for corner in load_corners(path)}
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise PasizeError(f"unknown corner {', '.join(unknown)} (known: {', '.join(corners)})")
    return [corners[name] for name in names]


@dataclass
class Settings:
    path: object
    table: dict

    def get(self, *keys, minimum=None):
        table = self.table
        for key in keys[:-1]:
            table = section(table, key, self.path)
        return number(table, keys[-1], f"{self.path} [{'.'.join(keys[:-1])}]", minimum)

    def by_corner(self, *keys, corner):
        return self.get(*keys, corner.name, minimum=0)

    @property
    def points(self):
        points = self.get("index", "points", minimum=2)
        if points != int(points):
            raise PasizeError(f"{self.path}: key 'index.points' must be a whole number")
        return int(points)

    def slew_index(self, corner):
        return geometric(self.get("index", "slew_min_ns", minimum=1e-6),
                         self.by_corner("index", "slew_max_ns", corner=corner), self.points)

    def load_index(self, drive):
        return geometric(self.get("index", "load_min_pf", minimum=1e-7),
                         self.get("index", "load_max_pf", minimum=1e-6) * drive / 2, self.points)

    def entry(self, key):
        """An index entry of the capacitance runs, inside the index."""
        value = self.get("capacitance", key, minimum=0)
        if value != int(value) or value >= self.points:
            raise PasizeError(f"{self.path}: key 'capacitance.{key}' = {value:g} must be a whole "
                              f"index entry under {self.points}")
        return int(value)

    def threshold(self, key):
        return self.get("thresholds", key, minimum=0) / 100

    def grid(self):
        """The index length and thresholds that the Liberty header states."""
        return Grid(self.points, *(self.get("thresholds", key, minimum=0)
                                   for key in ("delay_pct", "slew_low_pct", "slew_high_pct")))


def load_settings(path=SETTINGS_PATH):
    return Settings(path, load_toml(path))


def geometric(low, high, count):
    """count values from low to high in equal ratios, to 7 significant digits."""
    if high <= low:
        raise PasizeError(f"index from {low} to {high} does not rise")
    ratio = (high / low) ** (1 / (count - 1))
    return [float(f"{low * ratio ** step:.7g}") for step in range(count)]


# ------------------------------------------------------------------------------
# Cells and netlists
# ------------------------------------------------------------------------------

@dataclass
class Cell:
    """What characterisation needs of a cell: netlist, pins and functions."""
    name: str
    netlist: Path
    inputs: list
    functions: dict
    drive: int
    kit: str = "sky130A"
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    wiring: dict = field(default_factory=dict)

    @property
    def outputs(self):
        return list(self.functions)


DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$",
                    re.IGNORECASE)


def read_netlist(cell):
    """Ports, transistors and wiring capacitance of the extracted subcircuit."""
    path = Path(cell.netlist)
    if not path.is_file():
        raise PasizeError(f"{path}: extracted netlist not found (run 'signoff extract' first)")
    inside = False
    for number_, raw in enumerate(read_text(path).splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell.name
            if inside:
                cell.ports = words[2:]
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        device = DEVICE.match(line)
        if device:
            drain, gate, source, _, model, rest = device.groups()
            width = re.search(r"\bw=(\S+)", rest)
            if not width:
                raise PasizeError(f"{path}: line {number_}: device without w=")
            kind = "p" if "pfet" in model else "n"
            microns = spice_number(width.group(1), f"{path}: line {number_}", scale=1e-6)
            cell.devices.append((kind, drain, gate, source, microns))
        elif words[0][0] in "Cc" and len(words) >= 4:
            for net in words[1:3]:
                cell.wiring[net] = cell.wiring.get(net, 0.0) + spice_number(
                    words[3], f"{path}: line {number_}")
    if not cell.ports:
        raise PasizeError(f"{path}: no subcircuit '{cell.name}'")
    for pin in cell.inputs + cell.outputs:
        if pin not in cell.ports:
            raise PasizeError(f"{path}: subcircuit '{cell.name}' has no port {pin}")
    for port in cell.ports:
        if port not in POWER_PORTS and port not in cell.inputs + cell.outputs:
            raise PasizeError(f"{path}: port {port} of '{cell.name}' is neither a supply nor a pin")
    return cell


SUFFIX = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))


def spice_number(text, where, scale=1.0):
    """A SPICE number with its scale suffix; a plain number is taken in units of scale."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise PasizeError(f"{where}: cannot read the number {text!r}")
    value, unit = float(match.group(1)), match.group(2).lower()
    if not unit:
        return value
    for suffix, factor in SUFFIX:
        if unit.startswith(suffix):
            return value * factor / scale
    raise PasizeError(f"{where}: unknown scale {match.group(2)!r} in {text!r}")


def drive_of(name):
    match = re.search(r"_(\d+)$", name)
    if not match:
        raise PasizeError(f"cell '{name}' has no drive suffix (_1, _2, ...)")
    return int(match.group(1))


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def net_tau_ns(cell, net, load_pf, settings, corner):
    """An upper RC estimate of one driven net, from the devices on it.

    The net carries the junctions of the devices on it, the gates of the
    devices that it drives, its extracted wiring and, on an output, the load.
    """
    width = {"n": 0.0, "p": 0.0}
    gates = 0.0
    for kind, drain, gate, source, size in cell.devices:
        if net in (drain, source):
            width[kind] += size
        if gate == net:
            gates += size
    width = {kind: max(value, 0.42) for kind, value in width.items()}
    per_um = settings.get("window", "junction_ff_per_um", minimum=0) * 1e-3
    self_pf = per_um * (sum(width.values()) + gates) + cell.wiring.get(net, 0.0) * 1e12
    resistance = max(settings.by_corner("window", "r_n_kohm_um", corner=corner) / width["n"],
                     settings.by_corner("window", "r_p_kohm_um", corner=corner) / width["p"])
    return resistance * ((load_pf if net in cell.outputs else 0.0) + self_pf)


def edge_tau_ns(cell, load_pf, settings, corner):
    """The slowest output edge, which sets the time step."""
    return max([net_tau_ns(cell, output, load_pf, settings, corner)
                for output in cell.outputs], default=0.0)


def path_tau_ns(cell, start, load_pf, settings, corner, end=None):
    """The largest sum of net estimates along a path from start, each step
    from a gate to its drain or source, or across a channel from drain to
    source, as a series stack passes an edge from its inner node on.

    The path ends at the net end, or anywhere where end is None. A net
    already on the path is not entered again, so loops in storage cells end.
    """
    fanout = {}
    for _, drain, gate, source, _ in cell.devices:
        for net in (drain, source):
            if net not in POWER_PORTS and net != gate:
                fanout.setdefault(gate, set()).add(net)
        if drain not in POWER_PORTS and source not in POWER_PORTS:
            fanout.setdefault(drain, set()).add(source)
            fanout.setdefault(source, set()).add(drain)

    def longest(net, path):
        if net == end:
            return 0.0
        best = 0.0 if end is None else None
        for following in sorted(fanout.get(net, ())):
            if following in path:
                continue
            rest = longest(following, path | {following})
            if rest is not None:
                total = net_tau_ns(cell, following, load_pf, settings, corner) + rest
                best = total if best is None else max(best, total)
        return best

    return longest(start, {start}) or 0.0


def half_window_ns(ramp_ns, tau_ns, settings, corner, factor):
    intrinsic = settings.by_corner("window", "intrinsic_ns", corner=corner)
    return factor * (ramp_ns + intrinsic + settings.get("window", "settle_tau") * tau_ns)


def settled(value, target, vdd, settings):
    return abs(value - target) <= settings.get("window", "settle_pct") / 100 * vdd


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

@dataclass
class Point:
    """One transient: the switched input, resting levels, load, window and measures."""
    name: str
    switched: str
    levels: dict
    load_pf: float
    ramp_ns: float
    half_ns: float
    step_ns: float
    measures: list
    meta: dict

    @property
    def t1_ns(self):
        return LEAD_NS + self.half_ns

    @property
    def stop_ns(self):
        return self.t1_ns + self.half_ns

    def state(self, switched_level):
        """Input state at rest, with the switched input at the given level."""
        return {**self.levels, self.switched: switched_level}

    def commands(self, cell, vdd):
        """Sources and loads set by alter, which needs no reset, then the transient."""
        lines = [f"alter cload_{output} = {self.load_pf * 1e-12:.6g}" for output in cell.outputs]
        times = [0.0, LEAD_NS, LEAD_NS + self.ramp_ns, self.t1_ns, self.t1_ns + self.ramp_ns]
        for name in cell.inputs:
            rest = self.levels[name] * vdd
            values = ([rest, rest, vdd, vdd, rest] if name == self.switched
                      else [rest] * len(times))
            pairs = " ".join(f"{time * 1e-9:.6g} {value:.6g}" for time, value in zip(times, values))
            lines.append(f"alter @vin_{name}[pwl] = [ {pairs} ]")

        # The run goes a little past the last measure, which "find at" needs
        stop = self.stop_ns * 1.01 + self.step_ns
        lines.append(f"tran {self.step_ns:.4g}n {stop:.6g}n 0 {self.step_ns:.4g}n")
        return lines + write_block(self.name, self.measures)


def make_point(name, cell, switched, side, slew, load, settings, corner, factor, measures_of,
               meta, end=None):
    low, high = settings.threshold("slew_low_pct"), settings.threshold("slew_high_pct")
    ramp = slew / (high - low)
    chain = path_tau_ns(cell, switched, load, settings, corner, end)
    half = half_window_ns(ramp, chain, settings, corner, factor)
    levels = {**dict(side), switched: 0}
    edge = edge_tau_ns(cell, load, settings, corner)
    step = max(1e-4, min(ramp, edge or ramp) / 20)
    point = Point(name, switched, levels, load, ramp, half, step, [], dict(meta, slew=slew))
    point.measures = measures_of(point)
    return point


def supply_measures(point):
    """Supply charge of each half and the supply current where each half ends."""
    return [f"meas tran q1 integ i(vvpwr) from=0 to={point.t1_ns:.6g}n",
            f"meas tran q2 integ i(vvpwr) from={point.t1_ns:.6g}n to={point.stop_ns:.6g}n",
            f"meas tran i1 find i(vvpwr) at={point.t1_ns:.6g}n",
            f"meas tran i2 find i(vvpwr) at={point.stop_ns:.6g}n"]


def half_energies(point, values, vdd, leakage, settings):
    """Supply energy of each half in pJ less the DC leakage of the states it passes.

    None where the supply current at the ends of the halves is still far from
    the leakage: a later stage is still switching, and the tail would be lost.
    """
    before, after = leakage(point.state(0)), leakage(point.state(1))
    middle1 = LEAD_NS + point.ramp_ns / 2
    middle2 = point.t1_ns + point.ramp_ns / 2
    leak1 = (before * middle1 + after * (point.t1_ns - middle1)) * 1e-9
    leak2 = (after * (middle2 - point.t1_ns) + before * (point.stop_ns - middle2)) * 1e-9
    energies = ((-values["q1"] - leak1) * vdd * 1e12, (-values["q2"] - leak2) * vdd * 1e12)
    tails = (abs(-values["i1"] - after) + abs(-values["i2"] - before)) * point.half_ns * vdd * 1e3
    share = settings.get("window", "tail_pct") / 100
    floor = settings.get("window", "tail_floor_fj") * 1e-3
    if tails > share * (abs(energies[0]) + abs(energies[1])) + floor:
        return None
    return energies


def edge_measures(prefix, node, rising, source_edge, vdd, settings, after_ns):
    """Delay from the input's 50% crossing to the output's, and the 20-80% slew."""
    low, high = settings.threshold("slew_low_pct"), settings.threshold("slew_high_pct")
    middle = settings.threshold("delay_pct") * vdd
    edge = "rise" if rising else "fall"
    lower, upper = (low * vdd, high * vdd) if rising else (high * vdd, low * vdd)
    delay = f" td={after_ns:.6g}n" if after_ns else ""
    return [f"meas tran {prefix}_delay trig v({source_edge[0]}) val={middle:.6g}{delay} "
            f"{source_edge[1]}=1 targ v({node}) val={middle:.6g}{delay} {edge}=1",
            f"meas tran {prefix}_slew trig v({node}) val={lower:.6g}{delay} {edge}=1 "
            f"targ v({node}) val={upper:.6g}{delay} {edge}=1"]


# ------------------------------------------------------------------------------
# Point sets
# ------------------------------------------------------------------------------

def arc_points(cell, arc, corner, settings, factor=1.0):
    """Every side case of one arc at every slew and load."""
    vdd = corner.vdd
    node, source = f"out_{arc.pin}", f"in_{arc.related}"
    loads = settings.load_index(cell.drive)
    points = []
    for case_index, case in enumerate(arc.cases):
        first = case.rises_with_input
        for row, slew in enumerate(settings.slew_index(corner)):
            for column, load in enumerate(loads):
                def measures_of(point, first=first):
                    t1 = point.t1_ns
                    return (edge_measures("e1", node, first, (source, "rise"), vdd, settings, 0)
                            + edge_measures("e2", node, not first, (source, "fall"), vdd,
                                            settings, t1)
                            + supply_measures(point)
                            + [f"meas tran e1_end find v({node}) at={t1:.6g}n",
                               f"meas tran e2_end find v({node}) at={point.stop_ns:.6g}n"])
                points.append(make_point(f"c{case_index}_s{row}_l{column}", cell, arc.related,
                                         case.side, slew, load, settings, corner, factor,
                                         measures_of,
                                         {"kind": "arc", "row": row, "column": column,
                                          "first_rises": first}, arc.pin))
    return points


def capacitance_points(cell, pin, corner, settings, factor=1.0):
    """Charge drawn through the pin for each side case, at one slew and load."""
    slew = settings.slew_index(corner)[settings.entry("slew_entry")]
    load = settings.load_index(cell.drive)[settings.entry("load_entry")]
    points = []
    for index, side in enumerate(sensitising(cell, pin)):
        expected = {output: [Expression(text, cell.inputs)({**dict(side), pin: level})
                             for level in (1, 0)] for output, text in cell.functions.items()}

        def measures_of(point):
            t1 = point.t1_ns
            lines = [f"meas tran qr integ i(vin_{pin}) from=0 to={t1:.6g}n",
                     f"meas tran qf integ i(vin_{pin}) from={t1:.6g}n to={point.stop_ns:.6g}n"]
            for output in cell.outputs:
                lines += [f"meas tran end1_{output.lower()} find v(out_{output}) at={t1:.6g}n",
                          f"meas tran end2_{output.lower()} find v(out_{output}) "
                          f"at={point.stop_ns:.6g}n"]
            return lines
        points.append(make_point(f"cap_{pin}_{index}", cell, pin, side, slew, load, settings,
                                 corner, factor, measures_of,
                                 {"kind": "capacitance", "pin": pin, "expected": expected}))
    return points


def input_energy_points(cell, pin, corner, settings, factor=1.0):
    """Supply energy of an input that toggles no output, at every slew.

    The inner nodes still switch, so the window is sized as for the outputs
    and the supply current is checked for settling.
    """
    quiet = quiet_states(cell.inputs, cell.functions, pin)
    if not quiet:
        return []
    load = settings.load_index(cell.drive)[0]
    return [make_point(f"quiet_{pin}_s{row}", cell, pin, quiet[0], slew, load, settings, corner,
                       factor, supply_measures, {"kind": "input_energy", "pin": pin, "row": row})
            for row, slew in enumerate(settings.slew_index(corner))]


def sensitising(cell, pin):
    """Side states under which the pin toggles an output, else one quiet state."""
    cases = []
    for arc in find_arcs(cell.inputs, cell.functions):
        if arc.related == pin:
            cases += [case.side for case in arc.cases if case.side not in cases]
    return cases or quiet_states(cell.inputs, cell.functions, pin)[:1]


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

@dataclass
class Job:
    """One ngspice process: a deck of points in its own folder."""
    cell: Cell
    corner: Corner
    group: str
    folder: Path
    points: list
    leakage: bool = False
    retry: bool = False

    @property
    def deck_name(self):
        return f"{self.group}_retry" if self.retry else self.group

    def text(self):
        title = f"{self.cell.name} {self.group} at {self.corner.name}"
        lines = header(title, self.cell.kit, self.corner.process, self.corner.temp,
                       self.cell.netlist)
        lines += circuit(self.cell, self.corner)
        commands = []
        if self.leakage:
            commands += leakage_commands(self.cell, self.corner.vdd)
        for point in self.points:
            commands += point.commands(self.cell, self.corner.vdd)
        return "\n".join(lines + control(commands))

    def spec(self):
        return (self.folder, self.deck_name, self.text())


def circuit(cell, corner):
    """Supplies, input sources, the cell and its loads, all set later by alter."""
    lines = [f"vvpwr vpwr 0 {corner.vdd:g}"]
    for name in cell.inputs:
        lines.append(f"vin_{name} in_{name} 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)")
    nodes = [POWER_PORTS.get(port) or (f"in_{port}" if port in cell.inputs else f"out_{port}")
             for port in cell.ports]
    lines.append(f"xdut {' '.join(nodes)} {cell.name}")
    lines += [f"cload_{output} out_{output} 0 1f" for output in cell.outputs]
    return lines


def leakage_commands(cell, vdd):
    lines = []
    for index, state in enumerate(states(cell.inputs)):
        for name, value in state.items():
            level = value * vdd
            lines.append(f"alter @vin_{name}[pwl] = [ 0 {level:g} 1e-9 {level:g} 2e-9 {level:g} "
                         f"3e-9 {level:g} 4e-9 {level:g} ]")
        lines += ["op", "let leak = -i(vvpwr)"]
        lines += write_block(f"leak_{index}", ["print leak"])
    return lines


def cell_jobs(cell, corner, settings, work, factor=1.0, only=None):
    """The arc decks and the pin and leakage deck of one cell at one corner."""
    jobs = []
    for arc in find_arcs(cell.inputs, cell.functions):
        group = f"arc_{arc.related}_{arc.pin}"
        jobs.append(Job(cell, corner, group, work / group,
                        arc_points(cell, arc, corner, settings, factor)))

    # Pin charge, quiet input energy and leakage share one process, because
    # loading the models costs more than their few runs
    points = []
    for pin in cell.inputs:
        points += (capacitance_points(cell, pin, corner, settings, factor)
                   + input_energy_points(cell, pin, corner, settings, factor))
    jobs.append(Job(cell, corner, "pins", work / "pins", points, leakage=only is None))
    if only is not None:
        for job in jobs:
            job.points = [point for point in job.points if point.name in only.get(job.group, ())]
            job.retry = True
        jobs = [job for job in jobs if job.points]
    return jobs


# ------------------------------------------------------------------------------
# Point results
# ------------------------------------------------------------------------------

def point_result(point, values, corner, settings, leakage):
    """Figures of one point, or None where a measure failed or a node moved on."""
    if values is None or any(value is None for value in values.values()):
        return None
    needed = [line.split()[2] for line in point.measures]
    if any(name not in values for name in needed):
        return None
    vdd = corner.vdd
    kind = point.meta["kind"]
    if kind == "arc":
        first = point.meta["first_rises"]
        if not (settled(values["e1_end"], vdd if first else 0.0, vdd, settings)
                and settled(values["e2_end"], 0.0 if first else vdd, vdd, settings)):
            return None
        energy = half_energies(point, values, vdd, leakage, settings)
        if energy is None:
            return None
        load_energy = point.load_pf * vdd * vdd
        result = {}
        for rising, prefix, joules in ((first, "e1", energy[0]), (not first, "e2", energy[1])):
            edge = "rise" if rising else "fall"
            result[f"cell_{edge}"] = values[f"{prefix}_delay"] * 1e9
            result[f"{edge}_transition"] = values[f"{prefix}_slew"] * 1e9
            result[f"{edge}_power"] = joules - (load_energy if rising else 0.0)
        return result
    if kind == "capacitance":
        for output, (high, low) in point.meta["expected"].items():
            key = output.lower()
            if not (settled(values[f"end1_{key}"], vdd * high, vdd, settings)
                    and settled(values[f"end2_{key}"], vdd * low, vdd, settings)):
                return None
        return {"rise_capacitance": abs(values["qr"]) / vdd * 1e12,
                "fall_capacitance": abs(values["qf"]) / vdd * 1e12}
    if kind == "input_energy":
        energy = half_energies(point, values, vdd, leakage, settings)
        if energy is None:
            return None
        return {"rise_power": energy[0], "fall_power": energy[1]}
    raise PasizeError(f"point '{point.name}' has an unknown kind {kind!r}")


def leakage_results(job, run):
    """Leakage of every input state, in nW, from the pin and leakage deck."""
    deck, status, log = run
    blocks = parse_blocks(deck, status, log)
    result = []
    for index, state in enumerate(states(job.cell.inputs)):
        (current,) = require(deck, blocks, f"leak_{index}", ["leak"])
        result.append({"when": when(state), "value": current * job.corner.vdd * 1e9 + 0.0})
    return result


def leakage_lookup(cell, corner, leakage):
    """Leakage current in amperes of a state given as a dict of input levels."""
    by_state = {state["when"]: state["value"] for state in leakage}

    def current(state):
        return by_state[when({name: state[name] for name in cell.inputs})] * 1e-9 / corner.vdd
    return current


def job_results(job, run, settings, leakage):
    """Point figures by group and name, and the names of unsettled points."""
    deck, status, log = run
    blocks = parse_blocks(deck, status, log)
    results, unsettled = {}, []
    for point in job.points:
        result = point_result(point, blocks.get(point.name), job.corner, settings, leakage)
        if result is None:
            unsettled.append(point.name)
        else:
            results[job.group, point.name] = result
    return results, unsettled


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def worst(table, row, column, value):
    """Keeps the larger value at a grid point."""
    if table[row][column] is None or value > table[row][column]:
        table[row][column] = value


def arc_tables(arc, job, results, size):
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
            "rise_power", "fall_power")
    tables = {key: [[None] * size for _ in range(size)] for key in keys}
    for point in job.points:
        for key in keys:
            worst(tables[key], point.meta["row"], point.meta["column"],
                  results[job.group, point.name][key])
    return {"related_pin": arc.related, "pin": arc.pin, "timing_sense": arc.sense,
            "timing_type": "combinational", **tables}


def cell_record(cell, corner, settings, jobs, results, leakage):
    """The JSON record of one cell at one corner."""
    slews = settings.slew_index(corner)
    loads = settings.load_index(cell.drive)
    pins, arcs_out, input_power = {}, [], {}
    by_group = {job.group: job for job in jobs}
    job = by_group["pins"]
    for pin in cell.inputs:
        capacitance = [results[job.group, point.name] for point in job.points
                       if point.meta["kind"] == "capacitance" and point.meta["pin"] == pin]
        pins[pin] = {"direction": "input",
                     "rise_capacitance": max(item["rise_capacitance"] for item in capacitance),
                     "fall_capacitance": max(item["fall_capacitance"] for item in capacitance),
                     "max_transition": slews[-1]}
        quiet = [point for point in job.points
                 if point.meta["kind"] == "input_energy" and point.meta["pin"] == pin]
        if quiet:
            input_power[pin] = {key: [results[job.group, point.name][key] for point in quiet]
                                for key in ("rise_power", "fall_power")}
    for output, function in cell.functions.items():
        pins[output] = {"direction": "output", "function": function, "max_capacitance": loads[-1]}
    for arc in find_arcs(cell.inputs, cell.functions):
        job = by_group[f"arc_{arc.related}_{arc.pin}"]
        arcs_out.append(arc_tables(arc, job, results, len(slews)))
    return {"format": FORMAT,
            "cell": cell.name,
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                       "temp": corner.temp},
            "netlist": relative(cell.netlist),
            "slew_index": slews,
            "load_index": loads,
            "pins": pins,
            "leakage": leakage,
            "arcs": arcs_out,
            "input_power": input_power,
            "decks": sorted(relative(job.folder / f"{job.deck_name}.sp") for job in jobs)}


def check_record(record, path, closure=True):
    """Every table is full, and every output slew lies inside the input index."""
    slews = record["slew_index"]
    for arc in record["arcs"]:
        for key, table in arc.items():
            if not isinstance(table, list):
                continue
            for row, values in enumerate(table):
                for column, value in enumerate(values):
                    if value is None:
                        raise PasizeError(f"{path}: {arc['related_pin']} to {arc['pin']} "
                                          f"{key} has no value at slew {row}, load {column}")
        for key in ("rise_transition", "fall_transition") if closure else ():
            largest = max(max(values) for values in arc[key])
            if largest > slews[-1]:
                raise PasizeError(f"{path}: {arc['related_pin']} to {arc['pin']} {key} reaches "
                                  f"{largest:.4g} ns, past the largest input slew {slews[-1]} ns")
    return record


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def characterise(cells, corners, out, settings=None, workers=None, closure=True):
    """Characterises every cell at every corner and writes one JSON file each."""
    settings = settings or load_settings()
    out = Path(out)
    names = [corner.name for corner in corners]
    if not corners or len(set(names)) != len(names):
        raise PasizeError(f"corners {', '.join(names) or '(none)'} must be given once each")
    plans = []
    for corner in corners:
        for cell in cells:
            work = out / "char" / corner.name / "work" / cell.name
            shutil.rmtree(work, ignore_errors=True)
            plans.append((cell, corner, work, cell_jobs(cell, corner, settings, work)))

    # Longest decks first, so that a large cell does not start last
    jobs = sorted((job for _, _, _, jobs_ in plans for job in jobs_),
                  key=lambda job: -sum(point.stop_ns / point.step_ns for point in job.points))
    runs = dict(zip(map(id, jobs), run_all([job.spec() for job in jobs], workers)))

    # First pass, with leakage first because the energies subtract it
    leakages, results, retry = {}, {}, {}
    for cell, corner, work, jobs_ in plans:
        pins = next(job for job in jobs_ if job.group == "pins")
        leakages[cell.name, corner.name] = leakage_results(pins, runs[id(pins)])
        lookup = leakage_lookup(cell, corner, leakages[cell.name, corner.name])
        for job in jobs_:
            values, unsettled = job_results(job, runs[id(job)], settings, lookup)
            results.setdefault((cell.name, corner.name), {}).update(values)
            if unsettled:
                retry.setdefault((cell.name, corner.name), {})[job.group] = unsettled

    # One retry with wider windows
    factor = settings.get("window", "retry_factor", minimum=1)
    retry_jobs = []
    for cell, corner, work, _ in plans:
        if (cell.name, corner.name) in retry:
            retry_jobs += cell_jobs(cell, corner, settings, work, factor,
                                    retry[cell.name, corner.name])
    retry_runs = run_all([job.spec() for job in retry_jobs], workers) if retry_jobs else []
    for job, run in zip(retry_jobs, retry_runs):
        lookup = leakage_lookup(job.cell, job.corner, leakages[job.cell.name, job.corner.name])
        values, unsettled = job_results(job, run, settings, lookup)
        if unsettled:
            raise PasizeError(f"{run[0]}: no settled result for {', '.join(unsettled)} "
                              f"even with the wider window")
        results[job.cell.name, job.corner.name].update(values)

    # Records
    written = []
    for cell, corner, work, jobs_ in plans:
        record = cell_record(cell, corner, settings, jobs_, results[cell.name, corner.name],
                             leakages[cell.name, corner.name])
        path = out / "char" / corner.name / f"{cell.name}.json"
        check_record(record, path, closure)
        write_atomic(path, json.dumps(record, indent=1) + "\n")
        written.append(path)
    return written


def topology_cell(name, template, build, kit=None):
    """The characterisation view of a pa15t cell from its topology."""
    from pasize.topology import topology as find_topology

    topology = find_topology(name, template)
    full = template.full_name(topology.name)
    inputs = [port for port, direction in topology.ports
              if direction == "INPUT" and port not in POWER_PORTS]
    outputs = [port for port, direction in topology.ports if direction == "OUTPUT"]
    functions = topology.function if isinstance(topology.function, dict) else (
        {outputs[0]: topology.function} if outputs else {})
    if sorted(functions) != sorted(outputs):
        raise PasizeError(f"cell '{full}': functions {sorted(functions)} do not match the "
                          f"outputs {outputs}")
    cell = Cell(full, Path(build) / "extracted" / f"{full}.spice", inputs, functions,
                drive_of(full), kit or template.kit)
    return read_netlist(cell)
