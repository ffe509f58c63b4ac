# ==============================================================================
# current.py : current-density check of Kemlay's own layouts
# ==============================================================================

import math
from dataclasses import dataclass

import klayout.db as db

from kemlay import rating, route, tech

# ------------------------------------------------------------------------------
# Findings
# ------------------------------------------------------------------------------

@dataclass
class Finding:
    name:      str
    layers:    tuple
    current:   float      # A
    capacity:  float      # A
    drawn:     tuple      # um of width or cuts, one for each layer

    @property
    def use(self):
        """Current over capacity; above 1 the conductor falls short."""
        if self.capacity <= 0:
            return math.inf
        return self.current / self.capacity

    def text(self):
        drawn = " + ".join(f"{d:g} {'cuts' if cut_layer(k) else 'um'} of {k}"
                           for k, d in zip(self.layers, self.drawn))
        return (f"{self.name}: {self.current * 1e3:.4g} mA on {drawn}, "
                f"rated {self.capacity * 1e3:.4g} mA ({100 * self.use:.0f} %)")


class CurrentError(ValueError):
    pass


def cut_layer(key):
    return rating.figure(key)[0] == "cut"


# ------------------------------------------------------------------------------
# Measurement of the drawn layout
# ------------------------------------------------------------------------------

class Layer:
    """Drawn shapes of one layer, PCells and cut arrays included, found
    through the layout's own box trees rather than a walk over the layer."""

    def __init__(self, cell, index):
        self.top     = cell.top
        self.index   = index
        self.cuts    = single_cuts(cell.layout, index)
        self.drawn   = not cell.top.shapes(index).is_empty()   # in the top itself
        self.holding = {}

    def near(self, box):
        """Merged shapes that touch the box, each whole."""
        return db.Region(self.top.begin_shapes_rec_touching(self.index, box)).merged()

    def clipped(self, box):
        """Parts inside the box of the shapes that touch it, or None where
        any shape is no box."""
        parts = []
        for polygon in db.Region(self.top.begin_shapes_rec_touching(self.index, box)).each():
            if not polygon.is_box():
                return None
            part = polygon.bbox() & box
            if not part.empty() and part.width() > 0 and part.height() > 0:
                parts.append(part)
        return parts

    def pieces(self, box):
        """Arrays of single cuts that touch the box, as (first cut, step x,
        step y, columns, rows), and the other shapes that touch it; None for
        both where a cell is placed in a way that is not counted here."""
        fields, loose = [], db.Region()
        if self.drawn:
            own = self.top.begin_shapes_rec_touching(self.index, box)
            own.max_depth = 0
            loose = db.Region(own)
        # The iterator's own cell selection still walks every place of an
        # array, so the cells are taken one by one
        for instance in self.top.each_touching_inst(box):
            if instance.cell_index in self.cuts:
                field = self.field(instance)
                if field is None:
                    return None, None
                fields.append(field)
            elif self.holds(instance.cell_index):
                if instance.is_regular_array():
                    return None, None
                trans = instance.cplx_trans
                child = self.top.layout().cell(instance.cell_index)
                shapes = child.begin_shapes_rec_touching(self.index,
                                                         box.transformed(trans.inverted()))
                loose += db.Region(shapes).transformed(trans)
        return fields, loose

    def field(self, instance):
        """(first cut, step x, step y, columns, rows) of an array of single
        cuts, or None where it is turned or its cuts touch."""
        array = instance.cell_inst
        trans = array.trans
        if array.is_complex() or trans.rot != 0 or trans.is_mirror():
            return None
        cut = self.cuts[instance.cell_index].moved(trans.disp)
        columns, rows = (array.na, array.nb) if array.is_regular_array() else (1, 1)
        step_x = array.a.x if columns > 1 else 0
        step_y = array.b.y if rows > 1 else 0
        if (columns > 1 and (array.a.y != 0 or step_x <= cut.width())) \
                or (rows > 1 and (array.b.x != 0 or step_y <= cut.height())):
            return None
        return cut, step_x, step_y, columns, rows

    def holds(self, index):
        """Whether a placed cell has shapes of this layer."""
        if index not in self.holding:
            child = self.top.layout().cell(index)
            self.holding[index] = not child.bbox_per_layer(self.index).empty()
        return self.holding[index]


