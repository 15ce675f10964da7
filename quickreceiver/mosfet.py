"""Rows of nfet_01v8 or pfet_01v8 fingers with shared diffusion, dummies and gate bars: one device, or an interdigitated group.

Fingers are vertical poly stripes, and every contact column carries an li1 and a met1
strip. Drain strips rise to buses above the row and source strips fall to a met1 bus below
it. A top gate bar is li1 under the drain buses and reaches met1 at pads beyond both ends,
while a bottom gate bar, below the source bus, is met1 throughout. Where a top bar's net is
a drain of the row (a diode), the bar has no pads and is joined to every strip of that drain.
"""

import itertools
import string
from dataclasses import dataclass

from quickreceiver import tech
from quickreceiver.cell import Part, box, grid_nm, spread
from quickreceiver.netlist import finger_line

# Buses, bars and pads are at least one router pitch tall, so that a track always lands on them.
BUS = 500
PAD = 600
PAD_GAP = 300
MARGIN = 20

SIDES = ("top", "bottom", "both")
INNER = tech.LICON_1 + 2 * tech.LICON_11
OUTER = max(tech.POLY_7, tech.LICON_11 + tech.LICON_1 + tech.LICON_5A)
STRIP_HALF = tech.LICON_1 // 2 + tech.M1_4
# A drain strip that carries a via1 column is widened to enclose it (via.4a).
VIA_STRIP_HALF = tech.VIA_1A // 2 + tech.VIA_4A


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


def check_group(device, finger_w, l, pattern, nets, dummy_net):
    """Finger width and length in nm, the row's one source net and its drain nets in the order of the pattern."""
    if device not in tech.TRANSISTORS:
        raise ValueError(f"device {device!r} is not a transistor that we draw in sky130A ({', '.join(tech.TRANSISTORS)})")
    finger_nm = grid_nm("finger_w", finger_w)
    length_nm = grid_nm("l", l)
    if length_nm < tech.TRANSISTOR_MIN_L:
        raise ValueError(f"l = {l} um is under the {device} minimum of {tech.TRANSISTOR_MIN_L / 1000} um (poly.1a)")
    if finger_nm < tech.DIFFTAP_2:
        raise ValueError(f"finger_w = {finger_w} um is under the minimum transistor width of {tech.DIFFTAP_2 / 1000} um (difftap.2)")

    if not isinstance(pattern, str) or not pattern:
        raise ValueError(f"pattern = {pattern!r} must name at least one finger")
    wrong = sorted({letter for letter in pattern if letter not in string.ascii_uppercase})
    if wrong:
        raise ValueError(f"pattern {pattern!r} holds {', '.join(map(repr, wrong))}; every finger is an upper-case letter A to Z")
    if not isinstance(nets.get("b"), str):
        raise ValueError("nets must name the row's body net under 'b'")
    for letter in dict.fromkeys(pattern):
        terminals = nets.get(letter)
        if not isinstance(terminals, dict) or any(not isinstance(terminals.get(key), str) for key in "gds"):
            raise ValueError(f"nets[{letter!r}] must map g, d and s to nets, for the fingers of {letter} in {pattern!r}")
        if terminals["d"] == terminals["s"]:
            raise ValueError(f"{letter} has drain and source both on {terminals['s']}")

    letters = list(dict.fromkeys(pattern))
    gates = list(dict.fromkeys(nets[letter]["g"] for letter in letters))
    sources = list(dict.fromkeys(nets[letter]["s"] for letter in letters))
    drains = list(dict.fromkeys(nets[letter]["d"] for letter in letters))
    if len(gates) > 2:
        raise ValueError(f"pattern {pattern!r} has {len(gates)} gate nets ({', '.join(gates)}); a row has one bar on top and one at the bottom, so at most two")
    if len(sources) > 1:
        raise ValueError(f"pattern {pattern!r} has sources on {', '.join(sources)}; the row's one source bus carries one net")
    if len(drains) > 2:
        raise ValueError(f"pattern {pattern!r} has {len(drains)} drain nets ({', '.join(drains)}); a row has one drain bus on met1 and one on met2")
    if dummy_net is not None and dummy_net != sources[0]:
        raise ValueError(f"dummy_net = {dummy_net!r}; the dummies are tied to the source bus, so they are on {sources[0]}")
    return finger_nm, length_nm, sources[0], drains, gates


