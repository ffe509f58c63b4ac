# ==============================================================================
# test_current.py : current-density check of drawn conductors
# ==============================================================================

import klayout.db as db
import pytest

from kemlay import current, rating, route, tech
from kemlay.cell import Cell
from kemlay import devices as kit

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def strap_cell(metal, width, amps, flow="x"):
    """One port strap of a given width, rated for amps."""
    cell = Cell("strap", ["A"])
    box = db.DBox(0, 0, 10.0, width) if flow == "x" else db.DBox(0, 0, width, 10.0)
    cell.port("A", metal, box, "bottom")
    cell.rate("A", metal, box, amps, flow)
    return cell


def via_cell(cut, box, amps):
    cell = Cell("vias", ["A"])
    route.via_stack(cell, box, route.METALS[route.CUTS.index(cut)],
                    route.METALS[route.CUTS.index(cut) + 1])
    cell.port("A", route.METALS[route.CUTS.index(cut)], box, "bottom")
    cell.rate("A", cut, box, amps)
    return cell


def passes(cell):
    return not current.shortfalls(current.check(cell))


# ------------------------------------------------------------------------------
# Just past each limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("metal, width", [("Metal1", 0.5), ("Metal2", 1.0),
                                          ("Metal3", 3.35), ("Metal5", 0.6),
                                          ("TopMetal1", 2.0)])
def test_strap_just_inside_and_just_past(metal, width):
    limit = rating.capacity(metal, width)
    assert passes(strap_cell(metal, width, limit * 0.999))
    assert not passes(strap_cell(metal, width, limit * 1.001))
    assert not passes(strap_cell(metal, width, limit * 1.001, flow="y"))


def test_stacked_track_adds_both_metals():
    cell = Cell("stack", ["A"])
    box = db.DBox(0, 0, 20.0, 2.0)
    route.via_stack(cell, box, "Metal3", "Metal4")
    cell.port("A", "Metal3", box, "bottom")
    both = rating.capacity("Metal3", 2.0) + rating.capacity("Metal4", 2.0)
    cell.rate("A", ("Metal3", "Metal4"), box, both * 0.999, "x")
    assert passes(cell)
    cell.conductors[0].current = both * 1.001
    assert not passes(cell)
    assert current.check(cell)[0].drawn == (2.0, 2.0)


@pytest.mark.parametrize("cut", ["Via1", "Via2", "Via4"])
def test_via_group_just_inside_and_just_past(cut):
    box = db.DBox(0, 0, 2.0, 2.0)
    cell = via_cell(cut, box, 0.0)
    count = current.check(cell)[0].drawn[0]
    assert count >= 4
    per_cut = rating.figure(cut)[1]
    cell.conductors[0].current = count * per_cut * 0.999
    assert passes(cell)
    cell.conductors[0].current = count * per_cut * 1.001
    assert not passes(cell)


def test_contact_bar_counts_the_squares_it_holds():
    # A 2.86 um bar of 0.16 um contacts at 0.18 um space holds
    # floor((2.86 + 0.18) / 0.34) = 8 squares
    cell = Cell("bar", ["A"])
    placed = kit.rppd(cell, "R1", 0.0, 0.0, 3.0, 2.0, "A", "B", "VSS")
    head = placed.terminals["A"]
    cell.port("A", "Metal1", head, "top")
    cell.rate("A", "Cont", head, 0.0)
    assert current.check(cell)[0].drawn == (8,)
    limit = 8 * rating.figure("Cont")[1]
    cell.conductors[0].current = limit * 1.001
    assert not passes(cell)
    cell.conductors[0].current = limit * 0.999
    assert passes(cell)


def test_resistor_body_just_inside_and_just_past():
    cell = Cell("body", ["A"])
    placed = kit.rppd(cell, "R1", 0.0, 0.0, 4.0, 8.0, "A", "B", "VSS")
    cell.port("A", "Metal1", placed.terminals["A"], "top")
    limit = rating.capacity("rppd", 4.0)
    cell.rate("A", "rppd", placed.terminals["R"], limit * 0.999, "y")
    assert passes(cell)
    cell.conductors[0].current = limit * 1.001
    assert not passes(cell)