def single_cuts(layout, index):
    """Cell index to the box of every cell that holds one box of this layer
    and nothing else, the cell that an array of cuts places."""
    found = {}
    for child in layout.each_cell():
        if child.is_proxy() or child.child_cells() > 0 or child.parent_cells() == 0:
            continue
        if sum(child.shapes(layer).size() for layer in layout.layer_indexes()) != 1:
            continue
        for shape in child.shapes(index).each():
            if shape.is_box():
                found[child.cell_index()] = shape.box
    return found


def region(cell, key, regions):
    """Drawn layer of a rating key, looked up once a check."""
    layer = rating.drawn_layer(key)
    if layer not in regions:
        try:
            regions[layer] = Layer(cell, cell.layer_index(layer))
        except tech.KitError as error:
            raise CurrentError(f"{cell.name}: {error}") from None
    return regions[layer]


def cross_section(metal, box, flow):
    """Least total metal width across the flow, over the box's length."""
    parts = metal.clipped(box)
    if parts is None:
        return merged_section(metal, box, flow)
    if flow == "x":
        spans, ends = [(p.left, p.right, p.bottom, p.top) for p in parts], (box.left, box.right)
    else:
        spans, ends = [(p.bottom, p.top, p.left, p.right) for p in parts], (box.bottom, box.top)
    if not spans:
        return 0.0
    stops = sorted(set(ends) | {s[0] for s in spans} | {s[1] for s in spans})
    spans.sort()
    least, active, taken = None, [], 0
    for low, high in zip(stops, stops[1:]):
        # Spans that cover this stretch, swept along the flow
        while taken < len(spans) and spans[taken][0] <= low:
            active.append(spans[taken])
            taken += 1
        active = [s for s in active if s[1] >= high]
        # Union of their extents across the flow
        extent, reach = 0, None
        for start, end in sorted((s[2], s[3]) for s in active):
            if reach is None or start >= reach:
                extent, reach = extent + end - start, end
            elif end > reach:
                extent, reach = extent + end - reach, end
        least = extent if least is None else min(least, extent)
    return least * tech.DBU


def merged_section(metal, box, flow):
    """cross_section of shapes that are not all boxes, on their merged
    outline."""
    window = metal.near(box) & db.Region(box)
    if window.is_empty():
        return 0.0
    if flow == "x":
        stops = sorted({box.left, box.right}
                       | {e.p1.x for e in window.edges() if box.left < e.p1.x < box.right})
    else:
        stops = sorted({box.bottom, box.top}
                       | {e.p1.y for e in window.edges() if box.bottom < e.p1.y < box.top})
    least = None
    for low, high in zip(stops, stops[1:]):
        middle = (low + high) // 2
        if flow == "x":
            slice_box = db.Box(middle, box.bottom, middle + 1, box.top)
        else:
            slice_box = db.Box(box.left, middle, box.right, middle + 1)
        covered = (window & db.Region(slice_box)).merged()
        extent = sum((p.bbox().height() if flow == "x" else p.bbox().width())
                     for p in covered.each())
        least = extent if least is None else min(least, extent)
    return (least or 0) * tech.DBU


def squares(shape, size, space):
    """Square cuts that a cut or bar holds along its length."""
    length = max(shape.width(), shape.height()) * tech.DBU
    return max(1, math.floor((length + space) / (size + space) + 1e-9))


def cut_count(cuts, box, key):
    """Cuts wholly inside the box; a bar counts the squares its length holds.

    Cuts placed as arrays are counted by their places inside the box, unless
    an array touches another one or a loose shape, where cuts may merge;
    then every shape is merged and counted as drawn."""
    size, space, _, _ = route.cut_rules(key)
    fields, loose = cuts.pieces(box)
    if fields is None or not apart(fields, loose):
        return merged_count(cuts.near(box), box, size, space)
    count = 0 if loose.is_empty() else merged_count(loose.merged(), box, size, space)
    for cut, step_x, step_y, columns, rows in fields:
        across = places(cut.left, cut.right, step_x, columns, box.left, box.right)
        along = places(cut.bottom, cut.top, step_y, rows, box.bottom, box.top)
        count += across * along * squares(cut, size, space)
    return count


