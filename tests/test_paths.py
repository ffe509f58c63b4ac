# ==============================================================================
# test_paths.py : path resistance of drawn straps and hbt_array
# ==============================================================================

import sys

import klayout.db as db
import pytest

from kemlay import cli, paths, route, tech
from kemlay.cell import Cell, PathRecord, Terminal
from kemlay.primitives import hbt_array

# Typed from the SG13G2 Process Specification, sections 2.13 and 2.14, so
# that a figure misread from the kit's file fails the hand calculations
METAL2_SHEET = 0.088      # ohm a square, also Metal3
VIA1_CUT     = 9.0        # ohm a cut

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def strap(cell, length, y=0.0, metal="Metal3", width=1.0):
    """A strap from x = 0 with a 1 um terminal at each end, and its
    resistance by hand between them."""
    cell.draw(metal, db.DBox(0, y, length, y + width))
    start = Terminal(metal, db.DBox(0, y, 1.0, y + width))
    end = Terminal(metal, db.DBox(length - 1.0, y, length, y + width))
    return start, end, METAL2_SHEET * (length - 2.0) / width


def record(name, start, end, ballast, kind="emitter", through=()):
    return PathRecord(name, kind, start, end, ballast, "array", "E", through)


def kit_text():
    return tech.interconnect_typical().read_text()


# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

def test_strap_and_vias_against_a_hand_calculation():
    cell = Cell("vias", [])
    pad = db.DBox(0, 0, 1.0, 1.0)
    cell.draw("Metal1", pad)
    assert route.cut_array(cell, "Via1", pad) == 4
    cell.draw("Metal2", db.DBox(0, 0, 41.0, 1.0))
    end = Terminal("Metal2", db.DBox(40.0, 0, 41.0, 1.0))
    found = paths.check(cell, [record("A", Terminal("Metal1", pad), end, 1e3)])
    # Four cuts in parallel, then the strap from the cuts' middle to the end
    hand = VIA1_CUT / 4 + METAL2_SHEET * (40.0 - 0.5) / 1.0
    assert found[0].ohms == pytest.approx(hand, rel=0.02)


def test_ballast_heads_join_two_stretches():
    cell = Cell("through", [])
    start, head, first = strap(cell, 20.0)
    other, end, second = strap(cell, 30.0, y=5.0)
    path = record("A", start, end, 1e3, through=(head, other))
    assert paths.check(cell, [path])[0].ohms == pytest.approx(first + second, rel=1e-6)
    # Metal from one head to the other bypasses the ballast
    cell.draw("Metal3", db.DBox(0, 0, 1.0, 6.0))
    with pytest.raises(paths.PathError, match="both heads"):
        paths.check(cell, [path])


def test_open_path_fails():
    cell = Cell("open", [])
    start, _, _ = strap(cell, 20.0)
    _, end, _ = strap(cell, 20.0, y=5.0)
    with pytest.raises(paths.PathError, match="no metal joins"):
        paths.check(cell, [record("A", start, end, 1e3)])


# ------------------------------------------------------------------------------
# Just past each limit
# ------------------------------------------------------------------------------

def test_largest_path_just_inside_and_just_past():
    cell = Cell("largest", [])
    start, end, ohms = strap(cell, 50.0)
    ballast = ohms / paths.EMITTER_MOST
    paths.require(cell, [record("A", start, end, ballast * 1.001)])
    with pytest.raises(paths.PathError, match="A has .* past 5 %"):
        paths.require(cell, [record("A", start, end, ballast * 0.999)])


def test_spread_just_inside_and_just_past():
    cell = Cell("spread", [])
    long_start, long_end, long_ohms = strap(cell, 50.0)
    short_start, short_end, short_ohms = strap(cell, 30.0, y=5.0)
    ballast = (long_ohms - short_ohms) / paths.EMITTER_SPREAD
    # The largest path stays under its own limit at both ballasts
    assert long_ohms < paths.EMITTER_MOST * ballast * 0.999
    for factor, passes in ((1.001, True), (0.999, False)):
        records = [record("long", long_start, long_end, ballast * factor),
                   record("short", short_start, short_end, ballast * factor)]
        if passes:
            paths.require(cell, records)
        else:
            with pytest.raises(paths.PathError, match="spread .* past 2 %"):
                paths.require(cell, records)


