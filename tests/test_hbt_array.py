# ==============================================================================
# test_hbt_array.py : hbt_array rated, tapped at the middle, ordered, on grid
# ==============================================================================

import math

import klayout.db as db
import pytest

from kemlay import current, paths, rating, route, tech
from kemlay.cell import Cell
from kemlay.devices import NPN_ICMAX
from kemlay.pattern import centroid
from kemlay.primitives import hbt_array
from kemlay.primitives.hbt_array import (BETA_RATED, STACK, halves, largest_half,
                                         emitter_widths, path_cuts, sequence, side_most,
                                         track_layers)

OUTPUT  = {"devices": 4, "nx": 3, "ballast_w": 8.0, "ballast_l": 0.87,
           "pattern": "ABBA", "current": 8e-3}
OFFGRID = [f"hbt_array_offgrid_{k}" for k in range(1, 6)]


def npn_instances(cell):
    """npn13G2 PCell instances of the top cell, left to right."""
    found = [i for i in cell.top.each_inst()
             if cell.layout.cell(i.cell_index).is_pcell_variant()
             and cell.layout.cell(i.cell_index).pcell_declaration().name() == "npn13G2"]
    return sorted(found, key=lambda i: i.dcplx_trans.disp.x)


def by_name(findings, name):
    return [f for f in findings if f.name == name]


# ------------------------------------------------------------------------------
# Current rating
# ------------------------------------------------------------------------------

def test_large_current_meets_its_rating():
    cell = hbt_array(**OUTPUT)
    findings = current.require(cell)
    collector = OUTPUT["current"] / OUTPUT["devices"]
    emitter = collector * (1 + 1 / BETA_RATED)
    # Each half of a side's emitter track collects two devices, on two metals
    halves_of_ea = [f for f in by_name(findings, "EA") if len(f.layers) == 2]
    assert [f.layers for f in halves_of_ea] == [("Metal3", "Metal4")] * 2
    for finding in halves_of_ea:
        assert finding.current == pytest.approx(2 * emitter)
        assert min(finding.drawn) >= rating.stacked_width(finding.layers,
                                                          2 * emitter) - 1e-9
    # Every device's Via2 onto its collector track
    vias = [f for f in findings if f.name.endswith("collector")
            and f.layers == ("Via2",)]
    assert len(vias) == 2 * OUTPUT["devices"]
    assert all(f.drawn[0] >= rating.cuts("Via2", collector) for f in vias)


def test_current_just_past_the_ballast_heads_fails():
    # A 0.5 um rppd head holds one contact
    params = {"devices": 1, "nx": 1, "ballast_w": 0.5, "ballast_l": 0.5}
    limit = rating.capacity("Cont", 1) / (1 + 1 / BETA_RATED)
    current.require(hbt_array(current=limit * 0.999, **params))
    with pytest.raises(current.CurrentError, match="Cont"):
        current.require(hbt_array(current=limit * 1.001, **params))


@pytest.mark.parametrize("ballast_w, nx", [(0.5, 1), (2.0, 2), (8.0, 5)])
def test_current_at_the_manuals_head_bound(ballast_w, nx):
    # By hand, as the library manual states it: the head's square contacts
    # at 0.1749 mA carry the collector current times 1 + 1/50
    contacts = int((ballast_w - 0.14 + 0.18) / 0.34 + 1e-9)
    bound = 2 * contacts * 0.1749e-3 / (1 + 1 / 50)
    params = {"devices": 2, "nx": nx, "ballast_w": ballast_w, "ballast_l": 1.0}
    current.require(hbt_array(current=bound * 0.999, **params))
    with pytest.raises(current.CurrentError, match=r"R2: .* of Cont, rated"):
        current.require(hbt_array(current=bound * 1.001, **params))


def test_current_just_past_icmax_is_refused():
    hbt_array(devices=2, nx=3, current=2 * 3 * NPN_ICMAX)
    with pytest.raises(ValueError, match="NPN13G2_ICMAX"):
        hbt_array(devices=2, nx=3, current=2 * 3 * NPN_ICMAX * 1.001)


