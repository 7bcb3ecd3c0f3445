# ==============================================================================
# char.py    characterisation of extracted cells in ngspice
# ==============================================================================

import json
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from pasize import ROOT, PasizeError
from pasize.config import load_toml, number, relative, section, whole, write_atomic
from pasize.liberty import Grid, load_corners as read_corners
from pasize.logic import Arc, Case, Expression, arcs as find_arcs, quiet_states, states, when
from pasize.spice import (POWER_PORTS, control, header, parse_blocks, read_subckt, require,
                          run_all, write_block)

LIMITS_PATH   = ROOT / "signoff" / "pa15t.limits.toml"
SETTINGS_PATH = ROOT / "char" / "pa15t.toml"
FORMAT        = "pasize-char-1"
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

    def get(self, *keys, minimum=None, kind=number):
        """The number under the path of keys; kind=whole asks for a whole one."""
        table = self.table
        for key in keys[:-1]:
            table = section(table, key, self.path)
        return kind(table, keys[-1], f"{self.path} [{'.'.join(keys[:-1])}]", minimum)

    def by_corner(self, *keys, corner):
        return self.get(*keys, corner.name, minimum=0)

    @property
    def points(self):
        return self.get("index", "points", minimum=2, kind=whole)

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

    def constraint_entries(self):
        """Slew index entries of the setup and hold tables."""
        entries = section(self.table, "constraint", self.path).get("entries")
        if (not isinstance(entries, list) or len(entries) < 2
                or not all(isinstance(entry, int) and 0 <= entry < self.points for entry in entries)
                or entries != sorted(set(entries))):
            raise PasizeError(f"{self.path}: key 'constraint.entries' must list rising whole "
                              f"index entries under {self.points}, not {entries!r}")
        return entries

    def constraint_steps(self):
        return self.get("constraint", "steps", minimum=1, kind=whole)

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
    resistors: list = field(default_factory=list)
    wiring: dict = field(default_factory=dict)
    latch: dict = None

    @property
    def outputs(self):
        return list(self.functions)


# The kit's latches use special_nfet_01v8 devices beside the plain ones
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__(?:special_)?[np]fet\S*)\s+(.*)$",
                    re.IGNORECASE)
# The kit's conb_1 ties its outputs through generic poly resistors
RESISTOR = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_generic_\w+(\s.*)?$",
                      re.IGNORECASE)


def read_netlist(cell):
    """Ports, transistors and wiring capacitance of the extracted subcircuit."""
    path = Path(cell.netlist)
    if not path.is_file():
        raise PasizeError(f"{path}: extracted netlist not found (run 'signoff extract' first)")
    cell.ports, body = read_subckt(path, cell.name)
    for number_, words in body:
        line = " ".join(words)
        device = DEVICE.match(line)
        if device:
            drain, gate, source, _, model, rest = device.groups()
            width = re.search(r"\bw=(\S+)", rest)
            if not width:
                raise PasizeError(f"{path}: line {number_}: device without w=")
            kind = "p" if "pfet" in model else "n"
            microns = spice_number(width.group(1), f"{path}: line {number_}", scale=1e-6)
            cell.devices.append((kind, drain, gate, source, microns))
        elif RESISTOR.match(line):
            cell.resistors.append(RESISTOR.match(line).groups()[:2])
        elif words[0][0] in "Xx":
            raise PasizeError(f"{path}: line {number_}: '{words[0]}' is not a transistor of the "
                              f"kit's nfet or pfet models or a generic resistor, which the "
                              f"characterisation reads")
        elif words[0][0] in "Cc" and len(words) >= 4:
            for net in words[1:3]:
                cell.wiring[net] = cell.wiring.get(net, 0.0) + spice_number(
                    words[3], f"{path}: line {number_}")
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


def path_tau_ns(cell, start, load_pf, settings, corner, end=None, shortest=False):
    """The largest sum of net estimates along a path from start, each step
    from a gate to its drain or source, or across a channel from drain to
    source, as a series stack passes an edge from its inner node on.

    The path ends at the net end, or anywhere where end is None. A net
    already on the path is not entered again, so loops in storage cells end.
    With shortest, the least sum to end is taken instead. A generic resistor
    passes a path as a channel does; its resistance is not added, which is
    small beside a channel's for the kit's short poly links (conb_1's are
    0.045 um long and 0.48 um wide).
    """
    fanout = {}
    links = [(drain, source) for _, drain, _, source, _ in cell.devices] + cell.resistors
    for _, drain, gate, source, _ in cell.devices:
        for net in (drain, source):
            if net not in POWER_PORTS and net != gate:
                fanout.setdefault(gate, set()).add(net)
    for one, other in links:
        if one not in POWER_PORTS and other not in POWER_PORTS:
            fanout.setdefault(one, set()).add(other)
            fanout.setdefault(other, set()).add(one)

    def reach(net, path):
        if net == end:
            return 0.0
        best = 0.0 if end is None else None
        for following in sorted(fanout.get(net, ())):
            if following in path:
                continue
            rest = reach(following, path | {following})
            if rest is not None:
                total = net_tau_ns(cell, following, load_pf, settings, corner) + rest
                best = total if best is None else pick(best, total)
        return best

    pick = min if shortest and end is not None else max
    return reach(start, {start}) or 0.0


