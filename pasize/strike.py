# ==============================================================================
# strike.py    single-event strikes and critical charge in ngspice
# ==============================================================================

import csv
import io
import math
import re
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

from pasize import ROOT, PasizeError
from pasize.config import load_toml, read_text, write_atomic
from pasize.spice import (POWER_PORTS, header, joined_lines, parse_blocks, read_subckt, run_all,
                          write_block)

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

STEPS         = 30
BRACKET       = 0.01
CONFIRM       = (0.9, 1.1)
CHARGE_ERROR  = 0.01
KIT_PREFIX    = "sky130_fd_sc_hd__"
KIT_SHORT     = "kit_"

# ------------------------------------------------------------------------------
# Timing of one run (ns)
# ------------------------------------------------------------------------------

GATE_RISE_NS  = 0.2
GATE_HIGH_NS  = 2.0
EDGE_NS       = 0.05
STRIKE_NS     = 1.0
JUDGE_NS      = 3.0
HOLD_NS       = 5.0
BEFORE_NS     = 0.05

# A 2 ps step limit keeps the integral of the 5 ps rise within 0.1% of
# I0 (tau_f - tau_r); 10 ps and 20 ps gave 0.7% and 6.7% short.
MAX_STEP_PS   = 2

POLARITIES    = ("down", "up")
LIMITS_PATH   = ROOT / "signoff" / "pa15t.limits.toml"
DATA_PIN      = "D"
ENABLE_PIN    = "GATE"
OUTPUT_PIN    = "Q"
NAME_PART     = re.compile(r"[^a-z0-9_]")


@dataclass(frozen=True)
class Waveform:
    tau_rise_ps: float
    tau_fall_ps: float
    qmax_fc: float

    def amplitude(self, charge_fc):
        """Peak I0 of the double exponential that carries charge_fc, in A."""
        return charge_fc * 1e-15 / ((self.tau_fall_ps - self.tau_rise_ps) * 1e-12)


def load_waveform(path=LIMITS_PATH):
    """Strike waveform of the specification, the same in every strike row."""
    table = load_toml(path)
    found = {}
    for row in table.get("spec", []):
        if not str(row.get("figure", "")).startswith("strike_"):
            continue
        at = row.get("at", {})
        try:
            found[row.get("name")] = Waveform(float(at["tau_rise_ps"]), float(at["tau_fall_ps"]),
                                              float(at["qmax_fc"]))
        except (KeyError, TypeError, ValueError):
            raise PasizeError(f"{path}: spec '{row.get('name')}' needs numbers tau_rise_ps, "
                              f"tau_fall_ps and qmax_fc in its 'at' table") from None
    if not found:
        raise PasizeError(f"{path}: no spec row with a strike_ figure")
    if len(set(found.values())) != 1:
        raise PasizeError(f"{path}: the strike rows {', '.join(found)} give different waveforms")
    waveform = next(iter(found.values()))
    if not 0 < waveform.tau_rise_ps < waveform.tau_fall_ps or waveform.qmax_fc <= 0:
        raise PasizeError(f"{path}: the strike needs 0 < tau_rise_ps < tau_fall_ps and "
                          f"qmax_fc > 0, not {waveform}")
    return waveform


# ------------------------------------------------------------------------------
# Cells and strikes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class StrikeCell:
    """A latch as the strike sees it. stored maps each data value to the
    value of every storage node, where the topology states it."""
    name: str
    report: str
    netlist: Path
    ports: tuple
    storage: tuple
    others: tuple
    write_lines: tuple = ()
    stored: dict = None
    data: str = DATA_PIN
    enable: str = ENABLE_PIN
    output: str = OUTPUT_PIN

    @property
    def watched(self):
        return (self.output,) + tuple(node for node in self.storage if node != self.output)


@dataclass(frozen=True)
class Target:
    """One struck node. A held strike pulls against the level that the node
    holds after the write (down from 1, up from 0)."""
    node: str
    polarity: str


@dataclass(frozen=True)
class Strike:
    name: str
    data: int
    targets: tuple


@dataclass
class Run:
    charge_fc: float
    upset: bool
    injected_fc: float
    peaks: tuple = ()


@dataclass
class Result:
    strike: Strike
    kind: str
    levels: dict
    runs: list = field(default_factory=list)
    low_fc: float = None
    high_fc: float = None
    confirms: list = field(default_factory=list)

    @property
    def flips(self):
        return self.high_fc is not None

    @property
    def qcrit_fc(self):
        return None if self.high_fc is None else (self.low_fc + self.high_fc) / 2

    def polarity(self, target):
        if target.polarity != "held":
            return target.polarity
        return "down" if self.levels[target.node] else "up"

    @property
    def confirmed(self):
        return bool(self.confirms) and all(run.upset == expected
                                           for run, expected in self.confirms)


