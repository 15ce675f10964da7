"""Common-centroid current mirrors: two interdigitated rows that share their output bus, inside a ring of dummy fingers.

The upper row is drawn flipped, so both rows put their drain buses on the mirror's middle line, where
the met2 buses of B coincide and a met1 block joins the buses of A. The sources face outwards, each
against the source bus of a full row of dummy fingers.
"""

import klayout.db as db

from quickreceiver import tech
from quickreceiver.cell import Part, box
from quickreceiver.mosfet import (BUS, PAD, columns, draw_buses, draw_diffusion, draw_dummies, draw_strips, group,
                                  merged_npc, orient, row_kinds, stack)

# The drain leads of A and B are alike in length and width, A's in met1 to the left and B's in met2 to the right.
LEAD = 2000


def choose_patterns(ratio):
    """The two rows for a ratio of fingers of B to one of A, with even runs only, so every row ends on the source.

    An odd ratio splits B unequally about A and swaps the sides on the second row (1:1 is AABB over
    BBAA, 1:3 BBAABBBB over BBBBAABB). An even ratio puts half of B on each side (1:4 is BBBBAABBBB).
    """
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"ratio = {ratio!r} must be a whole number of fingers of B to one of A, at least 1")
    if ratio % 2:
        upper = "B" * (ratio - 1) + "AA" + "B" * (ratio + 1)
        return upper, upper[::-1]
    row = "B" * ratio + "AA" + "B" * ratio
    return row, row


def check_patterns(patterns, ratio):
    """Refuse rows that are not two strings of A and B of one length with ratio fingers of B to one of A."""
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"ratio = {ratio!r} must be a whole number of fingers of B to one of A, at least 1")
    if not isinstance(patterns, (tuple, list)) or len(patterns) != 2:
        raise ValueError(f"patterns = {patterns!r} must be two rows, upper first")
    for row in patterns:
        if not isinstance(row, str) or not row or set(row) - {"A", "B"}:
            raise ValueError(f"row {row!r} must be a string of the fingers A and B")
    if len(patterns[0]) != len(patterns[1]):
        raise ValueError(f"rows {patterns[0]} and {patterns[1]} differ in length, so the dummy rows cannot close both")
    fingers_a = sum(row.count("A") for row in patterns)
    fingers_b = sum(row.count("B") for row in patterns)
    if not fingers_a or fingers_b != ratio * fingers_a:
        raise ValueError(f"rows {' over '.join(patterns)} hold {fingers_a} fingers of A and {fingers_b} of B, "
                         f"not 1:{ratio}")


def check_centroids(centroids, grid=tech.GRID):
    """Refuse centroids (x, y in nm) of A and B that differ by more than one grid step on either axis."""
    for axis, name in enumerate("xy"):
        apart = abs(centroids["A"][axis] - centroids["B"][axis])
        if apart > grid:
            raise ValueError(f"the centroids of A and B are {apart:g} nm apart in {name}, more than one "
                             f"{grid} nm grid step")


def dummy_row(device, finger, length, template, net, body, name):
    """A row of dummy fingers with the items of template (a row's columns), every strip and gate on net."""
    kinds = []
    for item in template:
        if item["kind"] == "region":
            kinds.append(("region", net))
        elif item["kind"] == "break":
            kinds.append(("break", None))
        else:
            kinds.append(("dummy", net))
    items = columns(kinds, length)
    part = Part(name)
    at = stack(finger, tech.TRANSISTORS[device], False)
    regions = [item for item in items if item["kind"] == "region"]
    draw_diffusion(part, items, device, finger, body)
    draw_strips(part, regions, net, [], at)
    draw_buses(part, regions, net, [], at, name, False)
    npc = []
    draw_dummies(part, [item for item in items if item["kind"] == "dummy"], net, at, npc, finger)
    for npc_box in merged_npc(npc):
        part.add("npc", npc_box)
    return part


def only_pin(part, net, layer):
    found = [pin.box for pin in part.pins if pin.net == net and pin.layer == layer]
    if len(found) != 1:
        raise ValueError(f"{part.name}: expected one {layer} pin of {net}, found {len(found)}")
    return found[0]


