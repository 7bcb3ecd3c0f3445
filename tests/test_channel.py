# ==============================================================================
# test_channel.py    channel tracks and contact rules in micrometres
# ==============================================================================

import pytest

from pasize.channel import Channel, Rows, track_sets
from pasize.layout import Frame
from pasize.placer import Column

# met1 track centres in nanometres: track 4 at 1.53 um up to track 8 at 2.89 um
TRACK = {4: 1530, 5: 1870, 6: 2210, 7: 2550, 8: 2890}


@pytest.fixture
def frame(template, rules):
    return Frame(template, rules)


def rows(n_top=1280, n_strip=1270, p_bottom=3070, p_strip=3150):
    return Rows(n_top=n_top, n_strip=n_strip, p_bottom=p_bottom, p_strip=p_strip)


# ------------------------------------------------------------------------------
# Track sets
# ------------------------------------------------------------------------------

def test_gr1_widths(frame):
    # maj3_1 at seed B: n stack 1.3 um, p stack 2.0 um, contact strips centred
    # in the diffusion end at 1.435 um and begin at 2.805 um
    li1, poly = track_sets(frame, rows(n_top=1580, n_strip=1435, p_bottom=2820, p_strip=2805))
    assert li1 == [5, 6, 7]
    assert poly == [5, 6]


def test_gr1_widths_with_strips_toward_the_rails(frame):
    # The same rows with the contacts packed toward the rails, as the generator
    # draws them: the n strip ends at 1.27 um, which frees track 4 for li1
    li1, poly = track_sets(frame, rows(n_top=1580, n_strip=1270, p_bottom=2820, p_strip=2900))
    assert li1 == [4, 5, 6, 7]
    assert poly == [5, 6]


@pytest.mark.parametrize("n_strip, first", [(1615, 5), (1620, 6)])
def test_li1_track_keeps_li3_from_the_n_strip(frame, n_strip, first):
    # Track 5 at 1.87 um: its trunk edge at 1.785 um less li.3 of 0.17 um
    li1, _ = track_sets(frame, rows(n_strip=n_strip))
    assert li1[0] == first


@pytest.mark.parametrize("p_strip, last", [(2805, 7), (2800, 6)])
def test_li1_track_keeps_li3_from_the_p_strip(frame, p_strip, last):
    li1, _ = track_sets(frame, rows(n_strip=900, p_strip=p_strip))
    assert li1[-1] == last


@pytest.mark.parametrize("n_top, first", [(1595, 5), (1600, 6)])
def test_poly_track_keeps_licon14_from_n_diffusion(frame, n_top, first):
    # Contact edge at 1.785 um less licon.14 of 0.19 um
    _, poly = track_sets(frame, rows(n_top=n_top))
    assert poly[0] == first


@pytest.mark.parametrize("p_bottom, last", [(2870, 7), (2865, 6)])
def test_poly_track_keeps_licon9_and_psd5a_from_p_diffusion(frame, p_bottom, last):
    # Contact edge at 2.635 um plus licon.9 of 0.11 um and psd.5a of 0.125 um
    _, poly = track_sets(frame, rows(p_bottom=p_bottom))
    assert poly[-1] == last


def test_rows_take_the_innermost_diffusion_in_either_order(frame):
    narrow = ((0, 280, 500, 930), "n")
    wide = ((600, 280, 1100, 1580), "n")
    p_row = ((0, 3070, 1100, 4820), "p")
    first = single_gate_channel(frame, [narrow, wide, p_row])
    second = single_gate_channel(frame, [wide, narrow, p_row])
    assert first.rows.n_top == second.rows.n_top == 1580


# ------------------------------------------------------------------------------
# Contacts of stack gates and split columns
# ------------------------------------------------------------------------------

def single_gate_channel(frame, diffusion, columns=None, terminals=None, width=2300):
    columns = columns or [Column("diff", "VGND", None, True, False, 1000, 0, x=260),
                          Column("gate", "A", None, n_width=1000, x=475),
                          Column("diff", "Y", None, True, False, 1000, 0, x=690)]
    strips = {index: (None, None) for index, column in enumerate(columns) if column.kind == "diff"}
    return Channel(frame, columns, terminals or {"A": {1: {"bottom"}}}, strips, diffusion, width)


