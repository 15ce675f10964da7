"""Test cells of one primitive each, inside its guard ring, for DRC and LVS on their own."""

import argparse
import json
import sys

import klayout.db as db

from quickreceiver import tech
from quickreceiver.capacitor import capacitor
from quickreceiver.cell import Cell, box
from quickreceiver.guard_ring import TAP, guard_ring
from quickreceiver.mirror import mirror
from quickreceiver.mosfet import group, transistor
from quickreceiver.resistor import resistor_string

CLEAR = 1200
PORT = 800


def ringed(name, part, kind, ring_net, ports, orientation=db.Trans.R0, labelled=()):
    """The part inside a ring of kind, with a port pad for every other net along the left side.

    A net in labelled gets no pad and no route; its port is labelled on the part's one pin of that net.
    """
    cell = Cell(name, ports)
    placed = cell.place(part, 0, 0, orientation)
    padded = [net for net in ports if net not in labelled]
    inside = placed.bbox().enlarged(CLEAR, CLEAR)
    inside = box(inside.left - (len(padded) + 1) * 2 * PORT, inside.bottom, inside.right, inside.top)
    cell.place(guard_ring(kind, inside, ring_net, name=f"ring_{kind}"))
    x = inside.left + PORT
    for net in ports:
        if net == ring_net:
            cell.label(net, "met1", box(inside.left - TAP, inside.bottom - TAP, inside.left, inside.bottom + PORT))
            continue
        if net in labelled:
            pins = placed.pins_of(net)
            if len(pins) != 1:
                raise ValueError(f"{name}: {net} is labelled on the part, which has {len(pins)} pins of it")
            cell.label(net, pins[0].layer, pins[0].box)
            continue
        y = (inside.bottom + inside.top) // 2 // tech.GRID * tech.GRID
        cell.port(net, "met2", box(x, y - PORT // 2, x + PORT, y + PORT // 2))
        x += 2 * PORT
    cell.route([net for net in padded if net != ring_net] + [ring_net])
    return cell


def cells():
    """Variants that the box TIA does not draw: odd fingers, both gate bars, no dummies, other sizes, a diode, straps and MIM capacitors."""
    made = []
    nfet = {"g": "G", "d": "D", "s": "VSS", "b": "VSS"}
    pfet = {"g": "G", "d": "D", "s": "VDD", "b": "VDD"}
    diode = {"g": "D", "d": "D", "s": "VSS", "b": "VSS"}
    made.append(ringed("prim_nfet_odd", transistor("nfet_01v8", 3.0, 0.15, 3, nfet, gate="both", name="M1"),
                       "p", "VSS", ["G", "D", "VSS"]))
    made.append(ringed("prim_nfet_bottom", transistor("nfet_01v8", 2.0, 0.355, 4, nfet, gate="bottom", dummies=False, name="M1"),
                       "p", "VSS", ["G", "D", "VSS"]))
    made.append(ringed("prim_pfet_both", transistor("pfet_01v8", 2.1, 0.15, 5, pfet, gate="both", name="M1"),
                       "n", "VDD", ["G", "D", "VDD"]))
    made.append(ringed("prim_pfet_single", transistor("pfet_01v8", 0.42, 0.15, 1, pfet, gate="top", name="M1"),
                       "n", "VDD", ["G", "D", "VDD"], orientation=db.Trans.M0))
    made.append(ringed("prim_nfet_single", transistor("nfet_01v8", 0.42, 0.15, 1, nfet, gate="top", dummies=False, name="M1"),
                       "p", "VSS", ["G", "D", "VSS"]))
    made.append(ringed("prim_nfet_long", transistor("nfet_01v8", 3.0, 0.5, 3, nfet, gate="both", dummies=False, name="M1"),
                       "p", "VSS", ["G", "D", "VSS"]))
    made.append(ringed("prim_nfet_wide", transistor("nfet_01v8", 30.0, 0.15, 6, nfet, gate="top", dummies=False, name="M1"),
                       "p", "VSS", ["G", "D", "VSS"]))
    made.append(ringed("prim_pfet_bottom", transistor("pfet_01v8", 2.1, 0.3, 5, pfet, gate="bottom", dummies=False, name="M1"),
                       "n", "VDD", ["G", "D", "VDD"]))
    made.append(ringed("prim_pfet_wide", transistor("pfet_01v8", 60.0, 0.15, 12, pfet, gate="top", dummies=False, name="M1"),
                       "n", "VDD", ["G", "D", "VDD"]))
    # 2.45 um fingers and L = 0.255 um, off the usual sizes but on the grid
    made.append(ringed("prim_pfet_odd", transistor("pfet_01v8", 7.35, 0.255, 3, pfet, gate="both", name="M1"),
                       "n", "VDD", ["G", "D", "VDD"]))
    made.append(ringed("prim_nfet_diode", transistor("nfet_01v8", 5.0, 0.15, 2, diode, gate="top", name="M1"),
                       "p", "VSS", ["D", "VSS"]))
    # an odd diode ends on a drain strip beyond its last gate, which the top bar still reaches
    made.append(ringed("prim_nfet_diode_odd", transistor("nfet_01v8", 1.5, 0.15, 3, diode, gate="top", name="M1"),
                       "p", "VSS", ["D", "VSS"]))
    # fingers of 4 um put the top bar's contacts at the top edge of the drain bus
    made.append(ringed("prim_pfet_diode_wide", transistor("pfet_01v8", 8.0, 0.15, 2, {"g": "D", "d": "D", "s": "VDD", "b": "VDD"},
                                                          gate="top", name="M1"),
                       "n", "VDD", ["D", "VDD"]))
    made.append(ringed("prim_pfet_strap", transistor("pfet_01v8", 5.0, 0.15, 2, pfet, gate="bottom", straps=True, name="M1"),
                       "n", "VDD", ["G", "D", "VDD"]))
    made += groups()
    made += mirrors()
    made.append(ringed("prim_res_narrow", resistor_string(2500.0, 0.35, 1, ("A", "B"), dummy_net="VSS", name="R1"),
                       "p", "VSS", ["A", "B", "VSS"]))
    made.append(ringed("prim_res_wide", resistor_string(600.0, 5.73, 4, ("A", "B"), dummy_net="VSS", name="R1"),
                       "p", "VSS", ["A", "B", "VSS"]))
    made.append(ringed("prim_cap_single", capacitor(6.0, 4.0, ("A", "B"), name="C1"), "p", "VSS", ["A", "B", "VSS"]))
    made.append(ringed("prim_cap_array", capacitor(3.0, 3.0, ("A", "B"), units=(2, 2), name="C1"),
                       "p", "VSS", ["A", "B", "VSS"]))
    # arrays of plates wider than 3 um in more than one column
    made.append(ringed("prim_cap_array_wide", capacitor(3.01, 3.01, ("A", "B"), units=(2, 2), name="C1"),
                       "p", "VSS", ["A", "B", "VSS"]))
    made.append(ringed("prim_cap_two_columns", capacitor(12.41, 23.24, ("A", "B"), units=(2, 1), name="C1"),
                       "p", "VSS", ["A", "B", "VSS"]))
    made.append(ringed("prim_cap_three_columns", capacitor(4.58, 2.9, ("A", "B"), units=(3, 1), name="C1"),
                       "p", "VSS", ["A", "B", "VSS"]))
    made.append(ringed("prim_cap_large_grid", capacitor(24.245, 15.655, ("A", "B"), units=(2, 3), name="C1"),
                       "p", "VSS", ["A", "B", "VSS"]))
    return made


def declare(cell, nets, rows):
    """Attach the patterns that the pattern check holds the written cell to, rows from the bottom up."""
    cell.declared = {"written_by": "python -m quickreceiver.cells.primitives",
                     "devices": {letter: terminals for letter, terminals in nets.items() if letter != "b"},
                     "rows": list(rows)}
    return cell


def groups():
    """Interdigitated rows: a mirror row, rows that need breaks, a differential pair, a pfet row and a group of one."""
    made = []
    mirror = {"A": {"g": "DA", "d": "DA", "s": "VSS"}, "B": {"g": "DA", "d": "DB", "s": "VSS"}, "b": "VSS"}
    made.append(declare(ringed("prim_group_aabb", group("nfet_01v8", 2.0, 0.5, "AABB", mirror, name="M"),
                               "p", "VSS", ["DA", "DB", "VSS"]), mirror, ["AABB"]))
    common = {"A": {"g": "G", "d": "DA", "s": "VSS"}, "B": {"g": "G", "d": "DB", "s": "VSS"}, "b": "VSS"}
    made.append(declare(ringed("prim_group_abba", group("nfet_01v8", 1.0, 0.15, "ABBA", common, name="M"),
                               "p", "VSS", ["G", "DA", "DB", "VSS"]), common, ["ABBA"]))
    pair = {"A": {"g": "INP", "d": "DA", "s": "TAIL"}, "B": {"g": "INN", "d": "DB", "s": "TAIL"}, "b": "VSS"}
    made.append(declare(ringed("prim_group_abab", group("nfet_01v8", 1.5, 0.15, "ABAB", pair, name="M"),
                               "p", "VSS", ["INP", "INN", "DA", "DB", "TAIL", "VSS"]), pair, ["ABAB"]))
    load = {"A": {"g": "G", "d": "DA", "s": "VDD"}, "B": {"g": "G", "d": "DB", "s": "VDD"}, "b": "VDD"}
    made.append(declare(ringed("prim_group_pfet", group("pfet_01v8", 2.0, 0.35, "AABB", load, name="M"),
                               "n", "VDD", ["G", "DA", "DB", "VDD"]), load, ["AABB"]))
    single = {"A": {"g": "G", "d": "D", "s": "VSS"}, "b": "VSS"}
    made.append(declare(ringed("prim_group_odd", group("nfet_01v8", 1.0, 0.15, "AAAAA", single, name="M"),
                               "p", "VSS", ["G", "D", "VSS"]), single, ["AAAAA"]))
    return made


def mirrors():
    """Common-centroid mirrors at 1:1 and 1:4 in nfet_01v8 and at 1:1 in pfet_01v8, four fingers of A each.

    Their drain ports are labelled on the mirror's own leads, so that the paths of A and B stay alike. The
    pfet fingers are wider and shorter than the nfet ones, to keep the diode's Vsg near 1.4 V at 50 uA.
    """
    made = []
    sink = {"da": "DA", "db": "DB", "s": "VSS", "b": "VSS"}
    source = {"da": "DA", "db": "DB", "s": "VDD", "b": "VDD"}
    # what the pattern check expects, rows from the bottom up
    fingers = {supply: {"A": {"g": "DA", "d": "DA", "s": supply}, "B": {"g": "DA", "d": "DB", "s": supply}} for supply in ("VSS", "VDD")}
    made.append(declare(ringed("prim_mirror_nfet_1to1", mirror("nfet_01v8", 2.5, 3.5, 1, sink), "p", "VSS",
                               ["DA", "DB", "VSS"], labelled=("DA", "DB")), fingers["VSS"], ["BBAA", "AABB"]))
    made.append(declare(ringed("prim_mirror_nfet_1to4", mirror("nfet_01v8", 2.5, 3.5, 4, sink), "p", "VSS",
                               ["DA", "DB", "VSS"], labelled=("DA", "DB")), fingers["VSS"], ["BBBBAABBBB", "BBBBAABBBB"]))
    made.append(declare(ringed("prim_mirror_pfet_1to1", mirror("pfet_01v8", 5.0, 2.0, 1, source), "n", "VDD",
                               ["DA", "DB", "VDD"], labelled=("DA", "DB")), fingers["VDD"], ["BBAA", "AABB"]))
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.cells.primitives", description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="build folder; gds/ and spice/ are written inside")
    options = parser.parse_args(argv)
    for cell in cells():
        gds, spice = cell.write(options.out)
        print(f"{cell.name}: {gds} and {spice}")
        if getattr(cell, "declared", None):
            expect = gds.with_suffix(".pattern.json")
            expect.write_text(json.dumps(cell.declared, indent=1) + "\n")
            print(f"{cell.name}: declared patterns in {expect}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