def window_tau_ns(cell, start, load_pf, settings, corner, end=None):
    """The RC estimate that sizes a window from an edge of start.

    A latch writes its storage nodes in parallel, and its loop only
    confirms what the write lines set, so its window follows the shortest
    path from the pin through a write line to the output. The longest path
    would run once round the loop and give windows about four times longer.
    """
    if cell.latch:
        return path_tau_ns(cell, start, load_pf, settings, corner, cell.outputs[0], True)
    return path_tau_ns(cell, start, load_pf, settings, corner, end)


def step_ns(cell, ramp_ns, load_pf, settings, corner):
    """Largest time step of a point: a twentieth of the faster of the input
    ramp and the output edge, and for a latch of the output edge alone.

    ngspice steps onto the corners of each ramp, so the ramp itself needs no
    finer step. Only the latch takes that rule, so that the tables of the
    combinational cells stay as they were characterised.
    """
    edge = edge_tau_ns(cell, load_pf, settings, corner)
    if cell.latch:
        return max(1e-4, (edge or ramp_ns) / 20)
    return max(1e-4, min(ramp_ns, edge or ramp_ns) / 20)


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
    """One transient: the switched input, resting levels, load, window and measures.

    A latch point names its input edges and its two energy windows itself,
    because it writes a known state before the edges that it measures.
    """
    name: str
    switched: str
    levels: dict
    load_pf: float
    ramp_ns: float
    half_ns: float
    step_ns: float
    measures: list
    meta: dict
    sources: dict = None
    windows: list = None

    @property
    def t1_ns(self):
        return self.energy_windows()[0][2]

    @property
    def stop_ns(self):
        return self.energy_windows()[1][2]

    def state(self, switched_level):
        """Input state at rest, with the switched input at the given level."""
        return {**self.levels, self.switched: switched_level}

    def edges(self):
        """Resting level and (start, ramp, level) edges of each input, in ns."""
        if self.sources is not None:
            return self.sources
        rest = self.levels[self.switched]
        t1 = LEAD_NS + self.half_ns
        edges = {name: (self.levels[name], []) for name in self.levels}
        edges[self.switched] = (rest, [(LEAD_NS, self.ramp_ns, 1 - rest),
                                       (t1, self.ramp_ns, rest)])
        return edges

    def energy_windows(self):
        """(start, edge middle, end, state before, state after) of each half."""
        if self.windows is not None:
            return self.windows
        rest = self.levels[self.switched]
        t1 = LEAD_NS + self.half_ns
        return [(0.0, LEAD_NS + self.ramp_ns / 2, t1, self.state(rest), self.state(1 - rest)),
                (t1, t1 + self.ramp_ns / 2, t1 + self.half_ns, self.state(1 - rest),
                 self.state(rest))]

    def commands(self, cell, vdd):
        """Sources and loads set by alter, which needs no reset, then the transient."""
        lines = [f"alter cload_{output} = {self.load_pf * 1e-12:.6g}" for output in cell.outputs]
        edges = self.edges()
        for name in cell.inputs:
            rest, moves = edges.get(name, (0, []))
            lines.append(f"alter @vin_{name}[pwl] = [ {pwl_text(rest, moves, vdd)} ]")

        # The run goes a little past the last measure, which "find at" needs
        stop = self.stop_ns * 1.01 + self.step_ns
        lines.append(f"tran {self.step_ns:.4g}n {stop:.6g}n 0 {self.step_ns:.4g}n")
        return lines + write_block(self.name, self.measures)

    def result(self, blocks, corner, settings, leakage):
        return point_result(self, blocks.get(self.name), corner, settings, leakage)


def pwl_text(rest, moves, vdd):
    """PWL pairs of an input that rests at a level and then makes its edges."""
    pairs, level = [(0.0, rest * vdd)], rest
    for start, ramp, new in moves:
        pairs += [(start, level * vdd), (start + ramp, new * vdd)]
        level = new
    return " ".join(f"{time * 1e-9:.6g} {value:.6g}" for time, value in pairs)


def make_point(name, cell, switched, side, slew, load, settings, corner, factor, measures_of,
               meta, end=None):
    low, high = settings.threshold("slew_low_pct"), settings.threshold("slew_high_pct")
    ramp = slew / (high - low)
    chain = window_tau_ns(cell, switched, load, settings, corner, end)
    half = half_window_ns(ramp, chain, settings, corner, factor)
    levels = {**dict(side), switched: 0}
    step = step_ns(cell, ramp, load, settings, corner)
    point = Point(name, switched, levels, load, ramp, half, step, [], dict(meta, slew=slew))
    point.measures = measures_of(point)
    return point


