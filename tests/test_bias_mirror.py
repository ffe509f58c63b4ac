# ==============================================================================
# test_bias_mirror.py : units, runs, centroids, dummies and ratings
# ==============================================================================

import re

import pytest

from kemlay import current, devices, measure, netlist, tech
from kemlay.primitives import bias_mirror
from kemlay.pattern import exact_in_grid
from kemlay.primitives.bias_mirror import (arrange, check, chunks, l_most, reach,
                                           run_spans, unit_width, units_per_run)

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

SMALL = {"ratios": "1:4", "w": 2.0, "l": 0.5}


def mirror_sets(sets):
    return {name: dict(params) for name, params in sets.items()
            if params["primitive"] == "bias_mirror"}


def plan_of(params):
    params = {k: v for k, v in params.items()
              if k not in ("primitive", "ring", "device")}
    return arrange(**params)


def device_lines(cell):
    text = netlist.subcircuit(cell)
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def sizes(words):
    return dict(w.split("=") for w in words if "=" in w)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device, pcell", [("sg13_lv_nmos", "nmos"),
                                           ("sg13_hv_nmos", "nmosHV")])
def test_device_names_the_model_and_the_pcell(device, pcell):
    cell = bias_mirror(device=device, **SMALL)
    models = {words[5] for words in device_lines(cell)}
    assert models == {device}
    pcells = {cell.layout.cell(i.cell_index).pcell_declaration().name()
              for i in cell.top.each_inst()
              if cell.layout.cell(i.cell_index).is_pcell_variant()}
    assert pcells == {pcell}
    assert cell.region("ThickGateOx").is_empty() == (device == "sg13_lv_nmos")


def test_kit_limits_come_from_the_tech_file():
    assert devices.mos_limits("sg13_lv_nmos") == (0.15, 0.13, 100)
    assert devices.mos_limits("sg13_hv_nmos") == (0.30, 0.45, 100)


@pytest.mark.parametrize("key, value", [("nmosHV_minL", None), ("nmosHV_minL", "0.45"),
                                        ("nmosHV_minL", "lu"), ("nmosHV_maxNG", "many")])
def test_missing_or_garbled_kit_limit_fails(monkeypatch, key, value):
    rules = dict(tech.rules())
    if value is None:
        del rules[key]
    else:
        rules[key] = value
    monkeypatch.setattr(tech, "rules", lambda kit=tech.KIT: rules)
    with pytest.raises(tech.KitError):
        devices.mos_limits("sg13_hv_nmos")


def test_hv_device_keeps_its_own_least_length():
    check([1, 4], "sg13_hv_nmos", 2.0, 0.45, 2, 2.0, "p", 100e-6)
    with pytest.raises(ValueError):
        check([1, 4], "sg13_hv_nmos", 2.0, 0.445, 2, 2.0, "p", 100e-6)
    check([1, 4], "sg13_lv_nmos", 2.0, 0.13, 2, 2.0, "p", 100e-6)


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_units_are_pcells_of_several_fingers(fingers):
    cell = bias_mirror(fingers=fingers, **SMALL)
    lines = [words for words in device_lines(cell) if "DUMMY" not in words[0]]
    assert lines
    for words in lines:
        params = sizes(words)
        assert params["ng"] == str(fingers)
        assert float(params["w"].rstrip("u")) == pytest.approx(2.0 * fingers)
    counts = {}
    for words in lines:
        counts[words[1]] = counts.get(words[1], 0) + 1
    assert counts["REF"] == 1 and counts["OUT1"] == 4


def test_output_units_carry_wider_fingers():
    cell = bias_mirror(ratios="1:8", w=2.0, output_w=8.0, l=0.5)
    widths = {}
    for words in device_lines(cell):
        widths.setdefault(words[1], set()).add(sizes(words)["w"])
    assert widths["REF"] == {"4u"} and widths["OUT1"] == {"16u"}
    assert sum(1 for words in device_lines(cell) if words[1] == "OUT1") == 2


def test_run_wider_than_the_reach_of_its_ties_is_refused():
    # Four fingers and two dummies: 6 x (0.38 um + l) + 0.30 um within 39.4 um
    assert unit_width(6.135, 6) <= reach() + 1e-9 < unit_width(6.14, 6)
    check([1, 4], "sg13_lv_nmos", 2.0, 6.135, 4, 2.0, "p", 100e-6)
    with pytest.raises(ValueError, match="LU.b"):
        check([1, 4], "sg13_lv_nmos", 2.0, 6.14, 4, 2.0, "p", 100e-6)