def mirror(device, finger_w, l, ratio, nets, patterns=None, name="M"):
    """A current mirror of A (diode connected) and B with ratio fingers of B to one of A, each finger_w by l (um).

    nets maps "da" and "db" to the drains of A and B, "s" to the common source and "b" to the body.
    patterns gives the upper and lower rows instead of the chosen ones.
    """
    if not isinstance(nets, dict) or any(not isinstance(nets.get(key), str) for key in ("da", "db", "s", "b")):
        raise ValueError("nets must map da, db, s and b to nets")
    if patterns is None:
        patterns = choose_patterns(ratio)
    check_patterns(patterns, ratio)
    source = nets["s"]
    row_nets = {"A": {"g": nets["da"], "d": nets["da"], "s": source},
                "B": {"g": nets["da"], "d": nets["db"], "s": source}, "b": nets["b"]}

    rows = [group(device, finger_w, l, pattern, row_nets, name=name) for pattern in patterns]
    finger, length = rows[0].facts["finger_nm"], rows[0].facts["length_nm"]
    templates = [columns(row_kinds(orient(pattern, row_nets, source), source), length) for pattern in patterns]

    # rows, the upper one flipped onto the lower one's output bus
    lower_db = only_pin(rows[1], nets["db"], "met2")
    shift = lower_db.bottom + lower_db.top
    upper = rows[0].transformed(db.Trans(db.Trans.M0, 0, shift))
    lower = rows[1]
    axis = shift // 2

    # dummy rows, source bus to source bus
    top = dummy_row(device, finger, length, templates[0], source, nets["b"], f"{name}_top")
    top_bus = only_pin(top, source, "met1")
    upper_bus = only_pin(upper, source, "met1")
    top = top.transformed(db.Trans(0, upper_bus.top - top_bus.bottom))
    bottom = dummy_row(device, finger, length, templates[1], source, nets["b"], f"{name}_bottom")
    bottom_bus = only_pin(bottom, source, "met1")
    lower_bus = only_pin(lower, source, "met1")
    bottom = bottom.transformed(db.Trans(db.Trans.M0, 0, lower_bus.bottom + bottom_bus.bottom))

    part = Part(name)
    for piece in (top, upper, lower, bottom):
        part.shapes += piece.shapes
    count = {"A": 0, "B": 0}
    for row in rows:
        for device_line in row.devices:
            letter = device_line.name[len(name)]
            device_line.name = f"{name}{letter}_{count[letter]}"
            count[letter] += 1
            part.devices.append(device_line)

    # one n-well over every row, so that no two rows' wells stand closer than nwell.2a
    if device == "pfet_01v8":
        wells = [shape.box for shape in part.shapes if shape.layer == "nwell"]
        total = wells[0]
        for well in wells[1:]:
            total += well
        part.add("nwell", total, nets["b"])

    # A's buses joined under B's
    upper_da, lower_da = only_pin(upper, nets["da"], "met1"), only_pin(lower, nets["da"], "met1")
    block = part.add("met1", box(min(upper_da.left, lower_da.left), lower_da.bottom,
                                 max(upper_da.right, lower_da.right), upper_da.top), nets["da"])
    output = only_pin(lower, nets["db"], "met2")

    # B's bus is widened to A's block, except beside A's met2 straps, so that both carry the rows' current alike
    straps = db.Region()
    for shape in part.shapes:
        if shape.layer == "met2" and shape.net == nets["da"]:
            straps.insert(shape.box.enlarged(tech.M2_2, tech.M2_2))
    plate = db.Region(box(output.left, block.bottom, output.right, block.top)) - straps
    for piece in plate.decompose_trapezoids_to_region().each():
        part.add("met2", piece.bbox(), nets["db"])

    # leads and pins
    half = BUS // 2
    lead_a = part.add("met1", box(block.left - LEAD, axis - half, block.left, axis + half), nets["da"])
    lead_b = part.add("met2", box(output.right, axis - half, output.right + LEAD, axis + half), nets["db"])
    part.pin(nets["da"], "met1", box(lead_a.left, axis - half, lead_a.left + PAD, axis + half), group=f"{name}.da")
    part.pin(nets["db"], "met2", box(lead_b.right - PAD, axis - half, lead_b.right, axis + half), group=f"{name}.db")
    for side, (dummy, active) in {"top": (top, upper), "bottom": (bottom, lower)}.items():
        for piece in (dummy, active):
            part.pin(source, "met1", only_pin(piece, source, "met1"), group=f"{name}.s.{side}")

    # centroids of the drawn gates
    centres = {"A": [], "B": []}
    for row, pattern, middle in ((rows[0], patterns[0], shift - finger / 2), (rows[1], patterns[1], finger / 2)):
        for letter in "AB":
            if letter in pattern:
                fingers, x = row.facts["fingers"][letter], row.facts["centroids_nm"][letter]
                centres[letter].append((fingers, x, middle))
    centroids = {}
    for letter, found in centres.items():
        total = sum(fingers for fingers, _, _ in found)
        centroids[letter] = (sum(fingers * x for fingers, x, _ in found) / total,
                             sum(fingers * y for fingers, _, y in found) / total)
    check_centroids(centroids)

    part.facts = {"device": device, "finger_nm": finger, "length_nm": length, "ratio": ratio, "patterns": tuple(patterns),
                  "fingers": {letter: sum(fingers for fingers, _, _ in found) for letter, found in centres.items()},
                  "centroids_nm": centroids, "leads": {nets["da"]: ("met1", lead_a), nets["db"]: ("met2", lead_b)}}
    return part