def test_load_of_one_narrow_rppd_is_refused():
    # Second review, case C4: 100 ohm of one 4 um rppd at 8 mA is 1.7 times
    # the process specification's figure, and more after derating
    cell = Cell("load", ["A"])
    placed = kit.rppd(cell, "R1", 0.0, 0.0, 4.0, 7.45, "A", "B", "VSS")
    cell.port("A", "Metal1", placed.terminals["A"], "top")
    cell.rate("A", "rppd", placed.terminals["R"], 8e-3, "y")
    finding = current.check(cell)[0]
    assert finding.use == pytest.approx(8.0 / (4 * 1.2 * 0.583), rel=2e-3)
    with pytest.raises(current.CurrentError, match="short"):
        current.require(cell)


# ------------------------------------------------------------------------------
# Cut fields placed as arrays
# ------------------------------------------------------------------------------

FIELD = db.DBox(0, 0, 3.0, 2.0)


def field_cell(cut, box, flat):
    """A field of cuts on its two metals, placed as route.cut_array places
    it, or drawn again cut by cut from that array's places."""
    below = route.METALS[route.CUTS.index(cut)]
    above = route.METALS[route.CUTS.index(cut) + 1]
    cell = Cell("field", ["A"])
    for metal in (below, above):
        cell.draw(metal, box)
    if flat:
        arrayed = Cell("arrayed", [])
        route.cut_array(arrayed, cut, box)
        for polygon in arrayed.region(cut).each():
            cell.draw(cut, polygon.bbox().to_dtype(tech.DBU))
    else:
        route.cut_array(cell, cut, box)
    cell.port("A", below, box, "bottom")
    cell.rate("A", cut, box, 0.0)
    return cell


def counted(cell):
    return current.check(cell)[0].drawn[0]


@pytest.mark.parametrize("cut", ["Via1", "Via3", "TopVia1"])
def test_array_counts_as_its_flat_cuts(cut):
    box = db.DBox(0, 0, 6.0, 4.0) if cut == "TopVia1" else FIELD
    arrayed, flat = field_cell(cut, box, False), field_cell(cut, box, True)
    assert arrayed.region(cut).count() == flat.region(cut).count()
    assert not list(flat.top.each_inst()) and list(arrayed.top.each_inst())
    assert counted(arrayed) == counted(flat) == arrayed.region(cut).count() >= 2


@pytest.mark.parametrize("flat", [False, True])
def test_box_one_column_short_is_refused(flat):
    cell = field_cell("Via2", FIELD, flat)
    whole = counted(cell)
    per_cut = rating.figure("Via2")[1]
    cell.conductors[0].current = whole * per_cut * 0.999
    assert passes(cell)
    # The rated box ends inside the last column, which no longer counts
    cuts = sorted({p.bbox().right for p in cell.region("Via2").each()})
    column = sum(1 for p in cell.region("Via2").each() if p.bbox().right == cuts[-1])
    cell.conductors[0].box = db.DBox(FIELD.left, FIELD.bottom,
                                     cuts[-1] * tech.DBU - tech.grid(), FIELD.top)
    assert counted(cell) == whole - column
    assert not passes(cell)


def test_part_of_an_array_counts_its_places_inside():
    cell = field_cell("Via2", db.DBox(0, 0, 10.0, 10.0), False)
    inside = db.DBox(2.0, 3.0, 7.0, 6.0)
    cell.conductors[0].box = inside
    by_hand = sum(1 for p in cell.region("Via2").each()
                  if inside.contains(p.bbox().to_dtype(tech.DBU).p1)
                  and inside.contains(p.bbox().to_dtype(tech.DBU).p2))
    assert 0 < counted(cell) == by_hand < cell.region("Via2").count()


def test_field_drawn_twice_counts_once():
    cell = field_cell("Via2", FIELD, False)
    once = counted(cell)
    route.cut_array(cell, "Via2", FIELD)
    assert len(list(cell.top.each_inst())) == 2
    assert counted(cell) == once


