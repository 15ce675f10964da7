"""Closed tap rings: p+ on the substrate and n+ in an n-well, contacted all round to met1."""

from quickreceiver import tech
from quickreceiver.cell import Part, box, spread

TAP = tech.LICON_1 + 2 * tech.LICON_7
KINDS = {"p": "psdm", "n": "nsdm"}


def sides(inside, width):
    """Four bars around inside, the top and bottom ones taking the corners."""
    left, bottom, right, top = inside.left, inside.bottom, inside.right, inside.top
    return {
        "bottom": box(left - width, bottom - width, right + width, bottom),
        "top": box(left - width, top, right + width, top + width),
        "left": box(left - width, bottom, left, top),
        "right": box(right, bottom, right + width, top),
    }


def guard_ring(kind, inside, net, name="ring"):
    """A ring of kind "p" or "n" whose tap wraps the box inside (nm)."""
    if kind not in KINDS:
        raise ValueError(f"kind = {kind!r} must be p (substrate tap) or n (n-well tap)")
    for value in (inside.left, inside.bottom, inside.right, inside.top):
        if value % tech.GRID:
            raise ValueError(f"inside = {inside} is off the {tech.GRID} nm manufacturing grid (x.1b)")
    if min(inside.width(), inside.height()) < 2 * tech.LICON_1 + tech.LICON_2:
        raise ValueError(f"inside = {inside} is too small to hold contacts on every side (licon.2)")

    part = Part(name)
    part.facts = {"kind": kind, "inside": inside}
    bars = sides(inside, TAP)
    for layer in ("tap", "li", "met1"):
        for bar in bars.values():
            part.add(layer, bar, net if layer != "tap" else None)
    implant = KINDS[kind]
    enclosure = tech.PSD_5B if kind == "p" else tech.NSD_5B
    for bar in sides(inside.enlarged(-enclosure, -enclosure), TAP + 2 * enclosure).values():
        part.add(implant, bar)
    if kind == "n":
        outer = inside.enlarged(TAP + tech.DIFFTAP_10, TAP + tech.DIFFTAP_10)
        part.add("nwell", outer, net)

    # contacts: licon and mcon rows along each bar
    for side, bar in bars.items():
        along_x = side in ("bottom", "top")
        for layer, size, space in (("licon", tech.LICON_1, tech.LICON_2), ("mcon", tech.CT_1, tech.CT_2)):
            inset = (TAP - size) // 2
            if along_x:
                for cut in spread(bar.left + inset, bar.right - inset, size, space):
                    part.add(layer, box(cut, bar.bottom + inset, cut + size, bar.bottom + inset + size))
            else:
                # Side rows keep their spacing to the corner cuts of the top and bottom rows.
                for cut in spread(bar.bottom - inset + space, bar.top + inset - space, size, space):
                    part.add(layer, box(bar.left + inset, cut, bar.left + inset + size, cut + size))

    for bar in bars.values():
        part.pin(net, "met1", bar, f"{name}.{net}")
    return part
