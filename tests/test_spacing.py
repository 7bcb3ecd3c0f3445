# ==============================================================================
# test_spacing.py    junction distances of node pairs read from a GDS
# ==============================================================================

import gdstk
import pytest

from pasize import PasizeError
from pasize.layers import LAYERS
from pasize.spacing import Distance, Junctions, Pair, closest, distances

CELL = "pa15t__pairs"


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def node(cell, name, x, kind, label=True):
    """A diffusion of one type with a contact, li1 and a label at x."""
    implant = "nsdm" if kind == "n" else "psdm"
    bottom = 0.3 if kind == "n" else 3.5
    rect(cell, "diff", x, bottom, x + 0.5, bottom + 1.0)
    rect(cell, implant, x - 0.2, bottom - 0.2, x + 0.7, bottom + 1.2)
    rect(cell, "licon1", x + 0.165, bottom + 0.4, x + 0.335, bottom + 0.57)
    rect(cell, "li1", x + 0.165, bottom + 0.3, x + 0.335, bottom + 0.7)
    if label:
        number, texttype = LAYERS["li1.label"]
        cell.add(gdstk.Label(name, (x + 0.25, bottom + 0.5), layer=number, texttype=texttype))


def pair_gds(tmp_path, apart, second_kind="n", labels=("A", "B")):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    node(cell, labels[0], 0.0, "n")
    node(cell, labels[1], 0.5 + apart, second_kind)
    path = tmp_path / "pairs.gds"
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("apart", [2.495, 2.5])
def test_same_type_distance_is_edge_to_edge(tmp_path, apart):
    junctions = Junctions(pair_gds(tmp_path, apart), CELL)
    (found,) = distances(junctions, [Pair("A", "B", 1, 1)])
    assert found.distance_um == pytest.approx(apart, abs=1e-4)
    assert (found.first_kind, found.second_kind) == ("n", "n")


def test_opposite_values_measure_n_to_p(tmp_path):
    # n diffusion 0.3 to 1.3 um, p diffusion 3.5 to 4.5 um, 1.0 um apart along the row
    junctions = Junctions(pair_gds(tmp_path, 1.0, "p"), CELL)
    (found,) = distances(junctions, [Pair("A", "B", 1, 0)])
    assert found.distance_um == pytest.approx((1.0 ** 2 + 2.2 ** 2) ** 0.5, abs=1e-3)


def test_write_line_takes_its_n_diffusion(tmp_path):
    junctions = Junctions(pair_gds(tmp_path, 2.0), CELL)
    (found,) = distances(junctions, [Pair("A", "B", None, 1)])
    assert found.first_kind == "n" and found.distance_um == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_closest_picks_the_least_in_either_order(order):
    found = [Distance(Pair("A", "B", 1, 1), "n", "n", 2.6), Distance(Pair("A", "C", 1, 1), "n", "n", 2.4)]
    picked = closest([found[index] for index in order])
    assert picked.distance_um == 2.4 and picked.pair.second == "C"


def test_missing_label_is_an_error(tmp_path):
    junctions = Junctions(pair_gds(tmp_path, 2.5, labels=("A", "C")), CELL)
    with pytest.raises(PasizeError, match="no label names the net B"):
        distances(junctions, [Pair("A", "B", 1, 1)])


def test_net_without_the_needed_diffusion_is_an_error(tmp_path):
    junctions = Junctions(pair_gds(tmp_path, 2.5), CELL)
    with pytest.raises(PasizeError, match="net B has no p diffusion"):
        distances(junctions, [Pair("A", "B", 1, 0)])


def test_empty_pair_list_is_an_error(tmp_path):
    junctions = Junctions(pair_gds(tmp_path, 2.5), CELL)
    with pytest.raises(PasizeError, match="the pair list is empty"):
        distances(junctions, [])


@pytest.mark.parametrize("text, message", [(None, "file not found"),
                                           (b"not a gds", "not a readable GDS file")])
def test_missing_or_garbled_gds_is_an_error(tmp_path, text, message):
    path = tmp_path / "bad.gds"
    if text is not None:
        path.write_bytes(text)
    with pytest.raises(PasizeError, match=message):
        Junctions(path, CELL)
