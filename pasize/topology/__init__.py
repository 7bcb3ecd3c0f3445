# ==============================================================================
# __init__.py    cell topologies of the pa15t library
# ==============================================================================

from pasize import PasizeError
from pasize.topology import inv, tap, tie

CELLS = {
    "inv_2": inv.INV_2,
    "tap_1": tap.TAP_1,
    "tie_1": tie.TIE_1,
}


def topology(name, template):
    short = template.short_name(name)
    if short not in CELLS:
        raise PasizeError(f"unknown cell '{name}' (known: {', '.join(sorted(CELLS))})")
    return CELLS[short]
