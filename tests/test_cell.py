# ==============================================================================
# test_cell.py : grid, prBoundary, origin and port sides of a cell
# ==============================================================================

import klayout.db as db
import pytest

from kemlay import devices as kit
from kemlay import route, tech
from kemlay.cell import GDS_ARRAY_MOST, Cell


def boundary(cell):
    return cell.region("prBoundary")


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("box", [db.DBox(0, 0, 1.0025, 1.0), db.DBox(0.0025, 0, 1, 1),
                                 db.DBox(0, 0, 1, 0.3333)])
def test_box_off_the_grid_is_refused(box):
    cell = Cell("grid", [])
    with pytest.raises(ValueError, match="grid"):
        cell.draw("Metal1", box)


def test_pcell_off_the_grid_is_refused():
    cell = Cell("grid", [])
    with pytest.raises(ValueError, match="grid"):
        cell.place_pcell("rppd", {"w": "1u", "l": "1u", "b": "0"},
                         db.DTrans(0.0025, 0.0))


# ------------------------------------------------------------------------------
# Boundary and origin
# ------------------------------------------------------------------------------

def test_finish_moves_the_lower_left_to_the_origin():
    cell = Cell("move", ["A"])
    cell.draw("Metal1", db.DBox(-3.0, -2.0, 4.0, 5.0))
    cell.port("A", "Metal2", db.DBox(1.0, 4.0, 2.0, 5.0), "top")
    cell.rate("A", "Metal2", db.DBox(1.0, 4.0, 2.0, 5.0), 0.0, "x")
    cell.finish()
    assert cell.bbox() == db.DBox(0, 0, 7.0, 7.0)
    assert boundary(cell).bbox() == db.Box(0, 0, 7000, 7000)
    assert boundary(cell).count() == 1
    assert cell.ports["A"].box == db.DBox(4.0, 6.0, 5.0, 7.0)
    assert cell.conductors[0].box == db.DBox(4.0, 6.0, 5.0, 7.0)


def test_array_past_the_gds_limit_is_written_in_parts(tmp_path):
    cell = Cell("long", ["A"])
    columns = GDS_ARRAY_MOST + 10
    cell.draw_array("Via1", db.DBox(0, 0, 0.19, 0.19), columns, 2, 0.5, 0.5)
    cell.port("A", "Metal1", db.DBox(0, 0, 0.5 * columns, 1.0), "bottom")
    cell.finish()
    path = cell.write_gds(tmp_path / "long.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    cuts = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("Via1"))))
    assert cuts.count() == 2 * columns
    assert cuts.bbox() == db.Box(0, 0, 500 * (columns - 1) + 190, 690)
    assert top.child_instances() == 2


def test_unfinished_cell_is_not_written(tmp_path):
    cell = Cell("open", ["A"])
    cell.port("A", "Metal2", db.DBox(0, 0, 1, 1), "left")
    with pytest.raises(ValueError, match="prBoundary"):
        cell.write_gds(tmp_path / "open.gds")


def test_every_sign_off_set_has_one_boundary_at_the_origin(built):
    for name, cell in built.items():
        region = boundary(cell)
        assert region.count() == 1, name
        assert region.bbox() == cell.top.bbox(), name
        assert region.bbox().left == region.bbox().bottom == 0, name


# ------------------------------------------------------------------------------
# Port sides
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side, fits", [("top", True), ("left", True),
                                        ("bottom", False), ("right", False)])
def test_port_side_is_checked(side, fits):
    cell = Cell("sides", ["A"])
    cell.draw("Metal1", db.DBox(0, 0, 10.0, 10.0))
    cell.port("A", "Metal2", db.DBox(1.0, 8.0, 3.0, 9.0), side)
    if fits:
        cell.finish()
    else:
        with pytest.raises(ValueError, match=f"{side} side"):
            cell.finish()


