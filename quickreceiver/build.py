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
    "Mc": {"device": "pfet_01v8", "w": float, "l": float, "nf": int},
    "M1": {"device": "nfet_01v8", "w": float, "l": float, "nf": int},
    "Rg": {"device": "res_high_po", "ohms": float, "w": float, "segments": int},
    "Cz": {"device": "cap_mim_m3_1", "w": float, "l": float},
}
# The compensation stage comes whole or not at all. Without it the box TIA is drawn as the main loop alone,
# which is what the sizing simulates.
COMPENSATION = ("Mc", "M1", "Rg", "Cz")
# what the sizing writes beside the devices
EXTRA = {"generator", "figures", "single"}
# tia_single, the plain reference, is an inverter with Rf and, only where the sizing chose one, a diode load
SINGLE = {"Ma": "nfet_01v8", "Mb": "pfet_01v8", "Rf": "res_high_po"}
SINGLE_LOAD = {"Mdn": "nfet_01v8", "Mdp": "pfet_01v8"}
CELLS = {"box_tia": box_tia.build, "tia_single": lambda sizes: box_tia.build(sizes["single"], name="tia_single")}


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
    given = [device for device in COMPENSATION if device in sizes]
    for device in FIELDS:
        if device in COMPENSATION and not given:
            continue
        entry = sizes.get(device)
        if not isinstance(entry, dict):
            beside = f", which the compensation stage needs beside {', '.join(given)}" if device in COMPENSATION else ""
            raise SizesError(f"sizes file {path} has no entry for {device}{beside}")
        check_fields(path, device, entry)
    if "single" in sizes:
        read_single(path, sizes["single"])
    return sizes


def check_fields(path, device, entry, prefix=""):
    for field, kind in FIELDS[device].items():
        value = entry.get(field)
        if isinstance(kind, str):
            if value != kind:
                raise SizesError(f"sizes file {path}: {prefix}{device}.{field} must be {kind!r}, not {value!r}")
            continue
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
            entry[field] = value
        if not isinstance(value, kind) or isinstance(value, bool):
            raise SizesError(f"sizes file {path}: {prefix}{device}.{field} must be a {kind.__name__}, not {value!r}")


def read_single(path, single):
    if not isinstance(single, dict):
        raise SizesError(f"sizes file {path}: single must be a JSON object")
    unknown = sorted(set(single) - set(SINGLE) - set(SINGLE_LOAD))
    if unknown:
        raise SizesError(f"sizes file {path}: single names {', '.join(unknown)}, which tia_single does not draw")
    wanted = {**SINGLE, **{device: kind for device, kind in SINGLE_LOAD.items() if device in single}}
    for device, kind in wanted.items():
        if not isinstance(single.get(device), dict):
            raise SizesError(f"sizes file {path}: single has no entry for {device}")
        check_fields(path, device, single[device], "single.")
        if single[device]["device"] != kind:
            raise SizesError(f"sizes file {path}: single.{device}.device must be {kind!r}, not {single[device]['device']!r}")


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
    if "tia_single" in options.cells and "single" not in sizes:
        print(f"error: sizes file {options.sizes} has no entry single, which tia_single is drawn from", file=sys.stderr)
        return 2
    for name in options.cells:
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