def supply_measures(point):
    """Supply charge of each half and the supply current where each half ends."""
    (start1, _, end1, _, _), (start2, _, end2, _, _) = point.energy_windows()
    return [f"meas tran q1 integ i(vvpwr) from={start1:.6g}n to={end1:.6g}n",
            f"meas tran q2 integ i(vvpwr) from={start2:.6g}n to={end2:.6g}n",
            f"meas tran i1 find i(vvpwr) at={end1:.6g}n",
            f"meas tran i2 find i(vvpwr) at={end2:.6g}n"]


def half_energies(point, values, vdd, leakage, settings):
    """Supply energy of each half in pJ less the DC leakage of the states it passes.

    None where the supply current at the ends of the halves is still far from
    the leakage: a later stage is still switching, and the tail would be lost.
    """
    energies, tails = [], 0.0
    for key, (start, middle, end, before, after) in zip("12", point.energy_windows()):
        held = (leakage(before) * (middle - start) + leakage(after) * (end - middle)) * 1e-9
        energies.append((-values[f"q{key}"] - held) * vdd * 1e12)
        tails += abs(-values[f"i{key}"] - leakage(after))
    tails *= point.half_ns * vdd * 1e3
    share = settings.get("window", "tail_pct") / 100
    floor = settings.get("window", "tail_floor_fj") * 1e-3
    if tails > share * (abs(energies[0]) + abs(energies[1])) + floor:
        return None
    return tuple(energies)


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
# Latch states
# ------------------------------------------------------------------------------

def operating_states(cell):
    """Input states whose leakage an operating point gives: a latch must be open."""
    every = states(cell.inputs)
    if not cell.latch:
        return every
    return [state for state in every if state[cell.latch["enable"]]]


def with_state(cell, state):
    """Input levels in pin order, and for a latch its output: the data where
    it is open, else the stored level that the state must name."""
    levels = {name: state[name] for name in cell.inputs}
    if not cell.latch:
        return levels
    output = cell.outputs[0]
    if output not in state and not levels[cell.latch["enable"]]:
        raise PasizeError(f"cell '{cell.name}': a closed latch state needs its stored level")
    stored = state.get(output, levels[cell.latch["data_in"]])
    return {**levels, output: stored}


def declare(points):
    """Vectors of the bisection searches, made before the first run, so that
    each lives in the constant plot and outlasts 'destroy all'."""
    names = list(dict.fromkeys(name for point in points for name in getattr(point, "vectors", ())))
    return [f"let {name} = 0" for name in names]


# ------------------------------------------------------------------------------
# Latch points
# ------------------------------------------------------------------------------

def quick_ramp(settings, corner):
    """The ramp of edges that only set up a state: the first slew of the index."""
    low, high = settings.threshold("slew_low_pct"), settings.threshold("slew_high_pct")
    return settings.slew_index(corner)[0] / (high - low)


def write_gap(cell, load, settings, corner, factor):
    """Time after a set-up edge for the nets that it moves to settle."""
    ramp = quick_ramp(settings, corner)
    tau = max(window_tau_ns(cell, pin, load, settings, corner) for pin in cell.inputs)
    return half_window_ns(ramp, tau, settings, corner, factor)


def gate_points(cell, corner, settings, factor=1.0):
    """GATE rising to Q at every slew and load: a write of 1 over a stored 0,
    then of 0 over a stored 1, each behind its own set-up edges."""
    vdd = corner.vdd
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.outputs[0]
    node, source = f"out_{output}", f"in_{enable}"
    low, high = settings.threshold("slew_low_pct"), settings.threshold("slew_high_pct")
    quick = quick_ramp(settings, corner)
    points = []
    for row, slew in enumerate(settings.slew_index(corner)):
        for column, load in enumerate(settings.load_index(cell.drive)):
            ramp = slew / (high - low)
            half = half_window_ns(ramp, window_tau_ns(cell, enable, load, settings, corner),
                                  settings, corner, factor)
            gap = write_gap(cell, load, settings, corner, factor)
            edge1 = LEAD_NS + 2 * gap
            t1 = edge1 + half
            edge2 = t1 + 2 * gap
            stop = edge2 + half
            sources = {enable: (1, [(LEAD_NS, quick, 0), (edge1, ramp, 1),
                                    (t1, quick, 0), (edge2, ramp, 1)]),
                       data: (0, [(LEAD_NS + gap, quick, 1), (t1 + gap, quick, 0)])}
            windows = [(edge1, edge1 + ramp / 2, t1,
                        {data: 1, enable: 0, output: 0}, {data: 1, enable: 1, output: 1}),
                       (edge2, edge2 + ramp / 2, stop,
                        {data: 0, enable: 0, output: 1}, {data: 0, enable: 1, output: 0})]
            step = step_ns(cell, ramp, load, settings, corner)
            point = Point(f"s{row}_l{column}", enable, {data: 0, enable: 1}, load, ramp, half,
                          step, [], {"kind": "arc", "row": row, "column": column,
                                     "first_rises": True, "slew": slew},
                          sources, windows)
            point.measures = (
                edge_measures("e1", node, True, (source, "rise"), vdd, settings, edge1)
                + edge_measures("e2", node, False, (source, "rise"), vdd, settings, edge2)
                + supply_measures(point)
                + [f"meas tran e1_end find v({node}) at={t1:.6g}n",
                   f"meas tran e2_end find v({node}) at={stop:.6g}n"])
            points.append(point)
    return points