def test_touching_cuts_count_as_one_bar():
    # A second field one cut width to the right: each pair of cuts merges
    # into a bar that holds one square cut, as a flat drawing would, and the
    # last column's bars reach out of the box
    size = tech.rule("Vn_a")
    arrayed = field_cell("Via2", FIELD, False)
    route.cut_array(arrayed, "Via2", FIELD.moved(size, 0))
    flat = field_cell("Via2", FIELD, True)
    moved = field_cell("Via2", FIELD.moved(size, 0), True)
    for polygon in moved.region("Via2").each():
        flat.draw("Via2", polygon.bbox().to_dtype(tech.DBU))
    once = counted(field_cell("Via2", FIELD, False))
    column = sum(1 for p in flat.region("Via2").each()
                 if p.bbox().right == flat.region("Via2").bbox().right)
    assert counted(arrayed) == counted(flat) == once - column


@pytest.mark.parametrize("spot", [(-0.5, -0.5), (3.2, 1.0), "gap"])
def test_loose_cut_beside_an_array_counts_with_it(spot):
    # Clear of the field, or in a gap between its columns without touching
    counts = []
    for flat in (False, True):
        cell = field_cell("Via2", FIELD, flat)
        if spot == "gap":
            lefts = sorted({p.bbox().left for p in cell.region("Via2").each()})
            x = (lefts[0] + lefts[1]) / 2 * tech.DBU
            y = cell.region("Via2").bbox().bottom * tech.DBU
        else:
            x, y = spot
        cell.draw("Via2", db.DBox(x, y, x + 0.19, y + 0.19))
        cell.conductors[0].box = db.DBox(-1.0, -1.0, 4.0, 3.0)
        counts.append(counted(cell))
    assert counts[0] == counts[1] == counted(field_cell("Via2", FIELD, True)) + 1


def test_array_of_another_cell_counts_as_drawn():
    # A cell of two cuts is no single cut: its places are merged and counted
    cell = field_cell("Via2", FIELD, False)
    pair = cell.layout.create_cell("pair")
    for x in (0.0, 0.5):
        pair.shapes(cell.layer_index("Via2")).insert(db.DBox(x, 0, x + 0.19, 0.19))
    cell.top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(20.0, 0.0),
                                      db.DVector(1.0, 0), db.DVector(0, 1.0), 3, 2))
    cell.conductors[0].box = db.DBox(19.0, -1.0, 25.0, 3.0)
    assert counted(cell) == 12


@pytest.mark.parametrize("columns, rows, step", [(0, 2, 0.5), (2, 2, 0.19),
                                                 (2, 2, 0.5025), (2.0, 2, 0.5)])
def test_garbled_array_is_refused(columns, rows, step):
    cell = Cell("field", [])
    with pytest.raises(ValueError):
        cell.draw_array("Via2", db.DBox(0, 0, 0.19, 0.19), columns, rows, step, step)


# ------------------------------------------------------------------------------
# Drawn width
# ------------------------------------------------------------------------------

def test_narrowest_part_of_a_strap_sets_its_width():
    cell = Cell("notch", ["A"])
    cell.draw("Metal2", db.DBox(0, 0, 4.0, 2.0))
    cell.draw("Metal2", db.DBox(4.0, 0.5, 6.0, 1.5))
    cell.draw("Metal2", db.DBox(6.0, 0, 10.0, 2.0))
    box = db.DBox(0, 0, 10.0, 2.0)
    cell.port("A", "Metal2", db.DBox(0, 0, 4.0, 2.0), "left")
    cell.rate("A", "Metal2", box, 0.0, "x")
    assert current.check(cell)[0].drawn == (1.0,)


def test_outline_of_no_box_measures_as_its_boxes():
    # An L of Metal2 drawn as one polygon and as two boxes
    outline = db.DPolygon([db.DPoint(0, 0), db.DPoint(10.0, 0), db.DPoint(10.0, 1.0),
                           db.DPoint(4.0, 1.0), db.DPoint(4.0, 2.0), db.DPoint(0, 2.0)])
    drawn = []
    for pieces in ([outline], [db.DBox(0, 0, 10.0, 1.0), db.DBox(0, 1.0, 4.0, 2.0)]):
        cell = Cell("outline", ["A"])
        for piece in pieces:
            cell.top.shapes(cell.layer_index("Metal2")).insert(piece)
        cell.port("A", "Metal2", db.DBox(0, 0, 1.0, 1.0), "left")
        cell.rate("A", "Metal2", db.DBox(0, 0, 10.0, 2.0), 0.0, "x")
        cell.rate("A", "Metal2", db.DBox(0, 0, 10.0, 2.0), 0.0, "y")
        drawn.append([f.drawn for f in current.check(cell)])
    assert drawn[0] == drawn[1] == [(1.0,), (4.0,)]


