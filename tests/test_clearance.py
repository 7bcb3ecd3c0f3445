# ==============================================================================
# test_clearance.py    rule checks of routed and fixed shapes
# ==============================================================================

import pytest

from pasize.clearance import Clearance, Shape
from pasize.grid import Drawing
from pasize.layout import Frame

WIDTH = 5000       # nm, cell width of the whole-cell checks


@pytest.fixture
def frame(template, rules):
    return Frame(template, rules)


@pytest.fixture
def clearance(frame):
    return Clearance(frame)


def beside(layer, space, first_net, second_net):
    """Two 0.2 um squares side by side, space apart."""
    return (Shape(layer, (0, 0, 200, 200), first_net),
            Shape(layer, (200 + space, 0, 400 + space, 200), second_net))


# ------------------------------------------------------------------------------
# Pairs of shapes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer, space", [("li1", 170), ("poly", 210), ("met1", 140)])
@pytest.mark.parametrize("under, expected", [(0, False), (5, True)])
def test_metal_spacing_between_nets(clearance, layer, space, under, expected):
    assert clearance.conflict(*beside(layer, space - under, "A", "B")) is expected


def test_corner_spacing_is_euclidean(clearance):
    # 0.12 um each way is 0.1697 um across, under li.3
    corner = Shape("li1", (0, 0, 200, 200), "A")
    assert clearance.conflict(corner, Shape("li1", (320, 320, 500, 500), "B"))
    assert not clearance.conflict(corner, Shape("li1", (321, 321, 500, 500), "B"))


@pytest.mark.parametrize("layer", ["li1", "poly", "met1"])
@pytest.mark.parametrize("space", [-100, 0, 5])
def test_one_net_on_a_metal_never_conflicts(clearance, layer, space):
    assert not clearance.conflict(*beside(layer, space, "A", "A"))


@pytest.mark.parametrize("layer, space", [("licon1", 170), ("mcon", 190)])
@pytest.mark.parametrize("second_net", ["A", "B"])
@pytest.mark.parametrize("under, expected", [(0, False), (5, True)])
def test_cut_spacing_holds_for_any_nets(clearance, layer, space, second_net, under, expected):
    assert clearance.conflict(*beside(layer, space - under, "A", second_net)) is expected


@pytest.mark.parametrize("layer", ["licon1", "mcon"])
def test_one_cut_square_is_shared_by_one_net(clearance, layer):
    square = (0, 0, 170, 170)
    assert not clearance.conflict(Shape(layer, square, "A"), Shape(layer, square, "A"))
    assert clearance.conflict(Shape(layer, square, "A"), Shape(layer, square, "B"))


# ------------------------------------------------------------------------------
# Poly and poly contacts to diffusion
# ------------------------------------------------------------------------------

N_DIFF = Shape("diff", (0, 280, 2000, 1580))
P_DIFF = Shape("diff", (0, 2820, 2000, 4820))


@pytest.mark.parametrize("under, expected", [(0, False), (5, True)])
def test_poly_keeps_poly4_from_diffusion(clearance, under, expected):
    # poly.4 is 0.075 um
    bottom = 1580 + 75 - under
    poly = Shape("poly", (500, bottom, 650, bottom + 300), "A")
    assert clearance.conflict(poly, N_DIFF) is expected
    assert clearance.conflict(N_DIFF, poly) is expected


@pytest.mark.parametrize("under, expected", [(0, False), (5, True)])
def test_poly_contact_keeps_licon14_from_n_diffusion(clearance, under, expected):
    # licon.14 is 0.19 um
    bottom = 1580 + 190 - under
    contact = Shape("licon1", (500, bottom, 670, bottom + 170))
    assert clearance.conflict(contact, N_DIFF) is expected


@pytest.mark.parametrize("under, expected", [(0, False), (5, True)])
def test_poly_contact_keeps_licon9_and_psd5a_from_p_diffusion(clearance, under, expected):
    # licon.9 of 0.11 um and psd.5a of 0.125 um, because the p diffusion
    # lies above the well bottom at 2.38 um
    top = 2820 - 235 + under
    contact = Shape("licon1", (500, top - 170, 670, top))
    assert clearance.conflict(P_DIFF, contact) is expected


def test_against_names_every_layer_that_conflict_judges(clearance):
    """A routed shape overlapping a fixed one, on every pair of layers: where
    conflict() finds a break, the grid's lookup by against() must reach the
    fixed shape's layer. Diffusion is never routed."""
    routed = sorted(clearance.spacing)
    found = set()
    for first in routed:
        for second in routed + ["diff"]:
            one = Shape(first, (0, 0, 200, 200), "A")
            other = Shape(second, (100, 100, 300, 300), None if second == "diff" else "B")
            if clearance.conflict(one, other):
                assert second in clearance.against(first), (first, second)
                found.add((first, second))
    assert {("poly", "diff"), ("licon1", "diff")} <= found


# ------------------------------------------------------------------------------
# Whole-cell check
# ------------------------------------------------------------------------------

def rules_broken(clearance, routed, reserved=()):
    return [(found.rule, found.layer, found.nets)
            for found in clearance.violations([], routed, list(reserved), WIDTH)]


def test_two_nets_in_one_piece_are_a_short(clearance):
    routed = [Shape("li1", (1000, 1000, 1400, 1170), "A"),
              Shape("li1", (1300, 1000, 1700, 1170), "B")]
    assert rules_broken(clearance, routed) == [("short", "li1", ("A", "B"))]


@pytest.mark.parametrize("notch, broken", [(170, []), (165, [("spacing 170 nm", "li1", ("A",))])])
def test_notch_of_one_net_keeps_li3(clearance, notch, broken):
    # A U of one net, its two legs notch apart
    right = 1170 + notch
    routed = [Shape("li1", (1000, 1000, 1170, 1500), "A"),
              Shape("li1", (right, 1000, right + 170, 1500), "A"),
              Shape("li1", (1000, 1000, right + 170, 1170), "A")]
    assert rules_broken(clearance, routed) == broken


@pytest.mark.parametrize("space, broken", [(140, []), (135, [("pin via", "met1", ("pin:A", "A"))])])
def test_pin_footprint_keeps_m12_from_its_own_net(frame, clearance, space, broken):
    # The footprint's met1 reaches 0.145 um right of the crossing at 2.0 um
    footprint = Drawing(frame).pin_footprint("A", 2000, 2210)
    left = 2145 + space
    routed = [Shape("met1", (left, 2140, left + 600, 2280), "A")]
    assert rules_broken(clearance, routed, footprint) == broken


@pytest.mark.parametrize("left, broken", [(85, []), (80, [("cell side", "li1", ("A",))])])
def test_routed_shape_keeps_half_li3_from_the_cell_side(clearance, left, broken):
    routed = [Shape("li1", (left, 1000, left + 170, 1340), "A")]
    assert rules_broken(clearance, routed) == broken
    mirrored = [Shape("li1", (WIDTH - left - 170, 1000, WIDTH - left, 1340), "A")]
    assert rules_broken(clearance, mirrored) == broken
