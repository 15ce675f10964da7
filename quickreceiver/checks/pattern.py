"""Layout check that each row of fingers in a written GDS holds the declared pattern.

Every gate (poly over diffusion) is traced through diffusion, contacts and metal to the labelled
pins, which gives its gate net and the nets of the diffusion on both sides. A finger whose gate and
both sides are on one net is a dummy and is skipped. Every other finger must be exactly one declared
device, and the letters of each row, read left to right and rows from the bottom up, must equal the
declared rows.
"""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from quickreceiver import tech
from quickreceiver.checks import CheckError, read, region

# conducting layers and the cuts between them, from the diffusion up
CUTS = (("licon", ("poly", "sd", "tap"), "li"), ("mcon", ("li",), "met1"), ("via", ("met1",), "met2"))
LABELS = {"li": "li_label", "met1": "met1_label", "met2": "met2_label"}


def declared(path):
    """Devices {letter: {g, d, s}} and rows, bottom first, of a declaration file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: declaration missing")
    try:
        text = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{path}: unreadable declaration ({error})") from None
    devices, rows = text.get("devices") if isinstance(text, dict) else None, text.get("rows") if isinstance(text, dict) else None
    if not isinstance(devices, dict) or not devices:
        raise CheckError(f"{path}: no devices declared")
    for letter, nets in devices.items():
        if len(letter) != 1 or not letter.isupper() or not isinstance(nets, dict) or any(not isinstance(nets.get(key), str) for key in "gds"):
            raise CheckError(f"{path}: device {letter!r} must be one upper-case letter with g, d and s nets")
    if not isinstance(rows, list) or not rows or any(not isinstance(row, str) or not row for row in rows):
        raise CheckError(f"{path}: rows must be a list of patterns")
    unknown = sorted({letter for row in rows for letter in row} - set(devices))
    if unknown:
        raise CheckError(f"{path}: rows name {', '.join(unknown)}, which no device declares")
    seen = {}
    for letter, nets in devices.items():
        key = (nets["g"], frozenset((nets["d"], nets["s"])))
        if key in seen:
            raise CheckError(f"{path}: {seen[key]} and {letter} are on the same nets, so their fingers cannot be told apart")
        seen[key] = letter
    return devices, rows


def traced(layout, top):
    """The extracted connectivity of top, with the regions of gates and of source and drain diffusion."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for key in ("poly", "diff", "tap", "licon", "li", "mcon", "met1", "via", "met2"):
        index = layout.find_layer(*tech.layer(key))
        layers[key] = extractor.make_layer(index, key) if index is not None else extractor.make_layer(key)
    layers["sd"] = layers["diff"] - layers["poly"]
    extractor.register(layers["sd"], "sd")
    for key in ("poly", "sd", "tap", "li", "met1", "met2", "licon", "mcon", "via"):
        extractor.connect(layers[key])
    for cut, below, above in CUTS:
        for layer in below:
            extractor.connect(layers[layer], layers[cut])
        extractor.connect(layers[cut], layers[above])
    for metal, label in LABELS.items():
        index = layout.find_layer(*tech.layer(label))
        if index is not None:
            extractor.connect(layers[metal], extractor.make_text_layer(index, label))
    extractor.extract_netlist()
    return extractor, layers, region(layout, top, "poly") & region(layout, top, "diff")


def name_at(extractor, layer, point):
    net = extractor.probe_net(layer, point)
    if net is None:
        return None
    return net.name or None


def fingers(layout, top):
    """Every gate as (box, gate net, left net, right net), nets None where no label names them."""
    extractor, layers, gates = traced(layout, top)
    found = []
    for polygon in gates.each():
        gate = polygon.bbox()
        middle = (gate.bottom + gate.top) // 2
        found.append((gate,
                      name_at(extractor, layers["poly"], db.Point(gate.center().x, middle)),
                      name_at(extractor, layers["sd"], db.Point(gate.left - 1, middle)),
                      name_at(extractor, layers["sd"], db.Point(gate.right + 1, middle))))
    return found


def rows_of(found):
    """Fingers grouped into rows of overlapping height, bottom row first, each left to right."""
    rows = []
    for finger in sorted(found, key=lambda item: (item[0].bottom, item[0].left)):
        gate = finger[0]
        for row in rows:
            if gate.bottom < row[0][0].top and row[0][0].bottom < gate.top:
                row.append(finger)
                break
        else:
            rows.append([finger])
    return [sorted(row, key=lambda item: item[0].left) for row in rows]


def letter_of(finger, devices):
    _, gate, left, right = finger
    for letter, nets in devices.items():
        if nets["g"] == gate and {nets["d"], nets["s"]} == {left, right}:
            return letter
    return None


def check(path, expect):
    """Lines to print for one GDS and the number of faults found in it."""
    devices, expected = declared(expect)
    layout, top = read(path)
    dbu = layout.dbu
    lines, faults = [], 0
    rows = []
    for row in rows_of(fingers(layout, top)):
        active = [finger for finger in row if not (finger[1] is not None and finger[1] == finger[2] == finger[3])]
        if active:
            rows.append(active)
    if not rows:
        return [f"{top.name}: no finger found that is not a dummy"], 1

    for number, row in enumerate(rows, 1):
        letters = []
        for finger in row:
            letter = letter_of(finger, devices)
            letters.append(letter or "?")
            if letter is None:
                gate, nets = finger[0], tuple(net or "no pin" for net in finger[1:])
                lines.append(f"{top.name} row {number}: the finger at x = {gate.center().x * dbu:.3f} um has gate {nets[0]} "
                             f"and diffusion {nets[1]} and {nets[2]}, which is no declared device")
                faults += 1
        pattern = "".join(letters)
        want = expected[number - 1] if number <= len(expected) else ""
        lines.append(f"{top.name} row {number} at y = {row[0][0].bottom * dbu:.3f} um: {pattern} (declared {want or 'nothing'})")
        for position, (drawn, wanted) in enumerate(zip(pattern, want), 1):
            if drawn != wanted and drawn != "?":
                lines.append(f"{top.name} row {number}, position {position}: drawn {drawn}, declared {wanted}")
                faults += 1
        if len(pattern) != len(want):
            lines.append(f"{top.name} row {number}: {len(pattern)} fingers drawn, {len(want)} declared")
            faults += 1
    for number in range(len(rows) + 1, len(expected) + 1):
        lines.append(f"{top.name} row {number}: declared {expected[number - 1]}, but no such row is drawn")
        faults += 1
    return lines, faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.checks.pattern", description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="the GDS file, with one top cell")
    parser.add_argument("--expect", required=True, help="the declaration that the build wrote beside it (JSON)")
    options = parser.parse_args(argv)

    try:
        tech.kit_layers()
        lines, faults = check(options.gds, options.expect)
    except (tech.TechError, CheckError) as error:
        print(f"error: {error}")
        print("pattern check failed")
        return 1
    print("\n".join(lines))
    if faults:
        print(f"pattern check failed: {faults} faults in {options.gds}")
        return 1
    print(f"pattern check passed: {options.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
