# ==============================================================================
# test_placer.py    column plans from device lists
# ==============================================================================

from collections import Counter

import pytest

from conftest import write_sizes
from pasize import ROOT, PasizeError
from pasize.layout import Frame
from pasize.placer import free_units, plan_of, plans
from pasize.sizes import load_sizes
from pasize.topology import topology, topology_file
from pasize.topology.base import Device, Topology

CASES = ROOT / "tests" / "cases"


def widths_of(cell, template, rules, tmp_path, n=1.0, p=1.0):
    path = write_sizes(tmp_path / "sizes.toml",
                       {group: n if group.startswith("n") else p for group in cell.groups})
    return cell.widths(load_sizes(path, cell.groups, rules), template, rules, path)


def nets(plan):
    return [(column.kind, column.n, column.p) for column in plan.columns]


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

def test_inverter_with_more_p_fingers(template, rules, tmp_path):
    cell = topology("inv_2", template)
    widths = widths_of(cell, template, rules, tmp_path, n=1.3, p=2.0)
    plan, _ = plans(cell, widths, Frame(template, rules))[0]
    assert nets(plan) == [("diff", "VGND", "VPWR"), ("gate", "A", "A"), ("diff", "Y", "Y"),
                          ("gate", None, "A"), ("diff", None, "VPWR")]
    assert [column.x for column in plan.columns] == [260, 475, 690, 905, 1120]
    assert plan.width == 1380


def test_stack_junction_has_no_contact_at_the_poly_pitch(template, rules, tmp_path):
    cell = topology_file(CASES / "nand2_1.py")
    widths = widths_of(cell, template, rules, tmp_path, n=1.3, p=1.0)
    plan, _ = plans(cell, widths, Frame(template, rules))[0]
    junction = next(column for column in plan.columns if column.n == "NS")
    assert not junction.n_contact
    gates = [column.x for column in plan.columns if column.kind == "gate"]
    assert gates[1] - gates[0] == 430          # the p side of the junction holds Y
    clocked = topology_file(CASES / "clkinv_1.py")
    widths = widths_of(clocked, template, rules, tmp_path, n=1.3, p=0.9)
    plan, _ = plans(clocked, widths, Frame(template, rules))[0]
    gates = [column.x for column in plan.columns if column.kind == "gate"]
    assert gates[1] - gates[0] == 360          # poly.1a plus poly.2


def test_split_column_pairs_gate_and_gate_b(template, rules, tmp_path):
    cell = topology_file(CASES / "clkinv_1.py")
    widths = widths_of(cell, template, rules, tmp_path, n=1.3, p=0.9)
    plan, _ = plans(cell, widths, Frame(template, rules))[0]
    gates = [(column.n, column.p) for column in plan.columns if column.kind == "gate"]
    assert sorted(gates) == [("A", "A"), ("GATE", "GATE_B")]


@pytest.mark.parametrize("extra, step", [(0, 430), (460, 890)])
def test_widened_junction(template, rules, tmp_path, extra, step):
    cell = topology_file(CASES / "clkinv_1.py")
    widths = widths_of(cell, template, rules, tmp_path, n=1.3, p=0.9)
    frame = Frame(template, rules)
    plan, order = plans(cell, widths, frame)[0]
    junction = plan.shared[0]
    wider = plan_of(order, set(cell.signals), frame, {junction: extra})
    gates = [column.x for column in wider.columns if column.kind == "gate"]
    assert gates[1] - gates[0] == step


def test_plans_come_narrowest_first(template, rules, tmp_path):
    cell = topology_file(CASES / "nand2_1.py")
    widths = widths_of(cell, template, rules, tmp_path, n=2.0, p=3.5)
    found = plans(cell, widths, Frame(template, rules))
    costs = [plan.cost for plan, _ in found]
    assert costs == sorted(costs) and len(found) > 1


# ------------------------------------------------------------------------------
# Pairing and fixed orders
# ------------------------------------------------------------------------------