def test_longest_fingers_hold_one_unit_of_two():
    assert l_most() == pytest.approx(9.395)
    assert units_per_run(l_most(), 2) == 1
    check([1, 4], "sg13_lv_nmos", 2.0, 9.395, 2, 2.0, "p", 100e-6)
    # The set once drawn at l = 15.465 um, before runs carried dummy fingers
    for l in (9.4, 15.465):
        with pytest.raises(ValueError, match="9.395"):
            check([4, 10, 11, 10], "sg13_lv_nmos", 1.285, l, 2, 1.285, "pn", 100e-6)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("count, most", [(1, 13), (13, 13), (14, 13), (16, 13),
                                         (35, 13), (3, 2), (27, 4), (40, 7)])
def test_chunks_are_even_symmetric_and_short_enough(count, most):
    sizes = chunks(count, most)
    assert sum(sizes) == count
    assert max(sizes) <= most and min(sizes) >= 1
    assert max(sizes) - min(sizes) <= 1
    assert sizes == sizes[::-1]


@pytest.mark.parametrize("grid", [
    [["A", "B", "B", "R", "B", "A"], ["A", "B", "C", "B", "B", "A"]],
    [["A", "B", "C", "B", "B", "A"], ["A", "B", "B", "R", "B", "A"]],
    [["A", "A", None, "A"], ["A", "B", "A", "A"]],
])
def test_runs_break_at_widths_in_both_mirrored_rows(grid):
    widths = {"A": 8.0, "B": 8.0, "C": 8.0, "R": 4.0}
    spans = run_spans(grid, widths, most=5)
    columns = len(grid[0])
    for r, row_spans in enumerate(spans):
        mirrored = sorted((columns - end, columns - start)
                          for start, end in spans[len(grid) - 1 - r])
        assert row_spans == mirrored
        for start, end in row_spans:
            assert len({widths[label] for label in grid[r][start:end]
                        if label is not None}) <= 1
            assert end - start <= 5
    assert any(len(row_spans) > 1 for row_spans in spans) == ("R" in sum(grid, []))


def test_every_run_ends_in_a_dummy_finger_on_vss():
    cell = bias_mirror(ratios="1:10:40", w=2.0, l=0.5)
    plan = arrange("1:10:40", w=2.0, l=0.5)
    runs = sum(len(row.runs) for row in plan.rows)
    fingers = [words for words in device_lines(cell)
               if "DUMMY" in words[0] and sizes(words)["ng"] == "1"]
    assert len(fingers) == 2 * runs == plan.dummy_fingers()
    for words in fingers:
        assert words[1:5] == ["VSS"] * 4
    assert all(unit_width(0.5, run.fingers(plan.fingers)) <= reach() + 1e-9
               for row in plan.rows for run in row.runs)


def test_empty_places_are_dummy_units_on_vss():
    plan = arrange("1:4", w=2.0, l=0.5)
    empty = sum(label is None for row in plan.grid for label in row)
    assert empty > 0
    cell = bias_mirror(ratios="1:4", w=2.0, l=0.5)
    units = [words for words in device_lines(cell)
             if "DUMMY" in words[0] and sizes(words)["ng"] == "2"]
    assert len(units) == empty
    assert units[0][1:5] == ["VSS"] * 4


def test_tail_holds_a_dummy_finger_at_each_run_end_in_place_of_a_ring():
    cell = bias_mirror(ratios="1:52:150:2", device="sg13_hv_nmos", w=40.0,
                       output_w=80.0, l=1.0, fingers=2)
    plan = arrange("1:52:150:2", w=40.0, output_w=80.0, l=1.0, fingers=2)
    lines = device_lines(cell)
    active = [words for words in lines if "DUMMY" not in words[0]]
    assert len(active) == 1 + 26 + 75 + 1
    assert len(lines) == len(active) + plan.dummy_fingers() + 1


def test_units_are_named_along_the_rows_from_the_lower_left():
    plan = arrange("1:52:150:2", w=40.0, output_w=80.0, l=1.0, fingers=2)
    cell = bias_mirror(ratios="1:52:150:2", device="sg13_hv_nmos", w=40.0,
                       output_w=80.0, l=1.0, fingers=2)
    names = [words[0] for words in device_lines(cell)]
    for net in ("OUT1", "OUT2"):
        units = [u for u in plan.units if u.label == net]
        assert units[0] is min(units, key=lambda u: (u.row, u.x))
        assert names.index(f"XM{net}_1") < names.index(f"XM{net}_2")


# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

def test_every_net_is_centred_in_both_axes(sign_off_sets):
    """Where at most one unit count is odd, as centroid_grid promises."""
    for name, params in mirror_sets(sign_off_sets).items():
        plan = plan_of(params)
        counts = {n: sum(u.label == n for u in plan.units) for n in plan.nets}
        if not exact_in_grid(counts, len(plan.grid), len(plan.grid[0])):
            continue
        middle = plan.centre()
        for net in plan.nets:
            x, y = plan.centroid(net)
            assert x == pytest.approx(middle[0], abs=0.005), (name, net)
            assert y == pytest.approx(middle[1], abs=0.005), (name, net)