def test_side_is_taken_about_the_devices():
    # A port above the devices lies on the top side, however tall the cell
    cell = Cell("resistor", ["A"])
    kit.rppd(cell, "R1", 0.0, 0.0, 1.0, 2.0, "A", "B", "VSS")
    cell.draw("Metal3", db.DBox(0, -40.0, 1.0, -39.0))
    cell.port("A", "Metal3", db.DBox(0, 3.0, 1.0, 3.6), "top")
    cell.finish()
    cell = Cell("resistor", ["A"])
    kit.rppd(cell, "R1", 0.0, 0.0, 1.0, 2.0, "A", "B", "VSS")
    cell.port("A", "Metal3", db.DBox(0, -3.0, 1.0, -2.4), "top")
    with pytest.raises(ValueError, match="top side"):
        cell.finish()


def test_cut_arrays_are_no_devices():
    # Vias far below the resistor leave the port just under it on the
    # bottom side
    cell = Cell("resistor", ["A"])
    kit.rppd(cell, "R1", 0.0, 0.0, 1.0, 2.0, "A", "B", "VSS")
    route.cut_array(cell, "Via1", db.DBox(0, -40.0, 1.0, -30.0))
    cell.port("A", "Metal3", db.DBox(0, -3.0, 1.0, -2.4), "bottom")
    cell.finish()


def test_unknown_side_and_stray_pin_fail():
    cell = Cell("sides", ["A"])
    with pytest.raises(ValueError, match="side"):
        cell.port("A", "Metal2", db.DBox(0, 0, 1.0, 1.0), "north")
    with pytest.raises(ValueError, match="off its metal"):
        cell.port("A", "Metal2", db.DBox(0, 0, 1.0, 1.0), "left",
                  pin=db.DBox(0.5, 0.5, 1.5, 1.0))


def test_pin_and_label_sit_on_the_tap():
    cell = Cell("tap", ["E"])
    track = db.DBox(0, 0, 40.0, 2.0)
    cell.port("E", "Metal3", track, "bottom", pin=db.DBox(19.0, 0, 21.0, 2.0))
    pins = cell.region("Metal3.pin")
    assert pins.bbox() == db.Box(19000, 0, 21000, 2000)
    layer = cell.layer_index("Metal3.text")
    texts = [s.text for s in cell.top.shapes(layer).each() if s.is_text()]
    assert [t.string for t in texts] == ["E"]
    assert texts[0].trans.disp == db.Point(20000, 1000)


def test_every_port_of_every_set_has_a_side(built):
    for name, cell in built.items():
        assert set(cell.ports) == set(cell.port_order), name
        assert all(p.side in ("left", "right", "bottom", "top")
                   for p in cell.ports.values()), name
        assert tech.on_grid(cell.ports[cell.port_order[0]].box.left), name


# ------------------------------------------------------------------------------
# Placing one cell in another
# ------------------------------------------------------------------------------

def small_cell():
    cell = Cell("small", ["A"])
    cell.draw("Metal1", db.DBox(0, 0, 4.0, 2.0))
    cell.port("A", "Metal2", db.DBox(3.0, 0, 4.0, 2.0), "right")
    cell.rate("A", "Metal2", db.DBox(3.0, 0, 4.0, 2.0), 1e-3, "x")
    return cell.finish()


@pytest.mark.parametrize("rotation, port, flow", [
    (db.DTrans.R0,   db.DBox(13.0, 20.0, 14.0, 22.0), "x"),
    (db.DTrans.R90,  db.DBox(10.0, 23.0, 12.0, 24.0), "y"),
    (db.DTrans.R270, db.DBox(10.0, 20.0, 12.0, 21.0), "y")])
def test_placed_cell_lands_with_its_lower_left_at_the_point(rotation, port, flow):
    child = small_cell()
    parent = Cell("parent", [])
    placed = parent.place("Xsmall", child, rotation, 10.0, 20.0)
    assert placed.box.left == pytest.approx(10.0)
    assert placed.box.bottom == pytest.approx(20.0)
    assert placed.ports["A"].box == port
    rated = [c for c in parent.conductors if c.name == "Xsmall A"]
    assert len(rated) == 1 and rated[0].flow == flow and rated[0].box == port


def test_unfinished_cell_is_not_placed():
    child = Cell("open", ["A"])
    child.port("A", "Metal2", db.DBox(0, 0, 1.0, 1.0), "right")
    with pytest.raises(ValueError, match="not finished"):
        Cell("parent", []).place("Xopen", child, db.DTrans.R0, 0.0, 0.0)
