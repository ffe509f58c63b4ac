# ==============================================================================
# test_route.py : via stacks and cut arrays keep their rules
# ==============================================================================

import klayout.db as db
import pytest

from kemlay import route, tech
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
