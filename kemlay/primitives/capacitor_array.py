# ==============================================================================
# capacitor_array.py : cap_cmim units in columns, one or two capacitors
# ==============================================================================

import klayout.db as db

from kemlay import devices as kit
from kemlay import guard_ring, tech
from kemlay.cell import Cell
from kemlay.pattern import centroid_order

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

PLATE          = 0.60     # Metal5 beyond the MIM, as the PCell draws it
COLUMN_GAP     = 1.80     # TopMetal1 strip to strip, above TM1.b
BUS            = 2.00     # Metal5 and TopMetal1 buses
BUS_GAP        = 2.00     # array edge to bus, and bus to bus


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# MIM.gR, the kit's recommended total MIM area of a chip, is read from the
# rule values that its DRC deck reads (sg13g2_tech_default.json), so a cell
# that can never be clean in that rule is refused before it is drawn.

def mim_area(w, l, rows, columns, capacitors):
    """Total MIM of a cell in um2, every unit w by l."""
    return w * l * rows * columns * capacitors


def mim_area_most():
    return tech.deck_rule("Mim_gR")


def check(w, l, rows, columns, capacitors, ring):
    kit.check_cmim(w, l)
    kit.check_count("rows", rows, (1, 16))
    kit.check_count("columns", columns, (1, 16))
    kit.check_count("capacitors", capacitors, (1, 2))
    if ring not in guard_ring.KINDS:
        raise ValueError(f"ring must be p, pn or None, not {ring!r}")
    area, most = mim_area(w, l, rows, columns, capacitors), mim_area_most()
    if area > most + 1e-6:
        units = rows * columns * capacitors
        raise ValueError(f"{units} units of {w} x {l} um hold {area:,.0f} um2 of MIM, "
                         f"over the {most:,.0f} um2 that the kit's rule MIM.gR "
                         "recommends for a whole chip")


def port_names(capacitors):
    if capacitors == 1:
        return [("T", "B")]
    return [("T1", "B1"), ("T2", "B2")]


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def capacitor_array(name="capacitor_array", w=20.0, l=20.0, rows=1, columns=1,
                    capacitors=1, ring="p"):
    check(w, l, rows, columns, capacitors, ring)
    names = port_names(capacitors)
    cell  = Cell(name, [p for pair in names for p in pair] + ["VSS"]
                 + guard_ring.ports(ring))
    order = centroid_order({k: columns for k in range(capacitors)})
    pitch_x = w + 2 * PLATE + COLUMN_GAP
    pitch_y = l + 2 * PLATE

    # Units, column by column
    # --------------------------------------------------------------------------
    strips = []
    count = {k: 0 for k in range(capacitors)}
    for column, label in enumerate(order):
        top_net, bottom_net = names[label]
        plates_top, plates_bottom = [], []
        for row in range(rows):
            count[label] += 1
            unit = kit.cmim(cell, f"C{label + 1}_{count[label]}",
                            column * pitch_x, row * pitch_y, w, l,
                            top_net, bottom_net)
            plates_top.append(unit.terminals["T"])
            plates_bottom.append(unit.terminals["B"])
        strips.append((label, _join(plates_top), _join(plates_bottom)))

    # Buses
    # --------------------------------------------------------------------------
    # A single capacitor takes its top plates up and its bottom plates down,
    # so that no strip crosses the other plate's bus. A pair takes the first
    # capacitor up and the second down, both plates on each side.
    array = db.DBox(min(s[2].left for s in strips), min(s[2].bottom for s in strips),
                    max(s[2].right for s in strips), max(s[2].top for s in strips))
    for label, (top_net, bottom_net) in enumerate(names):
        own = [s for s in strips if s[0] == label]
        if capacitors == 1:
            top_bus = _bus(array, up=True, level=0)
            bottom_bus = _bus(array, up=False, level=0)
            up_top, up_bottom = True, False
        else:
            up = label == 0
            bottom_bus = _bus(array, up, level=0)
            top_bus = _bus(array, up, level=1)
            up_top = up_bottom = up
        for _, top_strip, bottom_strip in own:
            cell.draw("Metal5", _reach(bottom_strip, bottom_bus, up_bottom))
            cell.draw("TopMetal1", _reach(top_strip, top_bus, up_top))
        cell.port(bottom_net, "Metal5", bottom_bus, "top" if up_bottom else "bottom")
        cell.port(top_net, "TopMetal1", top_bus, "top" if up_top else "bottom")
        # A capacitor passes no bias current
        cell.rate(bottom_net, "Metal5", bottom_bus, 0.0, "x")
        cell.rate(top_net, "TopMetal1", top_bus, 0.0, "x")

    for _, top_strip, bottom_strip in strips:
        cell.draw("TopMetal1", top_strip)
        cell.draw("Metal5", bottom_strip)

    # Guard ring
    # --------------------------------------------------------------------------
    frame = guard_ring.draw(cell, ring, cell.bbox())
    guard_ring.label(cell, frame)
    cell.rate("VSS", "Metal1", frame.vss, 0.0, "x")
    if frame.nwell is not None:
        cell.rate("NW", "Metal1", frame.nwell, 0.0, "x")
    return cell.finish()


def _join(boxes):
    return db.DBox(min(b.left for b in boxes), min(b.bottom for b in boxes),
                   max(b.right for b in boxes), max(b.top for b in boxes))


def _bus(array, up, level):
    """Bus band above or below the array, level 0 nearest to it."""
    offset = BUS_GAP + level * (BUS + BUS_GAP)
    if up:
        return db.DBox(array.left, array.top + offset, array.right,
                       array.top + offset + BUS)
    return db.DBox(array.left, array.bottom - offset - BUS, array.right,
                   array.bottom - offset)


def _reach(strip, bus, up):
    if up:
        return db.DBox(strip.left, strip.top - 0.01, strip.right, bus.top)
    return db.DBox(strip.left, bus.bottom, strip.right, strip.bottom + 0.01)
