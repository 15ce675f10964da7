"""MIM plates whose outline runs through a shape of a lower layer (capm.10), a rule that the kit's DRC decks leave out.

python -m quickreceiver.checks.mim CELL.gds [CELL.gds ...]
"""

import argparse
import sys

import klayout.db as db

from quickreceiver.checks import CheckError, read, region

# capm must not straddle these
LOWER = ("nwell", "diff", "tap", "poly", "li", "met1")


def um(box):
    return f"({box.left / 1000:g}, {box.bottom / 1000:g}; {box.right / 1000:g}, {box.top / 1000:g})"


def straddles(path):
    """The cell's name, its plate count, and (plate, layer, shape) for every plate that straddles a lower shape."""
    layout, top = read(path)
    plates = region(layout, top, "capm")
    if plates.is_empty():
        raise CheckError(f"{path}: {top.name} holds no MIM plate")
    found = []
    for key in LOWER:
        shapes = region(layout, top, key)
        for plate in plates.each():
            over = db.Region(plate)
            for shape in shapes.overlapping(over).each():
                under = db.Region(shape)
                if not (over - under).is_empty() and not (under - over).is_empty():
                    found.append((plate.bbox(), key, shape.bbox()))
    return top.name, plates.count(), found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.checks.mim")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    failed = False
    for path in arguments.gds:
        try:
            name, count, found = straddles(path)
        except CheckError as error:
            print(f"error: {error}")
            failed = True
            continue
        for plate, key, shape in found:
            print(f"{name}: plate at {um(plate)} straddles {key} at {um(shape)} (capm.10)")
        print(f"{name}: {count} plates, {len(found)} straddling")
        failed |= bool(found)
    print("MIM plates: failed" if failed else "MIM plates: clear of every lower layer")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
