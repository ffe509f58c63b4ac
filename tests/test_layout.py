# ==============================================================================
# test_layout.py : driver layout drawn from sizing.toml
# ==============================================================================

import importlib.util
import sys

import klayout.db as db
import pytest

from kemlay import current, tech
from tests.conftest import ROOT

SIZING = ROOT / "designs" / "driver" / "sizing.toml"
SCRIPT = ROOT / "designs" / "driver" / "layout.py"
SIDES  = {"INP": "left", "INN": "left", "IREF": "left", "OUTP": "right",
          "OUTN": "right", "VCC": "top", "VSS": "bottom"}


def load_script():
    sys.path.insert(0, str(SCRIPT.parent))
    spec = importlib.util.spec_from_file_location("driver_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load_script()


@pytest.fixture(scope="module")
def driver():
    return layout.layout(layout.schematic.load(SIZING))


# ------------------------------------------------------------------------------
# Parts and ports
# ------------------------------------------------------------------------------

def part_names():
    sizing = layout.schematic.load(SIZING)
    return {subcircuit for _, subcircuit, _, _, _ in layout.schematic.parts(sizing)}


def test_every_part_of_the_schematic_is_placed_once(driver):
    names = part_names()
    placed = sorted(driver.layout.cell(i.cell_index).name for i in driver.top.each_inst()
                    if driver.layout.cell(i.cell_index).name in names)
    assert placed == sorted(names)


@pytest.mark.parametrize("port", sorted(SIDES))
def test_port_reaches_the_outer_edge_on_its_side(driver, port):
    found = driver.ports[port]
    outline = driver.bbox()
    assert found.side == SIDES[port]
    edge = {"left": (found.box.left, outline.left), "right": (found.box.right, outline.right),
            "bottom": (found.box.bottom, outline.bottom), "top": (found.box.top, outline.top)}
    assert edge[SIDES[port]][0] == pytest.approx(edge[SIDES[port]][1])


def test_routes_meet_their_current_ratings(driver):
    findings = current.require(driver)
    assert len(findings) > len(SIDES)


# ------------------------------------------------------------------------------
# VSS
# ------------------------------------------------------------------------------

def test_every_ring_joins_the_outer_ring_on_metal1(driver):
    metal = driver.region("Metal1").merged()
    outline = driver.bbox().to_itype(tech.DBU)
    corner = db.Region(db.Box(outline.left, outline.bottom, outline.left + 100,
                              outline.bottom + 100))
    ring = metal.interacting(corner)
    assert ring.count() == 1
    names = part_names()
    for instance in driver.top.each_inst():
        child = driver.layout.cell(instance.cell_index)
        if child.name not in names:
            continue
        band = instance.dbbox().enlarged(-0.2, -0.2)
        edge = db.Region(db.DBox(band.left, band.bottom, band.right,
                                 band.bottom + 0.1).to_itype(tech.DBU))
        assert not (ring & edge).is_empty(), child.name


def test_bridge_between_overlapping_cells_fails():
    with pytest.raises(layout.LayoutError, match="overlapping"):
        layout.bridge(layout.Cell("bridge", []), db.DBox(0, 0, 10, 10),
                      db.DBox(5, 5, 20, 20))


def test_bridge_over_too_short_a_span_fails():
    with pytest.raises(layout.LayoutError, match="too little"):
        layout.bridge(layout.Cell("bridge", []), db.DBox(0, 0, 10, 10),
                      db.DBox(12, 9.0, 20, 20))