def single_strikes(cell, nodes):
    """Storage nodes against their held level, every other node both ways,
    each with both data values."""
    strikes = []
    for node in nodes:
        polarities = ("held",) if node in cell.storage else POLARITIES
        for data in (0, 1):
            for polarity in polarities:
                strikes.append(Strike(f"s{len(strikes)}", data, (Target(node, polarity),)))
    return strikes


def pair_strikes(cell):
    """Every pair among the storage nodes and write lines, both data values.
    A write line is struck down, which turns its nfet write device on."""
    nodes = cell.storage + cell.write_lines
    pairs = list(combinations(nodes, 2))
    if not pairs:
        raise PasizeError(f"{cell.name}: the pair list is empty (storage nodes "
                          f"{', '.join(cell.storage) or 'none'}, write lines "
                          f"{', '.join(cell.write_lines) or 'none'})")
    strikes = []
    for first, second in pairs:
        targets = tuple(Target(node, "held" if node in cell.storage else "down")
                        for node in (first, second))
        for data in (0, 1):
            strikes.append(Strike(f"p{len(strikes)}", data, targets))
    return strikes


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subckt_nets(path, name):
    """Ports, devices and nets of one subcircuit."""
    ports, body = read_subckt(path, name)
    devices, nets = [], set(ports)
    for _, words in body:
        kind = words[0][0].lower()
        if kind == "x" and len(words) >= 6:
            devices.append((words[0], words[1], words[2], words[3], words[5]))
            nets.update(words[1:5])
        elif kind in "rcl" and len(words) >= 4:
            nets.update(words[1:3])
    return ports, devices, nets


def find_nodes(path, name, wanted):
    """The wanted nodes, each of which the subcircuit must hold (ngspice
    ignores case, so X0 finds x0)."""
    _, _, nets = subckt_nets(path, name)
    spelt = {net.lower(): net for net in nets}
    missing = [node for node in wanted if node.lower() not in spelt]
    if missing:
        raise PasizeError(f"{path}: subcircuit '{name}' has no node {', '.join(missing)}")
    return tuple(wanted)


def exposed_netlist(path, name, nodes):
    """The netlist with the given internal nodes added to the subcircuit's
    ports, so that the testbench can strike and probe them."""
    lines = [line for _, line in joined_lines(read_text(path))]
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            head, *tail = re.split(r"(?i)(\s+params:.*)$", line, maxsplit=1)
            lines[index] = f"{head} {' '.join(nodes)}{''.join(tail)}".rstrip()
            return "\n".join(lines) + "\n"
    raise PasizeError(f"{path}: no subcircuit '{name}'")


