# ==============================================================================
# bias_mirror.py : nmos current mirror as a common-centroid array of units
# ==============================================================================

import functools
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
# A unit is an even number of fingers, sources at both ends. The units of a
# row stand in runs, each run one PCell whose units share their diffusion,
# with one dummy finger at either end, so that every unit's edge fingers see
# a gate beside them. A p+ tie stands before, between and after the runs, and
# a run is never wider than twice the reach of rule LU.b from its ties. Gates
# join on a poly bar above each stretch of units, and dummy gates on poly
# heads below the run that tie to the row bus. Metal1 gate buses tie the bars
# to GATE tracks and a gate spine that meet REF at one point only, so that no
# drop of the reference current lies between two gates. Gates tapped from a
# track that carried it sat 1 mV below the others in an extracted 1:4 mirror.
#
# Units are named M<net>_<n> and dummies MDUMMY_<n>, counted along the rows
# from the lower left, so MOUT1_1 is the lowest leftmost unit of OUT1.

RUN_GAP        = 0.90     # Activ to Activ between runs, a tie in the middle
TIE_MARGIN     = 0.30     # run Activ to tie Activ
BUS_TO_ACTIV   = 0.40     # row bus to the Activ of its runs
BAR            = (0.10, 0.53)   # poly bar above the Activ, and head below it
GATE_CONTACT   = (0.30, 0.46)   # their contacts
HEAD_ENCLOSURE = 0.07     # poly around a head's contact, rule Cnt.d
HEAD_METAL     = 0.25     # Activ to the Metal1 over a head, above the contact
PAD            = (0.25, 0.55)   # Metal1 gate pad and gate bus
PAD_INSET      = 0.25     # gate pad to the edge contacts, above M1.e
RISER          = 0.60     # a shorter run's pad up to the gate bus, under M1.f_w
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
FINGER_RANGE   = (2, 20)
DUMMY_FINGERS  = 2        # one at each end of a run
MAX_UNITS      = 400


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
    """Activ width of one PCell of a number of fingers."""
    return round(fingers * strip_pitch(l) + tech.rule("Cnt_a")
                 + 2 * tech.rule("Cnt_c"), 6)


def reach():
    """Widest run: twice the reach of LU.b from the ties at its ends."""
    return 2 * (tech.rule("LU_b") - TIE_MARGIN)


def l_most():
    """Longest fingers at which a unit of two and its dummies fit reach()."""
    fingers = FINGER_RANGE[0] + DUMMY_FINGERS
    room = (reach() - tech.rule("Cnt_a") - 2 * tech.rule("Cnt_c")) / fingers
    return tech.snap_down(room - tech.rule("Cnt_a") - 2 * tech.rule("Cnt_f"))


def units_per_run(l, fingers):
    """Most units of a run, with its two dummy fingers, within reach()."""
    most = 0
    while unit_width(l, (most + 1) * fingers + DUMMY_FINGERS) <= reach() + 1e-9:
        most += 1
    return most


def check(ratios, device, w, l, fingers, output_w, ring, current):
    rating.check_current(current)
    least_w, least_l, most = kit.mos_limits(device)
    kit.check_size("w", w, (max(W_LEAST, least_w), kit.MOS_W_MAX))
    kit.check_size("output_w", output_w, (max(W_LEAST, least_w), kit.MOS_W_MAX))
    kit.check_size("l", l, (least_l, l_most()))
    kit.check_count("fingers", fingers, (FINGER_RANGE[0], min(FINGER_RANGE[1], most)))
    if fingers % 2:
        raise ValueError(f"fingers = {fingers}: a unit needs an even number, so "
                         "that sources stand at both ends")
    if output_w < w:
        raise ValueError(f"output_w = {output_w} um is narrower than w = {w} um")
    if ring not in guard_ring.KINDS:
        raise ValueError(f"ring must be p, pn or None, not {ring!r}")
    if units_per_run(l, fingers) < 1:
        width = unit_width(l, fingers + DUMMY_FINGERS)
        raise ValueError(f"a unit of {fingers} fingers at l = {l} um with a dummy "
                         f"finger at each end is {width:g} um wide, more than the "
                         f"{reach():g} um between two ties that LU.b allows")


