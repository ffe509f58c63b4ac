# ==============================================================================
# paths.py : emitter and collector path resistance of HBT arrays
# ==============================================================================

import math
import re
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from kemlay import tech

# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------
# Sheet and cut resistances are read from the kit's interconnect technology
# file of the typical corner, its CONDUCTOR RPSQ and VIA RPV and AREA entries.
# The SG13G2 Process Specification gives the same figures as targets, the
# sheet resistances in section 2.13 "Resistances, Line Width Deltas,
# Temperature Coefficients" and the cut resistances in section 2.14 "Contact
# & Via Resistances". They are measured at 27 C (its section 1.2 "Process
# Control"), where the ballast's value is taken too, and no temperature
# coefficient is applied.

METALS  = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS    = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
ENTRY   = re.compile(r"^(CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}$")
FIELD   = re.compile(r"(\w+)\s*=\s*(\S+)")


class PathError(ValueError):
    pass


def parse_itf(text, source="the kit's interconnect file"):
    """Name to (kind, fields) of every CONDUCTOR and VIA entry."""
    entries = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].strip()
        if line.split(maxsplit=1)[:1] not in (["CONDUCTOR"], ["VIA"]):
            continue
        match = ENTRY.match(line)
        if not match or FIELD.sub("", match.group(3)).strip():
            raise PathError(f"{source}, line {number}: cannot read {raw.strip()!r}")
        kind, name, body = match.groups()
        if name in entries:
            raise PathError(f"{source}, line {number}: {name} a second time")
        entries[name] = (kind, dict(FIELD.findall(body)))
    return entries


def entry_number(entries, name, kind, key, source):
    if name not in entries or entries[name][0] != kind:
        raise PathError(f"{source} gives no {kind} {name}")
    text = entries[name][1].get(key)
    if text is None:
        raise PathError(f"{source} gives no {key} for {name}")
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"{source} gives {key}={text} for {name}") from None
    if not math.isfinite(value) or value <= 0:
        raise PathError(f"{source} gives {key}={text} for {name}")
    return value


def figures_of(entries, source="the kit's interconnect file"):
    """Ohm a square of each metal, and ohm um2 of each cut layer, which a
    cut's area divides."""
    figures = {metal: entry_number(entries, metal, "CONDUCTOR", "RPSQ", source)
               for metal in METALS}
    for below, cut, above in zip(METALS, CUTS, METALS[1:]):
        ohms = entry_number(entries, cut, "VIA", "RPV", source)
        area = entry_number(entries, cut, "VIA", "AREA", source)
        joined = (entries[cut][1].get("FROM"), entries[cut][1].get("TO"))
        if joined != (below, above):
            raise PathError(f"{source} joins {joined[0]} to {joined[1]} by "
                            f"{cut}, not {below} to {above}")
        figures[cut] = ohms * area
    return figures


@lru_cache(maxsize=None)
def kit_figures(kit=tech.KIT):
    path = tech.interconnect_typical(kit)
    if not path.is_file():
        raise PathError(f"the kit's interconnect file {path} is missing")
    return figures_of(parse_itf(path.read_text(errors="replace"), str(path)), str(path))


# ------------------------------------------------------------------------------
# Limits and grid
# ------------------------------------------------------------------------------
# The cells set the solver's error at corners and cut fields. A straight
# strap between two terminals comes out exact at any cell size.

EMITTER_MOST   = 0.05     # largest emitter path, of the ballast
EMITTER_SPREAD = 0.02     # largest less least emitter path, of the ballast
KINDS          = ("emitter", "collector")
CELL           = 0.2      # um, cells at every edge of a shape
COARSE         = 1.0      # um, cells far from any edge
GROWTH         = 1.5      # from one cell to the next


# ------------------------------------------------------------------------------
# Findings
# ------------------------------------------------------------------------------

@dataclass
class PathFinding:
    record:  object
    ohms:    float

    def text(self):
        return f"{self.ohms:.3f} ohm at {self.record.name}"


