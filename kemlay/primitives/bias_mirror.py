# ==============================================================================
# bias_mirror.py : nmos current mirror as a common-centroid array of units
# ==============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

from kemlay import devices as kit
from kemlay import guard_ring, rating, route, tech
from kemlay.cell import Cell
from kemlay.pattern import centroid_grid, grid_shape

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# A unit is one PCell of an even number of fingers, sources at both ends. Each
# row of units stands on its row bus, and a p+ tie between every two units
# keeps all n+ Activ within reach of LU.b. Gates join on a poly bar above each
# unit, and Metal1 gate buses tie them to GATE tracks and a gate spine that
# meet REF at one point only, so that no drop of the reference current lies
# between two gates. Gates tapped from a track that carried it sat 1 mV below
# the others in an extracted 1:4 mirror.

UNIT_GAP       = 0.90     # Activ to Activ between units, a tie in the middle
TIE_MARGIN     = 0.30     # unit Activ to tie Activ
BUS_TO_ACTIV   = 0.40     # row bus to the Activ of its units
BAR            = (0.10, 0.53)   # poly bar above the Activ
GATE_CONTACT   = (0.30, 0.46)   # its contacts
PAD            = (0.25, 0.55)   # Metal1 gate pad and gate bus
PAD_INSET      = 0.25     # gate pad to the edge contacts, above M1.e
LINK_HALF      = 0.15     # Metal2 link from the gate bus to REF
CUT_GAP        = 0.17     # keeps two cut arrays of one layer apart
CUT_STEP       = 1.00     # Via1 pitch along a strip
CHANNEL_GAP    = 0.50     # gate bus to the first track
TRACK          = 0.60     # least track width
TRACK_SPACE    = 0.60     # Mn.f, for tracks over 10 um
ROW_GAP        = 0.60     # last track to the next row bus
BUS_MIN        = 1.00     # least row bus height
EDGE_GAP       = 0.60     # array to the VSS bus and to the side tracks
TGO_MARGIN     = 0.30     # ThickGateOx beyond the ties, above TGO.a
TGO_TOP        = 0.90     # ThickGateOx above the top row, TGO.c over the bars

VSS_LAYERS     = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VSS_CUTS       = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
VSS_SQUARES    = 4        # most squares of the VSS stack from row to row
VIA_BAND       = 1.30     # least height of the VSS stack's cuts at a row, TV1

W_LEAST        = 0.50     # a drain strip needs room for its Via1
L_MOST         = 20.0
FINGER_RANGE   = (2, 20)
DUMMY_RANGE    = (0, 4)
MAX_UNITS      = 400
MAX_PLACES     = 1600


def parse_ratios(ratios):
    if isinstance(ratios, str):
        parts = ratios.split(":")
        try:
            ratios = [int(p) for p in parts]
        except ValueError:
            raise ValueError(f"ratios must read like 1:4, not {ratios!r}") from None
    ratios = list(ratios)
    if len(ratios) < 2:
        raise ValueError("ratios need the reference and at least one output")
    for r in ratios:
        kit.check_count("ratio", r, (1, MAX_UNITS))
    return ratios


def unit_counts(ratios, w, output_w):
    """Units of each net: the reference's as given, each output's at
    output_w / w of the reference unit's current."""
    counts = {"REF": ratios[0]}
    for k, ratio in enumerate(ratios[1:], start=1):
        units = ratio * w / output_w
        if abs(units - round(units)) > 1e-6 or round(units) < 1:
            raise ValueError(f"output {k} of ratio {ratio} is no whole number of "
                             f"units of {output_w} um against {w} um fingers")
        counts[f"OUT{k}"] = int(round(units))
    if sum(counts.values()) > MAX_UNITS:
        raise ValueError(f"more than {MAX_UNITS} units in one mirror")
    return counts


def strip_pitch(l):
    """Source to drain strip pitch of the kit's nmos PCells."""
    return tech.rule("Cnt_a") + 2 * tech.rule("Cnt_f") + l


def unit_width(l, fingers):
    """Activ width of one unit."""
    return round(fingers * strip_pitch(l) + tech.rule("Cnt_a")
                 + 2 * tech.rule("Cnt_c"), 6)


