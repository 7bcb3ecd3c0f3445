# ==============================================================================
# test_ties.py    tap tie estimate from contact counts
# ==============================================================================

import gdstk
import pytest

from pasize import ROOT, PasizeError
from pasize.config import load_toml
from pasize.layers import LAYERS
from pasize.ties import contact_ohms, kit_contact_ohms, tie_ohms, worst_tie

OHMS   = {"ntap": 185.0, "ptap": 585.0, "mcon": 9.3}
TAP_1  = ROOT / "build" / "gds" / "pa15t__tap_1.gds"
LIMIT  = next(row["max"] for row in load_toml(ROOT / "signoff" / "pa15t.limits.toml")["spec"]
              if row["name"] == "tap_1_well_tie")


def box(cell, name, x0, y0, x1, y1):
    layer, datatype = LAYERS[name]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def tap_layout(path, n_contacts, p_contacts):
    """A tap cell with the given licon counts on each tap and one mcon per tie."""
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("tap")
    box(cell, "nwell", -0.2, 2.4, 0.7, 5.3)
    for top, count in ((True, n_contacts), (False, p_contacts)):
        base = 3.4 if top else 0.5
        box(cell, "tap", 0.14, base - 0.1, 0.32, base + 0.34 * count)
        box(cell, "li1", 0.14, base - 0.1, 0.32, base + 0.34 * count)
        for step in range(count):
            y = base + 0.34 * step
            box(cell, "licon1", 0.145, y, 0.315, y + 0.17)
        y = 4.95 if top else 0.1
        box(cell, "li1", 0.14, min(y, base), 0.32, max(y + 0.17, base))
        box(cell, "mcon", 0.145, y, 0.315, y + 0.17)
    library.write_gds(str(path))
    return path


# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

def test_contact_resistances_from_the_tech_text():
    text = "extract\n contact ndc,nsc\t\t185000\n contact pdc,psc 585000\n contact mcon 9300\n" \
           " contact ndc,nsc 280000\n"
    assert contact_ohms(text, "tech") == OHMS


def test_missing_contact_resistance_fails():
    with pytest.raises(PasizeError, match="tech: no contact resistance for mcon"):
        contact_ohms(" contact ndc,nsc 185000\n contact pdc,psc 585000\n", "tech")


def test_kit_values_are_read():
    assert kit_contact_ohms("sky130A") == OHMS


@pytest.mark.parametrize("n_contacts, p_contacts", [(1, 4), (4, 1)])
def test_tie_estimate_in_both_orders(tmp_path, n_contacts, p_contacts):
    ties = tie_ohms(tap_layout(tmp_path / "tap.gds", n_contacts, p_contacts), "tap", OHMS)
    assert ties["VPB"] == pytest.approx(185.0 / n_contacts + 9.3)
    assert ties["VNB"] == pytest.approx(585.0 / p_contacts + 9.3)


def test_tie_without_contacts_fails(tmp_path):
    with pytest.raises(PasizeError, match="the VPB tie of tap has 0 tap contacts"):
        tie_ohms(tap_layout(tmp_path / "tap.gds", 0, 2), "tap", OHMS)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(PasizeError, match="no cell other"):
        tie_ohms(tap_layout(tmp_path / "tap.gds", 1, 1), "other", OHMS)


# ------------------------------------------------------------------------------
# tap_1
# ------------------------------------------------------------------------------

def test_tap_1_contacts_as_drawn():
    if not TAP_1.is_file():
        pytest.fail(f"{TAP_1} is missing: run 'make cells' first")
    ties = tie_ohms(TAP_1, "pa15t__tap_1", OHMS)
    assert ties == {"VPB": pytest.approx(185.0 / 4 + 9.3), "VNB": pytest.approx(585.0 / 4 + 9.3)}


@pytest.mark.xfail(strict=True, reason="listed miss pasize:tap_1:tie_resistance in signoff/pending")
def test_tap_1_ties_meet_the_limit():
    worst, _ = worst_tie(TAP_1, "pa15t__tap_1", "sky130A")
    assert worst <= LIMIT
