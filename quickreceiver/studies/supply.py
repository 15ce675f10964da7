"""Supply ripple of the box TIA behind a package model, with and without its decoupling array.

python -m quickreceiver.studies.supply --sizes build/sizes.json --out build/supply
"""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from quickreceiver import build, capacitor, extract, spice
from quickreceiver.cells import box_tia

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "supply.sp"
OPERATING = ROOT / "benches" / "op.sp"
CORNER = "tt"
PACKAGE_HENRIES = 1e-9
PACKAGE_OHMS = 1.0
LIGHTS = (0.0, 100e-6)
VARIANTS = (("with", True), ("without", False))
# (printed name, node, frequency in Hz), in the order of the report's columns
POINTS = (("vdd_100mhz_mv", "VDD", 100e6), ("vdd_1ghz_mv", "VDD", 1e9),
          ("out_100mhz_mv", "OUT", 100e6), ("out_1ghz_mv", "OUT", 1e9))
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class StudyError(RuntimeError):
    pass


@dataclass
class Variant:
    name: str
    farads: float
    plates: int
    ripple: dict = field(default_factory=dict)
    current: dict = field(default_factory=dict)


def filled(bench, header, netlist, parameters):
    """The bench with the models and the netlist after its title line, and each named .param set to its value."""
    bench = Path(bench)
    if not bench.is_file():
        raise StudyError(f"bench {bench} is missing")
    lines = bench.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError(f"{bench} does not begin with a title line")

    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".param" and "=" in words[1]:
            name = words[1].split("=")[0]
            if name in parameters:
                if name in found:
                    raise StudyError(f"{bench} sets .param {name} twice")
                lines[index] = f".param {name}={parameters[name]:g}"
                found.add(name)
    missing = sorted(set(parameters) - found)
    if missing:
        raise StudyError(f"{bench} has no line .param NAME=VALUE for {', '.join(missing)}")
    return "\n".join([lines[0], header.rstrip(), f".include {Path(netlist).resolve()}", *lines[1:]]) + "\n"