def check(ratios, device, w, l, fingers, output_w, dummies, ring, current):
    rating.check_current(current)
    least_w, least_l, most = kit.mos_limits(device)
    kit.check_size("w", w, (max(W_LEAST, least_w), kit.MOS_W_MAX))
    kit.check_size("output_w", output_w, (max(W_LEAST, least_w), kit.MOS_W_MAX))
    kit.check_size("l", l, (least_l, L_MOST))
    kit.check_count("fingers", fingers, (FINGER_RANGE[0], min(FINGER_RANGE[1], most)))
    if fingers % 2:
        raise ValueError(f"fingers = {fingers}: a unit needs an even number, so "
                         "that sources stand at both ends")
    if output_w < w:
        raise ValueError(f"output_w = {output_w} um is narrower than w = {w} um")
    kit.check_count("dummies", dummies, DUMMY_RANGE)
    if ring not in guard_ring.KINDS:
        raise ValueError(f"ring must be p, pn or None, not {ring!r}")
    reach = tech.rule("LU_b") - TIE_MARGIN
    if unit_width(l, fingers) / 2 > reach:
        raise ValueError(f"a unit of {fingers} fingers at l = {l} um is "
                         f"{unit_width(l, fingers):g} um wide, and its middle "
                         "lies beyond LU.b of its ties")


# ------------------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------------------

@dataclass
class Unit:
    label:    str         # a net, or DUMMY
    row:      int         # of the whole array, dummies included
    column:   int
    x:        float       # lower left of the Activ
    y:        float
    w:        float       # finger width


@dataclass
class Row:
    index:    int
    active:   bool
    bus:      db.DBox = None
    activ:    float = 0.0     # bottom of the Activ band
    height:   float = 0.0     # finger width of the band
    tracks:   dict = field(default_factory=dict)

    @property
    def top(self):
        return round(self.activ + self.height, 6)


@dataclass
class Plan:
    nets:          list
    grid:          list       # labels of the units, dummy ring excluded
    fingers:       int
    l:             float
    unit_current:  dict       # A in one unit of each net
    net_current:   dict       # A of each net
    units:         list
    rows:          list
    columns:       list       # x of each column's Activ
    track_heights: dict

    def row_share(self, net, row):
        return sum(self.unit_current[net] for u in self.units
                   if u.label == net and u.row == row)

    def row_current(self, row):
        return sum(self.row_share(n, row) for n in self.nets)

    def centre(self):
        """Middle of the units that carry current."""
        active = [u for u in self.units if u.label != "DUMMY"]
        xs = [u.x for u in active]
        ys = [u.y + u.w / 2 for u in active]
        return 0.5 * (min(xs) + max(xs)), 0.5 * (min(ys) + max(ys))

    def centroid(self, net):
        """Mean of the middles of a net's units; equal units weigh alike."""
        units = [u for u in self.units if u.label == net]
        return (sum(u.x for u in units) / len(units),
                sum(u.y + u.w / 2 for u in units) / len(units))


def fit(length, enclosure, cut="Via2"):
    """Cuts of a layer that fit in a length with an enclosure at both ends."""
    size, space, _, _ = route.cut_rules(cut)
    return route.fits(length, enclosure, size, space)


def span(count, enclosure, cut="Via2"):
    """Length that holds a number of cuts with an enclosure at both ends."""
    size, space, _, _ = route.cut_rules(cut)
    return count * size + (count - 1) * space + 2 * enclosure


def cut_line(cell, cut, box, enclosure, across=None):
    """Cuts spaced CUT_STEP along the longer side of a box and at the least
    pitch across it (at most `across` of them); returns the count drawn. A
    long strap needs no denser cuts for its current."""
    size, space, _, _ = route.cut_rules(cut)
    upright = box.height() >= box.width()
    width, length = (box.width(), box.height()) if upright else (box.height(), box.width())
    side, end = enclosure if upright else enclosure[::-1]
    columns = fit(width, side, cut)
    if across is not None:
        columns = min(columns, across)
    rows = int(math.floor((length - 2 * end - size) / CUT_STEP + 1e-9)) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"{cut}: box {box} too small for one cut")
    centre = box.center()
    first = (centre.x, centre.y) if upright else (centre.y, centre.x)
    start_across = tech.snap_down(first[0] - span(columns, 0, cut) / 2)
    start_along = tech.snap_down(first[1] - ((rows - 1) * CUT_STEP + size) / 2)
    for i in range(columns):
        for j in range(rows):
            a, b = start_across + i * (size + space), start_along + j * CUT_STEP
            x, y = (a, b) if upright else (b, a)
            cell.draw(cut, db.DBox(x, y, x + size, y + size))
    return columns * rows


