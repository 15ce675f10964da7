"""Multi-finger nfet_01v8 and pfet_01v8 with shared diffusion, end dummies and gate bars.

Fingers are vertical poly stripes, and every contact column carries an li1 and a met1
strip. The drain comb rises to a met1 bus above the device and the source comb falls to
a met1 bus below it. The top gate bar is li1 under the drain comb and reaches met1 at
pads beyond both ends, while the bottom gate bar, below the source bus, is met1 throughout.
On a diode-connected device the top bar has no pads and is joined to every drain strip.
"""

import itertools

from quickreceiver import tech
from quickreceiver.cell import Part, box, grid_nm, spread
from quickreceiver.netlist import transistor_lines

# Buses, bars and pads are at least one router pitch tall, so that a track always lands on them.
BUS = 500
PAD = 600
PAD_GAP = 300
MARGIN = 20

SIDES = ("top", "bottom", "both")
INNER = tech.LICON_1 + 2 * tech.LICON_11
OUTER = max(tech.POLY_7, tech.LICON_11 + tech.LICON_1 + tech.LICON_5A)


def check_transistor(device, w, l, nf, gate="top"):
    if device not in tech.TRANSISTORS:
        raise ValueError(f"device {device!r} is not a transistor that we draw in sky130A ({', '.join(tech.TRANSISTORS)})")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf = {nf!r} must be a whole number of fingers, at least 1")
    if gate not in SIDES:
        raise ValueError(f"gate = {gate!r} must be one of {', '.join(SIDES)}")
    width_nm = grid_nm("w", w)
    length_nm = grid_nm("l", l)
    if length_nm < tech.TRANSISTOR_MIN_L:
        raise ValueError(f"l = {l} um is under the {device} minimum of {tech.TRANSISTOR_MIN_L / 1000} um (poly.1a)")
    if width_nm % nf or (width_nm // nf) % tech.GRID:
        raise ValueError(f"w / nf = {w} / {nf} um puts the finger off the {tech.GRID} nm manufacturing grid (x.1b)")
    finger_nm = width_nm // nf
    if finger_nm < tech.DIFFTAP_2:
        raise ValueError(f"w / nf = {finger_nm / 1000} um is under the minimum transistor width of {tech.DIFFTAP_2 / 1000} um (difftap.2)")
    return finger_nm, length_nm


def middle_on_grid(low, high):
    return (low + high) // 2 // tech.GRID * tech.GRID


def columns(nf, dummies, length):
    """Regions, gates and breaks of the diffusion from left to right, with their x spans."""
    kinds = [("region", "s"), ("dummy", "s")] if dummies else []
    for index in range(nf + 1):
        kinds.append(("region", "s" if index % 2 == 0 else "d"))
        if index < nf:
            kinds.append(("gate", "g"))
    if dummies and nf % 2 == 0:
        kinds += [("dummy", "s"), ("region", "s")]
    elif dummies:
        kinds += [("break", None), ("region", "s"), ("dummy", "s"), ("region", "s")]

    items, x = [], 0
    for index, (kind, terminal) in enumerate(kinds):
        before = kinds[index - 1][0] if index else "break"
        after = kinds[index + 1][0] if index + 1 < len(kinds) else "break"
        item = {"kind": kind, "terminal": terminal, "left": x}
        if kind == "region":
            width = OUTER if "break" in (before, after) else INNER
            item["contact"] = x + width - tech.LICON_11 - tech.LICON_1 if before == "break" else x + tech.LICON_11
        elif kind == "break":
            width = tech.DIFFTAP_3 + MARGIN
        else:
            width = length
        x += width
        item["right"] = x
        items.append(item)
    return items


def merged_npc(boxes):
    """NPC boxes closer than npc.2, replaced by the box around them."""
    boxes = list(boxes)
    changed = True
    while changed:
        changed = False
        for first, second in itertools.combinations(range(len(boxes)), 2):
            if boxes[first].enlarged(tech.NPC_2, tech.NPC_2).overlaps(boxes[second]):
                boxes[first] += boxes.pop(second)
                changed = True
                break
    return boxes


def via_row(add, bus, net):
    """met2 over a met1 bus, joined to it by a row of via1 kept 85 nm inside both; add is a Part's or a Cell's drawing call."""
    inset = max(tech.VIA_5A, tech.M2_5)
    middle = middle_on_grid(bus.bottom, bus.top)
    low = middle - tech.VIA_1A // 2
    cuts = spread(bus.left + inset, bus.right - inset, tech.VIA_1A, tech.VIA_2)
    if not cuts or bus.height() < tech.VIA_1A + 2 * inset:
        raise ValueError(f"the {net} bus {bus} is too small for a via1 inside met1 and met2 (via.5a, m2.5)")
    for cut in cuts:
        add("via", box(cut, low, cut + tech.VIA_1A, low + tech.VIA_1A))
    return add("met2", bus, net)


def transistor(device, w, l, nf, nets, dummies=True, gate="top", name="M", straps=False):
    """A transistor of total width w and length l (um) in nf fingers; nets maps g, d, s, b.

    With straps, met2 doubles the source and drain buses, joined to them by a row of via1.
    """
    finger, length = check_transistor(device, w, l, nf, gate)
    missing = [terminal for terminal in "gdsb" if terminal not in nets]
    if missing:
        raise ValueError(f"nets must name the terminals {', '.join(missing)}")

    part = Part(name)
    part.facts = {"device": device, "w": w, "l": l, "nf": nf, "finger_nm": finger, "length_nm": length}
    net = {terminal: nets[terminal] for terminal in "gdsb"}

    # x positions
    items = columns(nf, dummies, length)
    regions = [item for item in items if item["kind"] == "region"]
    gates = [item for item in items if item["kind"] == "gate"]
    dummy_gates = [item for item in items if item["kind"] == "dummy"]
    islands = [list(group) for is_break, group in itertools.groupby(items, key=lambda item: item["kind"] == "break") if not is_break]
    left, right = items[0]["left"], items[-1]["right"]

    # diffusion that each finger's lines carry
    diffusions = []
    for index, item in enumerate(items):
        if item["kind"] != "gate":
            continue
        sides = {}
        for region in (items[index - 1], items[index + 1]):
            width = region["right"] - region["left"]
            position = items.index(region)
            shared = sum(1 for other in (position - 1, position + 1)
                         if 0 <= other < len(items) and items[other]["kind"] in ("gate", "dummy"))
            sides[region["terminal"]] = (width * finger // shared, 2 * (width + finger) // shared)
        diffusions.append((sides["d"], sides["s"]))
    part.devices = transistor_lines(name, device, nets, finger, length, diffusions)

    # diffusion, implant and well
    for island in islands:
        part.add("diff", box(island[0]["left"], 0, island[-1]["right"], finger))
    implant = tech.TRANSISTORS[device]
    enclosure = tech.NSD_5A if implant == "nsdm" else tech.PSD_5A
    part.add(implant, box(left, 0, right, finger).enlarged(enclosure, enclosure))
    if device == "pfet_01v8":
        well = box(left, 0, right, finger).enlarged(tech.DIFFTAP_8, tech.DIFFTAP_8)
        grow_x = max(0, tech.NWELL_1 - well.width())
        grow_y = max(0, tech.NWELL_1 - well.height())
        grow_x += grow_x % (2 * tech.GRID)
        grow_y += grow_y % (2 * tech.GRID)
        part.add("nwell", well.enlarged(grow_x // 2, grow_y // 2), net["b"])

    # contact columns in the diffusion
    licons = spread(tech.LICON_5C, finger - tech.LICON_5C, tech.LICON_1, tech.LICON_2)
    if not licons:
        raise ValueError(f"w / nf = {finger / 1000} um leaves no room for a contact (licon.5c)")
    strip_low = licons[0] - tech.LI_5
    strip_high = licons[-1] + tech.LICON_1 + tech.LI_5

    # A poly contact near p+ diffusion also keeps licon.9 to the psdm that encloses it.
    contact_gap = tech.LICON_14
    if implant == "psdm":
        contact_gap = max(contact_gap, tech.PSD_5A + tech.LICON_9)

    # bottom stack: source li1 bus, dummy gate contacts, source met1 bus, bottom gate bar
    source_li_top = min(strip_low - tech.LI_3, -contact_gap) - MARGIN
    source_li_bottom = source_li_top - tech.LI_1
    source_m1_top = source_li_top + tech.M1_4
    source_m1_bottom = source_m1_top - BUS
    dummy_pad_bottom = source_li_bottom - tech.LICON_8A
    gate_m1_top = source_m1_bottom - tech.M1_2 - MARGIN
    gate_cut_top = gate_m1_top - tech.M1_4
    gate_cut_bottom = gate_cut_top - tech.CT_1
    gate_m1_bottom = gate_m1_top - BUS

    # top stack: top gate bar, drain met1 bus
    top_cut_bottom = max(strip_high + tech.LI_3, finger + contact_gap) + MARGIN
    top_cut_top = top_cut_bottom + tech.LICON_1
    top_poly_top = top_cut_top + tech.LICON_8A

    # mcon ranges along the strips
    source_cuts = spread(strip_low, strip_high, tech.CT_1, tech.CT_2)
    drain_cuts = spread(max(strip_low, source_m1_top + tech.M1_2 + tech.M1_5), strip_high, tech.CT_1, tech.CT_2)
    if not source_cuts or not drain_cuts:
        raise ValueError(f"w / nf = {finger / 1000} um leaves no room for an mcon (ct.1)")
    source_strip_top = source_cuts[-1] + tech.CT_1 + tech.M1_5
    drain_m1_bottom = source_strip_top + tech.M1_2 + MARGIN

    # source and drain strips
    strip_half = tech.LICON_1 // 2 + tech.M1_4
    for region in regions:
        terminal, contact = region["terminal"], region["contact"]
        centre = contact + tech.LICON_1 // 2
        for cut in licons:
            part.add("licon", box(contact, cut, contact + tech.LICON_1, cut + tech.LICON_1))
        if terminal == "s":
            part.add("li", box(contact, source_li_bottom, contact + tech.LICON_1, strip_high), net["s"])
            cuts = source_cuts
            part.add("met1", box(centre - strip_half, source_m1_bottom, centre + strip_half, source_strip_top), net["s"])
        else:
            part.add("li", box(contact, strip_low, contact + tech.LICON_1, strip_high), net["d"])
            cuts = drain_cuts
            part.add("met1", box(centre - strip_half, cuts[0] - tech.M1_5, centre + strip_half, drain_m1_bottom + BUS), net["d"])
        for cut in cuts:
            part.add("mcon", box(contact, cut, contact + tech.LICON_1, cut + tech.LICON_1))

    source_contacts = [region["contact"] for region in regions if region["terminal"] == "s"]
    drain_contacts = [region["contact"] for region in regions if region["terminal"] == "d"]
    source_x = (source_contacts[0] - tech.M1_4, source_contacts[-1] + tech.LICON_1 + tech.M1_4)
    # The drain bus spans the source bus too, so that even one drain strip has room for its vias.
    drain_x = (min(drain_contacts[0] - tech.M1_4, source_x[0]), max(drain_contacts[-1] + tech.LICON_1 + tech.M1_4, source_x[1]))
    part.add("li", box(source_contacts[0], source_li_bottom, source_contacts[-1] + tech.LICON_1, source_li_top), net["s"])
    for cut in spread(source_contacts[0], source_contacts[-1] + tech.LICON_1, tech.CT_1, tech.CT_2):
        part.add("mcon", box(cut, source_li_bottom, cut + tech.CT_1, source_li_top))
    source_bus = part.add("met1", box(source_x[0], source_m1_bottom, source_x[1], source_m1_top), net["s"])
    drain_bus = part.add("met1", box(drain_x[0], drain_m1_bottom, drain_x[1], drain_m1_bottom + BUS), net["d"])
    # one pin group a terminal, so that a diode-connected device still gets its drain joined to its gate
    part.pin(net["s"], "met1", source_bus, group=f"{name}.s")
    part.pin(net["d"], "met1", drain_bus, group=f"{name}.d")
    if straps:
        part.pin(net["s"], "met2", via_row(part.add, source_bus, net["s"]), group=f"{name}.s")
        part.pin(net["d"], "met2", via_row(part.add, drain_bus, net["d"]), group=f"{name}.d")

    # gates
    poly_bottom = -tech.POLY_8
    poly_top = finger + tech.POLY_8
    if gate in ("bottom", "both"):
        poly_bottom = gate_cut_bottom - tech.LICON_8A
    if gate in ("top", "both"):
        poly_top = top_poly_top
    for item in gates:
        part.add("poly", box(item["left"], poly_bottom, item["right"], poly_top), net["g"])

    # dummies tied to the source through the source li1 bus
    npc = []
    for item in dummy_gates:
        centre = middle_on_grid(item["left"], item["right"])
        half = tech.LICON_1 // 2 + tech.LICON_8
        pad_left, pad_right = min(item["left"], centre - half), max(item["right"], centre + half)
        part.add("poly", box(item["left"], source_li_top + tech.LICON_8A, item["right"], finger + tech.POLY_8), net["s"])
        part.add("poly", box(pad_left, dummy_pad_bottom, pad_right, source_li_top + tech.LICON_8A), net["s"])
        cut = part.add("licon", box(centre - tech.LICON_1 // 2, source_li_bottom, centre + tech.LICON_1 // 2, source_li_top))
        npc.append(cut.enlarged(tech.LICON_15, tech.LICON_15))

    pad_left = left - PAD_GAP - PAD
    pad_right = right + PAD_GAP + PAD
    gate_centres = [middle_on_grid(item["left"], item["right"]) for item in gates]
    gate_cuts = [centre - tech.LICON_1 // 2 for centre in gate_centres]

    def gate_bar(cut_bottom):
        cut_top = cut_bottom + tech.LICON_1
        part.add("poly", box(min(gate_cuts[0] - tech.LICON_8, gates[0]["left"]), cut_bottom - tech.LICON_8A,
                             max(gate_cuts[-1] + tech.LICON_1 + tech.LICON_8, gates[-1]["right"]), cut_top + tech.LICON_8A), net["g"])
        for cut in gate_cuts:
            part.add("licon", box(cut, cut_bottom, cut + tech.LICON_1, cut_top))
        npc.append(box(gate_cuts[0], cut_bottom, gate_cuts[-1] + tech.LICON_1, cut_top).enlarged(tech.LICON_15, tech.LICON_15))

    diode = net["g"] == net["d"]
    if gate in ("top", "both") and diode:
        # The top bar joins each drain strip above it through an mcon, so the diode closes on metal at every finger.
        gate_bar(top_cut_bottom)
        part.add("li", box(gate_cuts[0] - tech.LI_5, top_cut_bottom, gate_cuts[-1] + tech.LICON_1 + tech.LI_5, top_cut_top), net["g"])
        for contact in drain_contacts:
            part.add("mcon", box(contact, top_cut_bottom, contact + tech.CT_1, top_cut_top))
    elif gate in ("top", "both"):
        gate_bar(top_cut_bottom)
        middle = (top_cut_bottom + top_cut_top) // 2
        pad_cuts = (pad_left + PAD // 2 - tech.CT_1 // 2, pad_right - PAD // 2 - tech.CT_1 // 2)
        part.add("li", box(pad_cuts[0], top_cut_bottom, pad_cuts[1] + tech.CT_1, top_cut_top), net["g"])
        for cut in pad_cuts:
            part.add("mcon", box(cut, top_cut_bottom, cut + tech.CT_1, top_cut_top))
            pad = part.add("met1", box(cut + tech.CT_1 // 2 - PAD // 2, middle - PAD // 2, cut + tech.CT_1 // 2 + PAD // 2, middle + PAD // 2), net["g"])
            part.pin(net["g"], "met1", pad, group=f"{name}.g", through=gate == "both")
    if gate in ("bottom", "both"):
        gate_bar(gate_cut_bottom)
        part.add("li", box(gate_cuts[0] - tech.LI_5, gate_cut_bottom, gate_cuts[-1] + tech.LICON_1 + tech.LI_5, gate_cut_top), net["g"])
        for cut in gate_cuts:
            part.add("mcon", box(cut, gate_cut_bottom, cut + tech.CT_1, gate_cut_top))
        bar = part.add("met1", box(pad_left, gate_m1_bottom, pad_right, gate_m1_top), net["g"])
        part.pin(net["g"], "met1", bar, group=f"{name}.g")
    if gate == "both" and not diode:
        top_pad = middle + PAD // 2
        for column in (pad_left, pad_right - PAD):
            part.add("met1", box(column, gate_m1_bottom, column + PAD, top_pad), net["g"])

    for npc_box in merged_npc(npc):
        part.add("npc", npc_box)
    return part
