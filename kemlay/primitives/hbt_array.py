# ==============================================================================
# hbt_array.py : npn13G2 row with rppd emitter ballast
# ==============================================================================

import math
from dataclasses import dataclass

import klayout.db as db

from kemlay import devices as kit
from kemlay import guard_ring, paths, rating, route, tech, values
from kemlay.cell import Cell, PathRecord, Terminal

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

EMITTER_PITCH  = 1.85     # npn13G2 PCell, per emitter
NPN_RING       = 6.30     # outer width of the PCell's own ring at Nx = 1
NPN_RING_WIDTH = 0.50     # shared between neighbours
NPN_RING_PSD   = 0.20     # the PCell's pSD beyond its ring's Activ
TRACK_SPACE    = 0.50
TRACK          = 0.60     # least track width
STACK_ABOVE    = 2.00     # widest track drawn on Metal3 alone
TAP            = 1.00     # least length of a middle tap
BALLAST_SPACE  = 1.00     # PCell pSD to EXTBlock
RESISTOR_SPACE = 0.80     # EXTBlock to EXTBlock
EXTBLOCK       = 0.61     # EXTBlock beyond the rppd body, along its length
EXTBLOCK_SIDE  = 0.20     # EXTBlock beyond the rppd body, each side across it
BASE_STRAP     = 0.30     # least base strap width
STRAP_ROOM     = 1.00     # kept clear between neighbouring Metal2 straps
STRAP_FOOT     = 0.02     # collector strap's foot above its bar's lower edge
TIE_BAR        = 0.50     # Metal1 from the row's tie down to the tie strip
VIA1_INSET     = (0.05, 0.01)
DEVICE_RANGE   = (1, 64)  # a side for a pair; the library's, not the kit's
PATTERNS       = (None, "ABBA")     # ABBA names the interleaved pair
STACK          = ("Metal3", "Metal4")

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------
# Base conductors are rated for the collector current over 50, a sixth of the
# least beta of 300 (SG13G2 Process Specification, section 3.1), to cover
# high injection. Emitter conductors carry collector and base current.

BETA_RATED      = 50
DEFAULT_CURRENT = 0.5e-3     # A of collector current, a side for a pair


def currents(collector):
    """Current of each kind of conductor of one device."""
    base = collector / BETA_RATED
    return {"C": collector, "B": base, "E": collector + base}


def device_pitch(nx):
    return NPN_RING + EMITTER_PITCH * (nx - 1) - NPN_RING_WIDTH


def ring_centre(nx):
    """Emitter centre to the middle of the ring side shared with a neighbour,
    where the base strap drops between two ballasts."""
    return device_pitch(nx) / 2


