"""Layout and netlist of the box TIA's main loop."""

import klayout.db as db

from quickreceiver import tech
from quickreceiver.cell import Cell, box
from quickreceiver.guard_ring import TAP, guard_ring
from quickreceiver.mosfet import transistor
from quickreceiver.resistor import resistor_string

CLEAR = 1200
GAP = 2000
PORT = 800
PORT_SPACE = 600
PORTS = ("IN", "FB", "OUT", "VDD", "VSS")


def diode(name, entry, supply):
    """One side of the diode-connected load on OUT, or None where the sizes give it no fingers."""
    if entry is None or entry["nf"] == 0:
        return None
    nets = {"g": "OUT", "d": "OUT", "s": supply, "b": supply}
    return transistor(entry["device"], entry["w"], entry["l"], entry["nf"], nets, gate="top", name=name)


def build(sizes):
    ma, mb, rf = sizes["Ma"], sizes["Mb"], sizes["Rf"]
    resistance = sizes["Rf"]["ohms"]
    cell = Cell("box_tia", PORTS)

    nfet = transistor(ma["device"], ma["w"], ma["l"], ma["nf"], {"g": "IN", "d": "OUT", "s": "VSS", "b": "VSS"}, gate="bottom", name="Ma")
    pfet = transistor(mb["device"], mb["w"], mb["l"], mb["nf"], {"g": "IN", "d": "OUT", "s": "VDD", "b": "VDD"}, gate="bottom", name="Mb")
    load_n = diode("Mdn", sizes.get("Mdn"), "VSS")
    load_p = diode("Mdp", sizes.get("Mdp"), "VDD")
    if rf["device"] != "res_high_po":
        raise ValueError(f"device {rf['device']!r} is not a resistor that we draw in sky130A (res_high_po)")
    string = resistor_string(resistance, rf["w"], rf["segments"], ("FB", "OUT"), dummy_net="VSS", body_net="VSS", name="Rf")

    # Turning the string puts its first segment at the bottom, with the FB end there and the OUT end on the top segment.
    turn = db.Trans.R90 if rf["segments"] % 2 == 0 else db.Trans.M45
    placed_rf = cell.place_at(string, 0, 0, turn)
    placed_ma = cell.place_at(nfet, placed_rf.bbox().right + 2 * CLEAR, 0)
    low = placed_rf.bbox() + placed_ma.bbox()
    if load_n:
        low += cell.place_at(load_n, low.right + 2 * CLEAR, 0).bbox()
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
    cell.label("VSS", "met1", box(low_inside.left - TAP, edge_bottom, low_inside.left, edge_bottom + PORT))
    cell.label("VDD", "met1", box(high_inside.right, edge_bottom, high_inside.right + TAP, edge_bottom + PORT))

    cell.route(["IN", "FB", "OUT", "VDD", "VSS"], keep_apart=[("IN", "OUT"), ("FB", "OUT")])
    return cell
