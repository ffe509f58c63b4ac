# ==============================================================================
# cell.py : layout cell with named ports and its subcircuit
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kemlay import tech


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@dataclass
class Port:
    name:   str
    metal:  str
    box:    db.DBox


@dataclass
class Device:
    """One kit device of the subcircuit, written as an X line."""
    name:   str
    model:  str
    nodes:  tuple
    params: dict = field(default_factory=dict)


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

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def layer_index(self, name):
        number, datatype = tech.layer(name)
        return self.layout.layer(number, datatype)

    def draw(self, layer, box):
        box = snap(box)
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        self.top.shapes(self.layer_index(layer)).insert(box)
        return box

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layer_index(layer)))

    def bbox(self):
        return self.top.dbbox()

    def place_pcell(self, pcell, params, trans):
        tech.pcell_library()
        variant = self.layout.create_cell(pcell, tech.LIBRARY, params)
        if variant is None:
            raise tech.KitError(f"{tech.LIBRARY} has no PCell {pcell}")
        instance = self.top.insert(db.DCellInstArray(variant.cell_index(), trans))
        return instance

    def shapes_of(self, instance, layer):
        """Boxes of one layer of a placed PCell, in the cell's coordinates."""
        child = self.layout.cell(instance.cell_index)
        region = db.Region(child.begin_shapes_rec(self.layer_index(layer)))
        trans = instance.dcplx_trans
        return [p.bbox().to_dtype(self.layout.dbu).transformed(trans)
                for p in region.merged().each()]

    # --------------------------------------------------------------------------
    # Netlist and ports
    # --------------------------------------------------------------------------

    def add_device(self, device):
        if any(d.name == device.name for d in self.devices):
            raise ValueError(f"{self.name}: device {device.name} twice")
        self.devices.append(device)

    def port(self, name, metal, box):
        if name not in self.port_order:
            raise ValueError(f"{self.name}: {name} is not a port")
        box = self.draw(metal, box)
        self.draw(f"{metal}.pin", box)
        number, datatype = tech.layer(f"{metal}.text")
        text = db.DText(name, db.DTrans(box.center().x, box.center().y))
        self.top.shapes(self.layout.layer(number, datatype)).insert(text)
        self.ports[name] = Port(name, metal, box)

    def check_ports(self):
        missing = [p for p in self.port_order if p not in self.ports]
        if missing:
            raise ValueError(f"{self.name}: ports not drawn: {' '.join(missing)}")

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    def write_gds(self, path):
        self.check_ports()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        self.layout.write(str(path), options)
        return path


def snap(box):
    step = tech.grid()
    def on(v):
        return round(round(v / step) * step, 6)
    return db.DBox(on(box.left), on(box.bottom), on(box.right), on(box.top))