# ------------------------------------------------------------------------------
# Middle tap
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("params", [OUTPUT, {"devices": 3, "nx": 2}])
def test_tracks_are_tapped_at_the_middle_of_the_row(params):
    cell = hbt_array(**params)
    instances = npn_instances(cell)[1:-1]
    offset = 0.925 * (params["nx"] - 1)
    middle = (instances[0].dcplx_trans.disp.x + instances[-1].dcplx_trans.disp.x) / 2 \
        + offset
    tracks = [p for p in cell.ports.values() if p.name[0] in "CBE"]
    assert len(tracks) == 3 * (2 if params.get("pattern") else 1)
    for port in tracks:
        assert port.pin.center().x == pytest.approx(middle, abs=0.005), port.name
        assert port.box.center().x == pytest.approx(middle, abs=0.005), port.name
        assert port.pin.width() < port.box.width() / 2


def test_each_half_is_rated_for_the_devices_it_collects():
    cell = hbt_array(devices=3, nx=2, current=1.5e-3)
    emitter = 0.5e-3 * (1 + 1 / BETA_RATED)
    rated = [c.current for c in cell.conductors if c.name == "E"]
    # The middle device sits on the tap and counts in both halves
    assert rated == [pytest.approx(2 * emitter)] * 2


def test_halves_in_both_orders():
    assert halves([1.0, 5.0, 9.0], 5.0) == (2, 2)
    assert halves([9.0, 5.0, 1.0], 5.0) == (2, 2)
    assert halves([1.0, 2.0, 9.0], 5.0) == (2, 1)
    assert halves([9.0, 2.0, 1.0], 5.0) == (2, 1)


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

def test_a_dummy_at_each_end_on_vss():
    cell = hbt_array(devices=4, nx=2, pattern="ABBA", ring=None)
    npn = [d for d in cell.devices if d.model == "npn13G2"]
    assert len(npn) == 2 * 4 + 2
    assert (npn[0].name, npn[-1].name) == ("QDUMMY1", "QDUMMY2")
    assert npn[0].nodes == npn[-1].nodes == ("VSS",) * 4
    assert all("VSS" not in d.nodes[:3] for d in npn[1:-1])
    # Collector, base and emitter of each end device on one Metal1 with the tie
    metal = cell.region("Metal1").merged()
    vss = db.Region(cell.ports["VSS"].box.to_itype(tech.DBU))
    for instance in (npn_instances(cell)[0], npn_instances(cell)[-1]):
        bars = cell.shapes_of(instance, "Metal1.pin")
        emitter = cell.shapes_of(instance, "Metal2.pin")[0]
        piece = metal.interacting(db.Region(bars[0].to_itype(tech.DBU)))
        assert piece.count() == 1
        for box in bars[1:] + [emitter]:
            assert not (piece & db.Region(box.to_itype(tech.DBU))).is_empty()
        assert not piece.interacting(vss).is_empty()


# ------------------------------------------------------------------------------
# Pair order
# ------------------------------------------------------------------------------

def one_end_each(order):
    return {order[0], order[-1]} == {"A", "B"}


def test_four_and_six_a_side():
    assert "".join(sequence(4, "ABBA")) == "ABBABAAB"
    assert "".join(sequence(6, "ABBA")) == "ABBABAAB" + "BAAB"


def test_two_a_side_can_only_be_abba():
    order = sequence(2, "ABBA")
    assert "".join(order) == "ABBA"
    assert not one_end_each(order)
    assert centroid(order, "A") == centroid(order, "B")


@pytest.mark.parametrize("per_side", range(4, 65, 2))
def test_pair_order_shares_one_centroid_and_one_end_each(per_side):
    order = sequence(per_side, "ABBA")
    assert order.count("A") == order.count("B") == per_side
    for row in (order, order[::-1]):
        assert centroid(row, "A") == pytest.approx(centroid(row, "B"))
        assert one_end_each(row)


