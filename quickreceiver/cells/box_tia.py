"""Layout and netlist of the box TIA's main loop."""

import klayout.db as db

from quickreceiver import tech
from quickreceiver.cell import Cell, box
from quickreceiver.guard_ring import TAP, guard_ring
from quickreceiver.mosfet import transistor, via_row
from quickreceiver.resistor import resistor_string

CLEAR = 1200
GAP = 2000
PORT = 800
PORT_SPACE = 600
PORTS = ("IN", "FB", "OUT", "VDD", "VSS")
STRAP = 1000
STRAP_PITCH = 3000
BRIDGE = 1000


def diode(name, entry, supply):
    """One side of the diode-connected load on OUT, or None where the sizes give it no fingers."""
    if entry is None or entry["nf"] == 0:
        return None
    nets = {"g": "OUT", "d": "OUT", "s": supply, "b": supply}
    return transistor(entry["device"], entry["w"], entry["l"], entry["nf"], nets, gate="top", name=name)


def bus(placed, net):
    """The met2 strap of a placed transistor's bus on net."""
    found = [pin.box for pin in placed.pins_of(net) if pin.layer == "met2"]
    if len(found) != 1:
        raise ValueError(f"{placed.name} has {len(found)} met2 buses on {net}")
    return found[0]


def supply_straps(cell, placed, net, ring_bottom):
    """met2 straps from a transistor's source bus down across its gate bar to the ring's bottom bar, which they join by via1."""
    source = bus(placed, net)
    left, right = source.left + STRAP // 2, source.right - STRAP // 2
    count = max(1, (right - left) // STRAP_PITCH + 1)
    step = (right - left - STRAP) // max(1, count - 1) // tech.GRID * tech.GRID
    straps = []
    for index in range(count):
        strap_left = left + index * step if count > 1 else (source.left + source.right - STRAP) // 2 // tech.GRID * tech.GRID
        cell.wire("met2", box(strap_left, ring_bottom.bottom, strap_left + STRAP, source.top), net)
        via_row(cell.wire, box(strap_left, ring_bottom.bottom, strap_left + STRAP, ring_bottom.top), net)
        straps.append(strap_left)
    return straps


def build(sizes):
    ma, mb, rf = sizes["Ma"], sizes["Mb"], sizes["Rf"]
    resistance = sizes["Rf"]["ohms"]
    cell = Cell("box_tia", PORTS)

    nfet = transistor(ma["device"], ma["w"], ma["l"], ma["nf"], {"g": "IN", "d": "OUT", "s": "VSS", "b": "VSS"}, gate="bottom", name="Ma", straps=True)
    pfet = transistor(mb["device"], mb["w"], mb["l"], mb["nf"], {"g": "IN", "d": "OUT", "s": "VDD", "b": "VDD"}, gate="bottom", name="Mb", straps=True)
    load_n = diode("Mdn", sizes.get("Mdn"), "VSS")
    load_p = diode("Mdp", sizes.get("Mdp"), "VDD")
    if rf["device"] != "res_high_po":
        raise ValueError(f"device {rf['device']!r} is not a resistor that we draw in sky130A (res_high_po)")
    string = resistor_string(resistance, rf["w"], rf["segments"], ("FB", "OUT"), dummy_net="VSS", body_net="VSS", name="Rf")

    # Turning the string puts its first segment at the bottom, with the FB end there and the OUT end on the top segment.
    turn = db.Trans.R90 if rf["segments"] % 2 == 0 else db.Trans.M45
    # Ma and Mb face each other across the gap between the rings, so the inverter's current takes the shortest path.
    placed_rf = cell.place_at(string, 0, 0, turn)
    low = placed_rf.bbox()
    if load_n:
        low += cell.place_at(load_n, low.right + 2 * CLEAR, 0).bbox()
    placed_ma = cell.place_at(nfet, low.right + 2 * CLEAR, 0)
    low += placed_ma.bbox()
    low_inside = low.enlarged(CLEAR, CLEAR)
    placed_mb = cell.place_at(pfet, low_inside.right + 2 * TAP + GAP + CLEAR, 0)
    high = placed_mb.bbox()
    if load_p:
        high += cell.place_at(load_p, high.right + 2 * CLEAR, 0).bbox()
    high_inside = high.enlarged(CLEAR, CLEAR)

    # rings of one height
    bottom = min(low_inside.bottom, high_inside.bottom)
    top = max(low_inside.top, high_inside.top)
    low_inside = box(low_inside.left, bottom, low_inside.right, top)
    high_inside = box(high_inside.left, bottom, high_inside.right, top)
    cell.place(guard_ring("p", low_inside, "VSS", name="ring_p"))
    cell.place(guard_ring("n", high_inside, "VDD", name="ring_n"))

    # ports on the cell's edges
    edge_bottom, edge_top = bottom - TAP, top + TAP
    gate_left = min(pin.box.left for pin in placed_ma.pins_of("IN"))
    cell.port("IN", "met2", box(gate_left, edge_bottom, gate_left + PORT, edge_bottom + PORT))
    fb_right = gate_left - PORT_SPACE
    cell.port("FB", "met2", box(fb_right - PORT, edge_bottom, fb_right, edge_bottom + PORT))
    middle = (low_inside.right + TAP + GAP // 2 - PORT // 2) // tech.GRID * tech.GRID
    cell.port("OUT", "met2", box(middle, edge_top - PORT, middle + PORT, edge_top))

    # The supplies enter under Ma and Mb, and the inverter's current crosses between the rings on one met2 bridge.
    ring_p_bottom = box(low_inside.left, bottom - TAP, low_inside.right, bottom)
    ring_n_bottom = box(high_inside.left, bottom - TAP, high_inside.right, bottom)
    for placed, net, ring_bottom in ((placed_ma, "VSS", ring_p_bottom), (placed_mb, "VDD", ring_n_bottom)):
        straps = supply_straps(cell, placed, net, ring_bottom)
        middle_strap = straps[len(straps) // 2]
        cell.label(net, "met2", box(middle_strap, edge_bottom, middle_strap + STRAP, bottom))
    drain_a, drain_b = bus(placed_ma, "OUT"), bus(placed_mb, "OUT")
    bridge_bottom = max(drain_a.bottom, drain_b.bottom)
    cell.wire("met2", box(drain_a.right - BRIDGE, bridge_bottom, drain_b.left + BRIDGE, bridge_bottom + BRIDGE), "OUT")

    cell.route(["IN", "FB", "OUT", "VDD", "VSS"], keep_apart=[("IN", "OUT"), ("FB", "OUT")])
    return cell