def strip_halves(l, edge=False):
    """Half widths of Metal1 and of Metal2 over each strip, as wide as the
    space rules let two neighbouring strips be, and never so wide that the
    wide-metal space of M1.f and Mn.f applies. An edge strip merges with the
    tie's column beside it, and the two together stay under that width."""
    pitch = strip_pitch(l)
    column = UNIT_GAP + 2 * (tech.rule("Cnt_c") + tech.rule("Cnt_a") / 2)
    halves = []
    for narrow, wide, threshold, widest in (("M1_b", "M1_e", "M1_e_w", "M1_f_w"),
                                            ("Mn_b", "Mn_e", "Mn_e_w", "Mn_f_w")):
        limit = tech.rule(threshold)
        most = tech.rule(widest) - tech.grid()
        width = min(pitch - tech.rule(wide), most)
        if width <= limit + 1e-9:
            width = min(limit, pitch - tech.rule(narrow))
        half = tech.snap_down(width / 2)
        if edge:
            half = min(half, tech.snap_down((most - column) / 2))
        halves.append(half)
    return tuple(halves)


def arrange(ratios, w=4.0, l=1.0, fingers=2, output_w=None, dummies=1,
            current=100e-6):
    """Units, rows and tracks of a mirror, before anything is drawn."""
    ratios = parse_ratios(ratios)
    output_w = w if output_w is None else output_w
    counts = unit_counts(ratios, w, output_w)
    nets = list(counts)
    reference_unit = current / ratios[0]
    unit_current = {n: reference_unit * (1 if n == "REF" else output_w / w)
                    for n in nets}
    net_current = {"REF": current}
    for k, ratio in enumerate(ratios[1:], start=1):
        net_current[f"OUT{k}"] = current * ratio / ratios[0]

    pitch_x = unit_width(l, fingers) + UNIT_GAP
    height = max(w, output_w)
    estimate = height + BUS_MIN + BUS_TO_ACTIV + PAD[1] + CHANNEL_GAP + ROW_GAP \
        + (len(nets) + 1) * (TRACK + TRACK_SPACE)
    rows, columns = grid_shape(counts, pitch_x, estimate)
    grid = centroid_grid(counts, rows, columns)
    all_rows, all_columns = rows + 2 * dummies, columns + 2 * dummies
    if all_rows * all_columns > MAX_PLACES:
        raise ValueError(f"more than {MAX_PLACES} units with dummies")

    def label(row, column):
        inner = (row - dummies, column - dummies)
        if 0 <= inner[0] < rows and 0 <= inner[1] < columns:
            return grid[inner[0]][inner[1]] or "DUMMY"
        return "DUMMY"

    xs = [round(c * pitch_x, 6) for c in range(all_columns)]

    # Currents of the busiest row, which size every active row alike
    strip_current = {n: 2 * unit_current[n] / fingers for n in nets}
    shares = {n: [0.0] * all_rows for n in nets}
    for r in range(all_rows):
        for c in range(all_columns):
            item = label(r, c)
            if item != "DUMMY":
                shares[item][r] += unit_current[item]
    busiest = max(sum(shares[n][r] for n in nets) for r in range(all_rows))
    _, half_metal2 = strip_halves(l)
    track_heights = {"GATE": TRACK}
    for n in nets:
        landing = route.pad_length("Via2", 2 * half_metal2,
                                   rating.cuts("Via2", strip_current[n]), 0.05)
        track_heights[n] = tech.snap_up(max(TRACK, landing,
                                            rating.width("Metal3", max(shares[n]))))
    bus_active = tech.snap_up(max(BUS_MIN, rating.stacked_width(
        ("Metal1", "Metal2"), busiest)))

    # Rows from the bottom up
    rows_plan, base = [], 0.0
    for r in range(all_rows):
        active = dummies <= r < dummies + rows
        bus_height = bus_active if active else BUS_MIN
        row = Row(r, active)
        row.bus = db.DBox(0, base, 0, round(base + bus_height, 6))
        row.activ = round(base + bus_height + BUS_TO_ACTIV, 6)
        row.height = height if active else w
        level = round(row.top + PAD[1] + CHANNEL_GAP, 6)
        if active:
            for n in track_heights:
                row.tracks[n] = (level, round(level + track_heights[n], 6))
                level = round(level + track_heights[n] + TRACK_SPACE, 6)
            end = level - TRACK_SPACE
        else:
            end = row.top + PAD[1]
        base = round(end + ROW_GAP, 6)
        rows_plan.append(row)

    units = []
    for r, row in enumerate(rows_plan):
        for c, x in enumerate(xs):
            item = label(r, c)
            finger_w = row.height if item == "DUMMY" else \
                (w if item == "REF" else output_w)
            y = row.activ + tech.snap_down((row.height - finger_w) / 2)
            units.append(Unit(item, r, c, x, round(y, 6), finger_w))

    return Plan(nets, grid, fingers, l, unit_current, net_current, units,
                rows_plan, xs, track_heights)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def bias_mirror(name="bias_mirror", ratios="1:4", device="sg13_lv_nmos", w=4.0,
                l=1.0, fingers=2, output_w=None, dummies=1, ring="p",
                current=100e-6):
    ratios = parse_ratios(ratios)
    output_w = w if output_w is None else output_w
    check(ratios, device, w, l, fingers, output_w, dummies, ring, current)
    plan = arrange(ratios, w, l, fingers, output_w, dummies, current)
    cell = Cell(name, plan.nets + ["VSS"] + guard_ring.ports(ring))
    width = unit_width(l, fingers)
    left_edge = plan.columns[0] - UNIT_GAP + TIE_MARGIN
    right_edge = plan.columns[-1] + width + UNIT_GAP - TIE_MARGIN
    spine, sides = _side_tracks(cell, plan, right_edge)
    placed = _units(cell, plan, device, width)
    vss = _rows(cell, plan, placed, width, left_edge, right_edge, spine, sides)
    _vss_bus(cell, plan, vss)
    if device == "sg13_hv_nmos":
        cell.draw("ThickGateOx", db.DBox(
            left_edge - TGO_MARGIN, plan.rows[0].bus.bottom - TGO_MARGIN,
            right_edge + TGO_MARGIN, plan.rows[-1].top + TGO_TOP))
    _guard_ring(cell, plan, ring, vss)
    return cell.finish()


