# ==============================================================================
# resistor_array.py : matched rppd resistors from straight unit segments
# ==============================================================================

import klayout.db as db

from kemlay import devices as kit
from kemlay import guard_ring, rating, route, tech
from kemlay.cell import Cell
from kemlay.pattern import centroid_order

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

SEGMENT_GAP    = 0.60     # EXTBlock to EXTBlock
EXTBLOCK       = 0.20     # EXTBlock beyond the body, each side
TRACK          = 0.60
TRACK_SPACE    = 0.50
ROW_TO_TRACK   = 0.60     # head Metal1 to the first track
MAX_SEGMENTS   = 400


def check(w, l, series, parallel, resistors, dummies, ring, current):
    rating.check_current(current)
    kit.check_size("w", w, kit.RPPD_W_RANGE)
    kit.check_size("l", l, kit.RPPD_L_RANGE)
    kit.check_count("series", series, (1, 64))
    kit.check_count("parallel", parallel, (1, 64))
    kit.check_count("resistors", resistors, (1, 8))
    kit.check_count("dummies", dummies, (0, 4))
    if resistors * series * parallel + 2 * dummies > MAX_SEGMENTS:
        raise ValueError(f"more than {MAX_SEGMENTS} segments in one row")
    if ring not in guard_ring.KINDS:
        raise ValueError(f"ring must be p, pn or None, not {ring!r}")


def port_names(resistors):
    if resistors == 1:
        return [("A", "B")]
    return [(f"A{k}", f"B{k}") for k in range(1, resistors + 1)]


def chains(order, resistors, series, parallel):
    """Segment positions of each chain, in row order, for each resistor."""
    result = {}
    for k in range(resistors):
        positions = [i for i, label in enumerate(order) if label == k]
        result[k] = [positions[c * series:(c + 1) * series]
                     for c in range(parallel)]
    return result


def lanes(intervals):
    """Greedy lane for each (left, right) interval, so that none overlap."""
    ends, assigned = [], []
    for left, right in intervals:
        for lane, end in enumerate(ends):
            if left > end:
                ends[lane] = right
                assigned.append(lane)
                break
        else:
            ends.append(right)
            assigned.append(len(ends) - 1)
    return assigned


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def track_width(current):
    """Metal3 lane width for a current, never under the drawn minimum, and
    refused where it would need slits."""
    width = max(TRACK, tech.snap_up(rating.width("Metal3", current)))
    if width > route.slit_free() + 1e-9:
        raise ValueError(f"{current * 1e3:.4g} mA needs a {width:g} um Metal3 "
                         f"lane, past the {route.slit_free():g} um drawn without "
                         "slits (rule Slt.c)")
    return width


def resistor_array(name="resistor_array", w=1.0, l=2.0, series=1, parallel=1,
                   resistors=1, dummies=1, ring="p", current=0.1e-3):
    check(w, l, series, parallel, resistors, dummies, ring, current)
    names  = port_names(resistors)
    cell   = Cell(name, [p for pair in names for p in pair] + ["VSS"]
                  + guard_ring.ports(ring))
    share  = current / parallel
    units  = centroid_order({k: series * parallel for k in range(resistors)})
    order  = ["DUMMY"] * dummies + units + ["DUMMY"] * dummies
    ends   = _segment_ends(names, [None] * dummies + units, series, parallel)

    heads, segments, dummy_segments = _place_segments(cell, order, ends, w, l, share)
    _draw_lanes(cell, names, heads, segments, current, share)
    _tie_dummies(cell, ring, heads, dummy_segments)
    return cell.finish()


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def _segment_ends(names, order, series, parallel):
    """Node names of each segment's ends, top (A side) and bottom, by its
    position in the row."""
    ends = {}
    for k, resistor_chains in chains(order, len(names), series, parallel).items():
        a_port, b_port = names[k]
        for c, chain in enumerate(resistor_chains):
            for j, position in enumerate(chain):
                enter = a_port if j == 0 else f"n{k + 1}_{c + 1}_{j}"
                leave = b_port if j == series - 1 else f"n{k + 1}_{c + 1}_{j + 1}"
                # Serpentine: even segments run top to bottom, odd ones back up
                top, bottom = (enter, leave) if j % 2 == 0 else (leave, enter)
                ends[position] = (top, bottom)
    return ends


def _place_segments(cell, order, ends, w, l, share):
    """Segments and dummies along the row; returns the heads and end nodes of
    each segment by position, and the dummies."""
    pitch = w + 2 * EXTBLOCK + SEGMENT_GAP
    segments       = {}
    heads          = {}
    dummy_segments = []
    count = {}
    for index, label in enumerate(order):
        x, y = index * pitch, 0.0
        if label == "DUMMY":
            placed = kit.rppd(cell, f"RDUMMY{len(dummy_segments) + 1}", x, y, w, l,
                              "VSS", "VSS", "VSS")
            dummy_segments.append(placed)
            continue
        count[label] = count.get(label, 0) + 1
        top, bottom = ends[index]
        segment = f"R{label + 1}_{count[label]}"
        placed = kit.rppd(cell, segment, x, y, w, l, top, bottom, "VSS")
        heads[index] = (placed.terminals["A"], placed.terminals["B"])
        segments[index] = (top, bottom)
        cell.rate(segment, "rppd", placed.terminals["R"], share, "y")
        for head in heads[index]:
            cell.rate(segment, "Cont", head, share)
    return heads, segments, dummy_segments


