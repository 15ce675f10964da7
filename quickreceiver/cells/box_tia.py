"""The box TIA's main loop: Ma and Mb as an inverter on IN, with Rf from OUT to FB."""

import klayout.db as db

from quickreceiver import tech
from quickreceiver.cell import Cell, box
from quickreceiver.guard_ring import TAP, guard_ring
from quickreceiver.mosfet import transistor
from quickreceiver.netlist import box_tia_ports
from quickreceiver.resistor import resistor_string

CLEAR = 1200
GAP = 2000
PORT = 800


def shifted(part, left, bottom, mirror=False):
    """Offsets that put the part's bounding box at (left, bottom)."""
    outline = part.bbox()
    if mirror:
        outline = outline.transformed(db.Trans(db.Trans.M0, 0, 0))
    return left - outline.left, bottom - outline.bottom


def build(sizes):
    ma, mb, rf = sizes["Ma"], sizes["Mb"], sizes["Rf"]
    resistance = sizes["Rf"]["ohms"]
    cell = Cell("box_tia", box_tia_ports())

    nfet = transistor(ma["device"], ma["w"], ma["l"], ma["nf"], {"g": "IN", "d": "OUT", "s": "VSS", "b": "VSS"}, name="Ma")
    pfet = transistor(mb["device"], mb["w"], mb["l"], mb["nf"], {"g": "IN", "d": "OUT", "s": "VDD", "b": "VDD"}, name="Mb")
    if rf["device"] != "res_high_po":
        raise ValueError(f"device {rf['device']!r} is not a resistor that we draw in sky130A (res_high_po)")
    string = resistor_string(resistance, rf["w"], rf["segments"], ("OUT", "FB"), dummy_net="VSS", body_net="VSS", name="Rf")

    # bottom row: Ma, then Rf with its OUT end at the top
    ma_x, ma_y = shifted(nfet, 0, 0)
    placed_ma = cell.place(nfet, ma_x, ma_y)
    ma_box = placed_ma.bbox()
    rf_x, rf_y = shifted(string, ma_box.right + 2 * CLEAR, 0, mirror=True)
    rf_height = string.bbox().height()
    rf_y += ma_box.top - rf_height
    placed_rf = cell.place(string, rf_x, rf_y, mirror=True)
    low_inside = (ma_box + placed_rf.bbox()).enlarged(CLEAR, CLEAR)

    # top row: Mb upside down, drains and gate pads facing Ma
    mb_bottom = low_inside.top + 2 * TAP + GAP + CLEAR
    mb_x, mb_y = shifted(pfet, 0, mb_bottom, mirror=True)
    placed_mb = cell.place(pfet, mb_x, mb_y, mirror=True)
    high_inside = placed_mb.bbox().enlarged(CLEAR, CLEAR)

    left = min(low_inside.left, high_inside.left)
    right = max(low_inside.right, high_inside.right)
    low_inside = box(left, low_inside.bottom, right, low_inside.top)
    high_inside = box(left, high_inside.bottom, right, high_inside.top)
    cell.place(guard_ring("p", low_inside, "VSS", name="ring_p"))
    cell.place(guard_ring("n", high_inside, "VDD", name="ring_n"))

    # ports: IN and OUT at the two ends of the channel between the rings, FB at the resistor's end
    channel = (low_inside.top + TAP + GAP // 2) // tech.GRID * tech.GRID
    outer_left, outer_right = left - TAP, right + TAP
    cell.port("IN", "met2", box(outer_left, channel - PORT // 2, outer_left + PORT, channel + PORT // 2))
    cell.port("OUT", "met2", box(outer_right - PORT, channel - PORT // 2, outer_right, channel + PORT // 2))
    fb_pin = next(pin for pin in placed_rf.pins if pin.net == "FB")
    fb_y = fb_pin.box.center().y // tech.GRID * tech.GRID
    cell.port("FB", "met2", box(outer_right - PORT, fb_y - PORT // 2, outer_right, fb_y + PORT // 2))
    cell.label("VSS", "met1", box(outer_left, low_inside.bottom - TAP, outer_left + TAP, low_inside.bottom + PORT))
    cell.label("VDD", "met1", box(outer_left, high_inside.top - PORT, outer_left + TAP, high_inside.top + TAP))

    cell.route(["IN", "OUT", "FB", "VDD", "VSS"], keep_apart=[("IN", "OUT"), ("IN", "FB")])
    return cell