# ------------------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------------------

@dataclass
class Unit:
    label:    str         # a net, or DUMMY for an empty place
    row:      int
    column:   int
    x:        float       # left edge of its first strip's pitch
    y:        float       # bottom of its Activ
    w:        float       # finger width
    run:      int = 0     # run of its row
    first:    int = 0     # its first strip in the run's PCell


@dataclass
class Run:
    row:      int
    x:        float       # lower left of the Activ
    y:        float
    w:        float       # finger width
    units:    list        # Unit records, left to right

    def fingers(self, per_unit):
        return len(self.units) * per_unit + DUMMY_FINGERS


@dataclass
class Row:
    index:    int
    bus:      db.DBox = None
    activ:    float = 0.0     # bottom of the Activ band
    height:   float = 0.0     # widest finger of the band
    tracks:   dict = field(default_factory=dict)
    runs:     list = field(default_factory=list)

    @property
    def top(self):
        return round(self.activ + self.height, 6)

    @property
    def left(self):
        """Outer edge of the row's first tie."""
        return round(self.runs[0].x - RUN_GAP + TIE_MARGIN, 6)


@dataclass
class Plan:
    nets:          list
    grid:          list       # labels of the places, None where empty
    fingers:       int
    l:             float
    unit_current:  dict       # A in one unit of each net
    net_current:   dict       # A of each net
    units:         list
    rows:          list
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

    def right(self):
        """Outer edge of the last tie of the widest row."""
        return max(round(row.runs[-1].x + unit_width(self.l, row.runs[-1].fingers(
            self.fingers)) + RUN_GAP - TIE_MARGIN, 6) for row in self.rows)

    def left(self):
        return min(row.left for row in self.rows)

    def dummy_fingers(self):
        return DUMMY_FINGERS * sum(len(row.runs) for row in self.rows)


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
    pitch across it (at most `across` of them), drawn as one array; returns
    the count drawn. A long strap needs no denser cuts for its current."""
    x, y, counts, steps, size = _line(cut, round(box.width(), 6),
                                      round(box.height(), 6), enclosure, across)
    x, y = round(box.left + x, 6), round(box.bottom + y, 6)
    cell.draw_array(cut, db.DBox(x, y, x + size, y + size), *counts, *steps)
    return counts[0] * counts[1]


@functools.lru_cache(maxsize=None)
def _line(cut, width, height, enclosure, across):
    """First cut's corner from a box's lower left, counts, steps and size,
    the same for every box of one size on the grid."""
    size, space, _, _ = route.cut_rules(cut)
    upright = height >= width
    across_length, length = (width, height) if upright else (height, width)
    side, end = enclosure if upright else enclosure[::-1]
    columns = fit(across_length, side, cut)
    if across is not None:
        columns = min(columns, across)
    rows = int(math.floor((length - 2 * end - size) / CUT_STEP + 1e-9)) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"{cut}: a box of {width:g} x {height:g} um is too small "
                         "for one cut")
    centre = (across_length / 2, length / 2)
    start_across = tech.snap_down(centre[0] - span(columns, 0, cut) / 2)
    start_along = tech.snap_down(centre[1] - ((rows - 1) * CUT_STEP + size) / 2)
    x, y = (start_across, start_along) if upright else (start_along, start_across)
    steps = (size + space, CUT_STEP) if upright else (CUT_STEP, size + space)
    counts = (columns, rows) if upright else (rows, columns)
    return x, y, counts, steps, size


def strip_halves(l, edge=False):
    """Half widths of Metal1 and of Metal2 over each strip, as wide as the
    space rules let two neighbouring strips be, and never so wide that the
    wide-metal space of M1.f and Mn.f applies. An edge strip merges with the
    tie's column beside it, and the two together stay under that width."""
    pitch = strip_pitch(l)
    column = RUN_GAP + 2 * (tech.rule("Cnt_c") + tech.rule("Cnt_a") / 2)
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


def place_widths(grid, widths):
    """Finger width of every place. An empty place takes its left
    neighbour's width, or its right neighbour's at the row's start."""
    places = []
    for labels in grid:
        row = [widths[label] if label is not None else None for label in labels]
        for c in range(1, len(row)):
            if row[c] is None:
                row[c] = row[c - 1]
        for c in range(len(row) - 2, -1, -1):
            if row[c] is None:
                row[c] = row[c + 1]
        places.append(row)
    return places


