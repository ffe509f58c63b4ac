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
ROW_TO_TRACK   = 0.60     # head pad to the first track
VIA1_INSET     = (0.05, 0.01)
VIA2_INSET     = 0.05
MAX_SEGMENTS   = 400      # dummies included; the library's, not the kit's


def check(w, l, series, parallel, resistors, dummies, ring, current):
    rating.check_current(current)
    kit.check_size("w", w, kit.RPPD_W_RANGE)
    kit.check_size("l", l, kit.RPPD_L_RANGE)
    kit.check_count("series", series, (1, 64))
    kit.check_count("parallel", parallel, (1, 64))
    kit.check_count("resistors", resistors, (1, 8))
    kit.check_count("dummies", dummies, (0, 4))
    segments = resistors * series * parallel + 2 * dummies
    if segments > MAX_SEGMENTS:
        raise ValueError(f"{resistors} x {series} x {parallel} segments and "
                         f"{2 * dummies} dummies make {segments}, more than the "
                         f"{MAX_SEGMENTS} of one row")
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
    pads = _draw_head_pads(cell, heads, segments, share)
    _draw_lanes(cell, names, pads, segments, current, share)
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


def _draw_head_pads(cell, heads, segments, share):
    """Via1 on every segment head, its pad grown away from the body where
    the head is too short for the cuts of one chain; returns the top and
    bottom pad of each segment."""
    pads = {}
    for index, (top, bottom) in segments.items():
        upper, lower = heads[index]
        pads[index] = (route.via_pad(cell, top, upper, "bottom", share,
                                     ("Metal1", "Metal2"), VIA1_INSET),
                       route.via_pad(cell, bottom, lower, "top", share,
                                     ("Metal1", "Metal2"), VIA1_INSET))
    return pads


def _row_span(boxes):
    """Left and right ends of the port lanes."""
    return (min(b[0].left for b in boxes.values()) - 0.5,
            max(b[0].right for b in boxes.values()) + 0.5)


def _draw_lanes(cell, names, pads, segments, current, share):
    """Lanes above and below the row: port tracks outermost, links nearer
    the row, each head pad's stub up or down to its lane."""
    sides = {"top": {}, "bottom": {}}
    for index, (top, bottom) in segments.items():
        sides["top"].setdefault(top, []).append(index)
        sides["bottom"].setdefault(bottom, []).append(index)
    ports = {p for pair in names for p in pair}
    row_left, row_right = _row_span(pads)
    top_edge = max(p[0].top for p in pads.values())
    bottom_edge = min(p[1].bottom for p in pads.values())
    # Every stub is as wide as the first, and its lane holds the stub's Via2
    stub_left, stub_right = _stub_span(next(iter(pads.values()))[0])
    landing = route.pad_length("Via2", stub_right - stub_left,
                               rating.cuts("Via2", share), VIA2_INSET)

    for side, nets in sides.items():
        links = sorted((n for n in nets if n not in ports),
                       key=lambda n: min(nets[n]))
        spans = [(min(nets[n]), max(nets[n])) for n in links]
        link_lane = dict(zip(links, lanes(spans)))
        depth = max(link_lane.values(), default=-1) + 1
        port_nets = [n for n in sorted(nets) if n in ports]
        # Lane widths: a port lane carries the resistor, a link one chain
        widths = [max(track_width(share), landing)] * depth \
            + [max(track_width(current), landing)] * len(port_nets)
        space = route.track_space(max(widths), TRACK_SPACE)
        for net, indices in nets.items():
            if net in ports:
                lane = depth + port_nets.index(net)
                left, right = row_left, row_right
            else:
                lane = link_lane[net]
                left = pads[min(indices)][0].left - 0.1
                right = pads[max(indices)][0].right + 0.1
            offset = ROW_TO_TRACK + sum(widths[:lane]) + lane * space
            height = widths[lane]
            if side == "top":
                track = db.DBox(left, top_edge + offset, right,
                                top_edge + offset + height)
            else:
                track = db.DBox(left, bottom_edge - offset - height, right,
                                bottom_edge - offset)
            for index in indices:
                _stub(cell, pads[index][0 if side == "top" else 1], track, side,
                      net, share)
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


def _stub_span(pad):
    """Left and right of a stub: no wider than slits allow, centred on a
    wider pad."""
    half = min(pad.width(), route.slit_free()) / 2
    return tech.snap_down(pad.center().x - half), tech.snap_up(pad.center().x + half)


def _stub(cell, pad, track, side, net, share):
    """Metal2 from a segment's head pad to its Metal3 track."""
    left, right = _stub_span(pad)
    if side == "top":
        stub = db.DBox(left, pad.bottom, right, track.top)
    else:
        stub = db.DBox(left, track.bottom, right, pad.top)
    route.strap(cell, "Metal2", stub)
    route.cut_array(cell, "Via2", stub & track, VIA2_INSET)
    cell.rate(net, "Metal2", stub, share, "y")
    cell.rate(net, "Via2", stub & track, share)