def storage_loop(path, name):
    """The two nodes of a latch's storage loop: internal nets that each gate
    a transistor whose channel reaches the other without passing a rail or
    a port. Returns the pair and the devices that close the loop."""
    ports, devices, _ = subckt_nets(path, name)
    fixed = {port.lower() for port in ports}

    # Channel-connected groups of internal nets
    group = {}

    def root(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    for _, drain, _, source, _ in devices:
        if drain.lower() not in fixed and source.lower() not in fixed:
            group[root(drain)] = root(source)

    reaches = {}
    for device, drain, gate, source, _ in devices:
        for end in (drain, source):
            if end.lower() not in fixed:
                reaches.setdefault(gate, {}).setdefault(root(end), []).append(device)

    internal = sorted({gate for gate in reaches if gate.lower() not in fixed})
    loops = []
    for first, second in combinations(internal, 2):
        forward = reaches[first].get(root(second))
        backward = reaches[second].get(root(first))
        if forward and backward:
            loops.append(((first, second), sorted(set(forward)), sorted(set(backward))))
    if len(loops) != 1:
        found = "; ".join(f"{a} and {b}" for (a, b), _, _ in loops) or "none"
        raise PasizeError(f"{path}: '{name}' needs one storage loop of two nodes, found {found}")
    return loops[0]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def safe(node):
    return NAME_PART.sub("_", node.lower())


def times(waveform):
    """Strike start, level check, judgement and end of one run, in ns."""
    hold = GATE_RISE_NS + EDGE_NS + GATE_HIGH_NS + EDGE_NS
    strike = hold + STRIKE_NS
    return {"strike": strike, "before": strike - BEFORE_NS, "judge": strike + JUDGE_NS,
            "stop": max(hold + HOLD_NS, strike + JUDGE_NS + 1.0)}


class Deck:
    """Testbench of one cell at one corner. Every node that is struck or
    probed is a port of the exposed subcircuit and a net n_NODE here."""

    def __init__(self, cell, strikes, vdd, waveform):
        self.cell, self.strikes, self.vdd, self.waveform = cell, strikes, vdd, waveform
        self.time = times(waveform)
        struck = []
        for strike in strikes:
            for target in strike.targets:
                if target.node not in struck:
                    struck.append(target.node)
        self.struck = struck
        probed = list(cell.watched) + [node for node in struck if node not in cell.watched]
        self.probed = probed
        ports = {port.lower() for port in cell.ports}
        self.exposed = [node for node in probed if node.lower() not in ports]
        names = [safe(node) for node in probed]
        if len(set(names)) != len(names):
            raise PasizeError(f"{cell.name}: node names {', '.join(probed)} clash in ngspice")

    def index(self, node):
        return self.probed.index(node)

    def net(self, port):
        upper = port.upper()
        if upper in POWER_PORTS:
            return POWER_PORTS[upper]
        if port == self.cell.data:
            return "data"
        if port == self.cell.enable:
            return "gate"
        return f"n_{safe(port)}"

    def exp(self, amplitude):
        tau_r, tau_f = self.waveform.tau_rise_ps * 1e-12, self.waveform.tau_fall_ps * 1e-12
        start = self.time["strike"] * 1e-9
        return f"0 {amplitude} {start:.6g} {tau_r:.6g} {start:.6g} {tau_f:.6g}"

    def circuit(self):
        vdd, rise = self.vdd, GATE_RISE_NS
        fall = rise + EDGE_NS + GATE_HIGH_NS
        lines = [f"vvpwr vpwr 0 {vdd:g}",
                 "vdata data 0 0",
                 f"vgate gate 0 pwl(0 0 {rise:g}n 0 {rise + EDGE_NS:g}n {vdd:g} "
                 f"{fall:g}n {vdd:g} {fall + EDGE_NS:g}n 0)",
                 f"xdut {' '.join(self.net(port) for port in self.cell.ports)} "
                 f"{' '.join(self.net(node) for node in self.exposed)} {self.cell.name}"]
        for node in self.struck:
            name, net = safe(node), self.net(node)
            lines += [f"idn_{name} {net} 0 exp(0 0 {self.time['strike']:g}n "
                      f"{self.waveform.tau_rise_ps:g}p {self.time['strike']:g}n "
                      f"{self.waveform.tau_fall_ps:g}p)",
                      f"iup_{name} vpwr {net} exp(0 0 {self.time['strike']:g}n "
                      f"{self.waveform.tau_rise_ps:g}p {self.time['strike']:g}n "
                      f"{self.waveform.tau_fall_ps:g}p)"]
        return lines

    def tran(self):
        return f"tran 1p {self.time['stop']:g}n 0 {MAX_STEP_PS:g}p"

    def declare(self):
        """Vectors that outlive 'destroy all', made in the const plot before any run."""
        names = ["half", "q", "amp", "adn", "aup", "up", "lo", "hi", "n"]
        names += [f"lv{data}_{index}" for data in (0, 1) for index in range(len(self.probed))]
        sources = " ".join(f"@i{way}_{safe(node)}[current]"
                           for node in self.struck for way in ("dn", "up"))
        return ([f"save all {sources}".rstrip()]
                + [f"let {name} = 0" for name in names]
                + [f"let half = {self.vdd / 2:.6g}"])

    def writes(self):
        """One run per data value without a strike, which sets the held levels."""
        lines = []
        for data in (0, 1):
            lines += [f"alter vdata = {data * self.vdd:g}", self.tran()]
            measures = [f"meas tran l_{index} find v({self.net(node)}) at={self.time['before']:g}n"
                        for index, node in enumerate(self.probed)]
            lines += write_block(f"write_{data}", measures)
            lines += [f"let lv{data}_{index} = l_{index} gt half"
                      for index in range(len(self.probed))]
            lines.append("destroy all")
        return lines

    def run(self, strike, label):
        """One transient of the strike at the charge held in vector q (C)."""
        scale = (self.waveform.tau_fall_ps - self.waveform.tau_rise_ps) * 1e-12
        lines = [f"alter vdata = {strike.data * self.vdd:g}", f"let amp = q / {scale:.6g}"]
        for target in strike.targets:
            name = safe(target.node)
            if target.polarity == "held":
                level = f"lv{strike.data}_{self.index(target.node)}"
                lines += [f"let adn = amp * {level}", f"let aup = amp - adn"]
            elif target.polarity == "down":
                lines += ["let adn = amp", "let aup = 0"]
            else:
                lines += ["let adn = 0", "let aup = amp"]
            lines += [f"alter @idn_{name}[exp] = [ {self.exp('$&adn')} ]",
                      f"alter @iup_{name}[exp] = [ {self.exp('$&aup')} ]"]
        lines.append(self.tran())

        measures = ["print q"]
        for index, node in ((self.index(node), node) for node in self.cell.watched):
            net = self.net(node)
            measures += [f"meas tran b_{index} find v({net}) at={self.time['before']:g}n",
                         f"meas tran e_{index} find v({net}) at={self.time['judge']:g}n"]
        start = (self.time["strike"] - BEFORE_NS) * 1e-9
        for number, target in enumerate(strike.targets):
            net = self.net(target.node)
            measures += [f"meas tran vmin_{number} min v({net}) from={start:.6g} "
                         f"to={self.time['judge']:g}n",
                         f"meas tran vmax_{number} max v({net}) from={start:.6g} "
                         f"to={self.time['judge']:g}n"]
            for way in ("dn", "up"):
                measures.append(f"meas tran c{way}_{number} integ @i{way}_{safe(target.node)}"
                                f"[current] from={start:.6g} to={self.time['stop']:g}n")
        wrong = " + ".join(f"((e_{self.index(node)} gt half) ne lv{strike.data}_{self.index(node)})"
                           for node in self.cell.watched)
        measures += [f"let up = {wrong}", "print up"]
        lines += write_block(f"{strike.name}_{label}", measures)

        for target in strike.targets:
            name = safe(target.node)
            lines += [f"alter @idn_{name}[exp] = [ {self.exp(0)} ]",
                      f"alter @iup_{name}[exp] = [ {self.exp(0)} ]"]
        return lines + ["destroy all"]

    def bisection(self, strike, steps=STEPS, bracket=BRACKET):
        """First run at Qmax, then halving until the bracket is under
        bracket times its lower end or steps runs are spent."""
        qmax = self.waveform.qmax_fc * 1e-15
        lines = [f"let q = {qmax:.6g}", *self.run(strike, "0"),
                 "if up",
                 "let lo = 0", f"let hi = {qmax:.6g}", "let n = 1",
                 f"while (n le {steps}) and ((hi - lo) ge {bracket:g} * lo)",
                 "let q = (lo + hi) / 2",
                 *self.run(strike, "$&n"),
                 "if up", "let hi = q", "else", "let lo = q", "end",
                 "let n = n + 1",
                 "end",
                 "end"]
        return lines

    def fixed(self, strike, label, charge_fc):
        return [f"let q = {charge_fc * 1e-15:.9g}", *self.run(strike, label)]

    def text(self, title, preamble, body):
        return "\n".join([f"* {title}", *preamble, "", *self.circuit(), "",
                          ".control", "set num_threads=1", *self.declare(), *self.writes(),
                          *body, "echo @done", ".endc", ".end", ""])


def preamble(corner, kit, netlist):
    """Models of the corner, the exposed netlist and the temperature."""
    return header("", kit, corner.process, corner.temp, netlist)[1:]


def bench_preamble(models, netlist):
    """The signoff header in place of the models."""
    return [f'.include "{Path(models).resolve()}"', f'.include "{Path(netlist).resolve()}"',
            ".options nopage"]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def checked_blocks(run):
    """Result blocks of one ngspice run, with a readable error otherwise."""
    deck, code, log = run
    for line in log.splitlines():
        if re.match(r"(?i)^\s*(error|fatal)\b", line) and "measure" not in line.lower():
            raise PasizeError(f"{deck}: ngspice printed '{line.strip()}'")
    return parse_blocks(deck, code, log)


def numbers(deck, blocks, block, names):
    if block not in blocks:
        raise PasizeError(f"{deck}: no result block '{block}'")
    values = blocks[block]
    bad = [name for name in names if values.get(name) is None or not math.isfinite(values[name])]
    if bad:
        raise PasizeError(f"{deck}: block '{block}' has no finite value for {', '.join(bad)}")
    return {name: values[name] for name in names}


def write_levels(deck, blocks, cell, probed, vdd):
    """Level of each probed node after writing each data value. The latch
    must hold opposite levels for the two values, and the topology's."""
    levels = {}
    for data in (0, 1):
        found = numbers(deck, blocks, f"write_{data}", [f"l_{index}" for index in range(len(probed))])
        levels[data] = {node: int(found[f"l_{index}"] > vdd / 2) for index, node in enumerate(probed)}
    stuck = [node for node in cell.watched if levels[0][node] == levels[1][node]]
    if stuck:
        raise PasizeError(f"{deck}: {cell.name} holds {', '.join(stuck)} at the same level "
                          f"after writing 0 and 1, so the write failed")
    if cell.stored:
        for data in (0, 1):
            wrong = [node for node, value in cell.stored[data].items() if levels[data][node] != value]
            if wrong:
                raise PasizeError(f"{deck}: after writing {data}, {', '.join(wrong)} of "
                                  f"{cell.name} are not at their stored values")
    return levels


def judged_run(deck, blocks, block, strike, cell, probed, levels, vdd, charge_fc=None):
    """Charge, upset and injected charge of one strike run. The latch must
    hold the written levels before the strike, ngspice's judgement must
    agree, and the source must inject the charge within CHARGE_ERROR."""
    watched = [(probed.index(node), node) for node in cell.watched]
    names = ["q", "up"] + [f"{edge}_{index}" for index, _ in watched for edge in "be"]
    names += [f"{prefix}_{number}" for number in range(len(strike.targets))
              for prefix in ("cdn", "cup", "vmin", "vmax")]
    values = numbers(deck, blocks, block, names)
    held = levels[strike.data]
    moved = [node for index, node in watched if int(values[f"b_{index}"] > vdd / 2) != held[node]]
    if moved:
        raise PasizeError(f"{deck}: run '{block}': {', '.join(moved)} left the written level "
                          f"before the strike")
    upset = any(int(values[f"e_{index}"] > vdd / 2) != held[node] for index, node in watched)
    if upset != (values["up"] > 0.5):
        raise PasizeError(f"{deck}: run '{block}': ngspice judged up = {values['up']:g}, "
                          f"the levels say {'an upset' if upset else 'no upset'}")

    charge = values["q"] * 1e15
    if charge_fc is not None and not math.isclose(charge, charge_fc, rel_tol=1e-6, abs_tol=1e-9):
        raise PasizeError(f"{deck}: run '{block}' struck {charge:.6g} fC, not {charge_fc:.6g} fC")
    injected = sum(abs(values[f"c{way}_{number}"]) for number in range(len(strike.targets))
                   for way in ("dn", "up")) * 1e15
    if not abs(injected - charge * len(strike.targets)) <= CHARGE_ERROR * charge * len(strike.targets):
        raise PasizeError(f"{deck}: run '{block}' injected {injected:.5g} fC, not "
                          f"{charge * len(strike.targets):.5g} fC within {CHARGE_ERROR:.0%}")
    peaks = tuple((values[f"vmin_{number}"], values[f"vmax_{number}"])
                  for number in range(len(strike.targets)))
    return Run(charge, upset, injected, peaks)


def kind_of(cell, node):
    if node in cell.storage:
        return "storage"
    if node in cell.write_lines:
        return "write line"
    return "output" if node == cell.output else "internal"


def bisection_results(run, deck, qmax_fc, steps=STEPS, bracket=BRACKET):
    """Replays the bisection of every strike from its runs and checks that
    ngspice took the same path."""
    deck_path = run[0]
    blocks = checked_blocks(run)
    cell, vdd = deck.cell, deck.vdd
    levels = write_levels(deck_path, blocks, cell, deck.probed, vdd)
    results = []
    for strike in deck.strikes:
        node = strike.targets[0].node
        result = Result(strike, kind_of(cell, node), levels[strike.data])
        first = judged_run(deck_path, blocks, f"{strike.name}_0", strike, cell, deck.probed,
                           levels, vdd, qmax_fc)
        result.runs.append(first)
        if first.upset:
            low, high, number = 0.0, qmax_fc, 1
            while number <= steps and (high - low) >= bracket * low:
                middle = (low + high) / 2
                step = judged_run(deck_path, blocks, f"{strike.name}_{number}", strike, cell,
                                  deck.probed, levels, vdd, middle)
                result.runs.append(step)
                low, high = (low, middle) if step.upset else (middle, high)
                number += 1
            if f"{strike.name}_{number}" in blocks:
                raise PasizeError(f"{deck_path}: strike '{strike.name}' ran past step {number - 1}")
            if not (high - low) < bracket * low:
                raise PasizeError(f"{deck_path}: strike '{strike.name}' on {node} did not "
                                  f"bracket its critical charge within {bracket:.0%} in {steps} "
                                  f"steps ({low:.4g} to {high:.4g} fC)")
            result.low_fc, result.high_fc = low, high
        elif f"{strike.name}_1" in blocks:
            raise PasizeError(f"{deck_path}: strike '{strike.name}' bisected without an upset at "
                              f"{qmax_fc:g} fC")
        results.append(result)
    return results


def confirm_charges(result, qmax_fc, factors=CONFIRM):
    """(label, charge, expected upset) of the confirm runs of one result."""
    if not result.flips:
        return [("max", qmax_fc, False)]
    return [(f"c{number}", result.qcrit_fc * factor, factor > 1)
            for number, factor in enumerate(factors)]


def confirm_body(deck, results, qmax_fc, factors=CONFIRM):
    lines = []
    for result in results:
        for label, charge, _ in confirm_charges(result, qmax_fc, factors):
            lines += deck.fixed(result.strike, label, charge)
    return lines


def read_confirms(run, deck, results, qmax_fc, factors=CONFIRM):
    """Adds the confirm runs to their results."""
    deck_path = run[0]
    blocks = checked_blocks(run)
    levels = write_levels(deck_path, blocks, deck.cell, deck.probed, deck.vdd)
    for result in results:
        result.confirms = []
        for label, charge, expected in confirm_charges(result, qmax_fc, factors):
            found = judged_run(deck_path, blocks, f"{result.strike.name}_{label}", result.strike,
                               deck.cell, deck.probed, levels, deck.vdd, charge)
            result.confirms.append((found, expected))
    return results


def read_pairs(run, deck, qmax_fc):
    """Pair strikes at Qmax, each as a result whose high end is Qmax where
    the pair flips the latch."""
    deck_path = run[0]
    blocks = checked_blocks(run)
    levels = write_levels(deck_path, blocks, deck.cell, deck.probed, deck.vdd)
    results = []
    for strike in deck.strikes:
        found = judged_run(deck_path, blocks, f"{strike.name}_max", strike, deck.cell, deck.probed,
                           levels, deck.vdd, qmax_fc)
        result = Result(strike, "pair", levels[strike.data], runs=[found])
        if found.upset:
            result.low_fc, result.high_fc = qmax_fc, qmax_fc
        results.append(result)
    return results


def least(results):
    """The result with the least critical charge, the first of equals, or
    None where nothing flips."""
    flipping = [result for result in results if result.flips]
    if not flipping:
        return None
    return min(flipping, key=lambda result: result.qcrit_fc)


def largest_charge(results):
    charges = [run.charge_fc for result in results for run in result.runs]
    charges += [run.charge_fc for result in results for run, _ in result.confirms]
    if not charges:
        raise PasizeError("no strike was run")
    return max(charges)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Session:
    """Strike work of one cell at one corner."""
    cell: StrikeCell
    corner: object
    folder: Path
    preamble: list
    waveform: Waveform

    def title(self, what):
        return f"{what} of {self.cell.name} at {self.corner.name}"


def prepare(cell, folder, nodes):
    """The exposed netlist of the cell, written once into folder."""
    ports = {port.lower() for port in cell.ports}
    inside = [node for node in nodes if node.lower() not in ports]
    path = Path(folder) / f"{cell.name}.exposed.spice"
    write_atomic(path, exposed_netlist(cell.netlist, cell.name, inside))
    return path


def search(sessions, strikes, steps=STEPS, bracket=BRACKET, factors=CONFIRM, workers=None):
    """Bisection in one ngspice run per session, then the confirm runs in
    another, with the results of each session."""
    decks = [Deck(session.cell, strikes, session.corner.vdd, session.waveform)
             for session in sessions]
    jobs = [(session.folder / "bisection", "bisection",
             deck.text(session.title("strike bisection"), session.preamble,
                       [line for strike in strikes for line in deck.bisection(strike, steps, bracket)]))
            for session, deck in zip(sessions, decks)]
    runs = run_all(jobs, workers=workers or len(jobs))
    found = [bisection_results(run, deck, session.waveform.qmax_fc, steps, bracket)
             for run, deck, session in zip(runs, decks, sessions)]

    jobs = [(session.folder / "confirm", "confirm",
             deck.text(session.title("strike confirm runs"), session.preamble,
                       confirm_body(deck, results, session.waveform.qmax_fc, factors)))
            for session, deck, results in zip(sessions, decks, found)]
    runs = run_all(jobs, workers=workers or len(jobs))
    return [read_confirms(run, deck, results, session.waveform.qmax_fc, factors)
            for run, deck, results, session in zip(runs, decks, found, sessions)]


def strike_pairs(sessions, strikes, workers=None):
    decks = [Deck(session.cell, strikes, session.corner.vdd, session.waveform)
             for session in sessions]
    jobs = [(session.folder / "pairs", "pairs",
             deck.text(session.title("pair strikes"), session.preamble,
                       [line for strike in strikes
                        for line in deck.fixed(strike, "max", session.waveform.qmax_fc)]))
            for session, deck in zip(sessions, decks)]
    runs = run_all(jobs, workers=workers or len(jobs))
    return [read_pairs(run, deck, session.waveform.qmax_fc)
            for run, deck, session in zip(runs, decks, sessions)]


# ------------------------------------------------------------------------------
# Cells of the library and the kit
# ------------------------------------------------------------------------------

def latch_ports(name, ports):
    wanted = [DATA_PIN, ENABLE_PIN, OUTPUT_PIN]
    missing = [pin for pin in wanted if pin not in ports]
    if missing:
        raise PasizeError(f"{name}: a struck latch needs the pins {', '.join(wanted)}, "
                          f"and {', '.join(missing)} are missing")


def other_nodes(path, name, storage, write_lines):
    """Write lines first, then every other internal net, then the output."""
    ports, _, nets = subckt_nets(path, name)
    taken = {node.lower() for node in storage + write_lines}
    internal = sorted(net for net in nets if net.lower() not in taken
                      and net.lower() not in {port.lower() for port in ports})
    output = tuple(port for port in ports if port == OUTPUT_PIN and port.lower() not in taken)
    return tuple(write_lines) + tuple(internal) + output


def library_cell(short, template, build):
    """A pa15t latch from its topology and its extracted netlist."""
    from pasize.spacing import stored_values
    from pasize.topology import topology

    cell_topology = topology(short, template)
    if cell_topology.function != "latch" or not cell_topology.storage:
        raise PasizeError(f"cell '{short}' is not a latch with storage nodes")
    name = template.full_name(cell_topology.name)
    netlist = Path(build) / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise PasizeError(f"{netlist}: extracted netlist not found (run 'signoff extract' first)")
    return netlist_cell(name, cell_topology.name, netlist, cell_topology.storage,
                        cell_topology.write_lines,
                        {data: stored_values(cell_topology, data) for data in (0, 1)})


def netlist_cell(name, report, netlist, storage, write_lines=(), stored=None):
    """A latch from a netlist and the names of its storage nodes and write lines."""
    ports, _, _ = subckt_nets(netlist, name)
    latch_ports(name, ports)
    storage = find_nodes(netlist, name, storage)
    write_lines = find_nodes(netlist, name, write_lines)
    others = other_nodes(netlist, name, storage, write_lines)
    return StrikeCell(name, report, Path(netlist), tuple(ports), storage, others,
                      write_lines, stored)


def kit_cell(short, build):
    """A kit latch, extracted by signoff, with its storage loop found in the
    netlist. Returns the cell and how the loop was found."""
    from pasize.compare import extract_kit_cell

    name = KIT_PREFIX + short[len(KIT_SHORT):] if short.startswith(KIT_SHORT) else short
    extract_kit_cell(name)
    netlist = Path(build) / "extracted" / f"{name}.spice"
    (first, second), forward, backward = storage_loop(netlist, name)
    how = (f"storage loop of {name}: {first} gates {', '.join(forward)}, whose channels reach "
           f"{second}, and {second} gates {', '.join(backward)}, whose channels reach {first}")
    cell = netlist_cell(name, KIT_SHORT + name[len(KIT_PREFIX):], netlist, (first, second))
    return cell, how


def pick_nodes(cell, which):
    """Struck nodes for --node: storage, all, or a comma-separated list."""
    if which == "storage":
        return cell.storage
    if which == "all":
        return tuple(dict.fromkeys(cell.storage + cell.others))
    names = [name for name in which.split(",") if name]
    return find_nodes(cell.netlist, cell.name, names)


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def fc(value):
    return f"{value:.4g}"


def confirm_text(result):
    words = []
    for run, expected in result.confirms:
        state = "upset" if run.upset else "no upset"
        words.append(f"{state} at {fc(run.charge_fc)} fC{'' if run.upset == expected else ' (wrong)'}")
    return words


def peak(result, number=0):
    """Extreme of a struck node in the first run (at Qmax), in its polarity."""
    low, high = result.runs[0].peaks[number]
    return low if result.polarity(result.strike.targets[number]) == "down" else high


def qcrit_text(result, qmax_fc):
    return fc(result.qcrit_fc) if result.flips else f"none up to {qmax_fc:g} fC"


def strike_report(cell, corner, results, waveform, run, command):
    stream = io.StringIO()
    stream.write(f"# reports/strike/{cell.report}.{corner.name}.csv written by {command} ({run})\n")
    stream.write(f"# {cell.name} at {corner.name} ({corner.vdd:.2f} V, {corner.temp:g} C), "
                 f"EXP(0 I0 td {waveform.tau_rise_ps:g}p td {waveform.tau_fall_ps:g}p), "
                 f"bisection from 0 to {waveform.qmax_fc:g} fC\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["node", "kind", "data", "level", "polarity", "qcrit_fc", "low_fc",
                     "high_fc", "runs", "peak_at_qmax_v", "confirm_under", "confirm_over",
                     "confirmed"])
    for result in results:
        target = result.strike.targets[0]
        confirms = confirm_text(result)
        writer.writerow([target.node, result.kind, result.strike.data, result.levels[target.node],
                         result.polarity(target), qcrit_text(result, waveform.qmax_fc),
                         "" if not result.flips else fc(result.low_fc),
                         "" if not result.flips else fc(result.high_fc), len(result.runs),
                         f"{peak(result):.3f}", confirms[0] if confirms else "",
                         confirms[1] if len(confirms) > 1 else "",
                         "yes" if result.confirmed else "no"])
    return stream.getvalue()