def latch_pin_points(cell, corner, settings, factor=1.0):
    """Pin charge, quiet energy and held leakage of a latch.

    D is charged and toggled quietly with the latch closed on a stored 0, and
    GATE falls first and rises again over the same stored 0.
    """
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.outputs[0]
    quick = quick_ramp(settings, corner)
    low, high = settings.threshold("slew_low_pct"), settings.threshold("slew_high_pct")
    loads = settings.load_index(cell.drive)
    slews = settings.slew_index(corner)
    points = []

    def point(name, pin, rest, slew, load, meta, closed):
        ramp = slew / (high - low)
        gap = write_gap(cell, load, settings, corner, factor)
        half = half_window_ns(ramp, window_tau_ns(cell, pin, load, settings, corner),
                              settings, corner, factor)
        lead = LEAD_NS + 2 * gap if closed else LEAD_NS
        t1, stop = lead + half, lead + 2 * half
        sources = {enable: (1, [(LEAD_NS, quick, 0)] if closed else []), data: (0, [])}
        start, moved = sources[pin]
        sources[pin] = (start, moved + [(lead, ramp, 1 - rest), (t1, ramp, rest)])
        levels = {data: 0, enable: 0 if closed else 1, output: 0, pin: rest}
        flipped = {**levels, pin: 1 - rest}
        windows = [(lead - gap if closed else 0.0, lead + ramp / 2, t1, levels, flipped),
                   (t1, t1 + ramp / 2, stop, flipped, levels)]
        step = step_ns(cell, ramp, load, settings, corner)
        made = Point(name, pin, levels, load, ramp, half, step, [],
                     dict(meta, slew=slew, first_rises=rest == 0), sources, windows)
        return made

    # Pin charge
    entry = slews[settings.entry("slew_entry")]
    load = loads[settings.entry("load_entry")]
    for pin, rest, closed, expected in ((data, 0, False, (1, 0)), (enable, 1, False, (0, 0))):
        made = point(f"cap_{pin}_0", pin, rest, entry, load,
                     {"kind": "capacitance", "pin": pin,
                      "expected": {output: list(expected)}}, closed)
        t1, stop = made.t1_ns, made.stop_ns
        made.measures = [
            f"meas tran qr integ i(vin_{pin}) from=0 to={t1:.6g}n",
            f"meas tran qf integ i(vin_{pin}) from={t1:.6g}n to={stop:.6g}n",
            f"meas tran end1_{output.lower()} find v(out_{output}) at={t1:.6g}n",
            f"meas tran end2_{output.lower()} find v(out_{output}) at={stop:.6g}n"]
        points.append(made)

    # Quiet energy
    for pin, rest, closed in ((data, 0, True), (enable, 1, False)):
        for row, slew in enumerate(slews):
            made = point(f"quiet_{pin}_s{row}", pin, rest, slew, loads[0],
                         {"kind": "input_energy", "pin": pin, "row": row}, closed)
            made.measures = supply_measures(made)
            points.append(made)

    # Held leakage: the latch is written open, closed, and D is set. The
    # state is then held for held_ns (see the settings file for why so long),
    # and the leakage is the mean supply current of the second half of the
    # hold, judged against the quarter before it.
    gap = write_gap(cell, loads[0], settings, corner, factor)
    hold = settings.by_corner("leakage", "held_ns", corner=corner) * factor
    settle = settings.get("leakage", "settle_pct", minimum=0)
    if hold <= 10 * gap:
        raise PasizeError(f"{settings.path}: key 'leakage.held_ns.{corner.name}' must pass ten "
                          f"write gaps, {10 * gap:.4g} ns")
    for stored in (0, 1):
        for level in (0, 1):
            moved = [(LEAD_NS + gap, quick, level)] if level != stored else []
            start = LEAD_NS + 2 * gap
            sources = {enable: (1, [(LEAD_NS, quick, 0)]), data: (stored, moved)}
            state = {data: level, enable: 0, output: stored}
            windows = [(start + hold / 4, start + hold / 4, start + hold / 2, state, state),
                       (start + hold / 2, start + hold / 2, start + hold, state, state)]
            made = Point(f"held_{level}{stored}", enable, state, loads[0], quick, hold / 2,
                         hold / 200, [], {"kind": "held", "state": state, "settle_pct": settle},
                         sources, windows)
            made.measures = supply_measures(made) + [
                f"meas tran end_{output.lower()} find v(out_{output}) at={made.stop_ns:.6g}n"]
            points.append(made)
    return points