def pattern_centroids(pattern):
    """Each letter's number of fingers and the mean of its finger positions, counted from 0 at the left."""
    found = {}
    for letter in dict.fromkeys(pattern):
        positions = [index for index, each in enumerate(pattern) if each == letter]
        found[letter] = (len(positions), sum(positions) / len(positions))
    return found


def orient(pattern, nets, dummy_net=None):
    """The left and right strip nets of every finger.

    The fewest breaks inside the row come first, then the fewest at its ends, where an end
    counts when dummy_net is given and the end strip is on another net. Ties go to the source
    on the left, finger by finger from the left.
    """
    def strips(index, flipped):
        terminals = nets[pattern[index]]
        return (terminals["d"], terminals["s"]) if flipped else (terminals["s"], terminals["d"])

    def end(net):
        return int(dummy_net is not None and net != dummy_net)

    def joined(cost, inside, ends=0):
        return (cost[0] + inside, cost[1] + ends)

    last = len(pattern) - 1
    best = [[None, None] for _ in pattern]
    for flipped in (0, 1):
        best[last][flipped] = (0, end(strips(last, flipped)[1]))
    for index in range(last - 1, -1, -1):
        for flipped in (0, 1):
            right = strips(index, flipped)[1]
            best[index][flipped] = min(joined(best[index + 1][after], int(right != strips(index + 1, after)[0])) for after in (0, 1))

    chosen = [min((0, 1), key=lambda flipped: (joined(best[0][flipped], 0, end(strips(0, flipped)[0])), flipped))]
    for index in range(1, len(pattern)):
        right = strips(index - 1, chosen[-1])[1]
        for flipped in (0, 1):
            if joined(best[index][flipped], int(right != strips(index, flipped)[0])) == best[index - 1][chosen[-1]]:
                chosen.append(flipped)
                break
    return [strips(index, flipped) for index, flipped in enumerate(chosen)]


def row_kinds(fingers, dummy_net):
    """Regions, gates, dummies and breaks from left to right, for fingers given as (left, right) strip nets.

    A dummy shares a strip only where the strip is on dummy_net, so elsewhere a break stands
    between the strip and the dummy's own island.
    """
    def closed_after(net):
        if net == dummy_net:
            return [("dummy", dummy_net), ("region", dummy_net)]
        return [("break", None), ("region", dummy_net), ("dummy", dummy_net), ("region", dummy_net)]

    def closed_before(net):
        if net == dummy_net:
            return [("dummy", dummy_net)]
        return [("dummy", dummy_net), ("region", dummy_net), ("break", None)]

    kinds = [("region", dummy_net)] + closed_before(fingers[0][0]) if dummy_net is not None else []
    kinds.append(("region", fingers[0][0]))
    for index, (left, right) in enumerate(fingers):
        if index and left != fingers[index - 1][1]:
            if dummy_net is not None:
                kinds += closed_after(fingers[index - 1][1]) + closed_before(left)
            else:
                kinds.append(("break", None))
            kinds.append(("region", left))
        kinds += [("gate", index), ("region", right)]
    if dummy_net is not None:
        kinds += closed_after(fingers[-1][1])
    return kinds


def columns(kinds, length):
    """The row's items with their x spans, and each region's contact column."""
    items, x = [], 0
    for index, (kind, value) in enumerate(kinds):
        before = kinds[index - 1][0] if index else "break"
        after = kinds[index + 1][0] if index + 1 < len(kinds) else "break"
        item = {"kind": kind, "left": x}
        if kind == "gate":
            item["finger"] = value
        else:
            item["net"] = value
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


def middle_on_grid(low, high):
    return (low + high) // 2 // tech.GRID * tech.GRID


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


@dataclass
class Stack:
    """Heights in the row, from the bottom gate bar up to the drain buses."""

    licons: list
    strip_low: int
    strip_high: int
    contact_gap: int
    source_li_bottom: int
    source_li_top: int
    source_m1_bottom: int
    source_m1_top: int
    dummy_pad_bottom: int
    gate_m1_bottom: int
    gate_m1_top: int
    gate_cut_bottom: int
    gate_cut_top: int
    top_cut_bottom: int
    top_cut_top: int
    top_poly_top: int
    source_cuts: list
    drain_cuts: list
    source_strip_top: int
    drain_m1_bottom: int