def test_nothing_drawn_in_the_box_falls_short():
    cell = Cell("empty", ["A"])
    cell.port("A", "Metal2", db.DBox(0, 0, 1.0, 1.0), "left")
    cell.rate("A", "Metal3", db.DBox(0, 0, 1.0, 1.0), 0.0, "x")
    finding = current.check(cell)[0]
    assert finding.drawn == (0.0,) and finding.use == float("inf")
    assert current.shortfalls([finding]) == [finding]


# ------------------------------------------------------------------------------
# Worst, in both orders
# ------------------------------------------------------------------------------

def test_worst_whichever_order():
    low = current.Finding("low", ("Metal2",), 1e-3, 4e-3, (3.4,))
    high = current.Finding("high", ("Metal2",), 3e-3, 4e-3, (3.4,))
    assert current.worst([low, high]) is high
    assert current.worst([high, low]) is high
    short = current.Finding("short", ("Via1",), 2e-3, 1e-3, (4,))
    assert current.shortfalls([low, short, high]) == [short]
    assert current.shortfalls([short, low]) == [short]


def test_worst_of_two_drawn_straps_either_way():
    for widths in ((1.0, 2.0), (2.0, 1.0)):
        cell = Cell("two", ["A", "B"])
        for index, (name, width) in enumerate(zip("AB", widths)):
            box = db.DBox(0, 5.0 * index, 10.0, 5.0 * index + width)
            cell.port(name, "Metal2", box, "left")
            cell.rate(name, "Metal2", box, 1e-3, "x")
        narrow = "AB"[widths.index(1.0)]
        assert current.worst(current.check(cell)).name == narrow


def test_worst_of_nothing_fails():
    with pytest.raises(current.CurrentError):
        current.worst([])


# ------------------------------------------------------------------------------
# Missing and garbled ratings
# ------------------------------------------------------------------------------

def test_port_without_a_rating_fails():
    cell = Cell("bare", ["A", "B"])
    cell.port("A", "Metal2", db.DBox(0, 0, 1.0, 1.0), "left")
    cell.port("B", "Metal2", db.DBox(2.0, 0, 3.0, 1.0), "right")
    cell.rate("A", "Metal2", db.DBox(0, 0, 1.0, 1.0), 0.0, "x")
    with pytest.raises(current.CurrentError, match="port B"):
        current.check(cell)


def test_conductor_without_a_current_fails():
    cell = strap_cell("Metal2", 1.0, None)
    with pytest.raises(current.CurrentError, match="no rated current"):
        current.check(cell)


@pytest.mark.parametrize("layers", [("Metal9",), ("metal2",), ("Metal2", "TopMetal9"), ()])
def test_garbled_layer_fails(layers):
    cell = strap_cell("Metal2", 1.0, 0.0)
    cell.conductors[0].layers = layers
    with pytest.raises(current.CurrentError):
        current.check(cell)


@pytest.mark.parametrize("flow", [None, "z", "xy"])
def test_metal_without_a_flow_fails(flow):
    cell = strap_cell("Metal2", 1.0, 0.0)
    cell.conductors[0].flow = flow
    with pytest.raises(current.CurrentError, match="flow"):
        current.check(cell)


def test_cut_group_with_a_flow_fails():
    cell = via_cell("Via1", db.DBox(0, 0, 2.0, 2.0), 0.0)
    cell.conductors[0].flow = "x"
    with pytest.raises(current.CurrentError, match="flow"):
        current.check(cell)


@pytest.mark.parametrize("amps", [-1e-3, float("nan"), "2m"])
def test_garbled_current_fails(amps):
    cell = strap_cell("Metal2", 1.0, amps)
    with pytest.raises(current.CurrentError):
        current.check(cell)


# ------------------------------------------------------------------------------
# Sign-off sets
# ------------------------------------------------------------------------------

def test_every_sign_off_set_meets_its_rating(built):
    for name, cell in built.items():
        findings = current.require(cell)
        assert findings, name
        assert all(f.use <= 1.0 for f in findings), name
        assert tech.on_grid(cell.bbox().left) and cell.bbox().left == 0
