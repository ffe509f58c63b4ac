# ==============================================================================
# test_spacing.py : wide-metal space rules of drawn layouts
# ==============================================================================

import klayout.db as db
import pytest

from kemlay import spacing, tech
from kemlay.cell import Cell
from kemlay.primitives import bias_mirror
from kemlay.primitives.hbt_array import head_room

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def layout(metal, boxes):
    """A layout of boxes (left, bottom, right, top) in um on one metal."""
    result = db.Layout()
    result.dbu = tech.DBU
    top = result.create_cell("TOP")
    index = result.layer(*tech.layer(metal))
    for box in boxes:
        top.shapes(index).insert(db.DBox(*box))
    return result, top


def two_lines(metal, width, space, run=2.0, other=None):
    """Two lines, one above the other, run um long."""
    other = width if other is None else other
    return layout(metal, [(0, 0, run, width),
                          (0, width + space, run, width + space + other)])


def found(metal, boxes):
    return spacing.check(*layout(metal, boxes))


def names(result):
    return [(b.rule.name, b.rule.metal) for b in result]


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def test_rules_are_the_decks_on_every_metal():
    table = {(r.name, r.metal): (r.space, r.width, r.run) for r in spacing.rules()}
    assert table[("M1.e", "Metal1")] == (0.22, 0.3, 1.0)
    assert table[("M1.f", "Metal1")] == (0.6, 10.0, 10.0)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        assert table[("Mn.e", metal)] == (0.24, 0.39, 1.0)
        assert table[("Mn.f", metal)] == (0.6, 10.0, 10.0)
    assert len(table) == 10


def test_a_rule_missing_from_the_deck_fails(monkeypatch):
    monkeypatch.setattr(tech, "deck_rules", lambda kit=tech.KIT: {"M1_e": 0.22})
    with pytest.raises(tech.KitError, match="M1_e_w"):
        spacing.check(*two_lines("Metal1", 0.5, 0.3))


def test_a_garbled_rule_fails(monkeypatch):
    values = dict(tech.deck_rules(), M1_e="wide")
    monkeypatch.setattr(tech, "deck_rules", lambda kit=tech.KIT: values)
    with pytest.raises(ValueError):
        spacing.check(*two_lines("Metal1", 0.5, 0.3))


def test_no_cell_fails():
    with pytest.raises(spacing.SpacingError, match="no cell"):
        spacing.check(db.Layout(), None)


# ------------------------------------------------------------------------------
# Just past each limit
# ------------------------------------------------------------------------------

def test_two_wide_lines_just_under_the_space_break_m1e():
    # The kit's deck reports no space between two wide lines
    assert names(spacing.check(*two_lines("Metal1", 0.5, 0.215))) == [("M1.e", "Metal1")]
    assert spacing.check(*two_lines("Metal1", 0.5, 0.22)) == []


def test_lines_at_the_width_keep_only_m1b():
    assert spacing.check(*two_lines("Metal1", 0.3, 0.19)) == []
    assert names(spacing.check(*two_lines("Metal1", 0.305, 0.19))) == [("M1.e", "Metal1")]


def test_a_wide_line_beside_a_narrow_one_breaks_m1e():
    result = spacing.check(*two_lines("Metal1", 0.5, 0.19, other=0.16))
    assert names(result) == [("M1.e", "Metal1")]


def test_a_run_at_the_length_keeps_only_m1b():
    assert spacing.check(*two_lines("Metal1", 0.5, 0.19, run=1.0)) == []
    assert names(spacing.check(*two_lines("Metal1", 0.5, 0.19, run=1.005))) \
        == [("M1.e", "Metal1")]


def test_upper_metals_take_mne():
    assert names(spacing.check(*two_lines("Metal3", 0.5, 0.235))) == [("Mn.e", "Metal3")]
    assert spacing.check(*two_lines("Metal3", 0.5, 0.24)) == []
    assert spacing.check(*two_lines("Metal3", 0.39, 0.22)) == []


def test_very_wide_lines_take_the_f_rules():
    for metal, rule in (("Metal1", "M1.f"), ("Metal5", "Mn.f")):
        result = spacing.check(*two_lines(metal, 10.005, 0.595, run=10.005))
        assert names(result) == [(rule, metal)]
        assert spacing.check(*two_lines(metal, 10.005, 0.6, run=10.005)) == []
        assert spacing.check(*two_lines(metal, 10.0, 0.595, run=10.005)) == []


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_each_space_counts_once_at_its_centre():
    result = spacing.check(*two_lines("Metal1", 0.5, 0.2))
    assert len(result[0].places) == 1
    place = result[0].places[0]
    assert (place.x, place.y) == pytest.approx((1.0, 0.6))
    assert result[0].least == pytest.approx(0.2)


@pytest.mark.parametrize("order", [(0.19, 0.21), (0.21, 0.19)])
def test_least_space_in_either_order(order):
    boxes = []
    for index, space in enumerate(order):
        x = 5.0 * index
        boxes += [(x, 0, x + 2, 0.5), (x, 0.5 + space, x + 2, 1.0 + space)]
    result = found("Metal1", boxes)
    assert len(result[0].places) == 2
    assert result[0].least == pytest.approx(0.19)


def test_text_names_rule_count_and_places():
    boxes = []
    for index in range(4):
        x = 5.0 * index
        boxes += [(x, 0, x + 2, 0.5), (x, 0.68, x + 2, 1.18)]
    text = found("Metal1", boxes)[0].text()
    assert text.startswith("M1.e on Metal1: 4 spaces under 0.22 um")
    assert "least 0.180 um" in text
    assert text.endswith("(11.000, 0.590) and 1 more")


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def test_a_cell_that_breaks_a_rule_is_not_written(tmp_path):
    cell = Cell("pair", ["A"])
    cell.port("A", "Metal1", db.DBox(0, 0, 2, 0.5), "bottom")
    cell.draw("Metal1", db.DBox(0, 0.7, 2, 1.2))
    cell.finish()
    with pytest.raises(spacing.SpacingError, match="pair: (?s:.*)M1.e on Metal1: 1 space under"):
        cell.write_gds(tmp_path / "pair.gds")
    assert not (tmp_path / "pair.gds").exists()


def test_upper_head_pads_keep_m1e_from_the_tie():
    # By hand: 0.61 + 1.00 - 0.13 + 0.20 um, less M1.b's 0.18 um or M1.e's 0.22 um
    assert head_room(1.0) == pytest.approx(1.50)
    assert head_room(1.005) == pytest.approx(1.46)


@pytest.mark.xfail(strict=True, reason="a mirror drawn by make random at seed 1 "
                   "leaves 0.22 um of Metal1 beside lines wider than 10 um, where "
                   "rule M1.f needs 0.6 um, in 14 places")
def test_random_mirror_set_keeps_the_rules():
    cell = bias_mirror(name="random_bias_mirror_2", ratios="8:33",
                       device="sg13_hv_nmos", w=11.335, l=4.79, fingers=4,
                       output_w=34.005, ring="pn", current=5.41e-05)
    assert spacing.check(cell.layout, cell.top) == []