@pytest.mark.parametrize("kind", paths.KINDS)
def test_worst_and_least_picked_in_both_orders(kind):
    cell = Cell("order", [])
    long_start, long_end, _ = strap(cell, 50.0)
    short_start, short_end, _ = strap(cell, 30.0, y=5.0)
    long = record("long", long_start, long_end, 1e3, kind)
    short = record("short", short_start, short_end, 1e3, kind)
    anchor = [] if kind == "emitter" else [record("anchor", short_start, short_end, 1e3)]
    for order in ([long, short], [short, long]):
        judged = paths.judge(paths.check(cell, order + anchor))[0]
        assert judged.largest(kind).record.name == "long"
        assert judged.least(kind).record.name == "short"
        assert judged.least(kind).ohms < judged.largest(kind).ohms


def test_unequal_ballasts_in_one_array_fail():
    cell = Cell("ballasts", [])
    start, end, _ = strap(cell, 20.0)
    with pytest.raises(paths.PathError, match="ballasts"):
        paths.judge(paths.check(cell, [record("A", start, end, 100.0),
                                       record("B", start, end, 200.0)]))


# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------

def test_kit_figures_as_the_process_specification_gives_them():
    figures = paths.kit_figures()
    assert figures["Metal1"] == pytest.approx(0.110)
    assert figures["Metal3"] == pytest.approx(METAL2_SHEET)
    assert figures["TopMetal1"] == pytest.approx(0.018)
    assert figures["Via1"] / 0.19 ** 2 == pytest.approx(VIA1_CUT)
    assert figures["TopVia1"] / 0.42 ** 2 == pytest.approx(2.2)


@pytest.mark.parametrize("name", ["Metal3", "Via2", "TopVia1"])
def test_missing_layer_figure_fails(name):
    text = "\n".join(line for line in kit_text().splitlines()
                     if not line.split()[1:2] == [name])
    with pytest.raises(paths.PathError, match=name):
        paths.figures_of(paths.parse_itf(text))


@pytest.mark.parametrize("old, new, message", [
    ("RPSQ=0.088 }", "RPSQ=0,088 }", "RPSQ=0,088"),
    ("RPSQ=0.088 }", "RPSQ=-0.088 }", "RPSQ=-0.088"),
    ("RPSQ=0.088 }", "RPSQ 0.088 }", "cannot read"),
    ("RPSQ=0.088 }", "RPSQ=0.088", "cannot read"),
])
def test_garbled_kit_line_fails(old, new, message):
    lines = kit_text().splitlines()
    metal2 = next(k for k, line in enumerate(lines) if line.startswith("CONDUCTOR Metal2 "))
    lines[metal2] = lines[metal2].replace(old, new)
    with pytest.raises(paths.PathError, match=message):
        paths.figures_of(paths.parse_itf("\n".join(lines)))


def test_missing_kit_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(tech, "interconnect_typical",
                        lambda kit=tech.KIT: tmp_path / "nokit_typ.itf")
    paths.kit_figures.cache_clear()
    try:
        with pytest.raises(paths.PathError, match="missing"):
            paths.kit_figures()
    finally:
        paths.kit_figures.cache_clear()


# ------------------------------------------------------------------------------
# hbt_array and placed arrays
# ------------------------------------------------------------------------------

def test_hbt_array_records_both_paths_of_every_device():
    cell = hbt_array(devices=2, nx=2, ballast_w=2.0, ballast_l=1.0, current=2e-3)
    assert sorted(r.name for r in cell.paths) == [
        "Q1 collector", "Q1 emitter", "Q2 collector", "Q2 emitter"]
    judged = paths.judge(paths.check(cell, cell.paths))[0]
    # Two devices either side of the tap see equal paths
    assert judged.spread("emitter") < 1e-6 * judged.largest("emitter").ohms
    assert 0 < judged.largest("emitter").ohms < judged.ballast