def _row_span(heads):
    """Left and right ends of the port lanes."""
    return (min(h[0].left for h in heads.values()) - 0.5,
            max(h[0].right for h in heads.values()) + 0.5)


def _draw_lanes(cell, names, heads, segments, current, share):
    """Lanes above and below the row: port tracks outermost, links nearer
    the row, each head's stub up or down to its lane."""
    sides = {"top": {}, "bottom": {}}
    for index, (top, bottom) in segments.items():
        sides["top"].setdefault(top, []).append(index)
        sides["bottom"].setdefault(bottom, []).append(index)
    ports = {p for pair in names for p in pair}
    row_left, row_right = _row_span(heads)
    top_edge = max(h[0].top for h in heads.values())
    bottom_edge = min(h[1].bottom for h in heads.values())

    for side, nets in sides.items():
        links = sorted((n for n in nets if n not in ports),
                       key=lambda n: min(nets[n]))
        spans = [(min(nets[n]), max(nets[n])) for n in links]
        link_lane = dict(zip(links, lanes(spans)))
        depth = max(link_lane.values(), default=-1) + 1
        port_nets = [n for n in sorted(nets) if n in ports]
        # Lane widths: a port lane carries the resistor, a link one chain
        widths = [track_width(share)] * depth \
            + [track_width(current)] * len(port_nets)
        space = route.track_space(max(widths), TRACK_SPACE)
        for net, indices in nets.items():
            if net in ports:
                lane = depth + port_nets.index(net)
                left, right = row_left, row_right
            else:
                lane = link_lane[net]
                left = heads[min(indices)][0].left - 0.1
                right = heads[max(indices)][0].right + 0.1
            offset = ROW_TO_TRACK + sum(widths[:lane]) + lane * space
            height = widths[lane]
            if side == "top":
                track = db.DBox(left, top_edge + offset, right,
                                top_edge + offset + height)
            else:
                track = db.DBox(left, bottom_edge - offset - height, right,
                                bottom_edge - offset)
            for index in indices:
                head = heads[index][0 if side == "top" else 1]
                _stub(cell, head, track, side, net, share)
            if net in ports:
                cell.port(net, "Metal3", track, side)
                cell.rate(net, "Metal3", track, current, "x")
            else:
                cell.draw("Metal3", track)
                cell.rate(net, "Metal3", track, share, "x")


def _tie_dummies(cell, ring, heads, dummy_segments):
    """Dummies tied to VSS, out to the ring or down to the tie strip."""
    frame = guard_ring.draw(cell, ring, cell.bbox())
    inner, band = frame.inner, frame.vss
    row_left, row_right = _row_span(heads)
    middle = 0.5 * (row_left + row_right)
    for placed in dummy_segments:
        top, bottom = placed.terminals["A"], placed.terminals["B"]
        outward = top.center().x < middle
        edge = inner.left if outward else inner.right
        if ring is None:
            # A bar beside the dummy joins both heads and drops to the strip
            bar_x = (top.left - 0.5) if outward else (top.right + 0.2)
            bar = db.DBox(bar_x, band.bottom, bar_x + 0.3, top.top)
            cell.draw("Metal1", bar)
            for head in (top, bottom):
                cell.draw("Metal1", db.DBox(min(head.left, bar.left), head.bottom,
                                            max(head.right, bar.right), head.top))
            continue
        for head in (top, bottom):
            cell.draw("Metal1", db.DBox(min(edge, head.left), head.bottom,
                                        max(edge, head.right), head.top))
    guard_ring.label(cell, frame)
    # The rings and dummies carry no bias current
    cell.rate("VSS", "Metal1", frame.vss, 0.0, "x")
    if frame.nwell is not None:
        cell.rate("NW", "Metal1", frame.nwell, 0.0, "x")


def _stub(cell, head, track, side, net, share):
    """Metal2 from a segment head to its Metal3 track."""
    cell.draw("Metal2", head)
    route.cut_array(cell, "Via1", head, (0.05, 0.01))
    # A stub no wider than slits allow, centred on a wider head
    half = min(head.width(), route.slit_free()) / 2
    left, right = tech.snap_down(head.center().x - half), tech.snap_up(head.center().x + half)
    if side == "top":
        stub = db.DBox(left, head.bottom, right, track.top)
    else:
        stub = db.DBox(left, track.bottom, right, head.top)
    route.strap(cell, "Metal2", stub)
    route.cut_array(cell, "Via2", stub & track, 0.05)
    cell.rate(net, "Via1", head, share)
    cell.rate(net, "Metal2", stub, share, "y")
    cell.rate(net, "Via2", stub & track, share)
