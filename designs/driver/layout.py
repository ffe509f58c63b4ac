# ==============================================================================
# layout.py : driver placed and routed from Kemlay cells
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import schematic                                            # noqa: E402
from kemlay import (cli, current, guard_ring, paths, rating, route,  # noqa: E402
                    spacing, tech, values)
from kemlay.cell import Cell, Terminal                      # noqa: E402

R0, R90, R270 = db.DTrans.R0, db.DTrans.R90, db.DTrans.R270

# ------------------------------------------------------------------------------
# Dimensions
# ------------------------------------------------------------------------------
# um, about the axis of symmetry at y = 0

GAP          = 4.0      # between neighbouring cells
RISER_ROOM   = 8.0      # cell to cell, where a riser runs between them
LINE         = 1.0      # signal line of a few mA at most
BASE_LINE    = 0.6      # base lines, as wide as the bars they land on
COLLECTOR_1  = 2.5      # stage-1 collector lines, six Via3 rows
RAIL         = 5.0      # VCC rail height
TAIL1_WIDTH  = 6.0      # stage-1 tail on TopMetal1
TAIL2_WIDTH  = 10.0     # stage-2 tail on TopMetal1
STUB         = 2.0      # port stubs
BETA_LEAST   = 50       # rating of base landings, far under npn13G2's gain
TIE_LENGTH   = 4.0      # plate to ring tie along its bar
BRIDGE       = 1.0      # VSS bridge between two rings
RING_REACH   = 0.4      # bridge overlap onto a ring's band
RING_CORNER  = 1.0      # kept clear of a ring's corner


class LayoutError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def box(left, bottom, right, top):
    return db.DBox(tech.snap(left), tech.snap(bottom), tech.snap(right), tech.snap(top))


def wire(cell, net, metal, shape, amount, flow):
    """A straight piece of route, rated for its current along flow."""
    cell.draw(metal, shape)
    cell.rate(net, metal, shape, amount, flow)
    return shape


def land(cell, net, shape, low, high, amount, wide=None):
    """Via stack from low to high metal. The first cut array fills shape,
    which lies on the bar below, and the upper pads and cuts fill wide."""
    low_index, high_index = route.METALS.index(low), route.METALS.index(high)
    if low_index >= high_index:
        raise LayoutError(f"{net}: stack from {low} to {high}")
    upper = shape if wide is None else wide
    for level in range(low_index, high_index + 1):
        cell.draw(route.METALS[level], shape if level == low_index else upper)
    for level in range(low_index, high_index):
        cut = route.CUTS[level]
        where = shape if level == low_index else upper
        if level == low_index and wide is not None:
            cell.draw(route.METALS[level + 1], shape)
        route.cut_array(cell, cut, where)
        cell.rate(net, cut, where, amount)


def centre_y(part, port):
    pin = part.ports[port].pin
    return (pin.bottom + pin.top) / 2


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def drawn_parts(sizing):
    """Every part of the schematic drawn, by label. The geometry is the one
    the netlist holds, since both come from schematic.draw."""
    cells, amps = {}, schematic.currents(sizing)
    for label, subcircuit, primitive, params, _ in schematic.parts(sizing):
        cell, _, findings = schematic.draw(subcircuit, primitive, params)
        short = current.shortfalls(findings)
        if short:
            raise LayoutError(f"{subcircuit} short of its rating: {short[0].text()}")
        cells[label] = cell
    return cells, amps