def printed(output, names, positive=False):
    """{name: number} for each name printed exactly once as 'name = number' in ngspice's output."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", output, re.M)
        if len(lines) != 1:
            raise StudyError(f"ngspice printed {name} {len(lines)} times, not once")
        text = lines[0].strip()
        if not NUMBER.fullmatch(text):
            raise StudyError(f"ngspice printed {name} = {text!r}, which is not a number")
        number = float(text)
        if not math.isfinite(number) or (positive and not number > 0):
            raise StudyError(f"ngspice printed {name} = {text}, which is not a {'positive ' if positive else ''}finite number")
        found[name] = number
    return found


def ripple(bench, header, netlist, iavg, folder):
    """Ripple in mV at each of POINTS, for 1 V of ripple at the source."""
    parameters = {"iavg": iavg, "lpackage": PACKAGE_HENRIES, "rpackage": PACKAGE_OHMS}
    output = spice.run(filled(bench, header, netlist, parameters), folder)
    return printed(output, [name for name, _, _ in POINTS], positive=True)


def supply_current(bench, header, netlist, iavg, folder):
    output = spice.run(filled(bench, header, netlist, {"iavg": iavg}), folder)
    return printed(output, ["idd_ma"])["idd_ma"]


def decoupling(devices):
    """Nominal capacitance (F) and count of the cap_mim_m3_1 plates between VDD and VSS."""
    farads, plates = 0.0, 0
    for device in devices:
        if device.model != capacitor.MODEL or {net.upper() for net in device.nets} != {"VDD", "VSS"}:
            continue
        try:
            width, length = float(device.params["w"]), float(device.params["l"])
        except (KeyError, ValueError):
            raise StudyError(f"plate {device.name} has no readable w and l: {device.params}") from None
        farads += capacitor.unit_farads(width, length)
        plates += 1
    return farads, plates


def decibels(millivolts):
    return 20 * math.log10(millivolts / 1000)


def changes(with_array, without_array):
    """{light: {point: dB}}, the ripple with the array over the ripple without it."""
    return {light: {name: decibels(with_array.ripple[light][name]) - decibels(without_array.ripple[light][name])
                    for name, _, _ in POINTS}
            for light in LIGHTS}


def commit(folder):
    """The short hash of HEAD, marked where the tree holds uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("git is not on PATH, so the report cannot name its commit") from None
    if head.returncode != 0 or status.returncode != 0:
        raise StudyError(f"{folder} is not in a git tree: {(head.stderr + status.stderr).strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def light_name(iavg):
    return "dark" if iavg == 0 else f"{iavg * 1e6:g} uA"


def heading(point):
    _, node, frequency = point
    return f"{node} at {frequency / 1e9:g} GHz" if frequency >= 1e9 else f"{node} at {frequency / 1e6:g} MHz"


def report(variants, made_at):
    by_name = {variant.name: variant for variant in variants}
    lines = ["# Supply ripple of the box TIA", "",
             f"Made at commit {made_at}, on netlists extracted with R and C, at {CORNER} ({spice.corner(CORNER).temp:g} C, "
             f"{spice.corner(CORNER).vdd:g} V). The supply reaches VDD through {PACKAGE_HENRIES * 1e9:g} nH and "
             f"{PACKAGE_OHMS:g} ohm in series and carries 1 V of AC ripple, so each figure is the ripple for 1 V at the source.",
             "", "| array | light | " + " | ".join(heading(point) for point in POINTS) + " |",
             "|---|---|" + "---|" * len(POINTS)]
    for variant in variants:
        for light in LIGHTS:
            cells = [f"{variant.ripple[light][name]:.2f} mV ({decibels(variant.ripple[light][name]):.2f} dB)"
                     for name, _, _ in POINTS]
            lines.append(f"| {variant.name} | {light_name(light)} | " + " | ".join(cells) + " |")

    lines += ["", "| array | decoupling | plates | " + " | ".join(f"supply current, {light_name(light)}" for light in LIGHTS) + " |",
              "|---|---|---|" + "---|" * len(LIGHTS)]
    for variant in variants:
        currents = " | ".join(f"{variant.current[light]:.3f} mA" for light in LIGHTS)
        lines.append(f"| {variant.name} | {variant.farads * 1e12:.2f} pF | {variant.plates} | {currents} |")

    if "with" in by_name and "without" in by_name:
        delta = changes(by_name["with"], by_name["without"])
        lines += ["", "Ripple with the array over the ripple without it (a negative figure means the array lowers it):", "",
                  "| light | " + " | ".join(heading(point) for point in POINTS) + " |", "|---|" + "---|" * len(POINTS)]
        for light in LIGHTS:
            lines.append(f"| {light_name(light)} | " + " | ".join(f"{delta[light][name]:+.2f} dB" for name, _, _ in POINTS) + " |")
        if by_name["with"].plates == 0:
            lines += ["", "The block drawn with the array holds no cap_mim_m3_1 plate between VDD and VSS, "
                          "so the two variants are the same layout."]
    lines += ["", "The decoupling is the kit's nominal capacitance of the drawn plates. "
                  "The supply current is that of the op bench on the same netlist."]
    return "\n".join(lines) + "\n"


def study(sizes_path, out, bench=BENCH, operating=OPERATING):
    sizes = build.read_sizes(sizes_path)
    header = spice.header(spice.corner(CORNER))
    out = Path(out)
    variants = []
    for name, flag in VARIANTS:
        cell = box_tia.build(sizes, decoupling=flag)
        farads, plates = decoupling(cell.devices())
        folder = out / name
        netlist = extract.extract([cell], folder, "rc")[cell.name]
        variant = Variant(name, farads, plates)
        for light in LIGHTS:
            tag = light_name(light).replace(" ", "")
            print(f"supply: {name} the array, {light_name(light)}", file=sys.stderr)
            variant.ripple[light] = ripple(bench, header, netlist, light, folder / "runs" / f"ripple_{tag}")
            variant.current[light] = supply_current(operating, header, netlist, light, folder / "runs" / f"op_{tag}")
        variants.append(variant)
    return variants


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.studies.supply",
                                     description="Supply ripple of the box TIA behind a package model, with and without its decoupling array")
    parser.add_argument("--sizes", required=True, help="sizes JSON from quickreceiver.sizing")
    parser.add_argument("--out", required=True, help="folder for the drawn and extracted variants and their runs")
    arguments = parser.parse_args(argv)
    try:
        made_at = commit(ROOT)
        variants = study(arguments.sizes, arguments.out)
    except (StudyError, build.SizesError, extract.ExtractError, spice.SimulationError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(report(variants, made_at), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