def chunks(count, most):
    """Sizes of at most `most` that add up to count, as even as can be and
    the same read from either end."""
    parts = -(-count // most)
    if parts % 2 == 0 and count % 2:
        parts += 1
    base, extra = divmod(count, parts)
    sizes = [base] * parts
    if extra % 2:
        sizes[parts // 2] += 1
        extra -= 1
    for k in range(extra // 2):
        sizes[k] += 1
        sizes[parts - 1 - k] += 1
    return sizes


def run_spans(grid, widths, most):
    """Columns (first, last + 1) of each run of each row. A run holds one
    finger width. Each row breaks where it or the row mirrored through the
    centre changes width, and long stretches split evenly, so that the runs
    too are symmetric about the array's centre."""
    places = place_widths(grid, widths)
    rows, columns = len(grid), len(grid[0])
    changes = [{c for c in range(1, columns) if row[c] != row[c - 1]}
               for row in places]
    spans = []
    for r in range(rows):
        breaks = sorted(changes[r] | {columns - c for c in changes[rows - 1 - r]})
        edges = [0] + breaks + [columns]
        row_spans = []
        for start, end in zip(edges, edges[1:]):
            for size in chunks(end - start, most):
                row_spans.append((start, start + size))
                start += size
        spans.append(row_spans)
    return spans


def arrange(ratios, w=4.0, l=1.0, fingers=2, output_w=None, current=100e-6):
    """Units, runs, rows and tracks of a mirror, before anything is drawn."""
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
    widths = {n: (w if n == "REF" else output_w) for n in nets}
    most = units_per_run(l, fingers)
    pitch = strip_pitch(l)

    # A unit's place with its share of a run's dummies and tie
    share = (DUMMY_FINGERS * pitch + tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
             + RUN_GAP) / most
    height = max(w, output_w)
    estimate = height + BUS_MIN + BUS_TO_ACTIV + PAD[1] + CHANNEL_GAP + ROW_GAP \
        + (len(nets) + 1) * (TRACK + TRACK_SPACE)
    rows, columns = grid_shape(counts, fingers * pitch + share, estimate)
    grid = centroid_grid(counts, rows, columns)
    spans = run_spans(grid, widths, most)
    places = place_widths(grid, widths)

    # Currents of the busiest row, which size every row alike
    strip_current = {n: 2 * unit_current[n] / fingers for n in nets}
    shares = {n: [0.0] * rows for n in nets}
    for r in range(rows):
        for label in grid[r]:
            if label is not None:
                shares[label][r] += unit_current[label]
    busiest = max(sum(shares[n][r] for n in nets) for r in range(rows))
    _, half_metal2 = strip_halves(l)
    track_heights = {"GATE": TRACK}
    for n in nets:
        landing = route.pad_length("Via2", 2 * half_metal2,
                                   rating.cuts("Via2", strip_current[n]), 0.05)
        track_heights[n] = tech.snap_up(max(TRACK, landing,
                                            rating.width("Metal3", max(shares[n]))))
    bus_height = tech.snap_up(max(BUS_MIN, rating.stacked_width(
        ("Metal1", "Metal2"), busiest)))

    # Rows from the bottom up, each centred on the widest
    def row_width(row_spans):
        return sum(unit_width(l, (end - start) * fingers + DUMMY_FINGERS)
                   for start, end in row_spans) + (len(row_spans) - 1) * RUN_GAP

    widest = max(row_width(row_spans) for row_spans in spans)
    rows_plan, units, base = [], [], 0.0
    for r in range(rows):
        row = Row(r)
        row.bus = db.DBox(0, base, 0, round(base + bus_height, 6))
        row.activ = round(base + bus_height + BUS_TO_ACTIV, 6)
        row.height = height
        level = round(row.top + PAD[1] + CHANNEL_GAP, 6)
        for n in track_heights:
            row.tracks[n] = (level, round(level + track_heights[n], 6))
            level = round(level + track_heights[n] + TRACK_SPACE, 6)
        base = round(level - TRACK_SPACE + ROW_GAP, 6)
        x = tech.snap_down((widest - row_width(spans[r])) / 2)
        for index, (start, end) in enumerate(spans[r]):
            labels = grid[r][start:end]
            finger_w = places[r][start]
            y = round(row.activ + tech.snap_down((height - finger_w) / 2), 6)
            run = Run(r, round(x, 6), y, finger_w, [])
            for offset, label in enumerate(labels):
                first = 1 + offset * fingers
                unit = Unit(label or "DUMMY", r, start + offset,
                            round(x + first * pitch, 6), y, finger_w, index, first)
                run.units.append(unit)
                units.append(unit)
            row.runs.append(run)
            x += unit_width(l, run.fingers(fingers)) + RUN_GAP
        rows_plan.append(row)

    return Plan(nets, grid, fingers, l, unit_current, net_current, units,
                rows_plan, track_heights)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def bias_mirror(name="bias_mirror", ratios="1:4", device="sg13_lv_nmos", w=4.0,
                l=1.0, fingers=2, output_w=None, ring="p", current=100e-6):
    ratios = parse_ratios(ratios)
    output_w = w if output_w is None else output_w
    check(ratios, device, w, l, fingers, output_w, ring, current)
    plan = arrange(ratios, w, l, fingers, output_w, current)
    cell = Cell(name, plan.nets + ["VSS"] + guard_ring.ports(ring))
    left_edge, right_edge = plan.left(), plan.right()
    spine, sides = _side_tracks(cell, plan, right_edge)
    placed = _runs(cell, plan, device)
    vss = _rows(cell, plan, placed, left_edge, right_edge, spine, sides)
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
    bottom = min(row.tracks["GATE"][0] for row in plan.rows)
    top = max(max(t[1] for t in row.tracks.values()) for row in plan.rows)
    x = right_edge + EDGE_GAP
    spine = db.DBox(x, bottom, x + TRACK, top)
    cell.draw("Metal4", spine)
    sides, x = {}, round(spine.right + TRACK_SPACE, 6)
    for n in plan.nets:
        share = max(plan.row_share(n, row.index) for row in plan.rows)
        landing = route.pad_length("Via3", plan.track_heights[n],
                                   rating.cuts("Via3", share), 0.05)
        side_width = tech.snap_up(max(TRACK, landing,
                                      rating.width("Metal4", plan.net_current[n])))
        sides[n] = db.DBox(x, bottom, x + side_width, top)
        x = round(x + side_width + TRACK_SPACE, 6)
    # The one place where the gates meet the reference's current path
    cell.draw("Metal4", db.DBox(spine.left, top - TRACK, sides["REF"].right, top))
    return spine, sides


def _runs(cell, plan, device):
    """One PCell a run, and the netlist's devices: each unit, and each
    dummy finger and empty place, every terminal of a dummy on VSS. Returns
    the placed PCell of each run by row and run."""
    count = {}
    placed = {}

    def name(label):
        count[label] = count.get(label, 0) + 1
        return f"M{label}_{count[label]}"

    def dummy(w, fingers):
        cell.add_device(kit.nmos_device(name("DUMMY"), w, plan.l, "VSS", "VSS",
                                        "VSS", "VSS", fingers, device))

    for row in plan.rows:
        for index, run in enumerate(row.runs):
            fingers = run.fingers(plan.fingers)
            finger = kit.place_nmos(cell, run.x, run.y, run.w, plan.l, fingers, device)
            width = unit_width(plan.l, fingers)
            if abs(finger.terminals["A"].width() - width) > 1e-6:
                raise tech.KitError(f"{kit.mos_pcell(device)} PCell Activ is not "
                                    f"{width} um wide")
            placed[(row.index, index)] = finger
            dummy(run.w, 1)
            for unit in run.units:
                if unit.label == "DUMMY":
                    dummy(unit.w, plan.fingers)
                else:
                    cell.add_device(kit.nmos_device(
                        name(unit.label), unit.w, plan.l, unit.label, "REF", "VSS",
                        "VSS", plan.fingers, device))
            dummy(run.w, 1)
    return placed


def _rows(cell, plan, placed, left_edge, right_edge, spine, sides):
    """Row buses, ties, strips, gates and tracks; returns the VSS bus."""
    vss_width = tech.snap_up(max(
        2.0, rating.stacked_width(VSS_LAYERS, sum(plan.net_current.values())),
        min(route.slit_free(), _row_pitch(plan) / VSS_SQUARES)))
    if vss_width > route.slit_free():
        raise ValueError(f"{cell.name}: a VSS bus of {vss_width} um would need slits")
    vss_right = left_edge - EDGE_GAP
    vss_left = round(vss_right - vss_width, 6)
    busiest = {}
    for row in plan.rows:
        bus = db.DBox(vss_left, row.bus.bottom, right_edge, row.bus.top)
        fingers = [placed[(row.index, index)] for index in range(len(row.runs))]
        _row_bus(cell, plan, row, bus, vss_right)
        _ties(cell, row, bus, fingers)
        for run, finger in zip(row.runs, fingers):
            _strips(cell, plan, row, run, finger, bus, busiest)
            _gates(cell, plan, row, run, finger, bus)
        _gate_bus(cell, row, fingers)
        _tracks(cell, plan, row, sides, spine)
    _rate_strips(cell, busiest)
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
    # Labelled on the middle row's band, where the stack is joined
    middle = plan.rows[len(plan.rows) // 2].bus
    cell.port("VSS", "Metal1", vss, "left",
              pin=db.DBox(vss.left, middle.bottom, vss.right, middle.top))
    if frame.nwell is not None:
        cell.port("NW", "Metal1", frame.nwell, "bottom")
        cell.rate("NW", "Metal1", frame.nwell, 0.0, "x")


def _row_pitch(plan):
    if len(plan.rows) < 2:
        return 0.0
    return plan.rows[1].bus.bottom - plan.rows[0].bus.bottom


# ------------------------------------------------------------------------------
# Pieces of a row
# ------------------------------------------------------------------------------

def _row_bus(cell, plan, row, bus, vss_right):
    """Metal1 and Metal2 under the row, from the VSS bus to the last tie."""
    current = plan.row_current(row.index)
    cell.draw("Metal1", bus)
    cell.draw("Metal2", bus)
    own = db.DBox(vss_right + CUT_GAP, bus.bottom, bus.right, bus.top)
    cut_line(cell, "Via1", own, (0.05, 0.05))
    cell.rate("VSS", ("Metal1", "Metal2"), own, current, "x")
    cell.rate("VSS", "Via1", own, current)


def _ties(cell, row, bus, fingers):
    """A p+ tie before, between and after the runs, joined on Metal1 to the
    outer strips of the dummy fingers beside it. No current returns through
    a tie, since the sources next to the dummies drop to the row bus."""
    for gap in range(len(fingers) + 1):
        left = fingers[gap - 1] if gap > 0 else None
        right = fingers[gap] if gap < len(fingers) else None
        x = right.terminals["A"].left if right else left.terminals["A"].right + RUN_GAP
        tie = db.DBox(x - RUN_GAP + TIE_MARGIN, bus.bottom, x - TIE_MARGIN, row.top)
        kit.ptap(cell, tie)
        core_left = left.terminals["strips"][-1].left if left else tie.left
        core_right = right.terminals["strips"][0].right if right else tie.right
        cell.draw("Metal1", db.DBox(core_left, bus.bottom, core_right, row.top))


def _strip_nets(plan, run):
    """Net and current of each strip of a run's PCell. Drains carry two
    fingers of their unit, sources one finger of each active unit beside
    them, and the outer strips of the dummy fingers nothing."""
    count = run.fingers(plan.fingers)
    nets = [("VSS", 0.0) for _ in range(count + 1)]
    finger_of = [None] * count          # unit of each finger, None for dummies
    for unit in run.units:
        for k in range(plan.fingers):
            finger_of[unit.first + k] = unit
    for strip in range(1, count):
        beside = [finger_of[strip - 1], finger_of[strip]]
        owner = beside[0] if beside[0] is not None else beside[1]
        if owner is not None and owner.label != "DUMMY" \
                and (strip - owner.first) % 2 == 1:
            nets[strip] = (owner.label, 2 * plan.unit_current[owner.label] / plan.fingers)
        else:
            amount = sum(plan.unit_current[u.label] / plan.fingers for u in beside
                         if u is not None and u.label != "DUMMY")
            nets[strip] = ("VSS", amount)
    return nets


def _strips(cell, plan, row, run, finger, bus, busiest):
    """Metal over every strip: drains up to their tracks, sources down to
    the row bus, the outer strips into the ties. Strips of one finger width
    are drawn alike, so the busiest strip of each net and width stands in
    busiest, as (current, conductors), for _rate_strips."""
    strips = finger.terminals["strips"]
    bottom, top = run.y, run.y + run.w
    half_metal1, half_metal2 = strip_halves(plan.l)
    edge_metal1, _ = strip_halves(plan.l, edge=True)
    lines = []
    for k, (net, share) in enumerate(_strip_nets(plan, run)):
        centre = tech.snap(strips[k].center().x)
        if k in (0, len(strips) - 1):
            cell.draw("Metal1", _strip(strips[k], centre, edge_metal1, k,
                                       len(strips), bottom, top))
            continue
        metal1 = _strip(strips[k], centre, half_metal1, k, len(strips), bottom, top)
        metal2 = _strip(strips[k], centre, half_metal2, k, len(strips), bottom, top)
        vias = metal1 & metal2
        if net == "VSS":
            # A source runs on down to the row bus
            drop = db.DBox(vias.left, bus.bottom, vias.right, bottom)
            _column(cell, "Metal1", metal1, drop)
            _column(cell, "Metal2", metal2, drop)
        else:
            cell.draw("Metal1", metal1)
            cell.draw("Metal2", metal2)
        lines.append(vias)
        conductors = [("Cont", db.DBox(strips[k].left, bottom, strips[k].right, top),
                       None),
                      (("Metal1", "Metal2"), vias, "y"),
                      ("Via1", vias, None)]
        if net != "VSS":
            track = row.tracks[net]
            strap = db.DBox(centre - half_metal2, bottom, centre + half_metal2, track[1])
            route.strap(cell, "Metal2", strap)
            landing = db.DBox(strap.left, track[0], strap.right, track[1])
            route.cut_array(cell, "Via2", landing, 0.05)
            conductors += [("Metal2", db.DBox(strap.left, top, strap.right, track[0]),
                            "y"),
                           ("Via2", landing, None)]
        else:
            drop = db.DBox(vias.left, bus.bottom, vias.right, bottom)
            conductors.append((("Metal1", "Metal2"),
                               db.DBox(drop.left, bus.top, drop.right, bottom), "y"))
        key = (net, run.w)
        if share > 0 and share > busiest.get(key, (0.0, None))[0]:
            busiest[key] = (share, conductors)
    _via_lines(cell, lines, strip_pitch(plan.l))


def _via_lines(cell, boxes, pitch):
    """Via1 along the inner strips of a run: one array over all of them
    where each line is one cut wide and the strips stand at one pitch,
    a line a strip otherwise."""
    enclosure = (0.01, 0.05)
    layout = _line("Via1", round(boxes[0].width(), 6), round(boxes[0].height(), 6),
                   enclosure, None)
    x, y, counts, steps, size = layout
    even = all(abs(b.width() - boxes[0].width()) < 1e-9
               and abs(b.bottom - boxes[0].bottom) < 1e-9
               and abs(b.top - boxes[0].top) < 1e-9
               and abs(b.left - boxes[0].left - k * pitch) < 1e-9
               for k, b in enumerate(boxes))
    if not (even and counts[0] == 1 and len(boxes) > 1 and pitch > size):
        for box in boxes:
            cut_line(cell, "Via1", box, enclosure)
        return
    x, y = round(boxes[0].left + x, 6), round(boxes[0].bottom + y, 6)
    cell.draw_array("Via1", db.DBox(x, y, x + size, y + size), len(boxes),
                    counts[1], pitch, steps[1])


def _column(cell, layer, strip, drop):
    """A strip and the drop below it, as one box where they are as wide."""
    if abs(strip.left - drop.left) < 1e-9 and abs(strip.right - drop.right) < 1e-9:
        cell.draw(layer, db.DBox(strip.left, drop.bottom, strip.right, strip.top))
    else:
        cell.draw(layer, strip)
        cell.draw(layer, drop)


def _rate_strips(cell, busiest):
    for (net, _), (share, conductors) in busiest.items():
        for layers, box, flow in conductors:
            cell.rate(net, layers, box, share, flow)


def _strip(strip, centre, half, k, count, bottom, top):
    """Metal over one strip, widened inward only at the run's ends."""
    left = strip.left if k == 0 else centre - half
    right = strip.right if k == count - 1 else centre + half
    return db.DBox(left, bottom, right, top)


def _stretches(plan, run):
    """First and last finger of each stretch of active units in a run."""
    stretches, current = [], None
    for unit in run.units:
        if unit.label == "DUMMY":
            current = None
            continue
        last = unit.first + plan.fingers - 1
        if current is None:
            current = [unit.first, last]
            stretches.append(current)
        else:
            current[1] = last
    return stretches


def _gates(cell, plan, row, run, finger, bus):
    """A poly bar over each stretch of active gates with its contacts under a
    Metal1 pad, and a poly head below every dummy gate, tied to the bus."""
    strips, gates = finger.terminals["strips"], finger.terminals["gates"]
    top = run.y + run.w
    active = set()
    for first, last in _stretches(plan, run):
        active.update(range(first, last + 1))
        cell.draw("GatPoly", db.DBox(gates[first].left, top + BAR[0],
                                     gates[last].right, top + BAR[1]))
        pad = db.DBox(strips[first].right + PAD_INSET, top + PAD[0],
                      strips[last + 1].left - PAD_INSET, top + PAD[1])
        cell.draw("Metal1", pad)
        route.cut_array(cell, "Cont", db.DBox(pad.left, top + GATE_CONTACT[0],
                                              pad.right, top + GATE_CONTACT[1]), 0.0)
        if top < row.top - 1e-6:
            # A narrow riser, since one as wide as a long pad falls under M1.f
            middle = tech.snap(pad.center().x)
            half = tech.snap_down(min(RISER, pad.width()) / 2)
            cell.draw("Metal1", db.DBox(middle - half, pad.bottom, middle + half,
                                        row.top + PAD[1]))
    bottom = run.y
    size = tech.rule("Cnt_a")
    for k, gate in enumerate(gates):
        if k in active:
            continue
        left = tech.snap_down(gate.center().x - size / 2)
        contact = db.DBox(left, bottom - GATE_CONTACT[1], left + size,
                          bottom - GATE_CONTACT[0])
        cell.draw("Cont", contact)
        cell.draw("GatPoly", db.DBox(min(gate.left, contact.left - HEAD_ENCLOSURE),
                                     bottom - BAR[1],
                                     max(gate.right, contact.right + HEAD_ENCLOSURE),
                                     bottom - BAR[0]))
        cell.draw("Metal1", db.DBox(strips[k].left, bus.top, strips[k + 1].right,
                                    bottom - HEAD_METAL))


def _gate_bus(cell, row, fingers):
    """Metal1 along the row over the pads, tied up to the GATE track through
    a Metal2 link over the tie left of every run."""
    track = row.tracks["GATE"]
    first = fingers[0].terminals["A"].left - RUN_GAP / 2
    last = fingers[-1].terminals["A"].right
    bus = db.DBox(first - LINK_HALF, row.top + PAD[0], last, row.top + PAD[1])
    cell.draw("Metal1", bus)
    for finger in fingers:
        middle = finger.terminals["A"].left - RUN_GAP / 2
        link = db.DBox(middle - LINK_HALF, bus.bottom, middle + LINK_HALF, track[1])
        route.cut_array(cell, "Via1", db.DBox(link.left, bus.bottom, link.right,
                                              bus.top), 0.05)
        route.strap(cell, "Metal2", link)
        route.cut_array(cell, "Via2", db.DBox(link.left, track[0], link.right,
                                              track[1]), 0.05)


def _tracks(cell, plan, row, sides, spine):
    """Metal3 tracks of the row's drains, each run right to its side track,
    and the row's GATE track, run to the gate spine. All start at the
    row's first tie, left of the first link."""
    start = row.left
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
