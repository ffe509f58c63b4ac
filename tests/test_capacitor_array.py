# ==============================================================================
# test_capacitor_array.py : MIM area of a cell against rule MIM.gR
# ==============================================================================

import pytest

from kemlay import tech
from kemlay.primitives import capacitor_array
from kemlay.primitives.capacitor_array import mim_area as computed_area
from kemlay.primitives.capacitor_array import mim_area_most

# Two pairs of a draw inside the manual's ranges whose DRC found MIM.gR alone
# (issue 15): 915,115 um2 and 389,127 um2
HELD_OUT = [
    {"w": 53.14, "l": 94.62, "rows": 7, "columns": 13, "capacitors": 2, "ring": None},
    {"w": 34.73, "l": 57.165, "rows": 7, "columns": 14, "capacitors": 2, "ring": "pn"},
]

# 32 units of 75 um by l: 72.83 um gives 174,792 um2, 72.835 um 174,804 um2
BOUND_SET = {"w": 75.0, "rows": 8, "columns": 2, "capacitors": 2, "ring": "p"}
UNDER_L   = 72.83
OVER_L    = 72.835


@pytest.fixture
def no_drawing(monkeypatch):
    """Any PCell placement fails the test: refusals must come first."""
    def refuse(*args, **kwargs):
        raise AssertionError("drawing started before the parameters were checked")
    monkeypatch.setattr(tech, "pcell_library", refuse)


def mim_area(cell):
    return cell.region("MIM").merged().area() * tech.DBU ** 2


# ------------------------------------------------------------------------------
# The kit's figure
# ------------------------------------------------------------------------------

def test_bound_is_the_deck_rule_mim_gr():
    assert mim_area_most() == pytest.approx(174800.0)


def test_area_by_hand():
    # 2 capacitors of 3 columns of 4 units of 10 x 20 um
    assert computed_area(10.0, 20.0, 4, 3, 2) == pytest.approx(4800.0)


# ------------------------------------------------------------------------------
# Refusals and the largest cells drawn
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("params", HELD_OUT)
def test_held_out_sets_are_refused(no_drawing, params):
    with pytest.raises(ValueError, match="MIM.gR") as refused:
        capacitor_array(**params)
    assert "174,800 um2" in str(refused.value)


def test_just_over_the_bound_is_refused(no_drawing):
    params = dict(BOUND_SET, l=OVER_L)
    assert computed_area(75.0, OVER_L, 8, 2, 2) > 174800
    with pytest.raises(ValueError, match="174,804 um2 of MIM"):
        capacitor_array(**params)


def test_just_under_the_bound_is_drawn():
    cell = capacitor_array(**dict(BOUND_SET, l=UNDER_L))
    assert len(cell.devices) == 32
    assert mim_area(cell) == pytest.approx(174792.0, abs=0.01)
    assert mim_area(cell) < mim_area_most()


def test_area_of_the_drawn_cell_is_the_computed_one():
    cell = capacitor_array(w=12.5, l=20.0, rows=3, columns=2, capacitors=2)
    assert mim_area(cell) == pytest.approx(computed_area(12.5, 20.0, 3, 2, 2),
                                           abs=0.01)


def test_a_garbled_kit_figure_fails(monkeypatch):
    monkeypatch.setattr(tech, "deck_rules", lambda kit=tech.KIT: {"Mim_g": 5625.0})
    with pytest.raises(tech.KitError, match="Mim_gR"):
        capacitor_array(w=5.0, l=5.0)
