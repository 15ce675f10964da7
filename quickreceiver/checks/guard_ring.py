"""Layout check that every transistor lies inside a closed tap ring of its own kind, tied to its supply.

A device is inside a ring when its whole diffusion lies in a hole of one merged tap polygon. A ring that holds
only part of a device's diffusion, or whose bar crosses it, is reported as open, like a ring with a gap.
"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from quickreceiver import tech
from quickreceiver.checks import CheckError, read, region

MISSING = "guard ring missing"
OPEN = "guard ring open"
WRONG = "guard ring of the wrong kind"

# The ring each kind of device needs, and its supply. A pfet's n+ ring must also tap the pfet's own n-well.
NEEDS = {"nfet": ("p+", "VSS"), "pfet": ("n+", "VDD")}
# layers that tie a ring to its label, from the tap up
STACK = ("tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
LABELS = {"li": "li_label", "met1": "met1_label", "met2": "met2_label"}


@dataclass
class Device:
    name: str
    kind: str
    diffusion: db.Region


@dataclass
class Ring:
    polygon: db.Polygon
    kind: str
    labels: frozenset
    wells: frozenset


def diffusion_by_part(layout, top):
    """Diffusion of each placed part, keyed by its cell and placement; the top cell's own under None."""
    index = layout.find_layer(*tech.layer("diff"))
    parts = {}
    if index is None:
        return parts
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            path = iterator.path()
            key = None
            if path:
                element = path[0]
                key = (layout.cell(element.cell_inst().cell_index).name, str(element.specific_cplx_trans()))
            parts.setdefault(key, db.Region()).insert(shape.polygon.transformed(iterator.trans()))
        iterator.next()
    return parts


def part_name(top, cell_name):
    prefix = f"{top.name}_"
    return cell_name[len(prefix):] if cell_name.startswith(prefix) else cell_name


def kind_of(island, layers):
    """nfet or pfet by the implant over the diffusion, or None where neither covers it."""
    under_n = (island - layers["nsdm"]).is_empty()
    under_p = (island - layers["psdm"]).is_empty()
    # Where a ring's implant also covers the diffusion, the well decides.
    if under_n and under_p:
        return "pfet" if (island - layers["nwell"]).is_empty() else "nfet"
    if under_n:
        return "nfet"
    if under_p:
        return "pfet"
    return None


def devices(layout, top, layers):
    found = []
    for key, diffusion in diffusion_by_part(layout, top).items():
        islands = diffusion.merged()
        gated = islands.overlapping(islands & layers["poly"])
        if key is None:
            # Diffusion drawn in the top cell has no part to name it, so each island is a device.
            groups = [("", db.Region(island)) for island in gated.each()]
        else:
            groups = [(part_name(top, key[0]), gated)]
        for name, group in groups:
            kinds = {}
            for island in group.each():
                kinds.setdefault(kind_of(db.Region(island), layers), db.Region()).insert(island)
            found += [Device(name, kind, found_region) for kind, found_region in kinds.items()]
    return found


def well_indexes(shapes, wells):
    return frozenset(index for index, well in enumerate(wells) if not shapes.overlapping(db.Region(well)).is_empty())


def net_labels(layout, top):
    """Label strings on the net of each tap shape, as (tap region of the net, labels) pairs."""
    flat = layout.dup()
    flat_top = flat.cell(top.name)
    flat_top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    conductors = {key: extractor.make_layer(flat.layer(*tech.layer(key)), key) for key in STACK}
    # A via3 on a MIM plate joins met4 to the plate, not to the met3 under the dielectric.
    plates = extractor.make_layer(flat.layer(*tech.layer("capm")), "capm")
    conductors["via3"] = conductors["via3"] - plates
    extractor.register(conductors["via3"], "via3_off_plates")
    for key in STACK:
        extractor.connect(conductors[key])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(conductors[lower], conductors[upper])
    extractor.extract_netlist()

    labels = {}
    for metal, label_key in LABELS.items():
        index = flat.find_layer(*tech.layer(label_key))
        if index is None:
            continue
        iterator = flat_top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                net = extractor.probe_net(conductors[metal], db.Point(text.x, text.y))
                if net is not None:
                    labels.setdefault(net.cluster_id, [net, set()])[1].add(text.string)
            iterator.next()
    return [(extractor.shapes_of_net(net, conductors["tap"], True), strings) for net, strings in labels.values()]


