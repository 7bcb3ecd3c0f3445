# ==============================================================================
# test_site_count.py    cell width in whole sites from a column plan
# ==============================================================================

from dataclasses import replace

from pasize.layout import Frame
from pasize.placer import Column, place_x


def test_plan_narrower_than_a_site_takes_one_site(template, rules):
    frame = Frame(replace(template, site_width=2 * template.site_width), rules)
    columns = [Column("diff", "VGND", "VPWR", True, True, 1000, 1000)]
    assert 2 * frame.edge_column < frame.site
    assert place_x(columns, frame) == frame.site
    assert columns[0].x == frame.edge_column


def test_plan_past_a_site_takes_the_next_whole_site(template, rules):
    frame = Frame(template, rules)
    columns = [Column("diff", "VGND", "VPWR", True, True, 1000, 1000)]
    assert frame.site < 2 * frame.edge_column <= 2 * frame.site
    assert place_x(columns, frame) == 2 * frame.site
