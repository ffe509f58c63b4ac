# ==============================================================================
# test_resistor_array.py : lanes and stubs of a resistor drawn for its current
# ==============================================================================

import pytest

from kemlay import current, rating, route, tech
from kemlay.primitives import resistor_array
from kemlay.primitives.resistor_array import MAX_SEGMENTS, track_width


def microns(value):
    return int(round(value / tech.DBU))


def test_lane_just_past_the_slit_free_width_is_refused():
    limit = rating.capacity("Metal3", route.slit_free())
    assert track_width(limit * 0.999) <= route.slit_free()
    with pytest.raises(ValueError, match="Slt.c"):
        track_width(limit * 1.001)


def test_wide_lanes_keep_the_wider_space(built):
    cell = built["resistor_array_wide"]
    lanes = cell.region("Metal3").merged()
    assert max(p.bbox().height() for p in lanes.each()) > microns(tech.rule("Mn_f_w"))
    assert lanes.space_check(microns(tech.rule("Mn_f"))).is_empty()


def test_no_metal_needs_slits(built):
    # Metal5 and TopMetal1 of a MIM plate are the kit's and need none
    for name, cell in built.items():
        for metal in route.METALS[:4]:
            region = cell.region(metal).merged()
            assert region.sized(-microns(tech.rule("Slt_c")) // 2).is_empty(), \
                (name, metal)


def test_wide_head_keeps_its_rating(built):
    findings = current.require(built["resistor_array_wide"])
    stubs = [f for f in findings if f.layers == ("Metal2",)]
    assert stubs and all(f.drawn[0] <= route.slit_free() for f in stubs)


# ------------------------------------------------------------------------------
# Current of a chain and count of a row
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("w", [0.5, 0.655, 0.7, 1.0, 4.0])
def test_chain_current_at_the_manuals_head_bound(w):
    # By hand, as the library manual states it: a chain carries its head's
    # square contacts at 0.1749 mA, whatever the head's Via1 and lanes
    contacts = int((w - 0.14 + 0.18) / 0.34 + 1e-9)
    bound = 3 * contacts * 0.1749e-3
    params = {"w": w, "l": 2.0, "series": 3, "parallel": 3}
    current.require(resistor_array(current=bound * 0.999, **params))
    with pytest.raises(current.CurrentError) as refused:
        current.require(resistor_array(current=bound * 1.001, **params))
    short = str(refused.value).splitlines()[1:]
    assert short and all("cuts of Cont" in line for line in short)


def test_heads_sixteen_chains_at_their_rating(built):
    findings = current.require(built["resistor_array_heads"])
    vias = [f for f in findings if f.layers == ("Via1",)]
    # 32 heads, two Via1 each where a 0.655 um head holds one across
    assert len(vias) == 32 and all(f.drawn[0] >= 2 for f in vias)
    cell = resistor_array(w=0.655, l=2.0, parallel=16, current=5.6e-3)
    with pytest.raises(current.CurrentError, match="cuts of Cont") as refused:
        current.require(cell)
    assert "Via1" not in str(refused.value)


def test_head_pads_clear_the_lanes(built):
    cell = built["resistor_array_heads"]
    pads = cell.region("Metal2").merged()
    lanes = cell.region("Metal3")
    heads = [c for c in cell.conductors if c.layers == ("Via1",)]
    assert all(c.box.height() > 0.3 for c in heads)
    # Every lane lies at least ROW_TO_TRACK beyond the pads' outer edges
    top = max(c.box.top for c in heads)
    bottom = min(c.box.bottom for c in heads)
    for lane in lanes.each():
        box = lane.bbox().to_dtype(tech.DBU)
        assert box.bottom >= top + 0.6 - 1e-6 or box.top <= bottom - 0.6 + 1e-6
    assert pads.count() == 32


def test_row_just_inside_and_just_past_its_segments():
    cell = resistor_array(w=0.5, l=0.5, series=20, parallel=20, dummies=0)
    assert len(cell.devices) == MAX_SEGMENTS
    current.require(cell)
    with pytest.raises(ValueError, match="make 401, more than the 400"):
        resistor_array(w=0.5, l=0.5, series=19, parallel=21, dummies=1)
