# ==============================================================================
# test_router.py    channel router cases and failures
# ==============================================================================

import pytest

from pasize.router import Branch, Column, Trunk, UnroutableError, route

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

INVERTER = [Column(), Column("A", "A", "poly"), Column("Y", "Y", "li1"),
            Column("A", "A", "poly"), Column()]

# Whole nets give a above b at column 0 and b above a at column 2
DOGLEG   = [Column("a", "b"), Column(None, "a", "poly"), Column("b", "a")]

STAIRS   = [Column("a"), Column("b"), Column("c"),
            Column(None, "a"), Column(None, "b"), Column(None, "c")]


# ------------------------------------------------------------------------------
# Checks on a result
# ------------------------------------------------------------------------------

def reaching(routing, net, column):
    return [trunk.track for trunk in routing.trunks
            if trunk.net == net and trunk.left <= column <= trunk.right]


def check_clean(routing, columns):
    for first in routing.trunks:
        assert 0 <= first.track < routing.tracks
        for second in routing.trunks:
            if first.net != second.net and first.track == second.track:
                assert first.right < second.left or second.right < first.left

    for trunk in routing.trunks:
        for branch in routing.branches:
            if branch.net != trunk.net and branch.layer == trunk.layer:
                assert not (trunk.left <= branch.column <= trunk.right
                            and branch.top <= trunk.track <= branch.bottom)

    for index, column in enumerate(columns):
        upper = reaching(routing, column.top, index)
        lower = reaching(routing, column.bottom, index)
        if column.top != column.bottom and upper and lower:
            assert max(upper) < min(lower)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_straight_through_net():
    routing = route([Column("Y", "Y"), Column("B")], tracks=1)
    assert routing.trunks == []
    assert routing.branches == [Branch("Y", 0, -1, 1, "li1")]


def test_inverter_poly_trunk_crosses_li1_branch():
    routing = route(INVERTER, tracks=1, trunk_layers={"A": "poly"})
    assert routing.trunks == [Trunk("A", 0, 1, 3, "poly")]
    assert Branch("Y", 2, -1, 1, "li1") in routing.branches
    assert routing.track_of("A", 2) == 0
    check_clean(routing, INVERTER)


def test_inverter_li1_trunk_shorts():
    with pytest.raises(UnroutableError) as caught:
        route(INVERTER, tracks=1, trunk_layers={"A": "li1"})
    assert caught.value.nets == ["A", "Y"]
    assert "A" in str(caught.value) and "Y" in str(caught.value)


def test_dogleg_breaks_cycle():
    routing = route(DOGLEG, tracks=3)
    assert len([trunk for trunk in routing.trunks if trunk.net == "a"]) == 2
    assert routing.track_of("a", 1) == 2
    check_clean(routing, DOGLEG)


def test_cycle_without_dogleg_fails():
    with pytest.raises(UnroutableError) as caught:
        route([Column("a", "b"), Column("b", "a")], tracks=4)
    assert caught.value.nets == ["a", "b"]
    assert "a, b" in str(caught.value)


def test_track_count():
    check_clean(route(STAIRS, tracks=3), STAIRS)
    with pytest.raises(UnroutableError) as caught:
        route(STAIRS, tracks=2)
    assert caught.value.nets
    for net in caught.value.nets:
        assert net in str(caught.value)

    check_clean(route(DOGLEG, tracks=3), DOGLEG)
    with pytest.raises(UnroutableError, match="needs 3 tracks"):
        route(DOGLEG, tracks=2)


def test_deterministic():
    layers = {"A": "poly"}
    assert route(INVERTER, 1, layers) == route(INVERTER, 1, layers)
    assert route(DOGLEG, 3) == route(DOGLEG, 3)


def test_poly_contacts_three_columns_apart():
    # Two li1 trunks ending in poly contacts two columns apart need separate tracks
    columns = [Column("a", None), Column("a", "a", "poly"), Column(),
               Column("b", "b", "poly"), Column("b", None)]
    routing = route(columns, 3, spacing=(2, 3))
    tracks = {trunk.net: trunk.track for trunk in routing.trunks}
    assert abs(tracks["a"] - tracks["b"]) >= 2
    with pytest.raises(UnroutableError, match="a, b|b"):
        route(columns, 2, spacing=(2, 3))
    assert len(route(columns, 2).trunks) == 2