# ------------------------------------------------------------------------------
# Steps of the cell
# ------------------------------------------------------------------------------

def _side_tracks(cell, plan, right_edge):
    """Gate spine and side tracks, one for each net, right of the array."""
    active_rows = [row for row in plan.rows if row.active]
    bottom = min(row.tracks["GATE"][0] for row in active_rows)
    top = max(max(t[1] for t in row.tracks.values()) for row in active_rows)
    x = right_edge + EDGE_GAP
    spine = db.DBox(x, bottom, x + TRACK, top)
    cell.draw("Metal4", spine)
    sides, x = {}, round(spine.right + TRACK_SPACE, 6)
    for n in plan.nets:
        share = max(plan.row_share(n, row.index) for row in active_rows)
        landing = route.pad_length("Via3", plan.track_heights[n],
                                   rating.cuts("Via3", share), 0.05)
        side_width = tech.snap_up(max(TRACK, landing,
                                      rating.width("Metal4", plan.net_current[n])))
        sides[n] = db.DBox(x, bottom, x + side_width, top)
        x = round(x + side_width + TRACK_SPACE, 6)
    # The one place where the gates meet the reference's current path
    cell.draw("Metal4", db.DBox(spine.left, top - TRACK, sides["REF"].right, top))
    return spine, sides


