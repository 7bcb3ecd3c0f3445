# ==============================================================================
# __init__.py    cell topologies of the pa15t library
# ==============================================================================

import importlib.util
from pathlib import Path

from pasize import PasizeError
from pasize.topology import dice, fill, inv, maj, tap, tie
from pasize.topology.base import Topology

CELLS = {
    "dice_lat_1": dice.DICE_LAT_1,
    "fill_1": fill.FILL_1,
    "inv_2": inv.INV_2,
    "maj3_1": maj.MAJ3_1,
    "tap_1": tap.TAP_1,
    "tie_1": tie.TIE_1,
}


def topology(name, template):
    short = template.short_name(name)
    if short not in CELLS:
        raise PasizeError(f"unknown cell '{name}' (known: {', '.join(sorted(CELLS))})")
    return CELLS[short]


def topology_file(path):
    """The topology named TOPOLOGY in a Python file outside the library, such as a test cell."""
    path = Path(path)
    if not path.is_file():
        raise PasizeError(f"{path}: file not found")
    spec = importlib.util.spec_from_file_location(f"pasize_case_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise PasizeError(f"{path}: cannot be loaded ({error})") from None
    found = getattr(module, "TOPOLOGY", None)
    if not isinstance(found, Topology):
        raise PasizeError(f"{path}: defines no TOPOLOGY")
    return found