def test_placed_array_keeps_its_paths():
    array = hbt_array(devices=2, nx=2, ballast_w=2.0, ballast_l=1.0, current=2e-3)
    top = Cell("top", [])
    child = top.layout.create_cell(array.name)
    child.copy_tree(array.top)
    trans = db.DTrans(db.DTrans.R90, db.DVector(100.0, 50.0))
    top.top.insert(db.DCellInstArray(child.cell_index(), trans))
    moved = paths.placed(array.paths, trans, array="left")
    assert {r.array for r in moved} == {"left"}
    alone = [f.ohms for f in paths.check(array, array.paths)]
    placed = [f.ohms for f in paths.check(top, moved)]
    assert placed == pytest.approx(alone, rel=1e-6)


def test_placed_path_ends_where_its_net_leaves():
    part = Cell("part", [])
    start, end, ohms = strap(part, 20.0)
    top = Cell("top", [])
    child = top.layout.create_cell("part")
    child.copy_tree(part.top)
    trans = db.DTrans(db.DVector(10.0, 0))
    top.top.insert(db.DCellInstArray(child.cell_index(), trans))
    top.draw("Metal3", db.DBox(30.0, 0, 40.0, 1.0))
    leaves = Terminal("Metal3", db.DBox(39.0, 0, 40.0, 1.0))
    moved = paths.placed([record("A", start, end, 1e3)], trans, ends={"E": leaves})
    assert paths.check(top, moved)[0].ohms == pytest.approx(
        ohms + METAL2_SHEET * 10.0, rel=1e-6)
    with pytest.raises(paths.PathError, match="port C"):
        paths.placed([record("A", start, end, 1e3)], trans, ends={"C": leaves})


def test_build_fails_past_a_limit(tmp_path, capsys, monkeypatch):
    # One cut a group, as the cuts were sized for current alone, leaves three
    # single 9 ohm cuts on the single device's path
    monkeypatch.setattr(sys.modules["kemlay.primitives.hbt_array"], "path_cuts",
                        lambda cut, ballast: 1)
    sets = tmp_path / "cells.toml"
    sets.write_text("[single]\nprimitive = \"hbt_array\"\ndevices = 1\nnx = 1\n"
                    "ballast_w = 0.5\nballast_l = 0.5\ncurrent = 0.17e-3\n"
                    "[pair]\nprimitive = \"hbt_array\"\ndevices = 2\nnx = 2\n"
                    "ballast_w = 2.0\nballast_l = 1.0\ncurrent = 2e-3\n")
    assert cli.main(["build", str(sets), "-o", str(tmp_path / "out")]) == 2
    assert "single: emitter path Q1 emitter has" in capsys.readouterr().err
    written = (tmp_path / "out" / "paths.txt").read_text()
    assert "single: 1 emitter path past the limits" in written
    assert "pair: 2 emitter paths within the limits" in written


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

def judged_pair(factor):
    """One array whose largest path lies factor times its limit."""
    cell = Cell("listed", [])
    start, end, ohms = strap(cell, 50.0)
    ballast = ohms / paths.EMITTER_MOST / factor
    return paths.judge(paths.check(cell, [record("A", start, end, ballast)]))


def test_listed_breach_is_shown_and_unlisted_one_returned():
    judged = judged_pair(1.01)
    unlisted, shown = paths.sort_out(judged, {})
    assert len(unlisted) == 1 and not shown
    unlisted, shown = paths.sort_out(judged, {"array": "the reason"})
    assert not unlisted and shown[0].startswith("listed miss, array: emitter path A")


def test_listed_array_within_its_limits_fails():
    with pytest.raises(paths.PathError, match="must leave signoff/pending"):
        paths.sort_out(judged_pair(0.99), {"array": "the reason"})


@pytest.mark.parametrize("line", ["paths:", "paths:hbt_array_min", "paths:hbt_array_min   "])
def test_pending_row_without_array_or_reason_fails(line):
    with pytest.raises(paths.PathError, match="without an array or a reason"):
        paths.listed(f"other:row  a reason\n{line}\n")


def test_pending_rows_read_by_array():
    rows = paths.listed("# paths:commented  no\npaths:one  first reason\n"
                        "primitives:spec:x  other\npaths:two  second reason\n")
    assert rows == {"one": "first reason", "two": "second reason"}