def sequence(devices_per_side, pattern):
    """Side of each device along the row, A and B for a pair.

    Blocks of ABBABAAB give both sides one centroid and one end of the row
    each, and a last BAAB takes the two left over. Two a side can only be
    ABBA, which gives side A both ends.
    """
    if pattern is None:
        return ["" for _ in range(devices_per_side)]
    if devices_per_side % 2:
        raise ValueError("an ABBA pair needs an even device count a side")
    if devices_per_side == 2:
        return list("ABBA")
    order = "ABBABAAB" * (devices_per_side // 4) + "BAAB" * (devices_per_side % 4 // 2)
    return list(order)


def check(devices_per_side, nx, ballast_w, ballast_l, pattern, ring, current):
    kit.check_count("devices", devices_per_side, DEVICE_RANGE)
    kit.check_count("nx", nx, kit.NX_RANGE)
    kit.check_size("ballast_w", ballast_w, kit.RPPD_W_RANGE)
    kit.check_size("ballast_l", ballast_l, kit.RPPD_L_RANGE)
    if pattern not in PATTERNS:
        raise ValueError(f"pattern must be ABBA or None, not {pattern!r}")
    if ring not in guard_ring.KINDS:
        raise ValueError(f"ring must be p, pn or None, not {ring!r}")
    # Neighbouring ballasts keep RESISTOR_SPACE between their EXTBlocks
    room = device_pitch(nx) - RESISTOR_SPACE - 2 * EXTBLOCK_SIDE
    if ballast_w > room + 1e-9:
        raise ValueError(f"ballast_w = {ballast_w} um exceeds the {room:.2f} um "
                         f"that one device's pitch leaves at nx = {nx}")
    rating.check_current(current)
    kit.check_npn_current(current / devices_per_side, nx)
    sides = sequence(devices_per_side, pattern)
    most = side_most(sides)
    if current > most:
        raise ValueError(f"{current * 1e3:.4g} mA a side exceeds the "
                         f"{most * 1e3:.4g} mA that a side of {devices_per_side} "
                         f"devices takes, with {largest_half(sides)} of them on one "
                         f"half of its emitter track at {route.slit_free():g} um of "
                         "Metal3 and Metal4, the widest drawn without slits "
                         "(rule Slt.c)")


# ------------------------------------------------------------------------------
# Sizes from currents
# ------------------------------------------------------------------------------

def centred(centre, width):
    left = tech.snap_down(centre - width / 2)
    return left, left + tech.snap_up(width)


def track_layers(current, reach=0.0, ballast=None, strap=None):
    """Metal3 alone up to STACK_ABOVE, Metal3 and Metal4 past it, wide enough
    for the current and, for an emitter track, for the ballast (see
    emitter_widths), and no track so wide that it would need slits."""
    figures = paths.kit_figures()
    for layers in (("Metal3",), STACK):
        sheet = 1 / sum(1 / figures[layer] for layer in layers)
        if layers == STACK:
            carried = rating.stacked_width(STACK, current)
        else:
            carried = rating.width("Metal3", current)
        carried = max(TRACK, tech.snap_up(carried))
        least, most = 0.0, math.inf
        if ballast is not None:
            least, most = emitter_widths(sheet, reach, ballast, strap)
        width = max(carried, tech.snap_up(least))
        if len(layers) == 1 and width <= min(STACK_ABOVE, most) + 1e-9:
            return layers, width
    if width > route.slit_free() + 1e-9:
        cause = f"{current * 1e3:.4g} mA"
        if width > carried:
            cause = (f"at most {TRACK_SHARE * ballast:.4g} ohm over the {reach:.4g} "
                     "um from the tap to the farthest device")
        raise ValueError(f"{cause} needs {width:g} um tracks of Metal3 and "
                         f"Metal4, past the {route.slit_free():g} um drawn "
                         "without slits (rule Slt.c)")
    if width > most + 1e-9:
        raise ValueError(f"no emitter track keeps {PAIR_SHARE * ballast:.4g} ohm "
                         f"over the {reach:.4g} um from the tap to the farthest "
                         f"device with the other side's {strap:g} um straps "
                         "across it")
    return STACK, width


def emitter_widths(sheet, reach, ballast, strap=None):
    """Least and most width of an emitter track of a given sheet resistance.
    Its run from the tap to the farthest device is held to TRACK_SHARE of the
    ballast. In a pair the other side's Metal2 straps, strap um wide, cross
    the track, and run and crossing together are held to PAIR_SHARE."""
    run = sheet * reach
    least = run / (TRACK_SHARE * ballast)
    if strap is None:
        return least, math.inf
    # run / w + metal2 * (w + space) / strap at most the share, in w
    metal2 = paths.kit_figures()["Metal2"] / strap
    # The widest space between two tracks, rule Mn.f's
    budget = PAIR_SHARE * ballast - metal2 * max(TRACK_SPACE, tech.rule("Mn_f"))
    root = budget ** 2 - 4 * run * metal2
    if budget <= 0 or root < 0:
        return least, -math.inf
    low = (budget - math.sqrt(root)) / (2 * metal2)
    return max(least, low), (budget + math.sqrt(root)) / (2 * metal2)


def halves(positions, middle):
    """Devices left and right of the tap; one on the tap counts in both."""
    left = sum(1 for x in positions if x < middle + 1e-6)
    right = sum(1 for x in positions if x > middle - 1e-6)
    return left, right


def largest_half(sides):
    """Most devices of one side on one half of its tracks."""
    middle = (len(sides) - 1) / 2
    return max(max(halves([i for i, s in enumerate(sides) if s == side], middle))
               for side in set(sides))


def side_most(sides):
    """Largest collector current a side, set by the half of its emitter track
    that collects the most devices, at the widest track drawn without slits."""
    half = sum(rating.capacity(layer, route.slit_free()) for layer in STACK)
    per_side = len(sides) // len(set(sides))
    return half * per_side / (largest_half(sides) * currents(1.0)["E"])


# ------------------------------------------------------------------------------
# Sizes from path resistance
# ------------------------------------------------------------------------------
# Each group of cuts on an emitter path, the Via1 at either ballast head and
# the Via2 onto the track, is held to a tenth of the largest path's limit, and
# the track from its tap to the farthest device to half the spread limit
# (Kemlay architecture, section 2.3). A pair's second emitter track lies below
# the first, so that the second side's straps cross the first track, which
# adds to that side's paths alone. The rest is left to the short straps.

CUT_SHARE    = paths.EMITTER_MOST / 10        # of the ballast, each cut group
TRACK_SHARE  = paths.EMITTER_SPREAD / 2       # tap to farthest device
PAIR_SHARE   = paths.EMITTER_SPREAD * 3 / 4   # with a pair's crossing straps
HEAD_GAP     = 0.13     # rppd PCell, body to its head's Metal1
HEAD_SIDE    = 0.02     # rppd PCell, head's Metal1 inside the body's sides


def cut_ohms(cut):
    """Ohm of one drawn cut, from the kit figures of the path check."""
    return paths.kit_figures()[cut] / route.cut_rules(cut)[0] ** 2


def path_cuts(cut, ballast):
    """Cuts of one group that keep it to CUT_SHARE of the ballast."""
    return math.ceil(cut_ohms(cut) / (CUT_SHARE * ballast) - 1e-9)


def head_room(width):
    """Length the upper head's pad, width um wide, takes before it meets the
    row's tie."""
    # The tie is wider than rule M1.e's width, so a pad that runs beside it
    # for more than M1.e's length keeps M1.e's space rather than M1.b's.
    space = tech.rule("M1_b")
    if width > tech.rule("M1_e_cr") + 1e-9:
        space = tech.rule("M1_e")
    return EXTBLOCK + BALLAST_SPACE - HEAD_GAP + NPN_RING_PSD - space


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@dataclass
class Unit:
    """One active device and where its straps meet the tracks."""
    side:       str
    label:      str
    npn:        object
    collector:  db.DBox = None      # collector strap, bottom to pad top
    base:       db.DBox = None      # base strap, pad bottom to top
    stub:       db.DBox = None      # bottom head pad of the ballast
    heads:      tuple = ()          # ballast heads, device side first

    def strap(self, kind):
        return {"C": self.collector, "B": self.base, "E": self.stub}[kind]


@dataclass
class Row:
    """The active devices, the dummies at both ends, their outline and the
    x of the middle tap."""
    units:    list
    dummies:  list
    box:      db.DBox
    middle:   float


@dataclass
class Track:
    net:     str
    layers:  tuple
    bottom:  float
    top:     float


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def hbt_array(name="hbt_array", devices=4, nx=1, ballast_w=1.0, ballast_l=1.0,
              pattern=None, ring="p", current=DEFAULT_CURRENT):
    """current is the collector current a side for a pair, of the whole
    array otherwise."""
    check(devices, nx, ballast_w, ballast_l, pattern, ring, current)
    sides   = sequence(devices, pattern)
    nets    = sorted(set(sides))
    ports   = [f"{t}{s}" for s in nets for t in ("C", "B", "E")] + ["VSS"] \
        + guard_ring.ports(ring)
    cell    = Cell(name, ports)
    amounts = currents(current / devices)
    ballast = values.rppd_ohms(ballast_w, ballast_l)

    row         = _place_devices(cell, sides, nets, nx)
    body_bottom = _draw_straps(cell, row, nx, ballast_w, ballast_l, amounts, ballast)
    sizes       = _size_tracks(row, nets, amounts, ballast)
    tracks      = _place_tracks(row, nets, sizes, body_bottom)
    _join_straps(cell, row, tracks, amounts)
    _tap_tracks(cell, row, tracks, amounts)
    _record_paths(cell, row, ballast)
    _tie_substrate(cell, row, ring)
    return cell.finish()


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def _place_devices(cell, sides, nets, nx):
    """Devices in their order along the row, a dummy at each end."""
    pitch = device_pitch(nx)
    units, dummies = [], []
    count = {side: 0 for side in nets}
    for index in range(len(sides) + 2):
        x = tech.snap(index * pitch)
        if index in (0, len(sides) + 1):
            dummies.append(kit.npn13g2(cell, f"QDUMMY{len(dummies) + 1}", x, 0.0,
                                       nx, "VSS", "VSS", "VSS", "VSS"))
            continue
        side = sides[index - 1]
        count[side] += 1
        label = f"{side}{count[side]}"
        npn = kit.npn13g2(cell, f"Q{label}", x, 0.0, nx, f"C{side}", f"B{side}",
                          f"e{label.lower()}", "VSS")
        units.append(Unit(side, label, npn))
    box = db.DBox(dummies[0].bbox.left, dummies[0].bbox.bottom,
                  dummies[1].bbox.right, dummies[1].bbox.top)
    centres = [u.npn.terminals["E"].center().x for u in units]
    middle = tech.snap((min(centres) + max(centres)) / 2)
    return Row(units, dummies, box, middle)


def _draw_straps(cell, row, nx, ballast_w, ballast_l, amounts, ballast):
    """Straps of each device and its ballast below the row, lowered where
    the upper head's pad needs more room; returns the bottom of the
    ballasts' bodies."""
    pitch = device_pitch(nx)
    base_width = max(BASE_STRAP, tech.snap_up(rating.width("Metal2", amounts["B"])))
    heads = path_cuts("Via1", ballast)
    pad_width = ballast_w - 2 * HEAD_SIDE
    pad = route.pad_length("Via1", pad_width,
                           max(heads, rating.cuts("Via1", amounts["E"])), VIA1_INSET)
    drop = tech.snap_up(max(0.0, pad - head_room(pad_width)))
    body_bottom = tech.snap(row.box.bottom - BALLAST_SPACE - EXTBLOCK - ballast_l - drop)
    for unit in row.units:
        unit.collector = _collector(cell, unit, pitch, amounts["C"])
        unit.base = _base(cell, unit, base_width, nx, amounts["B"])
        unit.stub = _ballast(cell, unit, ballast_w, ballast_l, body_bottom,
                             pitch - base_width - 2 * STRAP_ROOM, amounts["E"], heads)
    return body_bottom


def _size_tracks(row, nets, amounts, ballast):
    """Layers and width of each kind of track: the larger half of each
    track, and the Via2 of one device; emitter tracks also for their
    resistance."""
    sizes = {}
    for kind, amount in amounts.items():
        largest = max(max(halves([u.strap(kind).center().x for u in row.units
                                  if u.side == side], row.middle)) for side in nets)
        reach, resisted, strap, least = 0.0, None, None, 1
        if kind == "E":
            reach = max(abs(u.stub.center().x - row.middle) for u in row.units)
            resisted, least = ballast, path_cuts("Via2", ballast)
            if len(nets) > 1:
                strap = min(u.stub.width() for u in row.units)
        layers, height = track_layers(largest * amount, reach, resisted, strap)
        for unit in row.units:
            cuts = max(rating.cuts("Via2", amount), least)
            height = max(height, route.pad_length("Via2", unit.strap(kind).width(),
                                                  cuts, tech.rule("Vn_c1")))
        sizes[kind] = (layers, height)
    return sizes


def _place_tracks(row, nets, sizes, body_bottom):
    """Collector tracks above the row, emitter and base tracks below the
    ballasts."""
    tracks = {}
    space = route.track_space(max(height for _, height in sizes.values()),
                              TRACK_SPACE)
    y = row.box.top + TRACK_SPACE
    for side in nets:
        layers, height = sizes["C"]
        tracks[f"C{side}"] = Track(f"C{side}", layers, y, y + height)
        y += height + space
    y = min(min(u.stub.bottom for u in row.units), body_bottom - EXTBLOCK) - TRACK_SPACE
    for kind in ("E", "B"):
        for side in nets:
            layers, height = sizes[kind]
            tracks[f"{kind}{side}"] = Track(f"{kind}{side}", layers, y - height, y)
            y -= height + space
    return tracks


def _join_straps(cell, row, tracks, amounts):
    """Every strap onto its track."""
    for unit in row.units:
        _join(cell, f"Q{unit.label} collector", unit.collector,
              tracks[f"C{unit.side}"], amounts["C"])
        _join(cell, f"Q{unit.label} base", unit.base,
              tracks[f"B{unit.side}"], amounts["B"])
        _join(cell, f"R{unit.label} emitter", unit.stub,
              tracks[f"E{unit.side}"], amounts["E"])


def _tap_tracks(cell, row, tracks, amounts):
    """Each track as a port, tapped at the middle of the row."""
    middle = row.middle
    for net, track in tracks.items():
        kind, side = net[0], net[1:]
        reach = max(max(middle - u.strap(kind).left, u.strap(kind).right - middle)
                    for u in row.units)
        box = db.DBox(middle - reach, track.bottom, middle + reach, track.top)
        positions = [u.strap(kind).center().x for u in row.units if u.side == side]
        _port_track(cell, track, box, middle, "top" if kind == "C" else "bottom",
                    amounts[kind], positions)


def _record_paths(cell, row, ballast):
    """Each device's emitter and collector path to its port's pin, for
    kemlay.paths."""
    for unit in row.units:
        for kind, terminal, metal in (("emitter", "E", "Metal2"),
                                      ("collector", "C", "Metal1")):
            port = cell.ports[f"{terminal}{unit.side}"]
            through = tuple(Terminal("Metal1", head) for head in unit.heads) \
                if kind == "emitter" else ()
            cell.paths.append(PathRecord(
                f"Q{unit.label} {kind}", kind,
                Terminal(metal, unit.npn.terminals[terminal]),
                Terminal(port.metal, port.pin), ballast, cell.name, port.name,
                through))


def _tie_substrate(cell, row, ring):
    """Contacts on the row's shared ring side, the dummies tied to it, and
    the guard ring or tie strip."""
    # The PCells' own p+ rings carry no contacts; their shared bottom side gets
    # them here, and the dummies tie to it.
    tie = db.DBox(row.box.left + NPN_RING_PSD, row.box.bottom + NPN_RING_PSD,
                  row.box.right - NPN_RING_PSD,
                  row.box.bottom + NPN_RING_PSD + NPN_RING_WIDTH)
    kit.ptap(cell, tie)
    for dummy in row.dummies:
        _tie_dummy(cell, dummy, tie)
    frame = guard_ring.draw(cell, ring, cell.bbox())
    if ring is None:
        # The row's tie drops to the strip below the tracks at both ends
        for left in (tie.left, tie.right - TIE_BAR):
            cell.draw("Metal1", db.DBox(left, frame.vss.bottom, left + TIE_BAR,
                                        tie.top))
    else:
        cell.draw("Metal1", db.DBox(frame.inner.left, tie.bottom,
                                    frame.inner.right, tie.top))
    guard_ring.label(cell, frame)
    # Dummies and rings carry no bias current
    cell.rate("VSS", "Metal1", frame.vss, 0.0, "x")
    if frame.nwell is not None:
        cell.rate("NW", "Metal1", frame.nwell, 0.0, "x")


# ------------------------------------------------------------------------------
# Per-device straps
# ------------------------------------------------------------------------------

def _collector(cell, unit, pitch, current):
    """Via1 on the collector bar, grown upward for more rows; returns the
    Metal2 strap's foot, up to the top of the vias."""
    name = f"Q{unit.label} collector"
    bar = unit.npn.terminals["C"]
    cell.rate(name, "Cont", bar, current)
    width = max(bar.width(), tech.snap_up(rating.width("Metal2", current)))
    left, right = centred(bar.center().x, min(width, pitch - STRAP_ROOM))
    # The strap clears the emitter's Metal2 below the bar, by rule Mn.f once
    # both are wide. The bar's own edge would keep 0.24 um (Nx = 1) or 0.25 um
    # from it, over Mn.b's 0.21 um, and STRAP_FOOT widens that by 0.02 um.
    foot = bar.bottom + STRAP_FOOT
    if right - left > tech.rule("Mn_f_w"):
        foot = unit.npn.terminals["E"].top + tech.rule("Mn_f")
    vias = route.via_pad(cell, name, db.DBox(bar.left, foot, bar.right, bar.top),
                         "bottom", current, ("Metal1",), VIA1_INSET)
    return db.DBox(left, foot, right, vias.top)


def _base(cell, unit, width, nx, current):
    """Metal1 from the base bar to Via1 on the ring side, where the Metal2
    strap drops between the ballasts; returns the strap's head."""
    name = f"Q{unit.label} base"
    bar = unit.npn.terminals["B"]
    centre = unit.npn.terminals["E"].center().x - ring_centre(nx)
    left, right = centred(centre, width)
    tap_height = max(bar.height(), tech.snap_up(rating.width("Metal1", current)))
    tap = db.DBox(left, bar.top - tap_height, bar.left, bar.top)
    cell.draw("Metal1", tap)
    cell.rate(name, "Metal1", db.DBox(right, tap.bottom, bar.left, tap.top),
              current, "x")
    return route.via_pad(cell, name, db.DBox(left, tap.bottom, right, bar.top),
                         "top", current, ("Metal1",), VIA1_INSET)


def _ballast(cell, unit, w, l, bottom, room, current, least):
    """rppd under the emitter with its heads, each with at least least
    Via1, and the emitter strap; returns the lower head's pad."""
    npn = unit.npn
    emitter = npn.terminals["E"]
    name = f"R{unit.label}"
    x0 = tech.snap(emitter.center().x - w / 2)
    resistor = kit.rppd(cell, name, x0, bottom, w, l, f"e{unit.label.lower()}",
                        f"E{unit.side}", "VSS")
    unit.heads = (resistor.terminals["A"], resistor.terminals["B"])
    cell.rate(name, "rppd", resistor.terminals["R"], current, "y")
    # Each head's pad grows away from the body
    pads = []
    for head, kept in ((resistor.terminals["A"], "bottom"),
                       (resistor.terminals["B"], "top")):
        cell.rate(name, "Cont", head, current)
        pads.append(route.via_pad(cell, name, head, kept, current,
                                  ("Metal1", "Metal2"), VIA1_INSET, least=least))
    top, lower = pads
    width = max(emitter.width(), tech.snap_up(rating.width("Metal2", current)))
    left, right = centred(emitter.center().x, min(width, room))
    strap = db.DBox(left, top.bottom, right, emitter.top)
    route.strap(cell, "Metal2", strap)
    cell.rate(f"Q{unit.label} emitter", "Metal2",
              db.DBox(left, top.top, right, emitter.bottom), current, "y")
    return lower


def _join(cell, name, strap, track, current):
    """Metal2 from a strap's end across its track, with Via2 onto it."""
    if track.bottom > strap.top:
        box = db.DBox(strap.left, strap.bottom, strap.right, track.top)
        free = db.DBox(strap.left, strap.top, strap.right, track.bottom)
    else:
        box = db.DBox(strap.left, track.bottom, strap.right, strap.top)
        free = db.DBox(strap.left, track.top, strap.right, strap.bottom)
    route.strap(cell, "Metal2", box)
    landing = db.DBox(strap.left, track.bottom, strap.right, track.top)
    route.cut_array(cell, "Via2", landing, tech.rule("Vn_c1"))
    cell.rate(name, "Via2", landing, current)
    if free.height() > 0:
        cell.rate(name, "Metal2", free, current, "y")


def _port_track(cell, track, box, middle, side, current, positions):
    """A port track with its pin at the middle, each half rated for the
    devices it collects."""
    stacked = len(track.layers) > 1
    total = len(positions) * current
    share = total / len(track.layers)
    length = max(TAP, box.height())
    if stacked:
        # The tap's Via3 carry the upper metal's share of the whole track
        size, space, _, _ = route.array_rules("Via3")
        inset = tech.rule("Vn_c1")
        rows = route.field("Via3", 1e3, box.height(), (inset, inset))[1]
        length = max(length, size + (size + space)
                     * math.ceil(rating.cuts("Via3", share) / max(1, rows)))
    half = tech.snap_up(length / 2)
    pin = db.DBox(middle - half, box.bottom, middle + half, box.top)
    box = db.DBox(min(box.left, pin.left), box.bottom, max(box.right, pin.right),
                  box.top)
    cell.port(track.net, "Metal3", box, side, pin=pin)
    if stacked:
        for layer in track.layers[1:]:
            cell.draw(layer, box)
        route.cut_array(cell, "Via3", box, tech.rule("Vn_c1"))
        cell.rate(track.net, "Via3", pin, share)
    for (low, high), devices in zip(((box.left, middle), (middle, box.right)),
                                    halves(positions, middle)):
        cell.rate(track.net, track.layers, db.DBox(low, box.bottom, high, box.top),
                  devices * current, "x")


def _tie_dummy(cell, dummy, tie):
    """Collector, base and emitter of a dummy shorted down to the row's tie."""
    bars = [dummy.terminals[t] for t in ("C", "B", "E")]
    cell.draw("Metal1", db.DBox(min(b.left for b in bars), tie.bottom,
                                max(b.right for b in bars), dummy.terminals["C"].top))
