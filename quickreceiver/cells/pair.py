"""One finger pair as the box TIA draws Ma and Mb, in a ring on its source, for the sizing's device figures."""

from quickreceiver import netlist
from quickreceiver.cell import Cell
from quickreceiver.guard_ring import guard_ring
from quickreceiver.mosfet import transistor

CLEAR = 1200
PORTS = ("D", "G", "S")
RINGS = {"nfet_01v8": "p", "pfet_01v8": "n"}


def pair_name(device, length):
    return f"pair_{device.split('_')[0]}_{netlist.um(round(length * 1000)).replace('.', 'p')}"


def pair(device, finger, length):
    """Two fingers of finger um each, with end dummies, the gate bar below and met2 straps on both buses.

    The ports are labelled on the buses themselves, so the extraction holds the device's own contacts,
    strips and buses and no wiring to far pads.
    """
    if device not in RINGS:
        raise ValueError(f"device {device!r} is not a transistor that we draw in sky130A ({', '.join(RINGS)})")
    cell = Cell(pair_name(device, length), PORTS)
    part = transistor(device, 2 * finger, length, 2, {"g": "G", "d": "D", "s": "S", "b": "S"},
                      gate="bottom", name="M", straps=True)
    placed = cell.place(part)
    cell.place(guard_ring(RINGS[device], placed.bbox().enlarged(CLEAR, CLEAR), "S", name="ring"))
    for net, layer in (("D", "met2"), ("S", "met2"), ("G", "met1")):
        pins = [pin for pin in placed.pins_of(net) if pin.layer == layer]
        cell.label(net, layer, pins[0].box)
    cell.route(["S"])
    return cell
