#!/usr/bin/env python3
# ==============================================================================
# strike_dice_lat_1.py    single-node strike testbench of dice_lat_1
# ==============================================================================

import os
import sys
from pathlib import Path

from pasize import PasizeError
from pasize.bench import BenchError, setting
from pasize.char import Corner
from pasize.spacing import stored_values
from pasize.strike import (Session, Waveform, bench_preamble, largest_charge, load_waveform, netlist_cell,
                           prepare, search, single_strikes, table_lines, unconfirmed)
from pasize.topology.dice import DICE_LAT_1, STORAGE, WRITE_LINES

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

CELL   = "pa15t__dice_lat_1"
REPORT = "dice_lat_1"
AT     = ("tau_rise_ps", "tau_fall_ps", "qmax_fc")



# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def corner_of():
    return Corner(os.environ.get("SIGNOFF_CORNER") or "signoff",
                  os.environ.get("SIGNOFF_PROCESS", ""), float(setting("SIGNOFF_VDD")),
                  float(setting("SIGNOFF_TEMP")), "")


def waveform_of():
    """The row's strike waveform as signoff passes it, else the limits file."""
    given = {key.lower()[len("SIGNOFF_"):]: value for key, value in os.environ.items()
             if key.lower()[len("SIGNOFF_"):] in AT and key.upper().startswith("SIGNOFF_")}
    if not given:
        return load_waveform(), "signoff/pa15t.limits.toml"
    if missing := [name for name in AT if name not in given]:
        raise BenchError(f"signoff set {', '.join(sorted(given))} without {', '.join(missing)}")
    return Waveform(*(float(given[name]) for name in AT)), "signoff"


# Every storage node is struck against its held level in both stored values,
# by bisection from 0 to qmax and then the confirm runs, as pasize strike does
def strike_storage(folder, models, netlist, corner):
    waveform, source = waveform_of()
    print(f"strike_dice_lat_1: waveform from {source}: {waveform}", file=sys.stderr)
    stored = {data: stored_values(DICE_LAT_1, data) for data in (0, 1)}
    cell = netlist_cell(CELL, REPORT, netlist, STORAGE, WRITE_LINES, stored)
    exposed = prepare(cell, folder, cell.storage)
    session = Session(cell, corner, folder, bench_preamble(models, exposed), waveform)
    [results] = search([session], single_strikes(cell, cell.storage), workers=1)
    return cell, results, waveform


def main():
    try:
        folder  = Path(setting("SIGNOFF_DIR"))
        models  = Path(setting("SIGNOFF_HEADER"))
        netlist = Path(setting("SIGNOFF_NETLIST"))
        corner  = corner_of()
        cell, results, waveform = strike_storage(folder, models, netlist, corner)
        problems = unconfirmed(cell, corner, results)
        if problems:
            raise BenchError("confirm runs disagree with the bisection: " + "; ".join(problems))
        charge = largest_charge(results)
    except (BenchError, PasizeError, OSError, ValueError) as error:
        print(f"strike_dice_lat_1: {error}", file=sys.stderr)
        return 1

    # The table goes to stderr, so that only the figures are judged
    print("\n".join(table_lines(results, waveform)), file=sys.stderr)
    print(f"upsets = {sum(result.flips for result in results)}")
    print(f"qmax_fc = {charge:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