def layout(sizing):
    cells, amps = drawn_parts(sizing)
    if "Xcommon" in cells or "Xdamper" in cells:
        # No lever of the driver sizing record, section 1, was kept
        raise LayoutError("the layout has no place for a [common] network")
    tail1, tail2, bias = amps["stage1"], amps["stage2"], amps["bias"]
    base = sizing["bias"]["base_current"]
    driver = Cell("driver", schematic.PORTS)

    # --------------------------------------------------------------------------
    # Signal path on the axis
    # --------------------------------------------------------------------------

    size = {k: c.bbox() for k, c in cells.items()}
    input_part = driver.place("Xinput", cells["Xinput"], R0, 0.0,
                              -size["Xinput"].height() / 2)
    riser_x = input_part.box.right + GAP
    base_x = riser_x + BASE_LINE + GAP
    base_bars = cells["Xbase"].ports
    base_y = -(base_bars["B2"].box.top + base_bars["B1"].box.bottom) / 2
    base_part = driver.place("Xbase", cells["Xbase"], R0, base_x, base_y)
    trunk_x = base_part.box.right + GAP
    stage1_x = trunk_x + LINE + GAP

    def on_axis(label, rotation, x, port):
        """Place a pair with the pin of one port on the axis."""
        trial = driver_free_place(cells[label], rotation, x, 0.0)
        offset = -centre_y(trial, port)
        return driver.place(label, cells[label], rotation, x, offset)

    stage1 = on_axis("Xstage1", R270, stage1_x, "EA")
    load1 = driver.place("Xload1", cells["Xload1"], R270, stage1.box.right + GAP,
                         -size["Xload1"].width() / 2)
    stage2 = on_axis("Xstage2", R270, load1.box.right + GAP, "EA")
    load2 = driver.place("Xload2", cells["Xload2"], R270, stage2.box.right + GAP,
                         -size["Xload2"].width() / 2)
    riser2_x = load2.box.right + GAP
    output_part = driver.place("Xoutput", cells["Xoutput"], R0,
                               riser2_x + 3 * STUB + GAP,
                               -size["Xoutput"].height() / 2)

    # --------------------------------------------------------------------------
    # Bias network and supply above the axis
    # --------------------------------------------------------------------------

    drop = driver.place("Xdrop", cells["Xdrop"], R0, base_x, base_part.box.top + GAP)
    bypass = driver.place("Xbypass", cells["Xbypass"], R270, 0.0,
                          input_part.box.top + GAP)
    pairs_top = max(stage1.box.top, stage2.box.top, output_part.box.top)
    shift_bar = cells["Xshift"].ports["B"].box
    shift_riser = load1.ports["A1"].box + load1.ports["A2"].box
    shift = driver.place("Xshift", cells["Xshift"], R0,
                         shift_riser.center().x - shift_bar.center().x,
                         pairs_top + GAP)
    supply_riser_left = load2.ports["A1"].box.left
    supply_riser_right = load2.ports["A2"].box.right
    supply = driver.place("Xsupply", cells["Xsupply"], R90,
                          supply_riser_right + RISER_ROOM, pairs_top + GAP)

    # --------------------------------------------------------------------------
    # Tail mirror below the axis
    # --------------------------------------------------------------------------

    pairs_bottom = min(stage1.box.bottom, stage2.box.bottom, output_part.box.bottom,
                       load2.box.bottom)
    # Channel lines from the top down: bias, tail2, tail1, IREF
    # Tails wider than their current needs, for the path check's share of
    # the ballast: 3.4 um of TopMetal1 left stage 2's largest emitter path at
    # 4.84 % of its ballast, and past 5 % in both fault copies
    tail2_height = tech.snap_up(max(rating.width("TopMetal1", tail2),
                                    route.metal_width("TopMetal1"), TAIL2_WIDTH))
    tail1_height = tech.snap_up(max(rating.width("TopMetal1", tail1),
                                    route.metal_width("TopMetal1"), TAIL1_WIDTH))
    top_metal_space = tech.rule("TM1_b")
    bias_line = box(0, pairs_bottom - GAP - LINE, 1, pairs_bottom - GAP)
    tail2_line = box(0, bias_line.bottom - 1.0 - tail2_height, 1, bias_line.bottom - 1.0)
    tail1_line = box(0, tail2_line.bottom - top_metal_space - tail1_height, 1,
                     tail2_line.bottom - top_metal_space)
    iref_line = box(0, tail1_line.bottom - 1.0 - LINE, 1, tail1_line.bottom - 1.0)
    mirror_top = iref_line.bottom - GAP
    tail = driver.place("Xtail", cells["Xtail"], R0, 0.0,
                        mirror_top - size["Xtail"].height())

    # --------------------------------------------------------------------------
    # Input bases
    # --------------------------------------------------------------------------

    for side in ("p", "n"):
        plate = input_part.ports["T1" if side == "p" else "T2"].box
        bar = base_part.ports["B1" if side == "p" else "B2"].box
        pair_bar = stage1.ports["BA" if side == "p" else "BB"].box
        net = f"b1{side}"
        # TopMetal1 plate end down to Metal5
        pad = box(plate.right - 2.0, plate.bottom, plate.right, plate.top)
        land(driver, net, pad, "Metal5", "TopMetal1", base)
        riser = box(riser_x, min(bar.bottom, pad.bottom), riser_x + BASE_LINE,
                    max(bar.top, pad.top))
        wire(driver, net, "Metal5", box(pad.left, pad.bottom, riser.right, pad.top),
             base, "x")
        wire(driver, net, "Metal5", riser, base, "y")
        wire(driver, net, "Metal5", box(riser.left, bar.bottom, pair_bar.right,
                                        bar.top), base, "x")
        # Down onto the base resistor's bar and the pair's base bar
        for target in (bar, pair_bar):
            left = max(target.left, riser.right) if target is bar else target.left
            land(driver, net, box(left, bar.bottom, target.right, bar.top),
                 "Metal3", "Metal5", base)

    # --------------------------------------------------------------------------
    # Stage-1 collectors, loads and level shift
    # --------------------------------------------------------------------------

    collector = {stage1.label: {}, stage2.label: {}}
    for side, sign in (("p", 1), ("n", -1)):
        net = f"c1{side}"
        low, high = (1.5, 1.5 + COLLECTOR_1) if sign > 0 else (-1.5 - COLLECTOR_1, -1.5)
        start = stage1.ports["CA" if side == "p" else "CB"].box
        load_bar = load1.ports["B1" if side == "p" else "B2"].box
        end = stage2.ports["BA" if side == "p" else "BB"].box
        wire(driver, net, "Metal4", box(start.left, low, end.right, high),
             tail1 / 2, "x")
        collector[stage1.label]["CA" if side == "p" else "CB"] = Terminal(
            "Metal3", box(load_bar.left, low, load_bar.right, high))
        for target, amount in ((start, tail1 / 2), (load_bar, tail1 / 2),
                               (end, tail2 / 2 / BETA_LEAST)):
            spot = box(target.left, low, target.right, high)
            route.cut_array(driver, "Via3", spot)
            driver.rate(net, "Via3", spot, amount)
    # Level shift: the load bars joined at the axis, up to the shift resistor
    junction = box(shift_riser.left, -1.0, shift_riser.right, 1.0)
    for name in ("A1", "A2"):
        bar = load1.ports[name].box
        spot = box(bar.left, junction.bottom, bar.right, junction.top)
        route.cut_array(driver, "Via3", spot)
        driver.rate("shift", "Via3", spot, tail1 / 2)
    driver.draw("Metal4", junction)
    route.cut_array(driver, "Via4", junction)
    driver.rate("shift", "Via4", junction, tail1)
    shift_b = shift.ports["B"].box
    shift_up = box(junction.left, junction.bottom, junction.right, shift_b.top)
    wire(driver, "shift", "Metal5", shift_up, tail1, "y")
    landing = box(junction.left, shift_b.bottom, junction.right, shift_b.top)
    land(driver, "shift", landing, "Metal3", "Metal5", tail1)

    # --------------------------------------------------------------------------
    # Stage-2 collectors, loads and output plates
    # --------------------------------------------------------------------------

    c2_height = tech.snap_up(max(route.pad_length("Via4", 2.0, rating.cuts("Via4", tail2 / 2),
                                                  tech.rule("Vn_c1")), 3.0))
    for side, sign in (("p", 1), ("n", -1)):
        net = f"c2{side}"
        low, high = (2.0, 2.0 + c2_height) if sign > 0 else (-2.0 - c2_height, -2.0)
        bar = stage2.ports["CA" if side == "p" else "CB"].box
        outer = stage2.ports["CB"].box
        spot = box(bar.left, low, bar.right, high)
        route.cut_array(driver, "Via4", spot)
        driver.rate(net, "Via4", spot, tail2 / 2)
        pad = box(bar.left, low, outer.right + 6.0, high)
        driver.draw("Metal5", pad)
        top_pad = box(outer.right + 0.5, low, pad.right, high)
        route.cut_array(driver, "TopVia1", top_pad)
        driver.rate(net, "TopVia1", top_pad, tail2 / 2)
        line = box(top_pad.left, low, riser2_x + 3 * STUB - 2.0, high)
        wire(driver, net, "TopMetal1", line, tail2 / 2, "x")
        load_bar = load2.ports["B1" if side == "p" else "B2"].box
        land(driver, net, box(load_bar.left, low, load_bar.right, high),
             "Metal3", "TopMetal1", tail2 / 2)
        collector[stage2.label]["CA" if side == "p" else "CB"] = Terminal(
            "Metal3", box(load_bar.left, low, load_bar.right, high))
        plate = output_part.ports["T1" if side == "p" else "T2"].box
        riser = box(line.right - 3.0, min(low, plate.bottom), line.right,
                    max(high, plate.top))
        wire(driver, net, "TopMetal1", riser, tail2 / 2, "y")
        wire(driver, net, "TopMetal1", box(riser.left, plate.bottom, plate.left + 2.0,
                                           plate.top), tail2 / 2, "x")

    # --------------------------------------------------------------------------
    # Emitters to the tail mirror
    # --------------------------------------------------------------------------
    # Each HBT's paths are checked up to where its net leaves the route for
    # the next cell, the tail mirror's output bar and the load's bar.

    leaves = {stage1.label: {}, stage2.label: {}}

    for stage, net, amount, line, height in ((stage1, "tail1", tail1, tail1_line, tail1_height),
                                             (stage2, "tail2", tail2, tail2_line, tail2_height)):
        outer, inner = stage.ports["EB"].box, stage.ports["EA"].box
        length = max(stage.ports["EA"].pin.height(),
                     route.pad_length("Via3", inner.width(), rating.cuts("Via3", amount / 2),
                                      tech.rule("Vn_c1")), 2.4)
        low, high = -length / 2, length / 2
        for bar in (outer, inner):
            if stacked(stage, "EA"):
                continue
            spot = box(bar.left, low, bar.right, high)
            route.cut_array(driver, "Via3", spot)
            driver.rate(net, "Via3", spot, amount / 2)
        wide = box(outer.left, low, inner.right + 8.0, high)
        driver.draw("Metal4", wide)
        for cut, metal in (("Via4", "Metal5"), ("TopVia1", "TopMetal1")):
            driver.draw(metal, wide)
            route.cut_array(driver, cut, wide)
            driver.rate(net, cut, wide, amount)
        drop_box = box(outer.left, line.bottom, outer.left + height, high)
        wire(driver, net, "TopMetal1", drop_box, amount, "y")
        return_x = tail.ports["OUT1" if net == "tail1" else "OUT2"].box
        wire(driver, net, "TopMetal1", box(outer.left, line.bottom, return_x.right,
                                           line.top), amount, "x")
        reach = box(return_x.left, return_x.top - 1.0, return_x.right, line.top)
        driver.draw("Metal4", reach)
        leaves[stage.label].update(
            EA=Terminal("Metal4", box(return_x.left, return_x.top - 1.0,
                                      return_x.right, return_x.top)))
        leaves[stage.label]["EB"] = leaves[stage.label]["EA"]
        cap = box(return_x.left, line.bottom, return_x.right, line.top)
        for cut, metal in (("Via4", "Metal5"), ("TopVia1", "TopMetal1")):
            driver.draw(metal, cap)
            route.cut_array(driver, cut, cap)
            driver.rate(net, cut, cap, amount)
        driver.rate(net, "Metal4", box(return_x.left, return_x.top, return_x.right,
                                       line.bottom), amount, "y")

    for stage in (stage1, stage2):
        driver.paths += paths.placed(stage.cell.paths, stage.trans,
                                     f"driver.{stage.label}",
                                     {**leaves[stage.label], **collector[stage.label]})

    # --------------------------------------------------------------------------
    # Bias node
    # --------------------------------------------------------------------------

    trunk_top = bypass.ports["T"].box.center().y
    trunk = box(trunk_x, bias_line.bottom, trunk_x + LINE, trunk_top + LINE / 2 + 0.5)
    wire(driver, "bias", "Metal4", trunk, bias, "y")
    copy = tail.ports["OUT3"].box
    wire(driver, "bias", "Metal5", box(trunk.left, bias_line.bottom, copy.right,
                                       bias_line.top), bias, "x")
    driver.draw("Metal4", box(copy.left, copy.top - 1.0, copy.right, bias_line.top))
    end = box(copy.left, bias_line.bottom, copy.right, bias_line.top)
    route.cut_array(driver, "Via4", end)
    driver.rate("bias", "Via4", end, bias)
    route.cut_array(driver, "Via4", box(trunk.left, bias_line.bottom, trunk.right,
                                        bias_line.top))
    # Base resistors' heads up to the drop resistor's foot
    heads = base_part.ports["A1"].box + base_part.ports["A2"].box
    foot = drop.ports["B"].box
    strap = box(foot.left, heads.bottom, foot.right, foot.top)
    wire(driver, "bias", "Metal4", strap, bias, "y")
    for name in ("A1", "A2"):
        bar = base_part.ports[name].box
        spot = box(foot.left, bar.bottom, foot.right, bar.top)
        route.cut_array(driver, "Via3", spot)
        driver.rate("bias", "Via3", spot, base)
    route.cut_array(driver, "Via3", foot)
    driver.rate("bias", "Via3", foot, bias)
    stub_y = (base_part.box.top + drop.box.bottom) / 2
    wire(driver, "bias", "Metal4", box(strap.left, stub_y - LINE / 2, trunk.right,
                                       stub_y + LINE / 2), bias, "x")
    # Bypass plate
    plate = bypass.ports["T"].box
    line = box(plate.left, trunk_top - LINE / 2 - 0.5, trunk.right, trunk_top + LINE / 2 + 0.5)
    wire(driver, "bias", "Metal5", line, bias, "x")
    route.cut_array(driver, "Via4", box(trunk.left, line.bottom, trunk.right, line.top))
    top_pad = box(plate.left, line.bottom, plate.right, line.top)
    route.cut_array(driver, "TopVia1", top_pad)

    # --------------------------------------------------------------------------
    # VCC rail
    # --------------------------------------------------------------------------

    content_top = max(p.box.top for p in (drop, bypass, shift, supply, output_part))
    rail = box(drop.box.left, content_top + GAP, supply.box.right, content_top + GAP + RAIL)
    total = tail1 + tail2 + bias
    wire(driver, "VCC", "TopMetal1", rail, total, "x")
    risers = ((drop, "A", bias), (shift, "A", tail1))
    for part, name, amount in risers:
        bar = part.ports[name].box
        upper = box(bar.left, bar.bottom, bar.right, max(bar.top, bar.bottom + 2.0))
        land(driver, "VCC", bar, "Metal3", "TopMetal1", amount, wide=upper)
        width = max(2.0, upper.width())
        wire(driver, "VCC", "TopMetal1", box(upper.left, upper.bottom, upper.left + width,
                                             rail.top), amount, "y")
    # Output loads' heads joined at their top ends
    heads = [load2.ports[n].box for n in ("A1", "A2")]
    head_top = min(h.top for h in heads)
    for bar in heads:
        spot = box(bar.left, head_top - 6.0, bar.right, head_top)
        land(driver, "VCC", spot, "Metal3", "TopMetal1", tail2 / 2)
    joined = box(supply_riser_left, head_top - 6.0, supply_riser_right, head_top)
    wire(driver, "VCC", "TopMetal1", joined, tail2, "x")
    wire(driver, "VCC", "TopMetal1", box(supply_riser_right - 4.0, head_top - 6.0,
                                         supply_riser_right, rail.top), tail2, "y")
    plate = supply.ports["T"].box
    driver.draw("TopMetal1", box(plate.left, plate.top - 2.0, plate.right, rail.top))

    # --------------------------------------------------------------------------
    # Plates to VSS
    # --------------------------------------------------------------------------

    for part in (bypass, supply):
        tie_plate(driver, part)

    # --------------------------------------------------------------------------
    # Outer ring, VSS bridges and ports
    # --------------------------------------------------------------------------

    frame = guard_ring.draw(driver, "p", driver.bbox())
    # The ring's implant reaches past its Activ, so the stubs run to the outline
    outer = driver.bbox()
    over_shift = max((stage1, stage2), key=lambda p: overlap(p.box, shift.box, "x"))
    for first, second in ((input_part, base_part), (base_part, stage1), (stage1, load1),
                          (load1, stage2), (stage2, load2), (load2, output_part),
                          (base_part, drop), (bypass, input_part), (over_shift, shift),
                          (output_part, supply)):
        bridge(driver, first.box, second.box)
    ring = db.DBox(frame.outer.left, frame.outer.bottom, frame.inner.left + RING_REACH,
                   frame.outer.top)
    for part in (input_part, bypass, tail):
        bridge(driver, ring, part.box)
    ring = db.DBox(frame.outer.left, frame.outer.bottom, frame.outer.right,
                   frame.inner.bottom + RING_REACH)
    bridge(driver, ring, tail.box)
    for port, part, name, side in (("INP", input_part, "B1", "left"),
                                   ("INN", input_part, "B2", "left"),
                                   ("OUTP", output_part, "B1", "right"),
                                   ("OUTN", output_part, "B2", "right")):
        bar = part.ports[name].box
        if side == "left":
            stub = box(outer.left, bar.bottom, bar.left + STUB, bar.top)
        else:
            stub = box(bar.right - STUB, bar.bottom, outer.right, bar.top)
        driver.port(port, "Metal5", stub, side)
        driver.rate(port, "Metal5", stub, 1e-3, "x")
    reference = tail.ports["REF"].box
    driver.draw("Metal4", box(reference.left, reference.top - 1.0, reference.right,
                              iref_line.top))
    end = box(reference.left, iref_line.bottom, reference.right, iref_line.top)
    route.cut_array(driver, "Via4", end)
    driver.draw("Metal5", end)
    iref = box(outer.left, iref_line.bottom, reference.right, iref_line.top)
    driver.port("IREF", "Metal5", iref, "left")
    driver.rate("IREF", "Metal5", iref, sizing["tail"]["reference"], "x")
    driver.rate("IREF", "Via4", end, sizing["tail"]["reference"])
    vcc = box(rail.left, rail.top - 1.0, rail.left + 6.0, outer.top)
    driver.port("VCC", "TopMetal1", vcc, "top")
    driver.rate("VCC", "TopMetal1", vcc, total, "y")
    ground = tail.ports["VSS"].box
    vss = box(ground.left, outer.bottom, ground.right, ground.bottom + 1.0)
    driver.port("VSS", "TopMetal1", vss, "bottom")
    driver.rate("VSS", "TopMetal1", vss, total, "y")
    return driver.finish()