def pair_report(cell, corner, results, waveform, run, command):
    stream = io.StringIO()
    flipping = [result for result in results if result.flips]
    stream.write(f"# reports/strike/{cell.report}.pairs.{corner.name}.csv written by {command} "
                 f"({run})\n")
    stream.write(f"# {len(flipping)} of {len(results)} pair strikes at {waveform.qmax_fc:g} fC "
                 f"each flip {cell.name} at {corner.name} ({corner.vdd:.2f} V, "
                 f"{corner.temp:g} C)\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["first", "first_value", "first_polarity", "first_peak_v", "second",
                     "second_value", "second_polarity", "second_peak_v", "data", "charge_fc"])
    for result in flipping:
        row = []
        for number, target in enumerate(result.strike.targets):
            value = result.levels[target.node] if target.node in cell.storage else ""
            row += [target.node, value, result.polarity(target), f"{peak(result, number):.3f}"]
        writer.writerow(row + [result.strike.data, fc(waveform.qmax_fc)])
    return stream.getvalue()


def table_lines(results, waveform):
    lines = [f"{'node':<10} {'kind':<11} {'data':>4} {'pol':<5} {'qcrit (fC)':>20} "
             f"{'peak (V)':>8}  confirm"]
    for result in results:
        target = result.strike.targets[0]
        lines.append(f"{target.node:<10} {result.kind:<11} {result.strike.data:>4} "
                     f"{result.polarity(target):<5} {qcrit_text(result, waveform.qmax_fc):>20} "
                     f"{peak(result):>8.3f}  "
                     f"{'; '.join(confirm_text(result))}")
    return lines


