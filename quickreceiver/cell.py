"""Drawn parts, their pins and devices, and the cells that place and route them."""

from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from quickreceiver import netlist, router, tech


def box(left, bottom, right, top):
    return db.Box(int(left), int(bottom), int(right), int(top))


def grid_nm(parameter, value_um):
    exact = value_um * 1000
    value_nm = round(exact)
    if abs(exact - value_nm) > 1e-6 or value_nm % tech.GRID:
        raise ValueError(f"{parameter} = {value_um} um is off the {tech.GRID} nm manufacturing grid (x.1b)")
    return value_nm


def spread(low, high, size, space):
    """Cuts of one size placed evenly between low and high, on the grid."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 2 // tech.GRID * tech.GRID
    return [start + index * (size + space) for index in range(count)]


@dataclass(frozen=True)
class Shape:
    layer: str
    box: db.Box
    net: str = None


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: db.Box
    group: str
    # False where the group's pins are joined only through li1 or poly, which must carry no routed current
    through: bool = True


class Part:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.pins = []
        self.devices = []
        self.facts = {}

    def add(self, layer, shape_box, net=None):
        if shape_box.width() <= 0 or shape_box.height() <= 0:
            raise ValueError(f"{self.name}: empty {layer} shape {shape_box}")
        self.shapes.append(Shape(layer, shape_box, net))
        return shape_box

    def pin(self, net, layer, pin_box, group=None, through=True):
        self.pins.append(Pin(net, layer, pin_box, group or f"{self.name}.{net}", through))

    def bbox(self, layers=None):
        total = db.Box()
        for shape in self.shapes:
            if layers is None or shape.layer in layers:
                total += shape.box
        return total

    def transformed(self, trans):
        moved = Part(self.name)
        moved.shapes = [replace(shape, box=shape.box.transformed(trans)) for shape in self.shapes]
        moved.pins = [replace(pin, box=pin.box.transformed(trans)) for pin in self.pins]
        moved.devices = list(self.devices)
        moved.facts = dict(self.facts)
        return moved

    def pins_of(self, net):
        return [pin for pin in self.pins if pin.net == net]


@dataclass
class Placement:
    part: Part
    trans: db.Trans

    def world(self):
        return self.part.transformed(self.trans)


class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU_UM
        self.top = self.layout.create_cell(name)
        self.placements = []
        self.wires = []
        self.labels = []
        self.port_pins = []

    def place(self, part, x=0, y=0, orientation=db.Trans.R0):
        """Place part turned by orientation (a db.Trans code such as db.Trans.R90), then moved by (x, y)."""
        if x % tech.GRID or y % tech.GRID:
            raise ValueError(f"{part.name} placed off the {tech.GRID} nm grid at ({x}, {y})")
        trans = db.Trans(orientation, x, y)
        self.placements.append(Placement(part, trans))
        return self.placements[-1].world()

    def place_at(self, part, left, bottom, orientation=db.Trans.R0):
        """Place part turned by orientation with its bounding box at (left, bottom)."""
        outline = part.bbox().transformed(orientation)
        return self.place(part, left - outline.left, bottom - outline.bottom, orientation)

    def parts(self):
        return [placement.world() for placement in self.placements]

    def shapes(self):
        found = [shape for part in self.parts() for shape in part.shapes]
        return found + self.wires

    def pins(self):
        found = [pin for part in self.parts() for pin in part.pins]
        return found + self.port_pins

    def devices(self):
        return [device for placement in self.placements for device in placement.part.devices]

    def wire(self, layer, wire_box, net=None):
        """Drawn metal or a cut in the top cell, which the router keeps clear of and joins to where it can."""
        if wire_box.width() <= 0 or wire_box.height() <= 0:
            raise ValueError(f"{self.name}: empty {layer} wire {wire_box}")
        self.wires.append(Shape(layer, wire_box, net))
        return wire_box

    def port(self, net, layer, port_box):
        """A port pad that the router joins to its net, labelled in the top cell."""
        self.wires.append(Shape(layer, port_box, net))
        self.port_pins.append(Pin(net, layer, port_box, f"port.{net}"))
        self.label(net, layer, port_box)

    def label(self, net, layer, label_box):
        if net not in self.ports:
            raise ValueError(f"{net} is not a port of {self.name}")
        self.labels.append((net, layer, label_box))

    def route(self, nets, keep_apart=()):
        # Routed met1 stays off every MIM plate's outline, because capm must not straddle met1 (capm.10).
        blocked = []
        for plate in [shape.box for shape in self.shapes() if shape.layer == "capm"]:
            for side in (box(plate.left, plate.bottom, plate.left + 1, plate.top),
                         box(plate.right - 1, plate.bottom, plate.right, plate.top),
                         box(plate.left, plate.bottom, plate.right, plate.bottom + 1),
                         box(plate.left, plate.top - 1, plate.right, plate.top)):
                blocked.append(Shape("met1", side, router.FOREIGN))
        wires = router.route(self.bbox(), self.shapes(), self.pins(), nets, keep_apart=keep_apart, blocked=blocked)
        self.wires += [Shape(layer, wire_box, net) for layer, wire_box, net in wires]

    def bbox(self):
        total = db.Box()
        for shape in self.shapes():
            total += shape.box
        return total

    def draw(self):
        layout = self.layout
        for placement in self.placements:
            part = placement.part
            child = layout.create_cell(f"{self.name}_{part.name}")
            for shape in part.shapes:
                child.shapes(layout.layer(*tech.layer(shape.layer))).insert(shape.box)
            self.top.insert(db.CellInstArray(child.cell_index(), placement.trans))
        for shape in self.wires:
            self.top.shapes(layout.layer(*tech.layer(shape.layer))).insert(shape.box)
        for net, layer, label_box in self.labels:
            pin_layer, text_layer = tech.METALS[layer]
            self.top.shapes(layout.layer(*tech.layer(layer))).insert(label_box)
            self.top.shapes(layout.layer(*tech.layer(pin_layer))).insert(label_box)
            centre = label_box.center()
            self.top.shapes(layout.layer(*tech.layer(text_layer))).insert(db.Text(net, db.Trans(centre.x, centre.y)))

    def spice(self):
        return netlist.subcircuit(self.name, self.ports, self.devices())

    def write(self, out):
        out = Path(out)
        missing = [net for net in self.ports if net not in {label[0] for label in self.labels}]
        if missing:
            raise ValueError(f"{self.name}: ports {', '.join(missing)} have no label on metal")
        text = self.spice()
        self.draw()
        gds = out / "gds" / f"{self.name}.gds"
        spice = out / "spice" / f"{self.name}.spice"
        gds.parent.mkdir(parents=True, exist_ok=True)
        spice.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))
        spice.write_text(text)
        return gds, spice