@dataclass
class ArrayFinding:
    array:      str
    ballast:    float
    emitter:    list
    collector:  list

    def largest(self, kind):
        return max(getattr(self, kind), key=lambda f: f.ohms)

    def least(self, kind):
        return min(getattr(self, kind), key=lambda f: f.ohms)

    def spread(self, kind):
        return self.largest(kind).ohms - self.least(kind).ohms

    def share(self, ohms):
        return 100 * ohms / self.ballast

    def breaches(self):
        found = []
        largest = self.largest("emitter")
        if largest.ohms > EMITTER_MOST * self.ballast:
            found.append(f"emitter path {largest.record.name} has {largest.ohms:.3f} "
                         f"ohm, {self.share(largest.ohms):.2f} % of its "
                         f"{self.ballast:.1f} ohm ballast, past "
                         f"{100 * EMITTER_MOST:g} %")
        spread = self.spread("emitter")
        if spread > EMITTER_SPREAD * self.ballast:
            found.append(f"emitter paths spread {spread:.3f} ohm from "
                         f"{self.least('emitter').text()} to {largest.text()}, "
                         f"{self.share(spread):.2f} % of the ballast, past "
                         f"{100 * EMITTER_SPREAD:g} %")
        return found

    def text(self):
        largest, spread = self.largest("emitter"), self.spread("emitter")
        verdict = "past the limits" if self.breaches() else "within the limits"
        line = (f"{self.array}: {counted(self.emitter, 'emitter path')} {verdict}, "
                f"largest {largest.text()} ({self.share(largest.ohms):.2f} % of "
                f"{self.ballast:.1f} ohm of ballast), spread {spread:.3f} ohm "
                f"({self.share(spread):.2f} %)")
        if self.collector:
            line += (f"; {counted(self.collector, 'collector path')}, largest "
                     f"{self.largest('collector').text()}, spread "
                     f"{self.spread('collector'):.3f} ohm")
        return line


def counted(items, noun):
    return f"{len(items)} {noun}{'' if len(items) == 1 else 's'}"


# ------------------------------------------------------------------------------
# Grid of one metal
# ------------------------------------------------------------------------------

def grid_lines(edges, fine, coarse):
    """Sorted edges with every gap split into cells that grow from fine at
    each edge by GROWTH a cell up to coarse in the middle."""
    edges = np.unique(np.asarray(edges, dtype=float))
    lines = [edges[:1]]
    for low, high in zip(edges[:-1], edges[1:]):
        sizes, size = [], fine
        while 2 * (sum(sizes) + size) < high - low and size < coarse:
            sizes.append(size)
            size *= GROWTH
        middle = high - low - 2 * sum(sizes)
        parts = max(1, math.ceil(middle / coarse - 1e-9))
        steps = sizes + [middle / parts] * parts + sizes[::-1]
        # Each gap ends on its edge exactly, where boxes are looked up
        lines += [low + np.cumsum(steps[:-1]), [high]]
    return np.concatenate(lines)


class Sheet:
    """Cells of one metal on a grid through every edge of its shapes and
    terminals, each cell inside the metal a node."""

    def __init__(self, name, region, terminals, sheet, step, first):
        boxes = []
        decomposed = region.merged().decompose_trapezoids_to_region(
            db.Polygon.TD_htrapezoids)
        for polygon in decomposed.each():
            if not polygon.is_box():
                raise PathError(f"{name} holds a shape that is not Manhattan")
            boxes.append(polygon.bbox())
        edges = boxes + [box for _, box in terminals]
        self.xs = grid_lines([b.left for b in edges] + [b.right for b in edges], *step)
        self.ys = grid_lines([b.bottom for b in edges] + [b.top for b in edges], *step)
        inside = np.zeros((len(self.xs) - 1, len(self.ys) - 1), dtype=bool)
        for box in boxes:
            inside[self.cells(box)] = True
        self.index = np.full(inside.shape, -1)
        self.index[inside] = first + np.arange(int(inside.sum()))
        self.count = int(inside.sum())
        # Terminal of each cell, or -1
        self.owner = np.full(inside.shape, -1)
        for number, box in terminals:
            cells = self.cells(box)
            held = inside[cells]
            if not held.any():
                raise PathError(f"a terminal on {name} holds none of its net's metal")
            if (self.owner[cells][held] >= 0).any():
                raise PathError(f"two terminals overlap on {name}")
            self.owner[cells] = np.where(held, number, self.owner[cells])
        # Half a cell each side of a face, none inside a terminal, which is
        # one potential
        sizes_x, sizes_y = np.diff(self.xs), np.diff(self.ys)
        free = self.owner < 0
        half_x = np.where(free, sizes_x[:, None] / 2, 0.0)
        half_y = np.where(free, sizes_y[None, :] / 2, 0.0)
        self.edges = []
        for low, high, length, width in (
                ((slice(None, -1), slice(None)), (slice(1, None), slice(None)),
                 half_x, np.broadcast_to(sizes_y[None, :], inside.shape)),
                ((slice(None), slice(None, -1)), (slice(None), slice(1, None)),
                 half_y, np.broadcast_to(sizes_x[:, None], inside.shape))):
            pairs = inside[low] & inside[high]
            span = length[low] + length[high]
            if (pairs & (span == 0) & (self.owner[low] != self.owner[high])).any():
                raise PathError(f"two terminals touch on {name}")
            pairs &= span > 0
            self.edges.append((self.index[low][pairs], self.index[high][pairs],
                               width[low][pairs] / (sheet * span[pairs])))

    def cells(self, box):
        """Cells inside a box whose edges are grid lines."""
        return (slice(np.searchsorted(self.xs, box.left), np.searchsorted(self.xs, box.right)),
                slice(np.searchsorted(self.ys, box.bottom), np.searchsorted(self.ys, box.top)))

    def locate(self, x, y):
        """Node of the cell that holds each point, -1 off the metal."""
        column = np.searchsorted(self.xs, x, side="right") - 1
        row = np.searchsorted(self.ys, y, side="right") - 1
        found = np.full(len(column), -1)
        valid = (column >= 0) & (column < len(self.xs) - 1) \
            & (row >= 0) & (row < len(self.ys) - 1)
        found[valid] = self.index[column[valid], row[valid]]
        return found


