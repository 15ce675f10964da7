"""Write every cell's GDS and SPICE netlist from the sizes that quickreceiver.sizing wrote."""

import argparse
import json
import sys
import time
from pathlib import Path

from quickreceiver.cells import box_tia

GENERATOR = "quickreceiver.sizing"
FIELDS = {
    "Ma": {"device": str, "w": float, "l": float, "nf": int},
    "Mb": {"device": str, "w": float, "l": float, "nf": int},
    "Mdn": {"device": str, "w": float, "l": float, "nf": int},
    "Mdp": {"device": str, "w": float, "l": float, "nf": int},
    "Rf": {"device": str, "ohms": float, "w": float, "segments": int},
}
# what the sizing writes beside the devices
EXTRA = {"generator", "figures"}
CELLS = {"box_tia": box_tia.build}


class SizesError(ValueError):
    pass


def read_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"sizes file {path} is missing; quickreceiver.sizing writes it")
    try:
        sizes = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"sizes file {path} is not JSON: {error}") from None
    if not isinstance(sizes, dict):
        raise SizesError(f"sizes file {path} must hold one JSON object")
    if sizes.get("generator") != GENERATOR:
        raise SizesError(f"sizes file {path} was not written by {GENERATOR} (generator = {sizes.get('generator')!r})")
    unknown = sorted(set(sizes) - set(FIELDS) - EXTRA)
    if unknown:
        raise SizesError(f"sizes file {path} names {', '.join(unknown)}, which no cell draws")
    for device, fields in FIELDS.items():
        entry = sizes.get(device)
        if not isinstance(entry, dict):
            raise SizesError(f"sizes file {path} has no entry for {device}")
        for field, kind in fields.items():
            value = entry.get(field)
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
                entry[field] = value
            if not isinstance(value, kind) or isinstance(value, bool):
                raise SizesError(f"sizes file {path}: {device}.{field} must be a {kind.__name__}, not {value!r}")
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.build", description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", required=True, help="sizes JSON from quickreceiver.sizing")
    parser.add_argument("--out", required=True, help="build folder; gds/ and spice/ are written inside")
    parser.add_argument("--cells", nargs="*", default=sorted(CELLS), help="cells to build (default: all)")
    options = parser.parse_args(argv)

    try:
        sizes = read_sizes(options.sizes)
    except SizesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name in options.cells:
        if name not in CELLS:
            print(f"error: no cell {name!r} (cells: {', '.join(sorted(CELLS))})", file=sys.stderr)
            return 2
        start = time.monotonic()
        try:
            cell = CELLS[name](sizes)
            gds, spice = cell.write(options.out)
        except (ValueError, RuntimeError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {gds} and {spice} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