def test_sets_with_several_odd_counts_are_left_out_of_exact_centroids(sign_off_sets):
    plans = {name: plan_of(params) for name, params in mirror_sets(sign_off_sets).items()}
    inexact = [name for name, plan in plans.items() if not exact_in_grid(
        {n: sum(u.label == n for u in plan.units) for n in plan.nets},
        len(plan.grid), len(plan.grid[0]))]
    # The driver's tail follows the sizing, which decides its odd counts
    assert sorted(set(inexact) - {"bias_mirror_tail"}) \
        == ["bias_mirror_riser_1", "bias_mirror_riser_2"]


def test_the_array_has_rows_and_columns(sign_off_sets):
    for name, params in mirror_sets(sign_off_sets).items():
        plan = plan_of(params)
        rows, columns = len(plan.grid), len(plan.grid[0])
        assert min(rows, columns) >= 2, name


# ------------------------------------------------------------------------------
# Current ratings
# ------------------------------------------------------------------------------

def test_source_grid_is_rated_at_the_sum():
    cell = bias_mirror(ratios="1:10:40", w=2.0, l=0.5, current=200e-6)
    plan = arrange("1:10:40", w=2.0, l=0.5, current=200e-6)
    vss = [c for c in cell.conductors if c.name == "VSS"]
    total = 200e-6 * 51
    assert max(c.current for c in vss) == pytest.approx(total)
    buses = [c for c in vss if c.layers == ("Metal1", "Metal2") and c.flow == "x"]
    assert sum(c.current for c in buses) == pytest.approx(total)
    assert len(buses) == len(plan.rows)
    stack = [c for c in vss if len(c.layers) > 2]
    assert stack and all(c.current == pytest.approx(total) for c in stack)
    current.require(cell)


def test_ports_are_rated_at_their_ratio():
    cell = bias_mirror(ratios="2:3:8", w=2.0, l=0.5, current=50e-6)
    ports = {c.name: c.current for c in cell.conductors
             if c.name in ("REF", "OUT1", "OUT2") and c.layers == ("Metal4",)}
    assert ports == pytest.approx({"REF": 50e-6, "OUT1": 75e-6, "OUT2": 200e-6})


@pytest.mark.parametrize("factor, fails", [(1.001, True), (0.999, False)])
def test_current_just_past_a_rating_fails(factor, fails):
    cell = bias_mirror(**SMALL)
    worst = current.worst(current.require(cell))
    scale = factor / worst.use
    for conductor in cell.conductors:
        conductor.current *= scale
    if fails:
        with pytest.raises(current.CurrentError):
            current.require(cell)
    else:
        current.require(cell)


def test_fingers_too_narrow_for_the_current_are_refused():
    cell = bias_mirror(ratios="1:4", w=0.5, l=0.13, current=2e-3)
    with pytest.raises(current.CurrentError):
        current.require(cell)


# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

def test_every_contact_is_a_square_on_grid(built):
    size = round(tech.rule("Cnt_a") / tech.DBU)
    step = round(tech.grid() / tech.DBU)
    for name, cell in built.items():
        if not name.startswith("bias_mirror"):
            continue
        contacts = cell.region("Cont")
        assert contacts.count() > 0, name
        for polygon in contacts.each():
            box = polygon.bbox()
            assert polygon.is_box(), name
            assert box.width() == box.height() == size, (name, box)
            assert box.left % step == 0 and box.bottom % step == 0, (name, box)


def test_gate_contacts_of_an_off_grid_centre_stay_square():
    # l = 0.385 puts each gate's middle on a half grid step
    cell = bias_mirror(ratios="1:1", w=2.685, l=0.385)
    contacts = cell.region("Cont")
    size = round(tech.rule("Cnt_a") / tech.DBU)
    assert all(p.bbox().width() == p.bbox().height() == size for p in contacts.each())
    assert re.search(r"l=0\.385u", netlist.subcircuit(cell))


def test_driver_tail_outputs_are_the_nets_its_headroom_reads():
    """kemlay.measure takes every sg13_hv_nmos from xdut.tail1 or xdut.tail2
    to ground as a unit of the tail's outputs."""
    from tests.conftest import ROOT
    text = (ROOT / "netlists" / "driver" / "driver.spice").read_text()
    tail = text[text.index(".subckt driver_tail"):text.index(".ends driver_tail")]
    names = [line.split()[0] for line in tail.splitlines() if line.startswith("X")]
    found = measure.flatten(text + "Xdut inp inn outp outn iref vcc 0 driver\n")
    for output in (1, 2):
        ours = [n.lower() for n in names if n.startswith(f"XMOUT{output}_")]
        units = [d.path for d in found if d.model == "sg13_hv_nmos"
                 and measure.ends(d) == sorted([f"xdut.tail{output}", "0"])]
        assert ours and sorted(units) == sorted(f"xdut.xtail.{n}" for n in ours)