def report_path(reports, cell, corner, pairs=False):
    middle = ".pairs" if pairs else ""
    return Path(reports) / "strike" / f"{cell.report}{middle}.{corner.name}.csv"


def sessions_for(cell, corners, work, kit, waveform, nodes):
    work = Path(work) / cell.report
    netlist = prepare(cell, work, list(dict.fromkeys(cell.watched + tuple(nodes))))
    return [Session(cell, corner, work / corner.name, preamble(corner, kit, netlist), waveform)
            for corner in corners]


def unconfirmed(cell, corner, results):
    return [f"{cell.name} at {corner.name}: {result.strike.targets[0].node} with data "
            f"{result.strike.data} ({'; '.join(confirm_text(result))})"
            for result in results if not result.confirmed]

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def strike_cell(name, template, build):
    """The cell named on the command line and any note on how it was read."""
    if name.startswith((KIT_SHORT, KIT_PREFIX)):
        return kit_cell(name, build)
    return library_cell(template.short_name(name), template, build), None


def strike(cell, corners, waveform, build, reports, kit, command, nodes="storage", pairs=False,
           workers=None, say=print):
    """Runs the strikes of one cell at every corner and writes one report
    per corner. Confirm runs that disagree are an error once the reports
    are written."""
    from pasize.compare import run_name

    run = run_name()
    work = Path(build) / "strike"
    written = []
    if pairs:
        strikes = pair_strikes(cell)
        struck = tuple(dict.fromkeys(target.node for item in strikes for target in item.targets))
        sessions = sessions_for(cell, corners, work, kit, waveform, struck)
        for corner, results in zip(corners, strike_pairs(sessions, strikes, workers)):
            path = report_path(reports, cell, corner, pairs=True)
            write_atomic(path, pair_report(cell, corner, results, waveform, run, command))
            written.append(path)
            flipping = [result for result in results if result.flips]
            say(f"{cell.name} at {corner.name}: {len(flipping)} of {len(results)} pair strikes "
                f"at {waveform.qmax_fc:g} fC flip the latch")
            for result in flipping:
                first, second = result.strike.targets
                say(f"  {first.node} ({result.polarity(first)}) and {second.node} "
                    f"({result.polarity(second)}) with data {result.strike.data}")
        return written

    chosen = pick_nodes(cell, nodes)
    sessions = sessions_for(cell, corners, work, kit, waveform, chosen)
    problems = []
    for corner, results in zip(corners, search(sessions, single_strikes(cell, chosen),
                                               workers=workers)):
        path = report_path(reports, cell, corner)
        write_atomic(path, strike_report(cell, corner, results, waveform, run, command))
        written.append(path)
        say(f"{cell.name} at {corner.name} ({corner.vdd:.2f} V, {corner.temp:g} C)")
        say("\n".join(table_lines(results, waveform)))
        lowest = least(results)
        if lowest is None:
            say(f"  no strike up to {waveform.qmax_fc:g} fC flips the latch")
        else:
            target = lowest.strike.targets[0]
            say(f"  least Qcrit {fc(lowest.qcrit_fc)} fC on {target.node} "
                f"({lowest.polarity(target)}, data {lowest.strike.data})")
        problems += unconfirmed(cell, corner, results)
    if problems:
        raise PasizeError("confirm runs disagree with the bisection: " + "; ".join(problems))
    return written