def driver_free_place(cell, rotation, x, y):
    """Where a cell's ports would lie, without placing it."""
    probe = Cell("probe", cell.port_order)
    return probe.place("probe", cell, rotation, x, y)


def overlap(first, second, axis):
    if axis == "x":
        return min(first.right, second.right) - max(first.left, second.left)
    return min(first.top, second.top) - max(first.bottom, second.bottom)


def bridge(cell, first, second):
    """Metal1 across the gap between two neighbouring rings, at the middle
    of the span they share."""
    if first.right <= second.left or second.right <= first.left:
        left, right = (first, second) if first.right <= second.left else (second, first)
        span = overlap(first, second, "y")
        middle = (max(first.bottom, second.bottom) + min(first.top, second.top)) / 2
        shape = box(left.right - RING_REACH, middle - BRIDGE / 2,
                    right.left + RING_REACH, middle + BRIDGE / 2)
    else:
        low, high = (first, second) if first.top <= second.bottom else (second, first)
        if low.top > high.bottom:
            raise LayoutError(f"bridge between overlapping cells {first} and {second}")
        span = overlap(first, second, "x")
        middle = (max(first.left, second.left) + min(first.right, second.right)) / 2
        shape = box(middle - BRIDGE / 2, low.top - RING_REACH,
                    middle + BRIDGE / 2, high.bottom + RING_REACH)
    if span < BRIDGE + 2 * RING_CORNER:
        raise LayoutError(f"cells {first} and {second} share {span:g} um, too little "
                          f"for a VSS bridge")
    cell.draw("Metal1", shape)


