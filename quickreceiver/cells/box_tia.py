"""Layout and netlist of the box TIA: the main loop, and the compensation stage when the sizes give it."""

from dataclasses import dataclass

import klayout.db as db

from quickreceiver import tech
from quickreceiver.capacitor import INSET, ISLAND_SPACE, capacitor, plate_row, via_row as cuts_in
from quickreceiver.cell import Cell, Part, box
from quickreceiver.guard_ring import TAP, guard_ring
from quickreceiver.mosfet import transistor, via_row
from quickreceiver.resistor import resistor_string
from quickreceiver.router import SPACE

CLEAR = 1200
GAP = 2000
PORT = 800
PORT_SPACE = 600
PORTS = ("IN", "FB", "OUT", "VDD", "VSS")
STRAP = 1000
STRAP_PITCH = 3000
BRIDGE = 1000
# Kept under 3 um with the ring bar it joins, so the merged met1 is never wide metal (m1.3b).
RAIL = 1500
# decoupling plates, their edges inside the rings and the bands that join them across the gap
EDGE = 500
BAND_GAP = 600
WIDE = max(tech.M3_3D, tech.M4_5B)


@dataclass
class Stage:
    """The compensation stage as placed: Mc in the n ring, and M1 and Rg in a p ring of their own."""
    mc: Part
    m1: Part
    rg: Part
    contents: db.Box


def expect(name, entry, device):
    if entry["device"] != device:
        raise ValueError(f"{name}: device {entry['device']!r} is not the {device} that the box TIA draws for it")
    return entry


def diode(name, entry, supply, output):
    """One side of the diode-connected load on the main loop's output, or None where the sizes give it no fingers."""
    if entry is None or entry["nf"] == 0:
        return None
    nets = {"g": output, "d": output, "s": supply, "b": supply}
    return transistor(entry["device"], entry["w"], entry["l"], entry["nf"], nets, gate="top", name=name)


def string(name, entry, nets):
    if entry["device"] != "res_high_po":
        raise ValueError(f"device {entry['device']!r} is not a resistor that we draw in sky130A (res_high_po)")
    return resistor_string(entry["ohms"], entry["w"], entry["segments"], nets, dummy_net="VSS", body_net="VSS", name=name)


def bus(placed, net):
    """The met2 strap of a placed transistor's bus on net."""
    found = [pin.box for pin in placed.pins_of(net) if pin.layer == "met2"]
    if len(found) != 1:
        raise ValueError(f"{placed.name} has {len(found)} met2 buses on {net}")
    return found[0]


