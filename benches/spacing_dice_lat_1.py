#!/usr/bin/env python3
# ==============================================================================
# spacing_dice_lat_1.py    junction spacing of dice_lat_1's flipping pairs
# ==============================================================================

import sys
from pathlib import Path

from strike_dice_lat_1 import CELL, REPORT, corner_of, waveform_of

from pasize import PasizeError
from pasize.bench import BenchError, setting
from pasize.spacing import Junctions, Pair, closest, distances, stored_values
from pasize.strike import Session, bench_preamble, netlist_cell, pair_strikes, prepare, strike_pairs
from pasize.topology.dice import DICE_LAT_1, STORAGE, WRITE_LINES

GDS = Path("build/gds") / f"{CELL}.gds"


# ------------------------------------------------------------------------------
# Pairs that flip together
# ------------------------------------------------------------------------------

def flipping_pairs(folder, models, netlist, corner):
    """Pairs among the storage nodes and write lines that flip the latch
    when struck together at Qmax, in the stored value that flips them."""
    waveform, source = waveform_of()
    print(f"spacing_dice_lat_1: waveform from {source}: {waveform}", file=sys.stderr)
    stored = {data: stored_values(DICE_LAT_1, data) for data in (0, 1)}
    cell = netlist_cell(CELL, REPORT, netlist, STORAGE, WRITE_LINES, stored)
    exposed = prepare(cell, folder, cell.storage + cell.write_lines)
    session = Session(cell, corner, folder, bench_preamble(models, exposed), waveform)
    [results] = strike_pairs([session], pair_strikes(cell), workers=1)
    pairs = []
    for result in results:
        if not result.flips:
            continue
        first, second = (target.node for target in result.strike.targets)
        values = stored[result.strike.data]
        pairs.append(Pair(first, second, values.get(first), values.get(second)))
    return pairs


def main():
    try:
        folder  = Path(setting("SIGNOFF_DIR"))
        models  = Path(setting("SIGNOFF_HEADER"))
        netlist = Path(setting("SIGNOFF_NETLIST"))
        gds     = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
        pairs   = flipping_pairs(folder, models, netlist, corner_of())
        found   = distances(Junctions(gds, CELL), pairs)
        nearest = closest(found)
    except (BenchError, PasizeError, OSError, ValueError) as error:
        print(f"spacing_dice_lat_1: {error}", file=sys.stderr)
        return 1

    # Each line goes to stderr, so that only the figures are judged
    for item in found:
        pair = item.pair
        print(f"{pair.first} ({item.first_kind}) and {pair.second} ({item.second_kind}): "
              f"{item.distance_um:.3f} um", file=sys.stderr)
    print(f"pairs = {len({frozenset((pair.first, pair.second)) for pair in pairs})}")
    print(f"min_pair_um = {nearest.distance_um:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