def stacked(part, port):
    """Whether a port's track carries Metal4 over its Metal3, with Via3
    along its length already."""
    pin = part.cell.ports[port].pin.to_itype(tech.DBU)
    return not (part.cell.region("Metal4") & db.Region(pin)).is_empty()


def tie_plate(cell, part):
    """A capacitor's bottom-plate bar tied down to its own ring, VSS."""
    bar = part.ports["B"].box
    ring = part.ports["VSS"].box
    upright = bar.height() > bar.width()
    if upright:
        span = box(bar.left, bar.top - TIE_LENGTH, bar.right, bar.top)
        under = box(min(ring.left, bar.left), span.bottom, max(ring.right, bar.right), span.top)
    else:
        span = box(bar.left, bar.bottom, bar.left + TIE_LENGTH, bar.top)
        under = box(span.left, min(ring.bottom, bar.bottom), span.right, max(ring.top, bar.top))
    cell.draw("Metal1", under)
    for level in range(1, 4):
        cell.draw(route.METALS[level], span)
    for level in range(0, 4):
        route.cut_array(cell, route.CUTS[level], span)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def build(path, folder, command):
    sizing = schematic.load(path)
    cell = layout(sizing)
    findings = current.require(cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell.write_gds(folder / "driver.gds")
    lines = [f"Written by: {command}", "", current.summary(cell, findings)]
    (folder / "layout_current.txt").write_text("\n".join(lines) + "\n")
    judged = paths.judge(paths.check(cell, cell.paths))
    unlisted, shown = paths.sort_out(judged, paths.listed(cli.PENDING.read_text()))
    traced = [f"Written by: {command}", ""] + [a.text() for a in judged] + shown
    (folder / "paths.txt").write_text("\n".join(traced) + "\n")
    if unlisted:
        text = "\n  ".join(unlisted)
        raise paths.PathError(f"emitter paths past their limits, as "
                              f"{folder / 'paths.txt'} lists:\n  {text}")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.py")
    parser.add_argument("sizing")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    command = f"python3 designs/driver/layout.py {args.sizing} -o {args.out}"
    try:
        build(args.sizing, args.out, command)
    except (LayoutError, schematic.SizingError, values.GeometryError, tech.KitError,
            current.CurrentError, paths.PathError, spacing.SpacingError,
            OSError) as error:
        print(f"layout.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
