# ==============================================================================
# ties.py    tap tie resistance from contact counts
# ==============================================================================

import re
from pathlib import Path

import klayout.db as kdb

from pasize import PasizeError
from pasize.config import kit_root, read_text
from pasize.layers import LAYERS

MAGIC_TECH = "libs.tech/magic/{kit}.tech"

# Magic names of the contacts on each tap type and of mcon
CONTACTS = {"ntap": "nsc", "ptap": "psc", "mcon": "mcon"}


# ------------------------------------------------------------------------------
# Contact resistance
# ------------------------------------------------------------------------------

def contact_ohms(tech_text, where):
    """Ohms per contact of the first extract style, by Magic contact name."""
    found = {}
    for names, milliohms in re.findall(r"^\s*contact\s+(\S+)\s+(\d+)\s*$", tech_text,
                                       re.MULTILINE):
        for name in names.split(","):
            found.setdefault(name, int(milliohms) / 1000)
    missing = [name for name in CONTACTS.values() if name not in found]
    if missing:
        raise PasizeError(f"{where}: no contact resistance for {', '.join(missing)}")
    return {kind: found[name] for kind, name in CONTACTS.items()}


def kit_contact_ohms(kit):
    path = kit_root(kit) / MAGIC_TECH.format(kit=kit)
    return contact_ohms(read_text(path), path)


# ------------------------------------------------------------------------------
# Tie estimate
# ------------------------------------------------------------------------------

def tie_ohms(gds, cell, ohms):
    """Contact resistance of the VPB and VNB ties, licons and mcons in parallel.

    Only the contacts are counted, so the figure is a lower bound: li1, the
    tap diffusion and the well add to it.
    """
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PasizeError(f"{gds}: cannot be read ({error})") from None
    index = layout.cell_by_name(cell) if layout.has_cell(cell) else None
    if index is None:
        raise PasizeError(f"{gds}: no cell {cell}")
    top = layout.cell(index)

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    tap, licon, nwell = region("tap"), region("licon1"), region("nwell")
    li1, mcon = region("li1"), region("mcon")
    result = {}
    for tie, taps in (("VPB", tap & nwell), ("VNB", tap - nwell)):
        contacts = licon.interacting(taps)
        straps = li1.interacting(contacts)
        vias = mcon.interacting(straps)
        if contacts.is_empty() or vias.is_empty():
            raise PasizeError(f"{gds}: the {tie} tie of {cell} has "
                              f"{contacts.count()} tap contacts and {vias.count()} mcons")
        kind = "ntap" if tie == "VPB" else "ptap"
        result[tie] = ohms[kind] / contacts.count() + ohms["mcon"] / vias.count()
    return result


def worst_tie(gds, cell, kit):
    ties = tie_ohms(Path(gds), cell, kit_contact_ohms(kit))
    return max(ties.values()), ties