def held_leakage(point, values, corner, cell):
    """Leakage in nW of a closed latch from the mean supply current of the
    second half of the hold, or None where it differs from that of the quarter
    before by more than the point's settle_pct or where Q is lost."""
    if not values or any(values.get(key) is None for key in ("q1", "q2")):
        return None
    output = cell.outputs[0].lower()
    if values.get(f"end_{output}") is None or abs(
            values[f"end_{output}"] - point.meta["state"][cell.outputs[0]] * corner.vdd) > 0.1 * corner.vdd:
        return None
    (start1, _, end1, _, _), (start2, _, end2, _, _) = point.energy_windows()
    first = -values["q1"] / ((end1 - start1) * 1e-9)
    second = -values["q2"] / ((end2 - start2) * 1e-9)
    if abs(first - second) > point.meta["settle_pct"] / 100 * abs(second) + 1e-15:
        return None
    return second * corner.vdd * 1e9 + 0.0


# ------------------------------------------------------------------------------
# Constraint searches
# ------------------------------------------------------------------------------

@dataclass
class Search:
    """One table entry of a latch constraint, found by bisection in ngspice.

    The gap runs from the GATE edge to the D edge (setup, hold) or is the GATE
    high pulse (pulse), each at the 50% crossings. The bracket is checked at
    both ends, moved once where an end is wrong, and halved steps times.
    ngspice judges each run for the bisection and result() judges the
    printed values again, both by END_MARGIN and PEAK_MARGIN.
    """
    END_MARGIN  = 0.3   # Q ends within this fraction of vdd from its rail
    PEAK_MARGIN = 0.5   # and, under hold, stayed further than this from the other rail

    name: str
    kind: str
    new: int
    ramps: dict
    load_pf: float
    step_ns: float
    settle_ns: float
    centre: str
    span_ns: float
    steps: int
    meta: dict
    lead_ns: float = LEAD_NS
    gap_ns: float = 0.0

    @property
    def vectors(self):
        return ("lo", "hi", "gap", "ok", "tg", "td", "tend", "tstop", "d1", "d2", "g1", "g2",
                "m", "p1", "p2", "p3", "lv", self.result_vector)

    @property
    def result_vector(self):
        return f"res_{self.name}"

    @property
    def runs(self):
        return self.steps + (1 if self.kind == "pulse" else 2)

    @property
    def stop_ns(self):
        return self.runs * (self.lead_ns + 2 * self.span_ns + sum(self.ramps.values())
                            + self.settle_ns + 2 * self.gap_ns)

    def passes(self, vdd, old):
        """The ngspice condition that the cell did what the kind asks."""
        keep = self.kind == "hold"
        target = old if keep else self.new
        end = (f"(qend gt {(1 - self.END_MARGIN) * vdd:.6g})" if target
               else f"(qend lt {self.END_MARGIN * vdd:.6g})")
        if not keep:
            return end
        peak = (f"(qpeak gt {(1 - self.PEAK_MARGIN) * vdd:.6g})" if old
                else f"(qpeak lt {self.PEAK_MARGIN * vdd:.6g})")
        return f"{end} * {peak}"

    def works(self, qend, qpeak, vdd):
        """The judgement of passes() on printed values of Q."""
        old = 1 - self.new
        target = old if self.kind == "hold" else self.new
        works = abs(qend - target * vdd) < self.END_MARGIN * vdd
        if self.kind == "hold":
            works = works and abs(qpeak - old * vdd) < self.PEAK_MARGIN * vdd
        return works

    def run(self, cell, vdd, index, gap, after_pass=(), after_fail=()):
        enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.outputs[0]
        old = 1 - self.new
        rg, rd = self.ramps[enable] * 1e-9, self.ramps[data] * 1e-9
        lead, settle, step = self.lead_ns * 1e-9, self.settle_ns * 1e-9, self.step_ns
        lines = [f"let gap = {gap}", "let ok = 0"]
        if self.kind == "pulse":
            quick, write = self.ramps["quick"] * 1e-9, self.gap_ns * 1e-9
            start = lead + 2 * write
            lines += [f"let m = (gap + {rg:.6g} - abs(gap - {rg:.6g})) / 2",
                      f"let p1 = {start:.6g} + m",
                      f"let p2 = {start + rg:.6g} + gap - m + 1e-15",
                      f"let p3 = {start + rg:.6g} + gap",
                      f"let lv = {vdd:.6g} * m / {rg:.6g}",
                      f"let tend = p3 + {settle:.6g}",
                      f"let tstop = tend * 1.01 + {step * 1e-9:.6g}",
                      f"alter @vin_{enable}[pwl] = [ 0 {vdd:.6g} {lead:.6g} {vdd:.6g} "
                      f"{lead + quick:.6g} 0 {start:.6g} 0 $&p1 $&lv $&p2 $&lv $&p3 0 $&tstop 0 ]",
                      f"alter @vin_{data}[pwl] = [ 0 {old * vdd:.6g} {lead + write:.6g} "
                      f"{old * vdd:.6g} {lead + write + quick:.6g} {self.new * vdd:.6g} "
                      f"$&tstop {self.new * vdd:.6g} ]"]
        else:
            sign = "-" if self.kind == "setup" else "+"
            lines += [f"let tg = {lead + (rg + rd) / 2:.6g} + abs(gap)",
                      f"let td = tg {sign} gap",
                      f"let tend = tg + abs(gap) + {(rg + rd) / 2 + settle:.6g}",
                      f"let tstop = tend * 1.01 + {step * 1e-9:.6g}",
                      f"let d1 = td - {rd / 2:.6g}", f"let d2 = td + {rd / 2:.6g}",
                      f"let g1 = tg - {rg / 2:.6g}", f"let g2 = tg + {rg / 2:.6g}",
                      f"alter @vin_{data}[pwl] = [ 0 {old * vdd:.6g} $&d1 {old * vdd:.6g} "
                      f"$&d2 {self.new * vdd:.6g} $&tstop {self.new * vdd:.6g} ]",
                      f"alter @vin_{enable}[pwl] = [ 0 {vdd:.6g} $&g1 {vdd:.6g} $&g2 0 "
                      f"$&tstop 0 ]"]
        peak = "max" if old == 0 else "min"
        lines += [f"tran {step:.4g}n $&tstop 0 {step:.4g}n"]
        lines += write_block(f"{self.name}_{index}", [
            "print gap",
            f"meas tran qend find v(out_{output}) at=$&tend",
            f"meas tran qpeak {peak} v(out_{output}) from=0 to=$&tend"])
        lines += [f"let ok = {self.passes(vdd, old)}", "if ok", "let hi = gap", *after_pass,
                  "else", "let lo = gap", *after_fail, "end", "destroy all"]
        return lines

    def commands(self, cell, vdd):
        lines = [f"alter cload_{output} = {self.load_pf * 1e-12:.6g}" for output in cell.outputs]
        span = self.span_ns * 1e-9
        index = 0
        if self.kind == "pulse":
            lines += ["let lo = 0", f"let hi = {self.centre} + {span:.6g}"]
        else:
            lines += [f"let lo = {self.centre} - {span:.6g}",
                      f"let hi = {self.centre} + {span:.6g}"]
        lines += self.run(cell, vdd, index, "hi", after_fail=[f"let hi = hi + {2 * span:.6g}"])
        index += 1
        if self.kind != "pulse":
            lines += self.run(cell, vdd, index, "lo", after_pass=[f"let lo = lo - {2 * span:.6g}"])
            index += 1
        for _ in range(self.steps):
            lines += self.run(cell, vdd, index, "(lo + hi) / 2")
            index += 1
        return lines + [f"let {self.result_vector} = hi"]

    def result(self, blocks, corner, settings, leakage):
        """The least gap that passes, in ns, or None where a run failed, the
        runs do not bracket a limit or a pass lies under a failure."""
        passing, failing = [], []
        for index in range(self.runs):
            values = blocks.get(f"{self.name}_{index}")
            if not values or any(values.get(key) is None for key in ("gap", "qend", "qpeak")):
                return None
            works = self.works(values["qend"], values["qpeak"], corner.vdd)
            (passing if works else failing).append(values["gap"] * 1e9)
        if not passing or (not failing and self.kind != "pulse"):
            return None
        if failing and max(failing) >= min(passing):
            return None
        return {"value": min(passing)}