def stack(finger, implant, clear_top, drain_count=1):
    """The row's heights; with clear_top the top bar sits poly.2 above fingers that stop at their end cap."""
    licons = spread(tech.LICON_5C, finger - tech.LICON_5C, tech.LICON_1, tech.LICON_2)
    if not licons:
        raise ValueError(f"a finger of {finger / 1000} um leaves no room for a contact (licon.5c)")
    strip_low = licons[0] - tech.LI_5
    strip_high = licons[-1] + tech.LICON_1 + tech.LI_5

    # A poly contact near p+ diffusion also keeps licon.9 to the psdm that encloses it.
    contact_gap = tech.LICON_14
    if implant == "psdm":
        contact_gap = max(contact_gap, tech.PSD_5A + tech.LICON_9)

    # bottom: source li1 bus, dummy gate contacts, source met1 bus, bottom gate bar
    source_li_top = min(strip_low - tech.LI_3, -contact_gap) - MARGIN
    source_li_bottom = source_li_top - tech.LI_1
    source_m1_top = source_li_top + tech.M1_4
    source_m1_bottom = source_m1_top - BUS
    gate_m1_top = source_m1_bottom - tech.M1_2 - MARGIN
    gate_cut_top = gate_m1_top - tech.M1_4

    # top: top gate bar, drain met1 bus
    top_cut_bottom = max(strip_high + tech.LI_3, finger + contact_gap) + MARGIN
    if clear_top:
        top_cut_bottom = max(top_cut_bottom, finger + tech.POLY_8 + tech.POLY_2 + tech.LICON_8A)
    top_cut_top = top_cut_bottom + tech.LICON_1

    # mcon ranges along the strips
    source_cuts = spread(strip_low, strip_high, tech.CT_1, tech.CT_2)
    drain_cuts = spread(max(strip_low, source_m1_top + tech.M1_2 + tech.M1_5), strip_high, tech.CT_1, tech.CT_2)
    if not source_cuts or not drain_cuts:
        raise ValueError(f"a finger of {finger / 1000} um leaves no room for an mcon (ct.1)")
    source_strip_top = source_cuts[-1] + tech.CT_1 + tech.M1_5
    drain_m1_bottom = source_strip_top + tech.M1_2 + MARGIN
    # The second drain's strips end under the first drain's bus, so the bus rises until they hold a via1.
    if drain_count > 1:
        drain_m1_bottom = max(drain_m1_bottom, drain_cuts[0] - tech.M1_5 + tech.VIA_1A + 2 * tech.VIA_5A + tech.M1_2)

    return Stack(licons=licons, strip_low=strip_low, strip_high=strip_high, contact_gap=contact_gap,
                 source_li_bottom=source_li_bottom, source_li_top=source_li_top,
                 source_m1_bottom=source_m1_bottom, source_m1_top=source_m1_top,
                 dummy_pad_bottom=source_li_bottom - tech.LICON_8A,
                 gate_m1_bottom=gate_m1_top - BUS, gate_m1_top=gate_m1_top,
                 gate_cut_bottom=gate_cut_top - tech.CT_1, gate_cut_top=gate_cut_top,
                 top_cut_bottom=top_cut_bottom, top_cut_top=top_cut_top, top_poly_top=top_cut_top + tech.LICON_8A,
                 source_cuts=source_cuts, drain_cuts=drain_cuts, source_strip_top=source_strip_top,
                 drain_m1_bottom=drain_m1_bottom)


