# ==============================================================================
# test_bias_mirror.py : units, centroids, dummies and ratings of the mirror
# ==============================================================================

import re

import pytest

from kemlay import current, devices, netlist, tech
from kemlay.primitives import bias_mirror
from kemlay.primitives.bias_mirror import arrange, check, unit_width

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
    check([1, 4], "sg13_hv_nmos", 2.0, 0.45, 2, 2.0, 1, "p", 100e-6)
    with pytest.raises(ValueError):
        check([1, 4], "sg13_hv_nmos", 2.0, 0.445, 2, 2.0, 1, "p", 100e-6)
    check([1, 4], "sg13_lv_nmos", 2.0, 0.13, 2, 2.0, 1, "p", 100e-6)


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_units_are_pcells_of_several_fingers(fingers):
    cell = bias_mirror(fingers=fingers, **SMALL)
    lines = device_lines(cell)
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


def test_unit_wider_than_the_reach_of_its_ties_is_refused():
    reach = tech.rule("LU_b")
    assert unit_width(9.395, 4) / 2 + 0.3 <= reach + 1e-9
    check([1, 4], "sg13_lv_nmos", 2.0, 9.395, 4, 2.0, 1, "p", 100e-6)
    with pytest.raises(ValueError, match="LU.b"):
        check([1, 4], "sg13_lv_nmos", 2.0, 9.4, 4, 2.0, 1, "p", 100e-6)


# ------------------------------------------------------------------------------
# Centroids and dummies
# ------------------------------------------------------------------------------

def test_every_net_is_centred_in_both_axes(sign_off_sets):
    for name, params in mirror_sets(sign_off_sets).items():
        plan = plan_of(params)
        middle = plan.centre()
        for net in plan.nets:
            x, y = plan.centroid(net)
            assert x == pytest.approx(middle[0], abs=0.005), (name, net)
            assert y == pytest.approx(middle[1], abs=0.005), (name, net)


def test_the_array_has_rows_and_columns(sign_off_sets):
    for name, params in mirror_sets(sign_off_sets).items():
        plan = plan_of(params)
        rows, columns = len(plan.grid), len(plan.grid[0])
        assert min(rows, columns) >= 2, name


@pytest.mark.parametrize("dummies", [0, 1, 3])
def test_dummy_units_stand_around_the_array(dummies):
    plan = arrange("4:6", w=2.0, l=0.5, dummies=dummies)
    rows, columns = len(plan.grid), len(plan.grid[0])
    all_rows, all_columns = rows + 2 * dummies, columns + 2 * dummies
    assert len(plan.units) == all_rows * all_columns
    for unit in plan.units:
        outside = not (dummies <= unit.row < dummies + rows
                       and dummies <= unit.column < dummies + columns)
        if outside:
            assert unit.label == "DUMMY"
    assert sum(u.label == "DUMMY" for u in plan.units) \
        == all_rows * all_columns - 10


def test_dummies_tie_every_terminal_to_vss():
    cell = bias_mirror(ratios="1:4", w=2.0, l=0.5, dummies=2)
    dummies = [words for words in device_lines(cell) if "DUMMY" in words[0]]
    assert len(dummies) == 7 * 7 - 5
    for words in dummies:
        assert words[1:5] == ["VSS"] * 4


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
    assert len(buses) == sum(1 for row in plan.rows if row.active)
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