def search_settle(cell, load, settings, corner, factor):
    tau = window_tau_ns(cell, cell.latch["data_in"], load, settings, corner)
    return half_window_ns(0.0, tau, settings, corner, factor)


def constraint_searches(cell, kind, new, corner, settings, factor=1.0):
    """The 3 x 3 searches of one setup or hold table, each started from the
    result of its left neighbour, or of the one above in the first column."""
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    low, high = settings.threshold("slew_low_pct"), settings.threshold("slew_high_pct")
    slews = settings.slew_index(corner)
    entries = settings.constraint_entries()
    load = settings.load_index(cell.drive)[0]
    settle = search_settle(cell, load, settings, corner, factor)
    steps = settings.constraint_steps()
    intrinsic = settings.by_corner("window", "intrinsic_ns", corner=corner)
    edge_name = "rise" if new else "fall"
    searches = []
    for row, related in enumerate(entries):
        for column, constrained in enumerate(entries):
            ramps = {enable: slews[related] / (high - low), data: slews[constrained] / (high - low)}
            if row == column == 0:
                centre, span = "0", half_window_ns(max(ramps.values()), 0.0, settings, corner,
                                                   factor)
            else:
                before = searches[-1] if column else searches[-len(entries)]
                centre = before.result_vector
                span = factor * (intrinsic + 0.5 * sum(abs(ramps[pin] - before.ramps[pin])
                                                       for pin in ramps))
            step = step_ns(cell, min(ramps.values()), load, settings, corner)
            searches.append(Search(f"{kind}_{edge_name}_r{row}_c{column}", kind, new, ramps,
                                   load, step, settle, centre, span, steps,
                                   {"kind": kind, "row": row, "column": column}))
    return searches