def test_end_check_in_both_orders():
    assert one_end_each(list("AB")) and one_end_each(list("BA"))
    assert not one_end_each(list("ABA")) and not one_end_each(list("BAB"))


def test_odd_count_a_side_is_refused():
    with pytest.raises(ValueError):
        sequence(5, "ABBA")


# ------------------------------------------------------------------------------
# Sides and grid
# ------------------------------------------------------------------------------

def test_port_sides():
    cell = hbt_array(devices=2, nx=2, pattern="ABBA", ring="pn", current=1e-3)
    sides = {name: port.side for name, port in cell.ports.items()}
    assert sides == {"CA": "top", "CB": "top", "BA": "bottom", "BB": "bottom",
                     "EA": "bottom", "EB": "bottom", "VSS": "bottom",
                     "NW": "bottom"}


@pytest.mark.parametrize("name", OFFGRID)
def test_failing_sets_draw_on_grid(built, name):
    cell = built[name]
    step = round(tech.grid() / tech.DBU)
    shapes = 0
    for layer in cell.layout.layer_indexes():
        for polygon in db.Region(cell.top.begin_shapes_rec(layer)).each():
            for point in polygon.each_point_hull():
                assert point.x % step == 0 and point.y % step == 0, \
                    f"{name}: {cell.layout.get_info(layer)} at {point}"
            shapes += 1
        # Labels of Kemlay's own; the kit's PCells place annotation texts
        for shape in cell.top.shapes(layer).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert point.x % step == 0 and point.y % step == 0
    assert shapes > 1000


def test_track_just_past_the_slit_free_width_is_refused():
    limit = sum(rating.capacity(layer, route.slit_free()) for layer in STACK)
    assert track_layers(limit * 0.999)[1] <= route.slit_free()
    with pytest.raises(ValueError, match="Slt.c"):
        track_layers(limit * 1.001)


# ------------------------------------------------------------------------------
# Track bound of a side
# ------------------------------------------------------------------------------

def test_side_bound_by_hand():
    # A half of 28 um of Metal3 and Metal4 at 1.166 mA/um carries 65.30 mA of
    # emitter current, collector current times 1.02
    half = 28 * 2 * 1.1660e-3
    assert side_most(sequence(38, None)) == pytest.approx(2 * half / 1.02, rel=1e-4)
    assert side_most(sequence(6, "ABBA")) == pytest.approx(2 * half / 1.02, rel=1e-4)
    # With 37 devices the middle one counts in both halves, 19 on each
    assert side_most(sequence(37, None)) == pytest.approx(half * 37 / 19 / 1.02,
                                                          rel=1e-4)
    assert side_most(sequence(37, None)) == pytest.approx(124.67e-3, abs=0.01e-3)


def test_largest_half_in_both_orders():
    assert largest_half(list("AAABBBBB")) == 4
    assert largest_half(list("BBBBBAAA")) == 4
    assert largest_half(list("BBBAAAAA")) == 4
    assert largest_half([""] * 3) == 2


def test_side_just_inside_and_just_past_the_track_bound():
    params = {"devices": 37, "nx": 5, "ballast_w": 8.0, "ballast_l": 1.0}
    most = side_most(sequence(37, None))
    cell = hbt_array(current=most * 0.999, **params)
    halves_of_e = [f for f in current.require(cell) if f.name == "E"]
    assert max(f.use for f in halves_of_e) == pytest.approx(0.999, abs=1e-3)
    with pytest.raises(ValueError, match=r"exceeds the 124.7 mA .* 19 of them .*Slt.c"):
        hbt_array(current=most * 1.001, **params)


# ------------------------------------------------------------------------------
# Sizes from path resistance
# ------------------------------------------------------------------------------
# By hand from the SG13G2 Process Specification, sections 2.13 and 2.14: 9 ohm
# a Via1 or Via2 cut, 0.088 ohm a square of Metal3 and of Metal4

