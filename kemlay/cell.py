# ==============================================================================
# cell.py : layout cell with named ports and its subcircuit
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kemlay import spacing, tech


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

SIDES          = ("left", "right", "bottom", "top")
GDS_ARRAY_MOST = 32767      # columns or rows of one GDS2 AREF


@dataclass
class Port:
    name:   str
    metal:  str
    box:    db.DBox
    side:   str
    pin:    db.DBox = None


@dataclass
class Conductor:
    """A track, strap, via group or resistor body and the current it carries.

    layers are rating keys of kemlay.rating; flow is the direction of the
    current, "x" or "y", for metal and resistor bodies, and None for cuts.
    """
    name:     str
    layers:   tuple
    box:      db.DBox
    current:  float
    flow:     str = None


@dataclass
class Device:
    """One kit device of the subcircuit, written as an X line."""
    name:   str
    model:  str
    nodes:  tuple
    params: dict = field(default_factory=dict)


@dataclass
class Instance:
    """A Kemlay cell placed in a larger one, its ports in the larger
    cell's coordinates."""
    label:  str
    cell:   object
    trans:  db.DTrans
    box:    db.DBox
    ports:  dict


@dataclass
class Terminal:
    """Where a path meets a device or leaves for another cell."""
    layer:  str
    box:    db.DBox

    def transformed(self, trans):
        return Terminal(self.layer, self.box.transformed(trans))


@dataclass
class PathRecord:
    """One device's emitter or collector path, for kemlay.paths. through
    holds the ballast's two heads, which the path crosses at no resistance."""
    name:     str
    kind:     str             # emitter or collector
    start:    Terminal
    end:      Terminal
    ballast:  float           # ohm of the device's ballast
    array:    str
    port:     str             # the array's port at the end
    through:  tuple = ()

    def transformed(self, trans):
        return PathRecord(self.name, self.kind, self.start.transformed(trans),
                          self.end.transformed(trans), self.ballast, self.array,
                          self.port, tuple(t.transformed(trans) for t in self.through))


@dataclass
class Placed:
    """A PCell instance with its terminals in the cell's coordinates."""
    instance:   db.Instance
    terminals:  dict
    bbox:       db.DBox


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