def pulse_searches(cell, corner, settings, factor=1.0):
    """The shortest GATE high pulse that writes each level, at the slowest slew."""
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    low, high = settings.threshold("slew_low_pct"), settings.threshold("slew_high_pct")
    slew = settings.slew_index(corner)[-1]
    load = settings.load_index(cell.drive)[0]
    ramp, quick = slew / (high - low), quick_ramp(settings, corner)
    settle = search_settle(cell, load, settings, corner, factor)
    gap = write_gap(cell, load, settings, corner, factor)
    step = step_ns(cell, ramp, load, settings, corner)
    return [Search(f"pulse_{'rise' if new else 'fall'}", "pulse", new,
                   {enable: ramp, data: quick, "quick": quick}, load, step, settle, "0",
                   ramp + 2 * settle, settings.constraint_steps(),
                   {"kind": "pulse", "slew": slew}, gap_ns=gap)
            for new in (1, 0)]


def latch_jobs(cell, corner, settings, work, factor=1.0):
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.outputs[0]
    transparent = Arc(data, output, "positive_unate", (Case(((enable, 1),), True),))
    groups = [(f"arc_{data}_{output}", arc_points(cell, transparent, corner, settings, factor)),
              (f"arc_{enable}_{output}", gate_points(cell, corner, settings, factor))]
    for kind in ("setup", "hold"):
        for new in (1, 0):
            group = f"{kind}_{'rise' if new else 'fall'}"
            groups.append((group, constraint_searches(cell, kind, new, corner, settings, factor)))
    groups.append(("pulse", pulse_searches(cell, corner, settings, factor)))
    return [Job(cell, corner, group, work / group, points) for group, points in groups]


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
        commands = declare(self.points)

        # A latch is run with gear integration, because the trapezoidal rule
        # rings in the supply current of its loop at steps set by a slow output
        # edge, and the tail test then finds a current of microamperes long
        # after the edge. The combinational cells keep the default.
        if self.cell.latch:
            commands.append("option method=gear")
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
    for index, state in enumerate(operating_states(cell)):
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
    if cell.latch:
        jobs += latch_jobs(cell, corner, settings, work, factor)
        points = latch_pin_points(cell, corner, settings, factor)
    else:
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
            # Each search starts from its neighbour's result, so a table is run again whole
            chained = any(isinstance(point, Search) for point in job.points)
            wanted = only.get(job.group, ())
            job.points = [point for point in job.points
                          if point.name in wanted or (chained and wanted)]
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
    if kind == "held":
        return {}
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
        first, second = abs(values["qr"]) / vdd * 1e12, abs(values["qf"]) / vdd * 1e12
        if not point.meta.get("first_rises", True):
            first, second = second, first
        return {"rise_capacitance": first, "fall_capacitance": second}
    if kind == "input_energy":
        energy = half_energies(point, values, vdd, leakage, settings)
        if energy is None:
            return None
        if not point.meta.get("first_rises", True):
            energy = energy[::-1]
        return {"rise_power": energy[0], "fall_power": energy[1]}
    raise PasizeError(f"point '{point.name}' has an unknown kind {kind!r}")


def leakage_results(job, run, retried=None):
    """Leakage of every input state, in nW, from the pin and leakage deck.
    A held state whose supply current has not settled is taken from the
    retry with wider windows, run once by retried(names), where one is given."""
    deck, status, log = run
    blocks = parse_blocks(deck, status, log)
    result = []
    for index, state in enumerate(operating_states(job.cell)):
        (current,) = require(deck, blocks, f"leak_{index}", ["leak"])
        result.append({"when": when(with_state(job.cell, state)),
                       "value": current * job.corner.vdd * 1e9 + 0.0})
    held = [point for point in job.points if point.meta["kind"] == "held"]
    values = {point.name: held_leakage(point, blocks.get(point.name), job.corner, job.cell)
              for point in held}
    unsettled = [name for name, value in values.items() if value is None]
    if unsettled and retried is not None:
        (retry_job, retry_run), = [retried(unsettled)]
        again = parse_blocks(*retry_run)
        for point in retry_job.points:
            values[point.name] = held_leakage(point, again.get(point.name), job.corner, job.cell)
        deck = retry_run[0]
    for point in held:
        if values[point.name] is None:
            raise PasizeError(f"{deck}: the supply current of {point.name} has not settled")
        result.append({"when": when(point.meta["state"]), "value": values[point.name]})
    return result


def leakage_lookup(cell, corner, leakage):
    """Leakage current in amperes of a state given as a dict of input levels."""
    by_state = {state["when"]: state["value"] for state in leakage}

    def current(state):
        return by_state[when(with_state(cell, state))] * 1e-9 / corner.vdd
    return current


