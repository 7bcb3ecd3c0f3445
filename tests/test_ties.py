# ==============================================================================
# test_ties.py    tap tie networks and their hand calculation
# ==============================================================================

import dataclasses

import gdstk
import pytest

from pasize import ROOT, PasizeError
from pasize.config import load_toml
from pasize.layers import LAYERS
from pasize.ties import Sheet, drawn_ties, kit_sheet, sheet_of, solve, tie_ohms, worst

TYPICAL = Sheet(li1=12.8, ntap=185.0, ptap=585.0, mcon=9.3)
HIGH    = Sheet(li1=17.0, ntap=280.0, ptap=840.0, mcon=23.0)
TAP_1   = ROOT / "build" / "gds" / "pa15t__tap_1.gds"
LIMIT   = next(row["max"] for row in load_toml(ROOT / "signoff" / "pa15t.limits.toml")["spec"]
               if row["name"] == "tap_1_well_tie")

TECH = """\
extract
 style ngspice variants (),(orig),(hrhc)
 variants (),(orig)
 resist (allli)/locali 12800
 contact ndc,nsc 185000
 contact pdc,psc 585000
 contact mcon 9300
 variants (hrhc)
 resist (allli)/locali 17000
 contact ndc,nsc 280000
 contact pdc,psc 840000
 contact mcon 23000
 style other
 contact mcon 1
end
"""


def box(cell, name, x0, y0, x1, y1):
    layer, datatype = LAYERS[name]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def strap_layout(path, length, tap=True, licon=True):
    """A p tap with one 0.2 um contact, an li1 strap 0.2 um wide and length
    um long between contact centres, and one 0.2 um mcon, beside an n tap
    tie of the same form in the well."""
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("tap")
    box(cell, "nwell", -1.0, 3.0, 1.0, 9.0)
    for base in (0.0, 4.0):
        if tap:
            box(cell, "tap", -0.2, base - 0.2, 0.4, base + 0.4)
        if licon:
            box(cell, "licon1", 0.0, base, 0.2, base + 0.2)
        box(cell, "li1", 0.0, base, 0.2, base + length + 0.2)
        box(cell, "mcon", 0.0, base + length, 0.2, base + length + 0.2)
    library.write_gds(str(path))
    return path


# ------------------------------------------------------------------------------
# Resistances of the technology file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("style, sheet", [("typical", TYPICAL), ("high", HIGH)])
def test_styles_read_from_the_tech_text(style, sheet):
    assert sheet_of(TECH, "tech", style) == sheet


@pytest.mark.parametrize("style, sheet", [("typical", TYPICAL), ("high", HIGH)])
def test_kit_values_are_read(style, sheet):
    assert kit_sheet("sky130A", style) == sheet


def test_missing_resistance_fails():
    with pytest.raises(PasizeError, match=r"tech: extract variant \(\) gives no resistance for li1"):
        sheet_of(TECH.replace(" resist (allli)/locali 12800\n", ""), "tech")


def test_missing_style_fails():
    with pytest.raises(PasizeError, match="tech: no extract style ngspice"):
        sheet_of("extract\n style other\nend\n", "tech")


# ------------------------------------------------------------------------------
# Network against hand calculations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length", [1.0, 2.0])
def test_strap_is_its_squares_and_contacts(tmp_path, length):
    # 0.2 um wide: the squares between the contacts' inner edges, and a third
    # of each 0.2 um contact, which takes its current in along its length
    ties = tie_ohms(strap_layout(tmp_path / "tap.gds", length), "tap", TYPICAL)
    squares = (length - 0.2) / 0.2 + 2 / 3
    assert ties["VNB"] == pytest.approx(585.0 + 12.8 * squares + 9.3, rel=0.01)
    assert ties["VPB"] == pytest.approx(185.0 + 12.8 * squares + 9.3, rel=0.01)


@pytest.mark.parametrize("offset, over", [(0.5, True), (-0.5, False)])
def test_tie_just_past_the_limit(tmp_path, offset, over):
    # The licon's resistance is stepped until the p tie reads 0.5 ohm past
    # the limit, and a short strap keeps the n tie under it
    gds = strap_layout(tmp_path / "tap.gds", 0.4)
    target, ptap = LIMIT + offset, LIMIT + offset
    for _ in range(4):
        sheet = dataclasses.replace(TYPICAL, ptap=ptap, ntap=0.0)
        ptap += target - tie_ohms(gds, "tap", sheet)["VNB"]
    _, ohms = worst(tie_ohms(gds, "tap", dataclasses.replace(TYPICAL, ptap=ptap, ntap=0.0)))
    assert ohms == pytest.approx(target, abs=1e-3)
    assert (ohms > LIMIT) is over


@pytest.mark.parametrize("ties", [{"VPB": 20.0, "VNB": 40.0}, {"VNB": 40.0, "VPB": 20.0}])
def test_worse_tie_in_either_order(ties):
    assert worst(ties) == ("VNB", 40.0)


@pytest.mark.parametrize("tap, licon, message", [(False, True, "has no tap diffusion"),
                                                 (True, False, "has no licon on its tap")])
def test_tie_without_tap_or_licon_fails(tmp_path, tap, licon, message):
    with pytest.raises(PasizeError, match=message):
        drawn_ties(strap_layout(tmp_path / "tap.gds", 1.0, tap, licon), "tap")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(PasizeError, match="no cell other"):
        drawn_ties(strap_layout(tmp_path / "tap.gds", 1.0), "other")


# ------------------------------------------------------------------------------
# tap_1
# ------------------------------------------------------------------------------

def tap_1_ties():
    if not TAP_1.is_file():
        pytest.fail(f"{TAP_1} is missing: run 'make cells' first")
    return {tie.name: tie for tie in drawn_ties(TAP_1, "pa15t__tap_1")}


def test_tap_1_against_a_hand_calculation():
    # Contacts in parallel, and the plate as a ladder from the rail up the
    # licon rows, each row taking an equal share of the current
    tie = tap_1_ties()["VNB"]
    rows = sorted({(box[1] + box[3]) / 2 for box in tie.licons})
    plate = max(tie.li1, key=lambda box: box[3] - box[1])
    width = plate[2] - plate[0]
    edges = [0.0] + rows
    share = [(len(rows) - index) / len(rows) for index in range(len(rows))]
    ladder = sum(12.8 * (edges[index + 1] - edges[index]) / width * share[index] ** 2
                 for index in range(len(rows)))
    hand = 585.0 / len(tie.licons) + 9.3 / len(tie.mcons) + ladder
    network = solve([tie], TYPICAL)["VNB"]
    assert network == pytest.approx(hand, rel=0.05)


def test_tap_1_meets_the_well_tie_limit():
    ties = solve(list(tap_1_ties().values()), TYPICAL)
    name, ohms = worst(ties)
    assert ohms < LIMIT


def test_licon_partly_off_its_tap_fails(tmp_path):
    # The p tap ends half way across its licon
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("tap")
    box(cell, "nwell", -1.0, 3.0, 1.0, 9.0)
    for base, right in ((0.0, 0.1), (4.0, 0.4)):
        box(cell, "tap", -0.2, base - 0.2, right, base + 0.4)
        box(cell, "licon1", 0.0, base, 0.2, base + 0.2)
        box(cell, "li1", 0.0, base, 0.2, base + 0.6)
        box(cell, "mcon", 0.0, base + 0.4, 0.2, base + 0.6)
    path = tmp_path / "tap.gds"
    library.write_gds(str(path))
    with pytest.raises(PasizeError, match="a licon of the VNB tie of tap at .* lies partly off its tap"):
        drawn_ties(path, "tap")
