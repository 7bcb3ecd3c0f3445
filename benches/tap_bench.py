#!/usr/bin/env python3
# ==============================================================================
# tap_bench.py    well-tie and supply-isolation testbench of tap_1
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from pasize import PasizeError
from pasize.bench import NUMBER, BenchError, first_error, setting
from pasize.spice import read_subckt

# ------------------------------------------------------------------------------
# Cell and stimulus
# ------------------------------------------------------------------------------

CELL       = "pa15t__tap_1"
GDS        = Path("build/gds/pa15t__tap_1.gds")
OPEN_OHMS  = 1.0       # an extracted tie above this is open
PORTS      = ("VGND", "VNB", "VPB", "VPWR")
TEST_AMPS  = 1e-4
GUARD_OHMS = 1e9
END_MARK   = "tap_bench_end"
MEASURES   = ("vpb_ohm", "vnb_ohm", "leak_amps")

VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def subckt_ports(netlist, cell=CELL):
    try:
        ports, _ = read_subckt(netlist, cell)
    except PasizeError as error:
        raise BenchError(str(error)) from None
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, and the bench needs {' '.join(PORTS)}")
    return ports


# Each tie is found from the step in its drop between zero and TEST_AMPS, so
# that leakage through the wells does not count as tie resistance. Magic
# extracts each tap tie as a 1 milliohm resistor, so this drop shows only
# that the tie is connected, and tie_ohm comes from the network of the drawn
# tie instead (pasize.ties).
# A 1 Gohm guard from each body to its own rail makes an open tie read about
# GUARD_OHMS, because ngspice reads a node fed only by a current source as 1 ohm.
def deck(header, netlist, ports, vdd, corner):
    return "\n".join([
        f"* tap_1 well-tie and isolation testbench at {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"Vpwr VPWR 0 dc {vdd}",
        "Vgnd VGND 0 dc 0",
        "Ipb  VPWR VPB dc 0",
        "Inb  VGND VNB dc 0",
        f"Rgpb VPB VPWR {GUARD_OHMS:g}",
        f"Rgnb VNB VGND {GUARD_OHMS:g}",
        f"Xtap {' '.join(ports)} {CELL}",
        "",
        ".control",
        "set num_threads=1",
        f"dc Ipb 0 {TEST_AMPS} {TEST_AMPS}",
        f"let vpb_ohm = ((v(vpb)[1] - v(vpwr)[1]) - (v(vpb)[0] - v(vpwr)[0])) / {TEST_AMPS}",
        "let leak_amps = -i(vpwr)[0]",
        "print vpb_ohm",
        "print leak_amps",
        f"dc Inb 0 {TEST_AMPS} {TEST_AMPS}",
        f"let vnb_ohm = ((v(vnb)[1] - v(vgnd)[1]) - (v(vnb)[0] - v(vgnd)[0])) / {TEST_AMPS}",
        "print vnb_ohm",
        f"echo {END_MARK}",
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def connected(vpb_ohm, vnb_ohm):
    """Both extracted ties join their rails. A passive tie cannot be negative."""
    for name, ohms in (("VPB to VPWR", vpb_ohm), ("VNB to VGND", vnb_ohm)):
        if ohms < 0:
            raise BenchError(f"the {name} tie measured {ohms:g} ohm, which no passive tie gives")
        if ohms > OPEN_OHMS:
            raise BenchError(f"the {name} tie measured {ohms:g} ohm in the extraction, so it is open")


def network_tie(gds, kit):
    """The worse tie of the drawn tap at the typical extract style."""
    from pasize.ties import kit_sheet, tie_ohms, worst
    try:
        return worst(tie_ohms(gds, CELL, kit_sheet(kit)))[1]
    except PasizeError as error:
        raise BenchError(str(error)) from None


def read_measures(text):
    """The measures printed by ngspice, each once and as one finite number."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match[1].lower() not in MEASURES:
            continue
        name = match[1].lower()
        if name in found:
            raise BenchError(f"{name} was printed twice")
        if not NUMBER.fullmatch(match[2]) or not math.isfinite(value := float(match[2])):
            raise BenchError(f"{name} is not a finite number: {match[2]!r}")
        found[name] = value

    if missing := [name for name in MEASURES if name not in found]:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    if END_MARK not in (line.strip() for line in text.splitlines()):
        raise BenchError(f"the ngspice output stops before '{END_MARK}'")
    return found


def figures(text, tie_ohm):
    measures = read_measures(text)
    connected(measures["vpb_ohm"], measures["vnb_ohm"])

    # Adding 0.0 turns the -0 that ngspice prints for no current into 0
    return {
        "tie_ohm":        tie_ohm,
        "supply_leak_na": measures["leak_amps"] * 1e9 + 0.0,
    }


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_deck(folder, name, text):
    """Runs one deck in ngspice and returns its output, or a BenchError."""
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, errors="replace")
    log_path.write_text(done.stdout + done.stderr)

    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log_path}")
    if error := first_error(done.stdout + done.stderr):
        raise BenchError(f"ngspice printed '{error}'; see {log_path}")
    return done.stdout


def simulate(folder, text, tie_ohm):
    output = run_deck(folder, "tap_bench", text)
    try:
        return figures(output, tie_ohm)
    except BenchError as error:
        raise BenchError(f"{error}; see {folder / 'tap_bench.log'}") from None


def main():
    try:
        folder  = Path(setting("SIGNOFF_DIR"))
        header  = Path(setting("SIGNOFF_HEADER")).resolve()
        netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
        vdd     = float(setting("SIGNOFF_VDD"))
        corner  = os.environ.get("SIGNOFF_CORNER", "")
        ports   = subckt_ports(netlist)
        gds     = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
        tie_ohm = network_tie(gds, os.environ.get("PDK", "sky130A"))
        results = simulate(folder, deck(header, netlist, ports, vdd, corner), tie_ohm)
    except (BenchError, OSError, ValueError) as error:
        print(f"tap_bench: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