def test_cut_group_by_hand_just_inside_and_just_past():
    # Each group to 0.5 % of the ballast: 2 ohm of 400 ohm takes five cuts
    assert path_cuts("Via1", 400.0) == 5
    assert path_cuts("Via2", 400.0) == 5
    # Four cuts hold 2.25 ohm, which is 0.5 % of 450 ohm
    assert path_cuts("Via1", 450.0 * 1.001) == 4
    assert path_cuts("Via1", 450.0 * 0.999) == 5


def test_emitter_track_by_hand():
    # 10 um at 1 % of 50 ohm takes 1.76 um of Metal3 alone
    assert track_layers(1e-4, 10.0, 50.0) == (("Metal3",), 1.76)
    # 62.425 um at 1 % of 45.7 ohm takes 6.01 um of Metal3 and Metal4 at 0.044 ohm
    assert track_layers(1e-4, 62.425, 45.7) == (STACK, 6.015)
    # A current that needs more keeps its own width
    wide = track_layers(20e-3, 10.0, 50.0)
    assert wide == (STACK, tech.snap_up(rating.stacked_width(STACK, 20e-3)))


def test_pair_crossing_by_hand():
    # 0.044 ohm a square over 300 um, crossed by 4 um straps of 0.088 ohm a
    # square 0.6 um apart, within 1.5 % of 75 ohm: 13.2 / w + 0.022 (w + 0.6)
    # at most 1.125 ohm from 19.06 um to 31.47 um
    least, most = emitter_widths(0.044, 300.0, 75.0, 4.0)
    for width in (least, most):
        assert 13.2 / width + 0.022 * (width + 0.6) == pytest.approx(1.125)
    assert least == pytest.approx(19.06, abs=0.01)
    assert most == pytest.approx(31.47, abs=0.01)
    # At 100 ohm the run alone, 1 % of it, sets the least
    assert emitter_widths(0.044, 300.0, 100.0, 4.0)[0] == pytest.approx(13.2)
    assert emitter_widths(0.044, 30.0, 60.0) == (pytest.approx(2.2), math.inf)


def test_pair_crossing_just_inside_and_just_past():
    # The least run and crossing, 2 sqrt(13.2 x 0.022) + 0.0132 = 1.0910 ohm,
    # is 1.5 % of 72.73 ohm
    least, most = emitter_widths(0.044, 300.0, 72.73 * 1.001, 4.0)
    assert least <= most
    least, most = emitter_widths(0.044, 300.0, 72.73 * 0.999, 4.0)
    assert most < least
    with pytest.raises(ValueError, match="straps across it"):
        track_layers(1e-4, 300.0, 72.73 * 0.999, 4.0)


def test_emitter_track_just_past_the_slit_free_width_is_refused():
    reach = route.slit_free() * 0.5 / 0.044
    assert track_layers(1e-4, reach * 0.999, 50.0)[1] <= route.slit_free()
    with pytest.raises(ValueError, match="farthest device .*Slt.c"):
        track_layers(1e-4, reach * 1.001, 50.0)


@pytest.mark.parametrize("params", [
    {"devices": 1, "nx": 1, "ballast_w": 0.5, "ballast_l": 0.5, "current": 0.17e-3},
    {"devices": 2, "nx": 10, "ballast_w": 21.25, "ballast_l": 0.5, "current": 1e-3},
    {"devices": 6, "nx": 4, "ballast_w": 1.5, "ballast_l": 0.71, "pattern": "ABBA",
     "current": 2.1e-3},
])
def test_emitter_paths_meet_the_limits_with_margin(params):
    # The least ballast of the ranges, 9.41 ohm, is the second set's
    cell = hbt_array(**params)
    judged = paths.require(cell, cell.paths)[0]
    assert judged.largest("emitter").ohms < 0.6 * paths.EMITTER_MOST * judged.ballast
    assert judged.spread("emitter") < 0.75 * paths.EMITTER_SPREAD * judged.ballast


def test_row_too_long_for_its_ballast_is_refused():
    with pytest.raises(ValueError, match="farthest device"):
        hbt_array(devices=16, nx=10, ballast_w=21.25, ballast_l=0.5, current=1e-3)
