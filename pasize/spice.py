# ==============================================================================
# spice.py    ngspice decks, runs and result parsing
# ==============================================================================

import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from pasize import PasizeError
from pasize.config import kit_root, read_text, write_atomic

MODELS  = "libs.tech/combined/sky130.lib.spice"

# Nodes of a bench deck that each supply and body port of a cell takes
POWER_PORTS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
BEGIN   = "@begin"
END     = "@end"
DONE    = "@done"

# A measure prints "name = value" and may add "targ= ... trig= ..." or
# "from= ... to= ..." after the value
MEASURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)(?:\s+(?:targ|trig|from|to|at)\s*=.*)?$")
FAILED  = re.compile(r"^(?:Error: measure\s+(\w+)\b.*|\s*meas\s+\w+\s+(\w+)\b.*failed!)$", re.IGNORECASE)

# Lines that ngspice may print inside a result block while it measures
QUIET   = ("Warning: ", "Note: ")


# ------------------------------------------------------------------------------
# Deck header
# ------------------------------------------------------------------------------

def header(title, kit, process, temp, netlist):
    """Title line, models of one process corner and the cell's netlist."""
    models = kit_root(kit) / MODELS
    if not models.is_file():
        raise PasizeError(f"{models}: the kit's combined models are missing")
    return [f"* {title}",
            f".lib \"{models}\" {process}",
            f".include \"{Path(netlist).resolve()}\"",
            f".temp {temp:g}",
            ".options nopage"]


def control(lines):
    return [".control", "set num_threads=1", *lines, f"echo {DONE}", ".endc", ".end", ""]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(folder, name, text):
    """Runs one deck in its own folder with one thread and returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    write_atomic(deck, text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, errors="replace")
    except FileNotFoundError:
        raise PasizeError("the simulator 'ngspice' is not installed") from None
    log = result.stdout + result.stderr
    write_atomic(folder / f"{name}.out", log)
    return str(deck), result.returncode, log


def run_all(jobs, workers=None):
    """Runs (folder, name, text) jobs in a process pool, one ngspice each."""
    workers = workers or len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max_workers=max(1, min(workers, len(jobs) or 1))) as pool:
        futures = [pool.submit(run_deck, *job) for job in jobs]
        return [future.result() for future in futures]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def parse_blocks(deck, returncode, log):
    """Measured values of each result block, by block name.

    A block whose measure failed maps that name to None. A log without the
    closing marker, a failed run or a line that is not understood inside a
    block is an error naming the deck.
    """
    if returncode != 0:
        raise PasizeError(f"{deck}: ngspice exited with status {returncode}")
    lines = log.splitlines()
    if DONE not in (line.strip() for line in lines):
        raise PasizeError(f"{deck}: the log ends before '{DONE}' (truncated or aborted run)")
    blocks = {}
    current = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if line.startswith(BEGIN):
            if current is not None:
                raise PasizeError(f"{deck}: log line {number}: block '{current}' is not closed")
            current = line[len(BEGIN):].strip()
            if not current or current in blocks:
                raise PasizeError(f"{deck}: log line {number}: bad block name {current!r}")
            blocks[current] = {}
            continue
        if current is None or not line:
            continue
        if line == END:
            current = None
            continue
        if line == DONE:
            raise PasizeError(f"{deck}: log line {number}: block '{current}' is not closed")
        failed = FAILED.match(line)
        if failed:
            blocks[current][(failed.group(1) or failed.group(2)).lower()] = None
            continue
        measure = MEASURE.match(line)
        if measure:
            name, text = measure.group(1), measure.group(2)
            try:
                value = float(text)
            except ValueError:
                raise PasizeError(f"{deck}: log line {number}: '{name}' is not a number "
                                  f"({text!r})") from None
            if blocks[current].get(name) is None:
                blocks[current][name] = value
            continue
        if line.startswith(QUIET):
            continue
        raise PasizeError(f"{deck}: log line {number}: cannot parse {line!r}")
    if current is not None:
        raise PasizeError(f"{deck}: block '{current}' is not closed")
    return blocks


def require(deck, blocks, block, names):
    """The named values of one block, or an error naming the deck and measure."""
    if block not in blocks:
        raise PasizeError(f"{deck}: no result block '{block}'")
    values = blocks[block]
    missing = [name for name in names if values.get(name) is None]
    if missing:
        raise PasizeError(f"{deck}: block '{block}' has no value for {', '.join(missing)}")
    return [values[name] for name in names]


def write_block(name, commands):
    return [f"echo {BEGIN} {name}", *commands, f"echo {END}"]


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def joined_lines(text):
    """(line number, line) of a netlist, each '+' continuation joined to the
    line it continues, which keeps that line's number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {raw[1:].strip()}")
        else:
            lines.append((number, raw.rstrip()))
    return lines


def read_subckt(path, name):
    """Ports of one subcircuit and (line number, words) of each line of its
    body, comments left out. ngspice ignores case, so the name does too."""
    ports, body, inside = None, [], False
    for number, line in joined_lines(read_text(path)):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == name.lower()
            if inside:
                ports = re.split(r"(?i)\s+params:", " ".join(words[2:]))[0].split()
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        body.append((number, words))
    if ports is None:
        raise PasizeError(f"{path}: no subcircuit '{name}'")
    return ports, body