def clocked_devices(reverse):
    devices = [Device("MNA", "n", "NS", "A", "VGND", "n"),
               Device("MNG", "n", "Y", "GATE", "NS", "n"),
               Device("MPB", "p", "Y", "GATE_B", "PS", "p"),
               Device("MPX", "p", "Q", "GATE_B", "VPWR", "p")]
    return devices[::-1] if reverse else devices


@pytest.mark.parametrize("reverse", [False, True])
def test_split_partner_shares_a_net_in_either_order(template, rules, tmp_path, reverse):
    # MNG shares Y with MPB and nothing with MPX, whichever comes first
    cell = Topology("pair", "", [("A", "INPUT")], devices=clocked_devices(reverse), groups=("n", "p"))
    widths = {"n": (1, 1.0), "p": (1, 1.0)}
    units = free_units(cell, widths)
    split = [unit for unit in units if unit.n and unit.p]
    assert [(unit.n.device, unit.p.device) for unit in split] == [("MNG", "MPB")]


def test_fixed_order_is_kept(template, rules):
    cell = topology("inv_2", template)
    devices = cell.devices + [Device("MN2", "n", "Z", "Y", "VGND", "n"),
                              Device("MP2", "p", "Z", "Y", "VPWR", "p")]
    ordered = Topology("two", "", cell.ports, devices=devices, groups=("n", "p"),
                       order=(("MN2", "MP2"), ("MN", "MP")))
    found = plans(ordered, {"n": (1, 1.0), "p": (1, 1.0)}, Frame(template, rules))
    for plan, _ in found:
        gates = [column.n for column in plan.columns if column.kind == "gate"]
        assert gates == ["Y", "A"]


def test_fixed_order_must_name_every_device(template, rules):
    cell = topology("inv_2", template)
    ordered = Topology("one", "", cell.ports, devices=cell.devices, groups=("n", "p"),
                       order=(("MN", None),))
    with pytest.raises(PasizeError, match="must name every device once"):
        plans(ordered, {"n": (1, 1.0), "p": (1, 1.0)}, Frame(template, rules))


def test_fixed_order_keeps_kinds_in_their_rows(template, rules):
    cell = topology("inv_2", template)
    swapped = Topology("swapped", "", cell.ports, devices=cell.devices, groups=("n", "p"),
                       order=(("MP", "MN"),))
    with pytest.raises(PasizeError, match="device MP stands in the n place"):
        plans(swapped, {"n": (1, 1.0), "p": (1, 1.0)}, Frame(template, rules))


def test_unknown_device_kind_fails(template, rules):
    cell = Topology("odd", "", [("A", "INPUT")], devices=[Device("MX", "N", "Y", "A", "VGND", "n")],
                    groups=("n",))
    with pytest.raises(PasizeError, match="device MX has kind 'N', not one of n, p"):
        cell.kinds()


def test_plans_place_every_finger_once(template, rules, tmp_path):
    # n 2.6 um takes two fingers and p 4.0 um three, in each of both stages
    cell = topology_file(CASES / "buf_2.py")
    widths = widths_of(cell, template, rules, tmp_path, n=2.6, p=4.0)
    found = plans(cell, widths, Frame(template, rules))
    assert found
    for plan, _ in found:
        gates = Counter((side, column.net(side)) for column in plan.columns
                        if column.kind == "gate" for side in ("n", "p") if column.net(side))
        assert gates == {("n", "A"): 2, ("p", "A"): 3, ("n", "XB"): 2, ("p", "XB"): 3}


def test_dice_core_has_plans(template, rules, tmp_path):
    # Cross-coupled gates no longer rule a plan out, because met1 crosses them
    cell = topology_file(CASES / "dice_core_1.py")
    widths = widths_of(cell, template, rules, tmp_path, n=1.0, p=1.5)
    plan, _ = plans(cell, widths, Frame(template, rules))[0]
    gates = sorted(column.net(side) for column in plan.columns if column.kind == "gate"
                   for side in ("n", "p") if column.net(side))
    assert gates == ["X0", "X0", "X1", "X1", "X2", "X2", "X3", "X3"]


