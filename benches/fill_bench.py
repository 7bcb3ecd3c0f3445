#!/usr/bin/env python3
# ==============================================================================
# fill_bench.py    supply-isolation testbench of fill_1
# ==============================================================================

import math
import os
import sys
from pathlib import Path

from tap_bench import VALUE_LINE, run_deck, subckt_ports

from pasize.bench import NUMBER, BenchError, setting

CELL     = "pa15t__fill_1"
PORTS    = ("VGND", "VNB", "VPB", "VPWR")
END_MARK = "fill_bench_end"
TIED     = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The wells are tied to their rails as a row's taps tie them, so that the
# supply current is what the filler itself lets through
def deck(header, netlist, ports, vdd, corner):
    return "\n".join([
        f"* fill_1 supply-isolation testbench at {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"Vpwr VPWR 0 dc {vdd}",
        "Vgnd VGND 0 dc 0",
        f"Xfill {' '.join(TIED[port.upper()] for port in ports)} {CELL}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let leak_amps = -i(vpwr)",
        "print leak_amps",
        f"echo {END_MARK}",
        ".endc",
        ".end",
        "",
    ])


def supply_leak_na(text):
    """The supply current in nA, printed once as one finite number."""
    found = []
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match[1].lower() == "leak_amps":
            if not NUMBER.fullmatch(match[2]) or not math.isfinite(float(match[2])):
                raise BenchError(f"leak_amps is not a finite number: {match[2]!r}")
            found.append(float(match[2]))
    if len(found) != 1:
        raise BenchError(f"ngspice printed leak_amps {len(found)} times")
    if END_MARK not in (line.strip() for line in text.splitlines()):
        raise BenchError(f"the ngspice output stops before '{END_MARK}'")

    # Adding 0.0 turns the -0 that ngspice prints for no current into 0
    return found[0] * 1e9 + 0.0


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    try:
        folder  = Path(setting("SIGNOFF_DIR"))
        header  = Path(setting("SIGNOFF_HEADER")).resolve()
        netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
        vdd     = float(setting("SIGNOFF_VDD"))
        ports   = subckt_ports(netlist, CELL)
        output  = run_deck(folder, "fill_bench", deck(header, netlist, ports, vdd,
                                                      os.environ.get("SIGNOFF_CORNER", "")))
        leak = supply_leak_na(output)
    except (BenchError, OSError, ValueError) as error:
        print(f"fill_bench: {error}", file=sys.stderr)
        return 1
    print(f"supply_leak_na = {leak:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