def rings(layout, top, layers):
    wells = list(layers["nwell"].each())
    tapped = net_labels(layout, top)
    found = []
    for polygon in layers["tap"].each():
        if polygon.holes() == 0:
            continue
        shapes = db.Region(polygon)
        kind = None
        if (shapes - layers["psdm"]).is_empty() and shapes.overlapping(layers["nwell"]).is_empty():
            kind = "p+"
        elif (shapes - layers["nsdm"]).is_empty() and (shapes - layers["nwell"]).is_empty():
            kind = "n+"
        labels = set()
        for tap, strings in tapped:
            if not tap.overlapping(shapes).is_empty():
                labels |= strings
        found.append(Ring(polygon, kind, frozenset(labels), well_indexes(shapes, wells)))
    return found


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def judge(device, rings_found, layers):
    """The verdict on one device, and whether it passes."""
    if device.kind is None:
        return "diffusion under neither nsdm nor psdm", False

    holders = []
    partial = False
    for ring in rings_found:
        for hole in holes(ring.polygon):
            inside = db.Region(hole)
            if (device.diffusion - inside).is_empty():
                holders.append((hole.area(), ring))
            elif not device.diffusion.overlapping(inside).is_empty():
                partial = True
    if not holders:
        if partial:
            return f"{OPEN} (a closed ring holds only part of its diffusion)", False
        around = db.Region([polygon.bbox() for polygon in layers["tap"].each()])
        if not device.diffusion.overlapping(around).is_empty():
            return f"{OPEN} (the tap around it does not close)", False
        return MISSING, False

    # The innermost ring is the one that guards the device.
    ring = min(holders, key=lambda holder: holder[0])[1]
    wanted, supply = NEEDS[device.kind]
    if ring.kind != wanted:
        return f"{WRONG} ({ring.kind or 'mixed tap'} ring around the {device.kind})", False
    if ring.labels != {supply}:
        on = " and ".join(sorted(ring.labels)) or "no labelled net"
        return f"{WRONG} ({ring.kind} ring on {on}, not {supply})", False
    wells = well_indexes(device.diffusion, list(layers["nwell"].each()))
    if device.kind == "nfet" and wells:
        return "nfet diffusion in an n-well", False
    if device.kind == "pfet" and not (device.diffusion - layers["nwell"]).is_empty():
        return "pfet diffusion outside an n-well", False
    if device.kind == "pfet" and wells != ring.wells:
        return f"{WRONG} (n+ ring in another n-well)", False
    return f"{ring.kind} ring on {supply}", True


def check(path):
    """Lines of the report for one GDS, and the count of devices and of those that fail."""
    layout, top = read(path)
    layers = {key: region(layout, top, key) for key in ("diff", "poly", "tap", "nsdm", "psdm", "nwell")}
    found = devices(layout, top, layers)
    if not found:
        raise CheckError(f"{path}: no transistor (poly over diffusion) in {top.name}")
    rings_found = rings(layout, top, layers)

    lines = []
    failed = 0
    found.sort(key=lambda device: (device.name, device.diffusion.bbox().left, device.diffusion.bbox().bottom))
    for device in found:
        verdict, passed = judge(device, rings_found, layers)
        failed += not passed
        centre = device.diffusion.bbox().center()
        label = " ".join(part for part in (top.name, device.name, device.kind or "transistor") if part)
        lines.append(f"{label} at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}): {verdict}")
    return lines, len(found), failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.checks.guard_ring", description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    options = parser.parse_args(argv)

    try:
        tech.kit_layers()
    except tech.TechError as error:
        print(f"error: {error}")
        print("guard ring check failed")
        return 1

    total = failed = unread = 0
    for path in options.gds:
        try:
            lines, count, failing = check(path)
        except CheckError as error:
            print(error)
            unread += 1
            continue
        print("\n".join(lines))
        total += count
        failed += failing

    if failed or unread:
        print(f"guard ring check failed: {failed} of {total} devices failed, {unread} of {len(options.gds)} GDS files could not be checked")
        return 1
    print(f"guard ring check passed: {total} devices in {len(options.gds)} GDS files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