# ------------------------------------------------------------------------------
# Network of one net
# ------------------------------------------------------------------------------

class Network:
    """Sheets of every metal of a net joined by their cuts, with each
    terminal one node, as a device's model takes it."""

    def __init__(self, shapes, terminals, figures, dbu):
        step = (CELL / dbu, COARSE / dbu)
        self.terminals = list(terminals)
        sheets, first = {}, 0
        for metal in METALS:
            own = [(number, box) for number, (layer, box) in enumerate(self.terminals)
                   if layer == metal]
            if shapes[metal].is_empty():
                if own:
                    raise PathError(f"a terminal on {metal} holds none of its "
                                    "net's metal")
                continue
            sheets[metal] = Sheet(metal, shapes[metal], own, figures[metal], step, first)
            first += sheets[metal].count
        edges = [edge for sheet in sheets.values() for edge in sheet.edges]
        for below, cut, above in zip(METALS, CUTS, METALS[1:]):
            if not shapes[cut].is_empty():
                edges.append(self.cuts(cut, shapes[cut], sheets.get(below),
                                       sheets.get(above), figures[cut], dbu))
        # Each terminal's cells become one node
        merged = np.arange(first)
        for sheet in sheets.values():
            held = sheet.owner >= 0
            merged[sheet.index[held]] = first + sheet.owner[held]
        nodes, inverse = np.unique(merged, return_inverse=True)
        self.terminal_nodes = np.searchsorted(nodes, first + np.arange(len(self.terminals)))
        one = inverse[np.concatenate([edge[0] for edge in edges])]
        other = inverse[np.concatenate([edge[1] for edge in edges])]
        conductance = np.concatenate([edge[2] for edge in edges]).astype(float)
        joined = one != other
        self.one, self.other = one[joined], other[joined]
        self.conductance = conductance[joined]
        self.size = len(nodes)

    @staticmethod
    def cuts(cut, region, below, above, area_ohms, dbu):
        """Conductance of each drawn cut, from the cell under its centre to
        the cell over it."""
        boxes = [polygon.bbox() for polygon in region.each()]
        x = np.array([(box.left + box.right) / 2 for box in boxes])
        y = np.array([(box.bottom + box.top) / 2 for box in boxes])
        area = np.array([box.width() * box.height() for box in boxes],
                        dtype=float) * dbu ** 2
        ends = [sheet.locate(x, y) if sheet else np.full(len(x), -1)
                for sheet in (below, above)]
        for sheet_ends in ends:
            if (sheet_ends < 0).any():
                box = boxes[int(np.argmax(sheet_ends < 0))].to_dtype(dbu)
                raise PathError(f"a {cut} cut at {box} lies off the metal it joins")
        return ends[0], ends[1], area / area_ohms

    def resistances(self, ground, sources):
        """Ohm from each source terminal to the ground terminal."""
        ground = self.terminal_nodes[ground]
        sources = self.terminal_nodes[list(sources)]
        links = coo_matrix((self.conductance, (self.one, self.other)),
                           shape=(self.size, self.size))
        _, labels = connected_components(links, directed=False)
        kept = np.flatnonzero((labels == labels[ground]) & (np.arange(self.size) != ground))
        if (labels[sources] != labels[ground]).any():
            raise PathError("a terminal's metal does not reach the other end "
                            "of its path")
        position = np.full(self.size, -1)
        position[kept] = np.arange(len(kept))
        # Laplacian of the nodes kept, the ground's row and column left out
        rows, columns, values = [], [], []
        for one, other in ((self.one, self.other), (self.other, self.one)):
            rows += [position[one], position[one]]
            columns += [position[one], position[other]]
            values += [self.conductance, -self.conductance]
        rows, columns = np.concatenate(rows), np.concatenate(columns)
        values = np.concatenate(values)
        used = (rows >= 0) & (columns >= 0)
        matrix = coo_matrix((values[used], (rows[used], columns[used])),
                            shape=(len(kept), len(kept))).tocsc()
        # The Laplacian is symmetric and positive definite, so no pivoting.
        # SuperLU solves many right-hand sides at once far slower than one
        # at a time, so each source gets its own solve.
        factor = splu(matrix, permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0.0,
                      options={"SymmetricMode": True})
        found = []
        for row in position[sources]:
            injected = np.zeros(len(kept))
            injected[row] = 1.0
            found.append(factor.solve(injected)[row])
        return np.array(found)