def stack(frame, pitch):
    """An n stack of gates A and B at a pitch over an uncontacted junction,
    with B's poly running on to a p gate."""
    left = 1000
    columns = [Column("diff", "VGND", None, True, False, 1000, 0, x=left - 215),
               Column("gate", "A", None, n_width=1000, x=left),
               Column("diff", "NS", "VPWR", False, True, 1000, 1000, x=left + pitch // 2),
               Column("gate", "B", "B", n_width=1000, p_width=1000, x=left + pitch),
               Column("diff", "Y", "Y", True, True, 1000, 1000, x=left + pitch + 215)]
    diffusion = [((left - 340, 280, left + pitch + 340, 1280), "n"),
                 ((left + pitch // 2 - 125, 3820, left + pitch + 340, 4820), "p")]
    terminals = {"A": {1: {"bottom"}}, "B": {3: {"top", "bottom"}}}
    return single_gate_channel(frame, diffusion, columns, terminals, width=2760)


@pytest.mark.parametrize("pitch, allowed", [(420, True), (415, False), (360, False)])
def test_gr2_stack_gate_contact(frame, pitch, allowed):
    # The pad reaches 0.135 um past the gate centre and keeps poly.2 of 0.21 um
    # to the next gate's edge 0.075 um before its centre: 0.42 um, while the
    # poly pitch of a shared junction is 0.36 um
    channel = stack(frame, pitch)
    track = channel.tracks.index(6)
    piece = ("pin", "A", (1, (1000, "across"), 920), track)
    assert channel.allowed(piece) is allowed


def split(frame, distance):
    """A split column with GATE on n and GATE_B on p, and their contacts
    distance apart, GATE_B's above."""
    columns = [Column("diff", "VGND", "VPWR", True, True, 1000, 1000, x=260),
               Column("gate", "GATE", "GATE_B", n_width=1000, p_width=1000, x=1000),
               Column("diff", "Y", "Y", True, True, 1000, 1000, x=1740)]
    diffusion = [((135, 280, 1865, 1280), "n"), ((135, 3820, 1865, 4820), "p")]
    terminals = {"GATE": {1: {"bottom"}}, "GATE_B": {1: {"top"}}}
    channel = single_gate_channel(frame, diffusion, columns, terminals)
    channel.ys[0] = channel.ys[-1] + distance
    return channel


@pytest.mark.parametrize("distance, clash", [(540, False), (535, True), (340, True)])
def test_gr3_split_column(frame, distance, clash):
    # Two pads of 0.33 um height keep poly.2 of 0.21 um: 0.54 um between
    # centres, more than one track
    channel = split(frame, distance)
    upper = ("pin", "GATE_B", (1, (1000, "across"), 920), 0)
    lower = ("pin", "GATE", (1, (1000, "across"), 920), len(channel.ys) - 1)
    assert channel.clash(upper, lower) is clash


# ------------------------------------------------------------------------------
# Contact pads and pin vias
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("direction", ["across", "along"])
def test_pad_keeps_li5_and_li6(frame, direction):
    channel = single_gate_channel(frame, [((135, 280, 845, 1280), "n")])
    _, poly, li1 = channel.pad(1000, 2210, direction)
    width, height = li1[1][2] - li1[1][0], li1[1][3] - li1[1][1]
    assert width * height >= frame.li_area
    assert max(width, height) - frame.contact >= 2 * frame.li_enclose
    assert poly[1][2] - poly[1][0] == frame.contact + 2 * frame.poly_enclose


@pytest.mark.parametrize("dx, dy, clear", [(0, 340, False), (0, 680, True), (460, 0, True),
                                           (460, 340, True), (430, 0, True), (425, 0, False)])
def test_pin_vias_keep_ct2_and_m12(frame, dx, dy, clear):
    # The via's met1 is taken as 0.29 um square, for either turn, and needs
    # m1.2 of 0.14 um: 0.43 um between centres; its mcons need ct.2 of 0.19 um
    from pasize.layout import via_clear
    assert via_clear(frame, (1000 + dx, 2210 + dy), [(1000, 2210)]) is clear