def supply_straps(cell, placed, net, landing):
    """met2 straps from a transistor's source bus down to the met1 under them (landing), which they join by via1."""
    source = bus(placed, net)
    left, right = source.left + STRAP // 2, source.right - STRAP // 2
    count = max(1, (right - left) // STRAP_PITCH + 1)
    step = (right - left - STRAP) // max(1, count - 1) // tech.GRID * tech.GRID
    straps = []
    for index in range(count):
        strap_left = left + index * step if count > 1 else (source.left + source.right - STRAP) // 2 // tech.GRID * tech.GRID
        cell.wire("met2", box(strap_left, landing.bottom, strap_left + STRAP, source.top), net)
        via_row(cell.wire, box(strap_left, landing.bottom, strap_left + STRAP, landing.top), net)
        straps.append(strap_left)
    return straps


def compensation(cell, sizes, high):
    """Place Mc to the right of the n ring's contents (high), and M1 and Rg to the right of the n ring."""
    mc, m1 = expect("Mc", sizes["Mc"], "pfet_01v8"), expect("M1", sizes["M1"], "nfet_01v8")
    rg = expect("Rg", sizes["Rg"], "res_high_po")
    amplifier = transistor(mc["device"], mc["w"], mc["l"], mc["nf"], {"g": "X", "d": "OUT", "s": "VDD", "b": "VDD"},
                           gate="top", name="Mc", straps=True)
    inductor = transistor(m1["device"], m1["w"], m1["l"], m1["nf"], {"g": "G1", "d": "OUT", "s": "VSS", "b": "VSS"},
                          gate="bottom", name="M1", straps=True)
    # Rg's OUT end faces M1's drain, and its G1 end lies below it, near M1's gate bar.
    if rg["segments"] % 2 == 0:
        gate_string, turn = string("Rg", rg, ("OUT", "G1")), db.Trans.R270
    else:
        gate_string, turn = string("Rg", rg, ("G1", "OUT")), db.Trans.R90

    # Mc's gate pad faces Mdp, so X takes one short hop to it.
    placed_mc = cell.place_at(amplifier, high.right + 2 * CLEAR, 0)
    high += placed_mc.bbox()

    # M1's drain bus is level with Mc's, so OUT crosses between the rings on one straight bridge.
    left = high.right + CLEAR + 2 * TAP + GAP + CLEAR
    level = bus(placed_mc, "OUT").bottom - bus(inductor, "OUT").bottom
    placed_m1 = cell.place(inductor, left - inductor.bbox().left, level)
    placed_rg = cell.place_at(gate_string, placed_m1.bbox().right + 2 * CLEAR, min(placed_m1.bbox().bottom, 0), turn)
    return Stage(placed_mc, placed_m1, placed_rg, placed_m1.bbox() + placed_rg.bbox()), high


def place_zero(cell, sizes, stage, top):
    """Cz over Rg, turned so that its VSS pad lies on the ring's top bar and its G1 pad faces M1's gate bar below."""
    cz = expect("Cz", sizes["Cz"], "cap_mim_m3_1")
    zero = capacitor(cz["w"], cz["l"], ("G1", "VSS"), name="Cz")
    height = zero.bbox().height()
    return cell.place_at(zero, stage.rg.bbox().left, top + TAP - height, db.Trans.R180)


def plate_spans(area, contents):
    """The x spans of plates over area that end at its sides or in channels between the parts under it.

    A stretch between two such ends that is wider than the kit's largest plate, as over one very wide
    device, is left without a plate, because a plate edge across a device would straddle its layers.
    """
    parts = sorted((part.left, part.right) for part in contents)
    ends = [area.left]
    ends += [(right + left) // 2 // tech.GRID * tech.GRID
             for (_, right), (left, _) in zip(parts, parts[1:]) if left - right >= tech.CAPM_2A + 2 * EDGE]
    ends.append(area.right)

    def span(first, last):
        left = ends[first] + (tech.CAPM_2A - tech.CAPM_2A // 2 if first else 0)
        right = ends[last] - (tech.CAPM_2A // 2 if last < len(ends) - 1 else 0)
        return left, right

    spans, first = [], 0
    while first < len(ends) - 1:
        fitting = [last for last in range(first + 1, len(ends))
                   if tech.CAP_MIM_MIN <= span(first, last)[1] - span(first, last)[0] <= tech.CAP_MIM_MAX]
        if fitting:
            spans.append(span(first, fitting[-1]))
            first = fitting[-1]
        else:
            first += 1
    return spans


def drops(links, cell, area, net, low):
    """The met3 plate taken down over area's lower edge to low, with via2 onto the net's met2 under it."""
    links.add("met3", box(area.left - tech.CAPM_3, low, area.right + tech.CAPM_3, area.bottom), net)
    zone = box(area.left - tech.CAPM_3, low, area.right + tech.CAPM_3, area.bottom - tech.CAPM_8)
    metal = db.Region([shape.box for shape in cell.shapes() if shape.layer == "met2" and shape.net == net]).merged()
    # Slabs of the merged metal take their cuts apart, held half a cut space in from every slab edge.
    slabs = (metal & db.Region(zone)).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    for slab in slabs.each():
        margin = max(0, tech.VIA2_2 // 2 - INSET)
        inner = slab.bbox().enlarged(-margin, -margin)
        if slab.is_box() and min(inner.width(), inner.height()) >= tech.VIA2_1A + 2 * INSET:
            cuts_in(links, inner, "via2")


def decouple(cell, insides, low):
    """Plates over the substrate ring (met3 on VSS) and over the n-well ring (met3 on VDD).

    Each row's met3 drops by via2 onto its own ring's supply straps, and its met4 sheet reaches
    over the gap between the rings to the other row's met3, on two bands of the rows' height.
    """
    areas = [inside.enlarged(-EDGE, -EDGE) for inside in insides[:2]]
    rows = []
    for inside, area, nets, name in zip(insides, areas, (("VDD", "VSS"), ("VSS", "VDD")), ("Cdec_p", "Cdec_n")):
        contents = [part.bbox() for part in cell.parts() if part.bbox().inside(inside)]
        spans = plate_spans(area, contents)
        if not spans:
            return []
        rows.append(plate_row(area, spans, nets, name=name))
    for row in rows:
        cell.place(row)

    links = Part("Cdec_links")
    substrate, well = areas
    for area, net in ((substrate, "VSS"), (well, "VDD")):
        drops(links, cell, area, net, low)

    # bands across the gap
    middle = (substrate.bottom + substrate.top) // 2 // tech.GRID * tech.GRID
    upper = (middle + BAND_GAP // 2, substrate.top)
    lower = (substrate.bottom, middle - BAND_GAP // 2)
    start, end = substrate.right, well.left
    for (bottom, top), plate_net, sheet_net, (sheet_left, sheet_right), (plate_left, plate_right) in (
            (upper, "VDD", "VDD", (start, end - WIDE), (start + ISLAND_SPACE, end)),
            (lower, "VSS", "VSS", (start + WIDE, end), (start, end - ISLAND_SPACE))):
        links.add("met3", box(plate_left, bottom, plate_right, top), plate_net)
        links.add("met4", box(sheet_left, bottom, sheet_right, top), sheet_net)
        overlap = box(max(plate_left, sheet_left), bottom, min(plate_right, sheet_right), top)
        cuts_in(links, overlap, "via3")
    cell.place(links)
    return rows


def build(sizes, decoupling=True, name="box_tia"):
    # The main loop drawn alone names X as OUT, because the sizing simulates it in that form and tia_single is drawn so.
    whole = "Mc" in sizes
    x = "X" if whole else "OUT"
    ma, mb, rf = sizes["Ma"], sizes["Mb"], sizes["Rf"]
    cell = Cell(name, PORTS)

    nfet = transistor(ma["device"], ma["w"], ma["l"], ma["nf"], {"g": "IN", "d": x, "s": "VSS", "b": "VSS"}, gate="bottom", name="Ma", straps=True)
    pfet = transistor(mb["device"], mb["w"], mb["l"], mb["nf"], {"g": "IN", "d": x, "s": "VDD", "b": "VDD"}, gate="bottom", name="Mb", straps=True)
    load_n = diode("Mdn", sizes.get("Mdn"), "VSS", x)
    load_p = diode("Mdp", sizes.get("Mdp"), "VDD", x)
    feedback = string("Rf", rf, ("FB", x))

    # Turning the string puts its first segment at the bottom, with the FB end there and the X end on the top segment.
    turn = db.Trans.R90 if rf["segments"] % 2 == 0 else db.Trans.M45
    # Ma and Mb face each other across the gap between the rings, so the inverter's current takes the shortest path.
    placed_rf = cell.place_at(feedback, 0, 0, turn)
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

    # compensation stage
    stage = None
    if whole:
        stage, high = compensation(cell, sizes, high)
    insides = [low_inside, high.enlarged(CLEAR, CLEAR)]
    if stage:
        insides.append(stage.contents.enlarged(CLEAR, CLEAR))

    # rings of one height
    bottom = min(inside.bottom for inside in insides)
    top = max(inside.top for inside in insides)
    if stage:
        zero = place_zero(cell, sizes, stage, top).bbox()
        bottom = min(bottom, zero.bottom)
        insides[2] += zero
    insides = [box(inside.left, bottom, inside.right, top) for inside in insides]
    for inside, kind, net, name in zip(insides, "pnp", ("VSS", "VDD", "VSS"), ("ring_p", "ring_n", "ring_load")):
        cell.place(guard_ring(kind, inside, net, name=name))

    # ports on the cell's edges
    edge_bottom, edge_top = bottom - TAP, top + TAP
    if stage:
        edge_bottom -= SPACE + RAIL
    gate_left = min(pin.box.left for pin in placed_ma.pins_of("IN"))
    cell.port("IN", "met2", box(gate_left, edge_bottom, gate_left + PORT, edge_bottom + PORT))
    fb_right = gate_left - PORT_SPACE
    cell.port("FB", "met2", box(fb_right - PORT, edge_bottom, fb_right, edge_bottom + PORT))
    # OUT leaves between the last two rings: the main loop's rings, or Mc's and M1's.
    middle = (insides[-2].right + TAP + GAP // 2 - PORT // 2) // tech.GRID * tech.GRID
    cell.port("OUT", "met2", box(middle, edge_top - PORT, middle + PORT, edge_top))

    # The VSS rail runs under all three rings and joins the p rings' bottom bars, clear of the n ring's.
    landings = [box(inside.left, bottom - TAP, inside.right, bottom) for inside in insides]
    if stage:
        rail = cell.wire("met1", box(insides[0].left - TAP, edge_bottom, insides[2].right + TAP, edge_bottom + RAIL), "VSS")
        for index in (0, 2):
            ring = landings[index]
            cell.wire("met1", box(ring.left - TAP, rail.top, ring.right + TAP, ring.bottom), "VSS")
            landings[index] = box(ring.left, edge_bottom, ring.right, bottom)

    # The supplies enter under Ma and Mb, and the inverter's current crosses between the rings on one met2 bridge.
    supplies = [(placed_ma, "VSS", landings[0]), (placed_mb, "VDD", landings[1])]
    if stage:
        supplies += [(stage.mc, "VDD", landings[1]), (stage.m1, "VSS", landings[2])]
    straps = {placed.name: supply_straps(cell, placed, net, landing) for placed, net, landing in supplies}
    for name, net in (("Ma", "VSS"), ("Mb", "VDD")):
        middle_strap = straps[name][len(straps[name]) // 2]
        pad = box(middle_strap, edge_bottom, middle_strap + STRAP, bottom)
        # Below the n ring the VDD pad crosses the VSS rail on met2, which the router must keep clear of.
        if stage:
            cell.wire("met2", pad, net)
        cell.label(net, "met2", pad)
    drain_a, drain_b = bus(placed_ma, x), bus(placed_mb, x)
    bridge_bottom = max(drain_a.bottom, drain_b.bottom)
    cell.wire("met2", box(drain_a.right - BRIDGE, bridge_bottom, drain_b.left + BRIDGE, bridge_bottom + BRIDGE), x)

    nets = ["IN", "FB", "OUT", "VDD", "VSS"]
    keep_apart = [("IN", "OUT"), ("FB", "OUT")]
    if stage:
        # Mc's current reaches the VDD pad on a met2 rail that joins its straps to Mb's along the n ring's bottom bar.
        cell.wire("met2", box(straps["Mb"][0], landings[1].bottom, straps["Mc"][-1] + STRAP, bottom + CLEAR // 2), "VDD")
        drain_c, drain_1 = bus(stage.mc, "OUT"), bus(stage.m1, "OUT")
        cell.wire("met2", box(drain_c.right - BRIDGE, drain_c.bottom, drain_1.left + BRIDGE, drain_c.bottom + BRIDGE), "OUT")
        nets = ["IN", "FB", "X", "OUT", "G1", "VDD", "VSS"]
        keep_apart += [("IN", "X"), ("FB", "X")]

    if decoupling:
        decouple(cell, insides, edge_bottom)
    cell.route(nets, keep_apart=keep_apart)
    return cell