@pytest.mark.parametrize("first, second", [(1.0, 0.75), (0.75, 1.0)])
def test_contact_column_takes_the_width_of_its_own_finger(template, rules, first, second):
    # Two p fingers of one output net with different widths, in both orders
    cell = Topology("two", "", [("A", "INPUT"), ("B", "INPUT"), ("X", "OUTPUT")],
                    devices=[Device("MN1", "n", "X", "A", "VGND", "n"),
                             Device("MN2", "n", "X", "B", "VGND", "n"),
                             Device("MP1", "p", "X", "A", "VPWR", "p1"),
                             Device("MP2", "p", "X", "B", "VPWR", "p2")],
                    groups=("n", "p1", "p2"), order=(("MN1", "MP1"), ("MN2", "MP2")))
    widths = {"n": (1, 0.65), "p1": (1, first), "p2": (1, second)}
    plan, _ = plans(cell, widths, Frame(template, rules))[0]
    columns = plan.columns
    for index, column in enumerate(columns):
        if column.kind != "diff" or not column.p_contact:
            continue
        gates = [columns[other].p_width for other in (index - 1, index + 1)
                 if 0 <= other < len(columns) and columns[other].kind == "gate" and columns[other].p]
        assert column.p_width == max(gates)
    assert sorted({column.p_width for column in columns if column.p_contact}) == [750, 1000]


# ------------------------------------------------------------------------------
# Node pairs kept apart
# ------------------------------------------------------------------------------

def pair_columns(gate_x, first_side="n", second_side="n", height=1000):
    """X0 and X2 junctions on either side of a VGND contact, the second gate at gate_x."""
    from pasize.placer import Column
    first = {"n": ("X0", None), "p": (None, "X0")}[first_side]
    second = {"n": ("X2", None), "p": (None, "X2")}[second_side]
    return [Column("diff", *first, first_side == "n", first_side == "p", height, height, x=260),
            Column("gate", "A", "A", n_width=height, p_width=height, x=475),
            Column("diff", "VGND", "VPWR", True, True, height, height, x=1650),
            Column("gate", "B", "B", n_width=height, p_width=height, x=gate_x),
            Column("diff", *second, second_side == "n", second_side == "p", height, height,
                   x=gate_x + 215)]


@pytest.mark.parametrize("pairs", [(("X0", "X2"),), (("X2", "X0"),)])
@pytest.mark.parametrize("gate_x, short", [(2820, (2, 10)), (2825, None)])
def test_same_type_pair_keeps_the_distance(template, rules, pairs, gate_x, short):
    # X0's junction ends at 0.40 um and X2's begins at gate_x + 0.075 um
    from pasize.placer import Apart, shortfall
    apart = Apart(pairs, {"X0": ("n",), "X2": ("n",)}, 2500)
    assert shortfall(pair_columns(gate_x), apart, Frame(template, rules)) == short


@pytest.mark.parametrize("gate_x, apart_ok", [(2290, False), (2295, True)])
def test_opposite_type_pair_takes_the_vertical_gap(template, rules, gate_x, apart_ok):
    # Fingers of 1.5 um leave 1.54 um between the rows, so 1.969 um along them
    from pasize.placer import Apart, shortfall
    apart = Apart((("X0", "X2"),), {"X0": ("n",), "X2": ("p",)}, 2500)
    columns = pair_columns(gate_x, "n", "p", height=1500)
    assert (shortfall(columns, apart, Frame(template, rules)) is None) is apart_ok


def test_pair_distance_comes_from_the_limits(tmp_path, monkeypatch):
    import pasize.placer as placer
    assert placer.pair_distance("dice_lat_1") == 2500
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "other"\nmin = 1\n')
    monkeypatch.setattr(placer, "LIMITS", limits)
    with pytest.raises(PasizeError, match=r"limits.toml: no \[\[spec\]\] row named dice_lat_1_pair_spacing"):
        placer.pair_distance("dice_lat_1")