def job_results(job, run, settings, leakage):
    """Point figures by group and name, and the names of unsettled points."""
    deck, status, log = run
    blocks = parse_blocks(deck, status, log)
    results, unsettled = {}, []
    for point in job.points:
        result = point.result(blocks, job.corner, settings, leakage)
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


def arc_tables(arc, job, results, size, kind="combinational"):
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
            "rise_power", "fall_power")
    tables = {key: [[None] * size for _ in range(size)] for key in keys}
    for point in job.points:
        for key in keys:
            worst(tables[key], point.meta["row"], point.meta["column"],
                  results[job.group, point.name][key])
    return {"related_pin": arc.related, "pin": arc.pin, "timing_sense": arc.sense,
            "timing_type": kind, **tables}


def latch_constraints(cell, corner, settings, by_group, results):
    """Setup and hold of D against the falling GATE as tables over the GATE
    slew and the D slew, and the GATE high pulse width at the slowest slew."""
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    slews = settings.slew_index(corner)
    index = [slews[entry] for entry in settings.constraint_entries()]
    size = len(index)
    constraints = []
    for kind in ("setup", "hold"):
        entry = {"pin": data, "related_pin": enable, "timing_type": f"{kind}_falling",
                 "index_1": index, "index_2": index}
        for edge in ("rise", "fall"):
            job = by_group[f"{kind}_{edge}"]
            table = [[None] * size for _ in range(size)]
            for search in job.points:
                table[search.meta["row"]][search.meta["column"]] = \
                    results[job.group, search.name]["value"]
            entry[f"{edge}_constraint"] = table
        constraints.append(entry)
    job = by_group["pulse"]
    widest = max(results[job.group, search.name]["value"] for search in job.points)
    constraints.append({"pin": enable, "related_pin": enable, "timing_type": "min_pulse_width",
                        "index_1": [slews[-1]], "rise_constraint": [widest]})
    return constraints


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
    extra = {}
    if cell.latch:
        enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.outputs[0]
        arcs = [Arc(data, output, "positive_unate", ()), Arc(enable, output, "non_unate", ())]
        kinds = ["combinational", "rising_edge"]
        extra = {"latch": {key: cell.latch[key]
                           for key in ("state", "state_n", "enable", "data_in")},
                 "constraints": latch_constraints(cell, corner, settings, by_group, results)}
    else:
        arcs = find_arcs(cell.inputs, cell.functions)
        kinds = ["combinational"] * len(arcs)
    for arc, kind in zip(arcs, kinds):
        job = by_group[f"arc_{arc.related}_{arc.pin}"]
        arcs_out.append(arc_tables(arc, job, results, len(slews), kind))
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
            **extra,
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
    factor = settings.get("window", "retry_factor", minimum=1)
    for cell, corner, work, jobs_ in plans:
        pins = next(job for job in jobs_ if job.group == "pins")

        def retried(names, cell=cell, corner=corner, work=work):
            (job,) = cell_jobs(cell, corner, settings, work, factor, {"pins": names})
            return job, run_all([job.spec()], 1)[0]

        leakages[cell.name, corner.name] = leakage_results(pins, runs[id(pins)], retried)
        lookup = leakage_lookup(cell, corner, leakages[cell.name, corner.name])
        for job in jobs_:
            values, unsettled = job_results(job, runs[id(job)], settings, lookup)
            results.setdefault((cell.name, corner.name), {}).update(values)
            if unsettled:
                retry.setdefault((cell.name, corner.name), {})[job.group] = unsettled

    # One retry with wider windows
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
    from pasize.topology.base import Latch

    topology = find_topology(name, template)
    full = template.full_name(topology.name)
    inputs = [port for port, direction in topology.ports
              if direction == "INPUT" and port not in POWER_PORTS]
    outputs = [port for port, direction in topology.ports if direction == "OUTPUT"]
    latch = None
    if isinstance(topology.function, Latch):
        stated = topology.function
        if len(outputs) != 1 or sorted(inputs) != sorted((stated.enable, stated.data_in)):
            raise PasizeError(f"cell '{full}': a latch has the inputs {stated.data_in} and "
                              f"{stated.enable} and one output, not {', '.join(inputs + outputs)}")
        latch = {"enable": stated.enable, "data_in": stated.data_in, "state": stated.state,
                 "state_n": stated.state_n}
        functions = dict(stated.outputs)
    else:
        functions = topology.function if isinstance(topology.function, dict) else (
            {outputs[0]: topology.function} if outputs else {})
    if sorted(functions) != sorted(outputs):
        raise PasizeError(f"cell '{full}': functions {sorted(functions)} do not match the "
                          f"outputs {outputs}")
    cell = Cell(full, Path(build) / "extracted" / f"{full}.spice", inputs, functions,
                drive_of(full), kit or template.kit, latch=latch)
    return read_netlist(cell)