class Cell:

    def __init__(self, name, ports):
        self.name      = name
        self.layout    = db.Layout()
        self.layout.dbu = tech.DBU
        self.layout.technology_name = tech.TECHNOLOGY
        self.top       = self.layout.create_cell(name)
        self.port_order = list(ports)
        self.ports     = {}
        self.devices   = []
        self.device_names = set()
        self.conductors = []
        self.paths     = []
        self.finished  = False
        self.indexes   = {}
        self.cut_cells = {}
        self.outlines  = {}

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def layer_index(self, name):
        if name not in self.indexes:
            number, datatype = tech.layer(name)
            self.indexes[name] = self.layout.layer(number, datatype)
        return self.indexes[name]

    def draw(self, layer, box):
        box = on_grid(box, f"{self.name}: {layer}")
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        self.top.shapes(self.layer_index(layer)).insert(box)
        return box

    def draw_array(self, layer, box, columns, rows, step_x, step_y):
        """columns by rows copies of one box at steps in x and y, placed as
        one array of a cell that holds the box; returns the first box. The
        copies never touch, so that the current check may count them."""
        box = on_grid(box, f"{self.name}: {layer}")
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        for count in (columns, rows):
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise ValueError(f"{self.name}: {layer} array of {columns} by "
                                 f"{rows}")
        for step in (step_x, step_y):
            if not tech.on_grid(step):
                raise ValueError(f"{self.name}: {layer} array step {step} lies "
                                 f"off the {tech.grid()} um grid")
        if (columns > 1 and step_x <= box.width()) or (rows > 1 and step_y <= box.height()):
            raise ValueError(f"{self.name}: {layer} array steps {step_x}, {step_y} "
                             f"leave no space between its {box.width()} x "
                             f"{box.height()} um boxes")
        child = self.cut_cell(layer, box.width(), box.height())
        step_x, step_y = tech.snap(step_x), tech.snap(step_y)
        # GDS2 holds at most GDS_ARRAY_MOST columns and rows in one array
        for first_column in range(0, columns, GDS_ARRAY_MOST):
            for first_row in range(0, rows, GDS_ARRAY_MOST):
                place = db.DTrans(box.left + first_column * step_x,
                                  box.bottom + first_row * step_y)
                self.top.insert(db.DCellInstArray(
                    child.cell_index(), place, db.DVector(step_x, 0),
                    db.DVector(0, step_y),
                    min(GDS_ARRAY_MOST, columns - first_column),
                    min(GDS_ARRAY_MOST, rows - first_row)))
        return box

    def cut_cell(self, layer, width, height):
        """Cell of one box of a layer at the origin, made once a size."""
        key = (layer, round(width / tech.DBU), round(height / tech.DBU))
        if key not in self.cut_cells:
            name = f"{self.name}_{layer}"
            taken = sum(1 for k in self.cut_cells if k[0] == layer)
            if taken:
                name = f"{name}_{taken + 1}"
            child = self.layout.create_cell(name)
            child.shapes(self.layer_index(layer)).insert(
                db.DBox(0, 0, key[1] * tech.DBU, key[2] * tech.DBU))
            self.cut_cells[key] = child
        return self.cut_cells[key]

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layer_index(layer)))

    def bbox(self):
        return self.top.dbbox()

    def place_pcell(self, pcell, params, trans):
        for value in (trans.disp.x, trans.disp.y):
            if not tech.on_grid(value):
                raise ValueError(f"{self.name}: {pcell} placed off the "
                                 f"{tech.grid()} um grid at {trans.disp}")
        tech.pcell_library()
        variant = self.layout.create_cell(pcell, tech.LIBRARY, params)
        if variant is None:
            raise tech.KitError(f"{tech.LIBRARY} has no PCell {pcell}")
        instance = self.top.insert(db.DCellInstArray(variant.cell_index(), trans))
        return instance

    def place(self, label, child, rotation, x, y):
        """A finished cell copied in with its lower left at (x, y) after the
        rotation, one of db.DTrans.R0 to db.DTrans.R270. Its ports and rated
        conductors join this cell's, named under the label."""
        child.check_ports()
        turned = child.bbox().transformed(rotation)
        trans = db.DTrans(db.DVector(tech.snap(x - turned.left),
                                     tech.snap(y - turned.bottom))) * rotation
        copy = self.layout.create_cell(child.name)
        copy.copy_tree(child.top)
        self.top.insert(db.DCellInstArray(copy.cell_index(), trans))
        swap = rotation.rot % 2 == 1
        for conductor in child.conductors:
            flow = conductor.flow
            if swap and flow is not None:
                flow = {"x": "y", "y": "x"}[flow]
            self.conductors.append(Conductor(f"{label} {conductor.name}",
                                             conductor.layers,
                                             conductor.box.transformed(trans),
                                             conductor.current, flow))
        ports = {name: Port(name, port.metal, port.box.transformed(trans),
                            port.side, port.pin.transformed(trans))
                 for name, port in child.ports.items()}
        return Instance(label, child, trans, child.bbox().transformed(trans), ports)

    def shapes_of(self, instance, layer):
        """Boxes of one layer of a placed PCell, in the cell's coordinates."""
        key = (instance.cell_index, layer)
        if key not in self.outlines:
            child = self.layout.cell(instance.cell_index)
            region = db.Region(child.begin_shapes_rec(self.layer_index(layer)))
            self.outlines[key] = [p.bbox().to_dtype(self.layout.dbu)
                                  for p in region.merged().each()]
        trans = instance.dcplx_trans
        return [box.transformed(trans) for box in self.outlines[key]]

    # --------------------------------------------------------------------------
    # Netlist and ports
    # --------------------------------------------------------------------------

    def add_device(self, device):
        if device.name in self.device_names:
            raise ValueError(f"{self.name}: device {device.name} twice")
        self.devices.append(device)
        self.device_names.add(device.name)

    def port(self, name, metal, box, side, pin=None):
        """Metal of a port, with its pin and label on pin (default: all of it)."""
        if name not in self.port_order:
            raise ValueError(f"{self.name}: {name} is not a port")
        if side not in SIDES:
            raise ValueError(f"{self.name}: port {name} on no side {side!r}")
        box = self.draw(metal, box)
        pin = box if pin is None else on_grid(pin, f"{self.name}: pin {name}")
        if not box.contains(pin.p1) or not box.contains(pin.p2):
            raise ValueError(f"{self.name}: pin of {name} lies off its metal")
        self.draw(f"{metal}.pin", pin)
        number, datatype = tech.layer(f"{metal}.text")
        centre = db.DPoint(tech.snap(pin.center().x), tech.snap(pin.center().y))
        text = db.DText(name, db.DTrans(centre.x, centre.y))
        self.top.shapes(self.layout.layer(number, datatype)).insert(text)
        self.ports[name] = Port(name, metal, box, side, pin)

    def rate(self, name, layers, box, current, flow=None):
        """Record the current that a drawn conductor must carry."""
        layers = (layers,) if isinstance(layers, str) else tuple(layers)
        self.conductors.append(Conductor(name, layers, on_grid(box, self.name),
                                         current, flow))

    def check_ports(self):
        missing = [p for p in self.port_order if p not in self.ports]
        if missing:
            raise ValueError(f"{self.name}: ports not drawn: {' '.join(missing)}")
        if not self.finished:
            raise ValueError(f"{self.name}: not finished with a prBoundary")

    # --------------------------------------------------------------------------
    # Boundary
    # --------------------------------------------------------------------------

    def finish(self):
        """Move the cell's lower left to the origin and draw its prBoundary."""
        bbox = self.bbox()
        shift = db.DTrans(-tech.snap(bbox.left), -tech.snap(bbox.bottom))
        self.top.transform(shift)
        for port in self.ports.values():
            port.box = port.box.transformed(shift)
            port.pin = port.pin.transformed(shift)
        for conductor in self.conductors:
            conductor.box = conductor.box.transformed(shift)
        self.paths = [p.transformed(shift) for p in self.paths]
        boundary = self.bbox()
        self.draw("prBoundary", boundary)
        middle = self.devices_centre()
        for port in self.ports.values():
            check_side(self.name, port, middle)
        self.finished = True
        return self

    def devices_centre(self):
        """Centre of the PCell instances, or of the cell where there are none."""
        cuts = {c.cell_index() for c in self.cut_cells.values()}
        boxes = [i.dbbox() for i in self.top.each_inst() if i.cell_index not in cuts]
        if not boxes:
            return self.bbox().center()
        return db.DBox(min(b.left for b in boxes), min(b.bottom for b in boxes),
                       max(b.right for b in boxes), max(b.top for b in boxes)).center()

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    def write_gds(self, path):
        self.check_ports()
        spacing.require(self.layout, self.top, self.name)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        self.layout.write(str(path), options)
        return path


def on_grid(box, what):
    """The box itself, refused where any edge lies off the grid. The test
    and the snap are tech.on_grid's and tech.snap's, written out once for
    the four edges, since every shape drawn passes here."""
    step = tech.grid()
    units = (box.left / step, box.bottom / step, box.right / step, box.top / step)
    nearest = [round(u) for u in units]
    if any(abs(u - n) >= 1e-6 for u, n in zip(units, nearest)):
        raise ValueError(f"{what} box {box} lies off the {step} um grid")
    return db.DBox(*(round(n * step, 6) for n in nearest))


def check_side(name, port, middle):
    """A port lies on its side of the centre of the cell's devices."""
    centre = port.box.center()
    beyond = {"left":   centre.x <= middle.x,
              "right":  centre.x >= middle.x,
              "bottom": centre.y <= middle.y,
              "top":    centre.y >= middle.y}[port.side]
    if not beyond:
        raise ValueError(f"{name}: port {port.name} does not lie on the "
                         f"{port.side} side of the cell's devices")
