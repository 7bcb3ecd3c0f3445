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


def test_gate_net_on_li1_falls_back_to_poly():
    # li1 is blocked by Y from row to row, so A's trunk takes poly
    routing = route(INVERTER, tracks=1, trunk_layers={"A": "li1"})
    assert routing.trunks == [Trunk("A", 0, 1, 3, "poly")]


def test_trunk_blocked_on_both_layers_shorts():
    columns = [Column("A", "A", "poly"), Column("Y", "Y", "li1"), Column("B", "B", "poly"),
               Column("A", "A", "poly")]
    with pytest.raises(UnroutableError) as caught:
        route(columns, tracks=4, trunk_layers={"A": "poly", "B": "poly"})
    assert caught.value.nets == ["A", "B"]
    assert str(caught.value) == ("cannot route nets A, B: poly trunk of A crosses the poly "
                                 "branch of B through column 2")


def test_dogleg_breaks_cycle():
    routing = route(DOGLEG, tracks=3)
    assert len([trunk for trunk in routing.trunks if trunk.net == "a"]) == 2
    assert routing.track_of("a", 1) == 2
    check_clean(routing, DOGLEG)


def test_cycle_without_dogleg_fails():
    with pytest.raises(UnroutableError) as caught:
        route([Column("a", "b"), Column("b", "a")], tracks=4)
    assert caught.value.nets == ["a", "b"]
    assert str(caught.value) == ("cannot route nets a, b: vertical constraints form a cycle "
                                 "that doglegs do not break")


def test_track_count():
    check_clean(route(STAIRS, tracks=3), STAIRS)
    with pytest.raises(UnroutableError) as caught:
        route(STAIRS, tracks=2)
    assert caught.value.nets
    for net in caught.value.nets:
        assert net in str(caught.value)

    check_clean(route(DOGLEG, tracks=3), DOGLEG)
    with pytest.raises(UnroutableError, match="^cannot route nets .*: no track of the 2 holds "):
        route(DOGLEG, tracks=2)


def test_deterministic():
    layers = {"A": "poly"}
    assert route(INVERTER, 1, layers) == route(INVERTER, 1, layers)
    assert route(DOGLEG, 3) == route(DOGLEG, 3)


# ------------------------------------------------------------------------------
# Geometry and pins
# ------------------------------------------------------------------------------

def track(piece):
    return piece[5] if piece[0] == "trunk" else piece[3]


class Judge:
    """Geometry stand-in: pieces are judged by their track alone."""

    def __init__(self, banned=(), apart=()):
        self.banned = set(banned)
        self.apart = set(apart)

    def ends(self, net, index, layer):
        return [None]

    def allowed(self, piece):
        return (piece[1], track(piece)) not in self.banned

    def clash(self, first, second):
        nets = {first[1], second[1]}
        return nets in [set(pair) for pair in self.apart] and abs(track(first) - track(second)) < 2


def test_geometry_moves_a_trunk_off_a_banned_track():
    routing = route(INVERTER, 2, {"A": "poly"}, geometry=Judge(banned={("A", 0)}))
    assert routing.trunks == [Trunk("A", 1, 1, 3, "poly")]


def test_geometry_keeps_clashing_pieces_two_tracks_apart():
    columns = [Column("a", None), Column(None, None), Column("a", None),
               Column("b", None), Column(None, None), Column("b", None)]
    routing = route(columns, 3, geometry=Judge(apart=[("a", "b")]))
    tracks = {trunk.net: trunk.track for trunk in routing.trunks}
    assert abs(tracks["a"] - tracks["b"]) == 2
    with pytest.raises(UnroutableError) as caught:
        route(columns, 2, geometry=Judge(apart=[("a", "b")]))
    assert caught.value.stuck in ("a", "b")


def test_pin_takes_a_track_and_a_place():
    routing = route(INVERTER, 2, {"A": "poly"}, geometry=Judge(banned={("A", 0)}),
                    pins=[("A", ("left", "right"))])
    pins = [piece for piece in routing.pieces if piece[0] == "pin"]
    assert pins == [("pin", "A", "left", 1)]


def test_pin_with_no_room_fails():
    with pytest.raises(UnroutableError) as caught:
        route(INVERTER, 1, {"A": "poly"}, geometry=Judge(banned={("A", 0)}),
              pins=[("A", ("left",))])
    assert caught.value.stuck == "A"


def test_net_on_li1_needs_no_pin_contact():
    columns = [Column("Y", None), Column("Y", "Y", "poly"), Column(None, "Y")]
    routing = route(columns, 2, pins=[("Y", ("left",))])
    assert [piece for piece in routing.pieces if piece[0] == "pin"] == []


def test_search_limit_is_a_failure(monkeypatch):
    import pasize.router as router
    monkeypatch.setattr(router, "SEARCH_LIMIT", 1)
    monkeypatch.setattr(router, "SEARCH_PER_ITEM", 0)
    with pytest.raises(UnroutableError, match="within 1 search steps"):
        route(STAIRS, tracks=3)