def merged_count(shapes, box, size, space):
    """Cuts of merged shapes that lie wholly inside the box."""
    inside = shapes.inside(db.Region(box))
    # Square cuts of the rule's size count one each without a walk over them
    side = round(size / tech.DBU)
    plain = inside.with_bbox_width(side, False).with_bbox_height(side, False)
    return plain.count() + sum(squares(p.bbox(), size, space)
                               for p in (inside - plain).each())


def places(low, high, step, count, least, most):
    """Places of an array along one axis whose cut lies within least to most."""
    if count == 1:
        return 1 if low >= least and high <= most else 0
    first = max(0, -((low - least) // step))
    last = min(count - 1, (most - high) // step)
    return max(0, last - first + 1)


def apart(fields, loose):
    """Whether no array touches another array or a loose shape."""
    extents = [db.Box(cut.left, cut.bottom,
                      cut.right + (columns - 1) * step_x, cut.top + (rows - 1) * step_y)
               for cut, step_x, step_y, columns, rows in fields]
    for k, extent in enumerate(extents):
        if any(extent.touches(other) for other in extents[k + 1:]):
            return False
    if extents and not loose.is_empty():
        if not loose.interacting(db.Region(extents)).is_empty():
            return False
    return True


def measure(cell, conductor, regions):
    if not conductor.layers:
        raise CurrentError(f"{cell.name}: {conductor.name} names no layer")
    current = conductor.current
    if current is None:
        raise CurrentError(f"{cell.name}: {conductor.name} has no rated current")
    try:
        current = rating.check_current(current)
    except rating.RatingError as error:
        raise CurrentError(f"{cell.name}: {conductor.name}: {error}") from None
    box = conductor.box.to_itype(tech.DBU)
    drawn, total = [], 0.0
    for key in conductor.layers:
        try:
            kind, _ = rating.figure(key)
        except rating.RatingError as error:
            raise CurrentError(f"{cell.name}: {conductor.name}: {error}") from None
        if kind == "cut":
            if conductor.flow is not None:
                raise CurrentError(f"{cell.name}: {conductor.name}: a cut "
                                   "group has no flow")
            amount = cut_count(region(cell, key, regions), box, key)
        else:
            if conductor.flow not in ("x", "y"):
                raise CurrentError(f"{cell.name}: {conductor.name}: flow must "
                                   f"be x or y, not {conductor.flow!r}")
            amount = cross_section(region(cell, key, regions), box, conductor.flow)
        drawn.append(amount)
        total += rating.capacity(key, amount)
    return Finding(conductor.name, conductor.layers, current, total, tuple(drawn))


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(cell):
    """Every conductor of a cell measured; every port must have one."""
    rated = {c.name for c in cell.conductors}
    unrated = [p for p in cell.port_order if p not in rated]
    if unrated:
        raise CurrentError(f"{cell.name}: no current rating for port "
                           f"{', '.join(unrated)}")
    regions = {}
    return [measure(cell, c, regions) for c in cell.conductors]


def worst(findings):
    """The finding nearest to or farthest past its rating."""
    if not findings:
        raise CurrentError("no conductor to pick a worst from")
    return max(findings, key=lambda f: f.use)


def shortfalls(findings):
    """Findings past their rating by more than rating.ROUNDING."""
    return [f for f in findings if f.use > 1.0 + rating.ROUNDING]


def require(cell):
    """The cell's findings, refused where any conductor falls short."""
    findings = check(cell)
    short = shortfalls(findings)
    if short:
        lines = "\n  ".join(f.text() for f in short)
        raise CurrentError(f"{cell.name}: conductors short of their current "
                           f"rating at {rating.USE_TEMP_C:g} C:\n  {lines}")
    return findings


def summary(cell, findings):
    top = worst(findings)
    return (f"{cell.name}: {len(findings)} conductors within their rating at "
            f"{rating.USE_TEMP_C:g} C, worst {top.text()}")
