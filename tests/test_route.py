# ==============================================================================
# test_route.py : via stacks and cut arrays keep their rules
# ==============================================================================

import klayout.db as db
import pytest

from kemlay import current, rating, route, tech
from kemlay.cell import Cell


def nanometres(value):
    return int(round(value / tech.DBU))


@pytest.mark.parametrize("bottom, top", [("Metal1", "Metal3"), ("Metal2", "Metal5"),
                                         ("Metal4", "TopMetal1")])
def test_via_stack_fills_every_level(bottom, top):
    cell = Cell("stack", [])
    box = db.DBox(0, 0, 3.0, 2.0)
    route.via_stack(cell, box, bottom, top)
    low, high = route.METALS.index(bottom), route.METALS.index(top)
    for metal in route.METALS[low:high + 1]:
        assert cell.region(metal).bbox() == box.to_itype(tech.DBU)
    for cut in route.CUTS[low:high]:
        size, space, below, above = route.cut_rules(cut)
        cuts = cell.region(cut)
        assert cuts.count() > 0
        assert cuts.space_check(nanometres(space)).is_empty()
        inset = nanometres(max(below, above))
        assert (cuts - db.Region(box.to_itype(tech.DBU)).sized(-inset)).is_empty()


def test_stack_must_rise():
    cell = Cell("stack", [])
    with pytest.raises(ValueError):
        route.via_stack(cell, db.DBox(0, 0, 1, 1), "Metal3", "Metal2")


def test_box_too_small_for_a_cut_fails():
    cell = Cell("stack", [])
    with pytest.raises(ValueError, match="too small"):
        route.cut_array(cell, "Via1", db.DBox(0, 0, 0.25, 0.25))


def test_narrow_strap_fails():
    cell = Cell("stack", [])
    with pytest.raises(ValueError):
        route.strap(cell, "Metal2", db.DBox(0, 0, 0.1, 5))


# ------------------------------------------------------------------------------
# Arrays past three rows and columns (rules V1.b1 and Vn.b1)
# ------------------------------------------------------------------------------

INSET = (0.05, 0.05)


def pitch_of(count, cut="Via2"):
    """Box length that holds count cuts at the plain space, inset 0.05 um."""
    size, space = tech.rule("Vn_a"), tech.rule("Vn_b")
    return count * (size + space) - space + 0.1


def test_three_rows_keep_the_plain_space():
    assert route.field("Via2", pitch_of(10), pitch_of(3), INSET) == (10, 3, tech.rule("Vn_b"))
    assert route.field("Via2", pitch_of(3), pitch_of(10), INSET) == (3, 10, tech.rule("Vn_b"))


def test_four_rows_and_columns_take_the_wider_space():
    across, rows, gap = route.field("Via2", pitch_of(4), pitch_of(10), INSET)
    assert (across, gap) == (4, tech.rule("Vn_b1"))
    assert 3 < rows < 10
    # Just past three rows at the wider space, three stay at the plain one
    assert route.field("Via2", pitch_of(4), pitch_of(4), INSET) == (4, 3, tech.rule("Vn_b"))


def test_large_array_keeps_its_spaces():
    cell = Cell("cuts", [])
    box = db.DBox(0, 0, pitch_of(6), pitch_of(6))
    drawn = route.cut_array(cell, "Via2", box, 0.05)
    cuts = cell.region("Via2")
    assert cuts.count() == drawn == 6 * 5
    wide = round(tech.rule("Vn_b1") / tech.DBU)
    plain = round(tech.rule("Vn_b") / tech.DBU)
    assert cuts.space_check(plain).is_empty()
    assert not cuts.space_check(wide, False, db.Metrics.Projection).is_empty()
    size = round(tech.rule("Vn_a") / tech.DBU)
    xs = sorted({p.bbox().left for p in cuts.each()})
    ys = sorted({p.bbox().bottom for p in cuts.each()})
    assert {b - a for a, b in zip(xs, xs[1:])} == {size + plain}
    assert {b - a for a, b in zip(ys, ys[1:])} == {size + wide}


def test_pad_length_holds_its_cuts():
    size, space = tech.rule("Vn_a"), tech.rule("Vn_b")
    # Six cuts in a pad three wide: two rows at the plain space
    width = pitch_of(3)
    assert route.pad_length("Via2", width, 6, 0.05) == pytest.approx(pitch_of(2))
    # Twenty cuts four wide: five rows, past three, at the wider space
    wide = tech.rule("Vn_b1")
    length = route.pad_length("Via2", pitch_of(4), 20, 0.05)
    assert length == pytest.approx(5 * (size + wide) - wide + 0.1)
    across, rows, gap = route.field("Via2", pitch_of(4), length, INSET)
    assert across * rows >= 20 and gap == wide
    with pytest.raises(ValueError, match="holds no cut"):
        route.pad_length("Via2", 0.2, 1, 0.05)


# ------------------------------------------------------------------------------
# Via pads
# ------------------------------------------------------------------------------

def test_via_pad_grows_away_from_its_kept_edge():
    box = db.DBox(0, 0, 0.6, 0.3)
    per_cut = rating.figure("Via1")[1]
    for kept in ("bottom", "top"):
        cell = Cell("pad", [])
        # One column of three cuts
        pad = route.via_pad(cell, "A", box, kept, 2.5 * per_cut, ("Metal1", "Metal2"),
                            (0.05, 0.01))
        assert pad.height() > box.height()
        assert (pad.bottom, pad.top)[kept == "top"] == getattr(box, kept)
        assert cell.region("Via1").count() == 3
        for metal in ("Metal1", "Metal2"):
            assert cell.region(metal).bbox() == pad.to_itype(tech.DBU)
        finding = current.check(cell)[0]
        assert finding.layers == ("Via1",) and finding.drawn == (3,)


def test_via_pad_holds_the_least_count_past_its_current():
    box = db.DBox(0, 0, 0.6, 0.3)
    per_cut = rating.figure("Via1")[1]
    for least, count in ((1, 2), (5, 5)):
        cell = Cell("pad", [])
        route.via_pad(cell, "A", box, "bottom", 1.5 * per_cut, ("Metal1",),
                      (0.05, 0.01), least=least)
        assert cell.region("Via1").count() == count


def test_via_pad_short_enough_keeps_its_box():
    cell = Cell("pad", [])
    box = db.DBox(0, 0, 0.6, 2.0)
    assert route.via_pad(cell, "A", box, "top", 1e-6, ("Metal1",), (0.05, 0.01)) == box


def test_via_pad_with_a_garbled_edge_fails():
    cell = Cell("pad", [])
    with pytest.raises(ValueError, match="bottom or top"):
        route.via_pad(cell, "A", db.DBox(0, 0, 0.6, 0.3), "left", 1e-3, ("Metal1",),
                      (0.05, 0.01))