# ------------------------------------------------------------------------------
# Nets of the flattened cell
# ------------------------------------------------------------------------------

class Nets:
    """Connectivity of the cell's metals and cuts, flattened."""

    def __init__(self, cell):
        self.dbu = cell.layout.dbu
        self.l2n = db.LayoutToNetlist(cell.top.name, self.dbu)
        self.regions = {}
        for name in METALS + CUTS:
            region = db.Region(cell.top.begin_shapes_rec(cell.layer_index(name)))
            self.l2n.register(region, name)
            self.regions[name] = region
        for metal in METALS:
            self.l2n.connect(self.regions[metal])
        for below, cut, above in zip(METALS, CUTS, METALS[1:]):
            self.l2n.connect(self.regions[cut])
            self.l2n.connect(self.regions[below], self.regions[cut])
            self.l2n.connect(self.regions[cut], self.regions[above])
        self.l2n.extract_netlist()
        self.found = {}

    def net(self, terminal):
        """The net under a terminal's centre, as its id and the terminal's
        layer and box in database units."""
        if terminal.layer not in METALS:
            raise PathError(f"a terminal on {terminal.layer}, which is no metal "
                            "of the check")
        box = terminal.box.to_itype(self.dbu)
        net = self.l2n.probe_net(self.regions[terminal.layer], box.center())
        if net is None:
            raise PathError(f"no {terminal.layer} at {terminal.box}")
        self.found[net.cluster_id] = net
        return net.cluster_id, (terminal.layer, box)

    def shapes(self, cluster):
        net = self.found[cluster]
        return {name: self.l2n.shapes_of_net(net, self.regions[name], True)
                for name in METALS + CUTS}


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def legs(record, nets):
    """(net, source, ground) of each stretch of a path: one without a
    ballast, and one each side of it."""
    if record.kind not in KINDS:
        raise PathError(f"{record.array} {record.name}: kind must be emitter "
                        f"or collector, not {record.kind!r}")
    if len(record.through) not in (0, 2):
        raise PathError(f"{record.array} {record.name}: a ballast has two heads")
    stops = [record.start, *record.through, record.end]
    found = []
    for source, ground in zip(stops[0::2], stops[1::2]):
        (cluster, source_terminal), (other, ground_terminal) = \
            nets.net(source), nets.net(ground)
        if cluster != other:
            raise PathError(f"{record.array} {record.name}: no metal joins "
                            f"{source.layer} at {source.box} to {ground.layer} "
                            f"at {ground.box}")
        found.append((cluster, source_terminal, ground_terminal))
    if record.through and found[0][0] == found[1][0]:
        raise PathError(f"{record.array} {record.name}: metal joins both heads "
                        "of the ballast")
    return found