def _units(cell, plan, device, width):
    """One PCell a unit; returns (unit, placed PCell) by row and column."""
    count = {}
    placed = {}
    for unit in plan.units:
        count[unit.label] = count.get(unit.label, 0) + 1
        if unit.label == "DUMMY":
            nodes = ("VSS", "VSS", "VSS", "VSS")
        else:
            nodes = (unit.label, "REF", "VSS", "VSS")
        finger = kit.nmos(cell, f"M{unit.label}_{count[unit.label]}", unit.x, unit.y,
                          unit.w, plan.l, *nodes, fingers=plan.fingers, device=device)
        if abs(finger.terminals["A"].width() - width) > 1e-6:
            raise tech.KitError(f"{kit.mos_pcell(device)} PCell Activ is not "
                                f"{width} um wide")
        placed[(unit.row, unit.column)] = (unit, finger)
    return placed


def _rows(cell, plan, placed, width, left_edge, right_edge, spine, sides):
    """Row buses, ties, strips, gates and tracks; returns the VSS bus."""
    half_metal1, half_metal2 = strip_halves(plan.l)
    vss_width = tech.snap_up(max(
        2.0, rating.stacked_width(VSS_LAYERS, sum(plan.net_current.values())),
        min(route.slit_free(), _row_pitch(plan) / VSS_SQUARES)))
    if vss_width > route.slit_free():
        raise ValueError(f"{cell.name}: a VSS bus of {vss_width} um would need slits")
    vss_right = left_edge - EDGE_GAP
    vss_left = round(vss_right - vss_width, 6)
    for row in plan.rows:
        bus = db.DBox(vss_left, row.bus.bottom, right_edge, row.bus.top)
        row_units = [placed[(row.index, c)] for c in range(len(plan.columns))]
        _row_bus(cell, plan, row, bus, vss_right)
        _ties(cell, plan, row, bus, row_units, width)
        for unit, finger in row_units:
            if unit.label == "DUMMY":
                _dummy(cell, unit, finger, bus)
            else:
                _active(cell, plan, row, unit, finger, bus, half_metal1, half_metal2)
        if row.active:
            _gate_bus(cell, row, row_units)
            _tracks(cell, plan, row, sides, spine)
    for n in plan.nets:
        cell.port(n, "Metal4", sides[n], "right")
        cell.rate(n, "Metal4", sides[n], plan.net_current[n], "y")
    return db.DBox(vss_left, plan.rows[0].bus.bottom, vss_right,
                   plan.rows[-1].top + PAD[1])