def finger_diffusions(items, finger):
    """For every gate, the (area nm2, perimeter nm) of its left and right regions, a shared region giving each of its gates an equal part."""
    found = []
    for index, item in enumerate(items):
        if item["kind"] != "gate":
            continue
        sides = []
        for position in (index - 1, index + 1):
            region = items[position]
            width = region["right"] - region["left"]
            shared = sum(1 for other in (position - 1, position + 1)
                         if 0 <= other < len(items) and items[other]["kind"] in ("gate", "dummy"))
            sides.append((region["net"], (width * finger // shared, 2 * (width + finger) // shared)))
        found.append(sides)
    return found


def draw_diffusion(part, items, device, finger, body):
    left, right = items[0]["left"], items[-1]["right"]
    islands = [list(run) for is_break, run in itertools.groupby(items, key=lambda item: item["kind"] == "break") if not is_break]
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
        part.add("nwell", well.enlarged(grow_x // 2, grow_y // 2), body)


def drain_levels(level, drains, at):
    """The met1 top of a drain strip and the bottom of its drain's bus; the second drain's bus is met2 above the first's."""
    first_top = at.drain_m1_bottom + BUS
    if level == 0:
        return first_top, at.drain_m1_bottom
    return at.drain_m1_bottom - tech.M1_2, first_top + tech.M2_2 + MARGIN


def draw_strips(part, regions, source, drains, at, diodes=()):
    """Contacts, li1 and met1 of every source and drain strip, and the via1 column and met2 strap of every drain strip in a row of two drains.

    The two drains' strips carry the same mcons and via1 so that their paths match (MP5).
    """
    shared_vias = len(drains) > 1
    drain_cuts, via_cuts = at.drain_cuts, []
    if shared_vias:
        strip_top = drain_levels(1, drains, at)[0]
        drain_cuts = [cut for cut in at.drain_cuts if cut + tech.CT_1 + tech.M1_5 <= strip_top]
        if not drain_cuts:
            raise ValueError("the second drain's strip leaves no room for an mcon under the first drain's bus (ct.1)")
        via_cuts = spread(drain_cuts[0] - tech.M1_5 + tech.VIA_5A, strip_top - tech.VIA_5A, tech.VIA_1A, tech.VIA_2)
        if not via_cuts:
            raise ValueError("the drain strips leave no room for a via1 under the first drain's bus (via.5a)")

    for region in regions:
        net, contact = region["net"], region["contact"]
        centre = contact + tech.LICON_1 // 2
        for cut in at.licons:
            part.add("licon", box(contact, cut, contact + tech.LICON_1, cut + tech.LICON_1))
        if net == source:
            part.add("li", box(contact, at.source_li_bottom, contact + tech.LICON_1, at.strip_high), net)
            cuts = at.source_cuts
            part.add("met1", box(centre - STRIP_HALF, at.source_m1_bottom, centre + STRIP_HALF, at.source_strip_top), net)
        else:
            part.add("li", box(contact, at.strip_low, contact + tech.LICON_1, at.strip_high), net)
            cuts = drain_cuts
            level = drains.index(net)
            strip_top, bus_bottom = drain_levels(level, drains, at)
            half = VIA_STRIP_HALF if shared_vias else STRIP_HALF
            # A diode's strip reaches past its bus where the top bar's mcon would stand at the bus's edge (m1.4).
            metal_top = strip_top
            if net in diodes and at.top_cut_top + tech.M1_4 > strip_top:
                metal_top = at.top_cut_top + tech.M1_5
            part.add("met1", box(centre - half, cuts[0] - tech.M1_5, centre + half, metal_top), net)
            if shared_vias:
                for cut in via_cuts:
                    part.add("via", box(centre - tech.VIA_1A // 2, cut, centre + tech.VIA_1A // 2, cut + tech.VIA_1A))
                part.add("met2", box(centre - half, via_cuts[0] - tech.M2_5, centre + half, bus_bottom + BUS if level else strip_top), net)
        for cut in cuts:
            part.add("mcon", box(contact, cut, contact + tech.LICON_1, cut + tech.LICON_1))


def strip_span(regions, net, half, at_least):
    """The x span of the met1 strips of net, widened to cover at_least."""
    centres = [region["contact"] + tech.LICON_1 // 2 for region in regions if region["net"] == net]
    return min(centres[0] - half, at_least[0]), max(centres[-1] + half, at_least[1])


def draw_buses(part, regions, source, drains, at, name, straps):
    """The source li1 and met1 buses and one bus a drain, with their pins."""
    source_contacts = [region["contact"] for region in regions if region["net"] == source]
    source_x = (source_contacts[0] - tech.M1_4, source_contacts[-1] + tech.LICON_1 + tech.M1_4)
    part.add("li", box(source_contacts[0], at.source_li_bottom, source_contacts[-1] + tech.LICON_1, at.source_li_top), source)
    for cut in spread(source_contacts[0], source_contacts[-1] + tech.LICON_1, tech.CT_1, tech.CT_2):
        part.add("mcon", box(cut, at.source_li_bottom, cut + tech.CT_1, at.source_li_top))
    source_bus = part.add("met1", box(source_x[0], at.source_m1_bottom, source_x[1], at.source_m1_top), source)

    # The drain buses span the source bus too, so that even one drain strip has room for its vias.
    buses = []
    for level, net in enumerate(drains):
        left, right = strip_span(regions, net, VIA_STRIP_HALF if len(drains) > 1 else STRIP_HALF, source_x)
        bottom = drain_levels(level, drains, at)[1]
        buses.append(part.add("met2" if level else "met1", box(left, bottom, right, bottom + BUS), net))

    # one pin group a terminal, so that a diode-connected device still gets its drain joined to its gate
    part.pin(source, "met1", source_bus, group=f"{name}.s")
    for level, (net, bus) in enumerate(zip(drains, buses)):
        group = f"{name}.d" if len(drains) == 1 else f"{name}.d.{net}"
        part.pin(net, "met2" if level else "met1", bus, group=group)
    if straps:
        if len(drains) > 1:
            raise ValueError("straps double the met1 drain bus in met2, where the second drain's bus lies, so a row of two drains takes none")
        part.pin(source, "met2", via_row(part.add, source_bus, source), group=f"{name}.s")
        part.pin(drains[0], "met2", via_row(part.add, buses[0], drains[0]), group=f"{name}.d")
    return source_x


def draw_dummies(part, dummies, source, at, npc, finger):
    """Dummy gates tied to the source through the source li1 bus."""
    half = tech.LICON_1 // 2 + tech.LICON_8
    pads = []
    for item in dummies:
        centre = middle_on_grid(item["left"], item["right"])
        pad = box(min(item["left"], centre - half), at.dummy_pad_bottom, max(item["right"], centre + half), at.source_li_top + tech.LICON_8A)
        # The pads of two dummies on one region would stand under poly.2 apart, so they become one.
        if pads and pad.left - pads[-1][-1].right < tech.POLY_2:
            pads[-1].append(pad)
        else:
            pads.append([pad])
    firsts = {}
    for run in pads:
        total = run[0]
        for pad in run:
            total += pad
        firsts[run[0].left] = total

    for item in dummies:
        centre = middle_on_grid(item["left"], item["right"])
        part.add("poly", box(item["left"], at.source_li_top + tech.LICON_8A, item["right"], finger + tech.POLY_8), source)
        pad_left = min(item["left"], centre - half)
        if pad_left in firsts:
            part.add("poly", firsts[pad_left], source)
        cut = part.add("licon", box(centre - tech.LICON_1 // 2, at.source_li_bottom, centre + tech.LICON_1 // 2, at.source_li_top))
        npc.append(cut.enlarged(tech.LICON_15, tech.LICON_15))


def draw_gate_bars(part, sides, gates, regions, drains, at, npc, row, name):
    """The gate bars of each gate net, on the side that sides gives it, with pads or joins to a diode's drain strips."""
    pad_left = row[0] - PAD_GAP - PAD
    pad_right = row[1] + PAD_GAP + PAD
    group = {net: f"{name}.g" if len(sides) == 1 else f"{name}.g.{net}" for net in sides}

    def bar(net, cut_bottom):
        owned = gates[net]
        cuts = [middle_on_grid(item["left"], item["right"]) - tech.LICON_1 // 2 for item in owned]
        cut_top = cut_bottom + tech.LICON_1
        part.add("poly", box(min(cuts[0] - tech.LICON_8, owned[0]["left"]), cut_bottom - tech.LICON_8A,
                             max(cuts[-1] + tech.LICON_1 + tech.LICON_8, owned[-1]["right"]), cut_top + tech.LICON_8A), net)
        for cut in cuts:
            part.add("licon", box(cut, cut_bottom, cut + tech.LICON_1, cut_top))
        npc.append(box(cuts[0], cut_bottom, cuts[-1] + tech.LICON_1, cut_top).enlarged(tech.LICON_15, tech.LICON_15))
        return cuts

    for net, side in sides.items():
        diode = net in drains
        middle = (at.top_cut_bottom + at.top_cut_top) // 2
        if side in ("top", "both") and diode:
            # The top bar joins each drain strip above it through an mcon, so the diode closes on metal at every finger.
            cuts = bar(net, at.top_cut_bottom)
            contacts = [region["contact"] for region in regions if region["net"] == net]
            part.add("li", box(min(cuts[0] - tech.LI_5, contacts[0]), at.top_cut_bottom,
                               max(cuts[-1] + tech.LICON_1 + tech.LI_5, contacts[-1] + tech.CT_1), at.top_cut_top), net)
            for contact in contacts:
                part.add("mcon", box(contact, at.top_cut_bottom, contact + tech.CT_1, at.top_cut_top))
        elif side in ("top", "both"):
            bar(net, at.top_cut_bottom)
            pad_cuts = (pad_left + PAD // 2 - tech.CT_1 // 2, pad_right - PAD // 2 - tech.CT_1 // 2)
            part.add("li", box(pad_cuts[0], at.top_cut_bottom, pad_cuts[1] + tech.CT_1, at.top_cut_top), net)
            for cut in pad_cuts:
                part.add("mcon", box(cut, at.top_cut_bottom, cut + tech.CT_1, at.top_cut_top))
                pad = part.add("met1", box(cut + tech.CT_1 // 2 - PAD // 2, middle - PAD // 2, cut + tech.CT_1 // 2 + PAD // 2, middle + PAD // 2), net)
                part.pin(net, "met1", pad, group=group[net], through=side == "both")
        if side in ("bottom", "both"):
            cuts = bar(net, at.gate_cut_bottom)
            part.add("li", box(cuts[0] - tech.LI_5, at.gate_cut_bottom, cuts[-1] + tech.LICON_1 + tech.LI_5, at.gate_cut_top), net)
            for cut in cuts:
                part.add("mcon", box(cut, at.gate_cut_bottom, cut + tech.CT_1, at.gate_cut_top))
            bus = part.add("met1", box(pad_left, at.gate_m1_bottom, pad_right, at.gate_m1_top), net)
            part.pin(net, "met1", bus, group=group[net])
        if side == "both" and not diode:
            top_pad = middle + PAD // 2
            for column in (pad_left, pad_right - PAD):
                part.add("met1", box(column, at.gate_m1_bottom, column + PAD, top_pad), net)


def draw_row(part, device, finger, length, pattern, nets, names, source, drains, sides, dummies, straps):
    """Every shape, pin and netlist line of one row, for a group or a single transistor."""
    body = nets["b"]
    fingers = orient(pattern, nets, source if dummies else None)
    items = columns(row_kinds(fingers, source if dummies else None), length)
    regions = [item for item in items if item["kind"] == "region"]
    gate_items = [item for item in items if item["kind"] == "gate"]
    dummy_items = [item for item in items if item["kind"] == "dummy"]
    row = (items[0]["left"], items[-1]["right"])

    # netlist, one line a finger in the order of the row
    model = f"sky130_fd_pr__{device}"
    counts = dict.fromkeys(pattern, 0)
    for item, sides_of in zip(gate_items, finger_diffusions(items, finger)):
        letter = pattern[item["finger"]]
        terminals = nets[letter]
        drain = next(figure for net, figure in sides_of if net == terminals["d"])
        source_side = next(figure for net, figure in sides_of if net == terminals["s"])
        order = (terminals["d"], terminals["g"], terminals["s"], body)
        part.devices.append(finger_line(f"{names[letter]}_{counts[letter]}", model, order, finger, length, drain, source_side))
        counts[letter] += 1

    # Fingers and dummies under a top bar that they do not own stop at their end cap, so the bar is raised clear of them (MP1).
    top_nets = [net for net, side in sides.items() if side in ("top", "both")]
    owned = {net: [item for item in gate_items if nets[pattern[item["finger"]]]["g"] == net] for net in sides}
    clear_top = False
    for net in top_nets:
        span = (owned[net][0]["left"], owned[net][-1]["right"])
        foreign = [item for item in gate_items + dummy_items if item not in owned[net]]
        clear_top |= any(span[0] < item["left"] < span[1] for item in foreign)
    at = stack(finger, tech.TRANSISTORS[device], clear_top, len(drains))

    draw_diffusion(part, items, device, finger, body)
    diodes = [net for net in top_nets if net in drains]
    draw_strips(part, regions, source, drains, at, diodes)
    draw_buses(part, regions, source, drains, at, part.name, straps)

    npc = []
    for item in gate_items:
        side = sides[nets[pattern[item["finger"]]]["g"]]
        bottom = at.gate_cut_bottom - tech.LICON_8A if side in ("bottom", "both") else -tech.POLY_8
        top = at.top_poly_top if side in ("top", "both") else finger + tech.POLY_8
        part.add("poly", box(item["left"], bottom, item["right"], top), nets[pattern[item["finger"]]]["g"])
    draw_dummies(part, dummy_items, source, at, npc, finger)
    draw_gate_bars(part, sides, owned, regions, drains, at, npc, row, part.name)
    for npc_box in merged_npc(npc):
        part.add("npc", npc_box)

    centres = {}
    for item in gate_items:
        centres.setdefault(pattern[item["finger"]], []).append(middle_on_grid(item["left"], item["right"]))
    return {letter: (len(found), sum(found) / len(found)) for letter, found in centres.items()}


def group(device, finger_w, l, pattern, nets, dummies=True, dummy_net=None, name="M", gate=None, straps=False):
    """One row of fingers finger_w by l (um) where each letter of pattern is a finger of the device it names.

    nets maps each letter to its g, d and s nets, and "b" to the row's body net. Every letter
    is a device named name + letter in the netlist. With one gate net, gate puts its bar on
    top (the default), at the bottom or on both sides. With two, the first letter's gate net
    is on top and the other's at the bottom, and gate must be left out.
    """
    finger, length, source, drains, gate_nets = check_group(device, finger_w, l, pattern, nets, dummy_net)
    if len(gate_nets) == 2 and gate is not None:
        raise ValueError(f"gate = {gate!r}; with two gate nets the first letter's bar is on top and the other's at the bottom")
    if gate is not None and gate not in SIDES:
        raise ValueError(f"gate = {gate!r} must be one of {', '.join(SIDES)}")
    sides = dict(zip(gate_nets, ("top", "bottom"))) if len(gate_nets) == 2 else {gate_nets[0]: gate or "top"}
    # A diode's top bar meets its drain strips on met1, so its drain takes the met1 bus.
    drains.sort(key=lambda net: sides.get(net) not in ("top", "both"))
    names = {letter: f"{name}{letter}" for letter in pattern}
    return draw_group(device, finger, length, pattern, nets, names, source, drains, sides, dummies, straps, name)


def draw_group(device, finger, length, pattern, nets, names, source, drains, sides, dummies, straps, name):
    part = Part(name)
    centroids = draw_row(part, device, finger, length, pattern, nets, names, source, drains, sides, dummies, straps)
    part.facts = {"device": device, "finger_nm": finger, "length_nm": length, "pattern": pattern,
                  "fingers": {letter: count for letter, (count, _) in centroids.items()},
                  "centroids_nm": {letter: centre for letter, (_, centre) in centroids.items()}}
    return part


def transistor(device, w, l, nf, nets, dummies=True, gate="top", name="M", straps=False):
    """A transistor of total width w and length l (um) in nf fingers; nets maps g, d, s, b.

    With straps, met2 doubles the source and drain buses, joined to them by a row of via1.
    """
    finger, length = check_transistor(device, w, l, nf, gate)
    missing = [terminal for terminal in "gdsb" if terminal not in nets]
    if missing:
        raise ValueError(f"nets must name the terminals {', '.join(missing)}")
    if nets["d"] == nets["s"]:
        raise ValueError(f"{name} has drain and source both on {nets['s']}")
    row_nets = {"A": {terminal: nets[terminal] for terminal in "gds"}, "b": nets["b"]}
    part = draw_group(device, finger, length, "A" * nf, row_nets, {"A": name}, nets["s"], [nets["d"]],
                      {nets["g"]: gate}, dummies, straps, name)
    part.facts.update({"w": w, "l": l, "nf": nf})
    return part