def check(cell, records, figures=None):
    """The resistance of every path, from the cell's drawn shapes."""
    if not records:
        raise PathError(f"{cell.name}: no path to check")
    figures = kit_figures() if figures is None else figures
    nets = Nets(cell)
    stretches = [legs(record, nets) for record in records]
    # Every terminal of a net, each one node
    terminals = {}
    for found in stretches:
        for cluster, source, ground in found:
            listed = terminals.setdefault(cluster, [])
            for terminal in (source, ground):
                if terminal not in listed:
                    listed.append(terminal)
    ohms = {}
    for cluster, listed in terminals.items():
        network = Network(nets.shapes(cluster), listed, figures, nets.dbu)
        grounds = {}
        for found in stretches:
            for net, source, ground in found:
                if net == cluster:
                    grounds.setdefault(listed.index(ground), set()).add(
                        listed.index(source))
        for ground, sources in grounds.items():
            sources = sorted(sources)
            for source, value in zip(sources, network.resistances(ground, sources)):
                ohms[cluster, listed[source], listed[ground]] = value
    return [PathFinding(record, float(sum(ohms[stretch] for stretch in found)))
            for record, found in zip(records, stretches)]


def judge(findings):
    """Findings of each array, in the order the arrays first appear."""
    arrays = {}
    for finding in findings:
        arrays.setdefault(finding.record.array, []).append(finding)
    judged = []
    for array, found in arrays.items():
        ballasts = {f.record.ballast for f in found}
        if len(ballasts) != 1:
            raise PathError(f"{array}: paths name ballasts of "
                            f"{', '.join(f'{b:g}' for b in sorted(ballasts))} ohm")
        ballast = ballasts.pop()
        if not (isinstance(ballast, (int, float)) and math.isfinite(ballast)
                and ballast > 0):
            raise PathError(f"{array}: a ballast of {ballast!r} ohm")
        emitter = [f for f in found if f.record.kind == "emitter"]
        if not emitter:
            raise PathError(f"{array}: no emitter path to judge")
        judged.append(ArrayFinding(array, float(ballast), emitter,
                                   [f for f in found if f.record.kind == "collector"]))
    return judged


def breaches(judged):
    """Every limit breached, one line each, named by its array."""
    return [f"{a.array}: {text}" for a in judged for text in a.breaches()]


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------
# An array whose breach signoff/pending lists under paths:ARRAY is a listed
# miss, printed and not refused. A listed array within its limits is refused,
# so that its row leaves the list.

PENDING_KEY = "paths:"


def listed(text):
    """Arrays listed in a pending file's text, each with its reason."""
    found = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if not words or not words[0].startswith(PENDING_KEY):
            continue
        array = words[0][len(PENDING_KEY):]
        if not array or len(words) < 2 or not words[1].strip():
            raise PathError(f"pending row without an array or a reason: {line!r}")
        found[array] = words[1].strip()
    return found


def sort_out(judged, rows):
    """Unlisted breaches, and the lines of listed ones. A listed array that
    meets its limits raises."""
    unlisted, shown = [], []
    for array in judged:
        breached = array.breaches()
        if array.array in rows and not breached:
            raise PathError(f"{array.array} meets its limits, so its row "
                            f"{PENDING_KEY}{array.array} must leave signoff/pending")
        for text in breached:
            line = f"{array.array}: {text}"
            if array.array in rows:
                shown.append(f"listed miss, {line}")
            else:
                unlisted.append(line)
    return unlisted, shown


def require(cell, records, figures=None):
    """Each array's findings, refused where a limit is breached."""
    judged = judge(check(cell, records, figures))
    breached = breaches(judged)
    if breached:
        lines = "\n  ".join(breached)
        raise PathError(f"{cell.name}: emitter paths past their limits:\n  {lines}")
    return judged


# ------------------------------------------------------------------------------
# Placed arrays
# ------------------------------------------------------------------------------

def placed(records, trans, array=None, ends=None):
    """An array's records moved by its instance's transformation into the
    cell that places it, named array there, each path ending at ends[port]
    where its port is given (a Terminal in that cell's coordinates)."""
    ends = ends or {}
    unknown = sorted(set(ends) - {r.port for r in records})
    if unknown:
        raise PathError(f"no path ends at port {', '.join(unknown)}")
    moved = []
    for record in records:
        record = record.transformed(trans)
        record.array = array or record.array
        record.end = ends.get(record.port, record.end)
        moved.append(record)
    return moved