def _vss_bus(cell, plan, vss):
    """VSS bus, with the rows' buses run into it."""
    total = sum(plan.net_current.values())
    for metal in VSS_LAYERS:
        cell.draw(metal, vss)
    # The stack's layers join where each row bus comes in, in bands that
    # together carry the whole current
    for cut in VSS_CUTS:
        enclosure = max(route.cut_rules(cut)[2:])
        share = -(-rating.cuts(cut, total) // len(plan.rows))
        band = max(VIA_BAND, route.pad_length(cut, vss.width(), share, enclosure))
        room = min((b.bus.bottom - a.bus.bottom
                    for a, b in zip(plan.rows, plan.rows[1:])), default=math.inf)
        if band > room - CUT_GAP:
            raise ValueError(f"{cell.name}: {total * 1e3:g} mA needs {cut} bands of "
                             f"{band:g} um in a VSS bus of {vss.width():g} um, "
                             f"more than the {room:g} um from row to row")
        for row in plan.rows:
            route.cut_array(cell, cut, db.DBox(vss.left, row.bus.bottom, vss.right,
                                               row.bus.bottom + max(band, row.bus.height())),
                            enclosure)
        cell.rate("VSS", cut, vss, total)
    cell.rate("VSS", VSS_LAYERS, vss, total, "y")


def _guard_ring(cell, plan, ring, vss):
    """Guard ring, tied to the VSS bus, and the VSS and NW ports."""
    frame = guard_ring.draw(cell, ring, cell.bbox())
    if ring is None:
        cell.draw("Metal1", db.DBox(vss.left, frame.vss.bottom, vss.right, vss.bottom))
    else:
        cell.draw("Metal1", db.DBox(frame.inner.left, vss.bottom, vss.left, vss.top))
    # Labelled on the middle active row's band, where the stack is joined
    active_rows = [row for row in plan.rows if row.active]
    middle = active_rows[len(active_rows) // 2].bus
    cell.port("VSS", "Metal1", vss, "left",
              pin=db.DBox(vss.left, middle.bottom, vss.right, middle.top))
    if frame.nwell is not None:
        cell.port("NW", "Metal1", frame.nwell, "bottom")
        cell.rate("NW", "Metal1", frame.nwell, 0.0, "x")


def _row_pitch(plan):
    active = [row for row in plan.rows if row.active]
    if len(active) < 2:
        return 0.0
    return active[1].bus.bottom - active[0].bus.bottom


# ------------------------------------------------------------------------------
# Pieces of a row
# ------------------------------------------------------------------------------

def _row_bus(cell, plan, row, bus, vss_right):
    """Metal1 and Metal2 under the row, from the VSS bus to the last tie."""
    current = plan.row_current(row.index)
    cell.draw("Metal1", bus)
    if not row.active:
        return
    cell.draw("Metal2", bus)
    own = db.DBox(vss_right + CUT_GAP, bus.bottom, bus.right, bus.top)
    cut_line(cell, "Via1", own, (0.05, 0.05))
    cell.rate("VSS", ("Metal1", "Metal2"), own, current, "x")
    cell.rate("VSS", "Via1", own, current)


def _ties(cell, plan, row, bus, row_units, width):
    """A p+ tie before, between and after the units, joined on Metal1 and
    Metal2 to the edge sources beside it."""
    for gap in range(len(row_units) + 1):
        left = row_units[gap - 1] if gap > 0 else None
        right = row_units[gap] if gap < len(row_units) else None
        x = row_units[gap][0].x if right else row_units[-1][0].x + width + UNIT_GAP
        tie = db.DBox(x - UNIT_GAP + TIE_MARGIN, bus.bottom, x - TIE_MARGIN, row.top)
        kit.ptap(cell, tie)
        core_left = left[1].terminals["strips"][-1].left if left else tie.left
        core_right = right[1].terminals["strips"][0].right if right else tie.right
        core = db.DBox(core_left, bus.bottom, core_right, row.top)
        cell.draw("Metal1", core)
        if not row.active:
            continue
        cell.draw("Metal2", core)
        above = db.DBox(core.left, bus.top + CUT_GAP, core.right, row.top)
        cut_line(cell, "Via1", above, (0.05, 0.05), across=1)
        # Edge fingers of both neighbours return through the tie's column
        beside = [pair[0] for pair in (left, right) if pair is not None]
        current = sum(plan.unit_current[u.label] / plan.fingers
                      for u in beside if u.label != "DUMMY")
        lowest = min(u.y for u in beside)
        cell.rate("VSS", ("Metal1", "Metal2"),
                  db.DBox(core.left, bus.top, core.right, lowest), current, "y")
        cell.rate("VSS", "Via1", above, current)


def _active(cell, plan, row, unit, finger, bus, half_metal1, half_metal2):
    strips = finger.terminals["strips"]
    current = plan.unit_current[unit.label] / plan.fingers
    bottom, top = unit.y, unit.y + unit.w
    track = row.tracks[unit.label]
    edge_metal1, edge_metal2 = strip_halves(plan.l, edge=True)
    for k, strip in enumerate(strips):
        centre = tech.snap(strip.center().x)
        edge = k in (0, len(strips) - 1)
        share = current if edge else 2 * current
        net = unit.label if k % 2 else "VSS"
        metal1 = _strip(strip, centre, edge_metal1 if edge else half_metal1, k,
                        len(strips), bottom, top)
        metal2 = _strip(strip, centre, edge_metal2 if edge else half_metal2, k,
                        len(strips), bottom, top)
        cell.draw("Metal1", metal1)
        cell.draw("Metal2", metal2)
        if edge:
            continue
        if k == 1:
            # All strips hold the same contacts, and an inner one carries most
            cell.rate(net, "Cont", db.DBox(strip.left, bottom, strip.right, top), share)
        vias = metal1 & metal2
        cut_line(cell, "Via1", vias, (0.01, 0.05))
        cell.rate(net, ("Metal1", "Metal2"), vias, share, "y")
        cell.rate(net, "Via1", vias, share)
        if k % 2:
            strap = db.DBox(centre - half_metal2, bottom, centre + half_metal2, track[1])
            route.strap(cell, "Metal2", strap)
            landing = db.DBox(strap.left, track[0], strap.right, track[1])
            route.cut_array(cell, "Via2", landing, 0.05)
            cell.rate(net, "Metal2", db.DBox(strap.left, top, strap.right, track[0]),
                      share, "y")
            cell.rate(net, "Via2", landing, share)
        else:
            # Inner sources run down to the row bus
            drop = db.DBox(vias.left, bus.bottom, vias.right, bottom)
            cell.draw("Metal1", drop)
            cell.draw("Metal2", drop)
            cell.rate(net, ("Metal1", "Metal2"),
                      db.DBox(drop.left, bus.top, drop.right, bottom), share, "y")
    _gate(cell, finger, top)
    if top < row.top - 1e-6:
        pad = _pad(finger, top)
        cell.draw("Metal1", db.DBox(pad.left, pad.bottom, pad.right, row.top + PAD[1]))


def _strip(strip, centre, half, k, count, bottom, top):
    """Metal over one strip, widened inward only at the unit's ends."""
    left = strip.left if k == 0 else centre - half
    right = strip.right if k == count - 1 else centre + half
    return db.DBox(left, bottom, right, top)


def _pad(finger, top):
    strips = finger.terminals["strips"]
    return db.DBox(strips[0].right + PAD_INSET, top + PAD[0],
                   strips[-1].left - PAD_INSET, top + PAD[1])


def _gate(cell, finger, top):
    """Poly bar over the gates' ends with its contacts under a Metal1 pad."""
    gates = finger.terminals["gates"]
    bar = db.DBox(gates[0].left, top + BAR[0], gates[-1].right, top + BAR[1])
    cell.draw("GatPoly", bar)
    pad = _pad(finger, top)
    cell.draw("Metal1", pad)
    route.cut_array(cell, "Cont", db.DBox(pad.left, top + GATE_CONTACT[0],
                                          pad.right, top + GATE_CONTACT[1]), 0.0)


def _dummy(cell, unit, finger, bus):
    """Gates, drains and sources of a dummy on VSS through its inner strips."""
    strips = finger.terminals["strips"]
    top = unit.y + unit.w
    _gate(cell, finger, top)
    for strip in strips[1:-1]:
        cell.draw("Metal1", db.DBox(strip.left, bus.bottom, strip.right, top + PAD[0]))


def _gate_bus(cell, row, row_units):
    """Metal1 over the pads of each run of active units, tied up to the GATE
    track through a Metal2 link over the tie on the run's left."""
    runs, run = [], []
    for unit, finger in row_units:
        if unit.label == "DUMMY":
            if run:
                runs.append(run)
            run = []
        else:
            run.append((unit, finger))
    if run:
        runs.append(run)
    track = row.tracks["GATE"]
    for run in runs:
        first, last = run[0], run[-1]
        middle = first[0].x - UNIT_GAP / 2
        pad = _pad(last[1], row.top)
        bus = db.DBox(middle - LINK_HALF, row.top + PAD[0], pad.right, row.top + PAD[1])
        cell.draw("Metal1", bus)
        link = db.DBox(middle - LINK_HALF, bus.bottom, middle + LINK_HALF, track[1])
        route.cut_array(cell, "Via1", db.DBox(link.left, bus.bottom, link.right,
                                              bus.top), 0.05)
        route.strap(cell, "Metal2", link)
        route.cut_array(cell, "Via2", db.DBox(link.left, track[0], link.right,
                                              track[1]), 0.05)


def _tracks(cell, plan, row, sides, spine):
    """Metal3 tracks of the row's drains, each run right to its side track,
    and the row's GATE track, run to the gate spine. All start at the outer
    tie, left of the first link."""
    start = plan.columns[0] - UNIT_GAP + TIE_MARGIN
    low, high = row.tracks["GATE"]
    gate = db.DBox(start, low, spine.right, high)
    cell.draw("Metal3", gate)
    route.cut_array(cell, "Via3", gate & spine, 0.05)
    for n in plan.nets:
        share = plan.row_share(n, row.index)
        if share <= 0:
            continue
        low, high = row.tracks[n]
        track = db.DBox(start, low, sides[n].right, high)
        cell.draw("Metal3", track)
        landing = track & sides[n]
        route.cut_array(cell, "Via3", landing, 0.05)
        cell.rate(n, "Metal3", db.DBox(start, low, sides[n].left, high), share, "x")
        cell.rate(n, "Via3", landing, share)
