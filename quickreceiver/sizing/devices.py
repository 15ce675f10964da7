"""Figures of one finger pair of each device and of the Rf segment, from ngspice sweeps at every corner.

The current and its slopes come from the drawn finger pair, extracted with its wiring resistance by
signoff extract, so contacts, strips and buses are in them. The capacitances come from the kit's
device at the same bias, because the extracted pair carries its own wiring capacitance only as
lumped elements that the sweep cannot take apart.
"""

import bisect
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from quickreceiver import netlist, spice
from quickreceiver.cells.pair import pair, pair_name
from quickreceiver.extract import ExtractError, extract
from quickreceiver.spice import CORNERS, Corner, SimulationError

LENGTHS = (0.15, 0.18, 0.2, 0.25, 0.3)
FINGER = 2.5
RF_WIDTH = 1.41
SWEEP = (0.3, 1.5, 0.005)
# Drawn length of a contacted source or drain strip, for the device areas of the sweeps
DIFFUSION = 0.29
# Step of the gate and drain either side of the sweep voltage, for the slopes of the drawn pair's current
STEP = 0.005
KINDS = (("nfet", "n"), ("pfet", "p"))
OFFSETS = {"c": ("v", "v"), "gp": ("v", "vp"), "gm": ("v", "vm"), "dp": ("vp", "v"), "dm": ("vm", "v")}


def resistor_model(width):
    return netlist.resistor_model(round(width * 1000))


def diffusion_geometry(width, nf):
    """ad, as, pd, ps of a multi-finger device with sources outside, as drawn."""
    finger = width / nf
    drains = nf // 2 + nf % 2
    sources = nf + 1 - drains
    area = finger * DIFFUSION
    perimeter = 2 * (finger + DIFFUSION)
    return drains * area, sources * area, drains * perimeter, sources * perimeter


def device_line(name, drain, gate, source, body, model, width, length, nf):
    ad, as_, pd, ps = diffusion_geometry(width, nf)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l={length:g} nf={nf} "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")


@dataclass
class Table:
    """Figures of one finger pair against V, the gate and the drain voltage, which are equal at the trip point."""
    volts: list
    nfet: dict
    pfet: dict

    def at(self, kind, name, volts):
        column = getattr(self, kind)[name]
        index = min(max(bisect.bisect_left(self.volts, volts), 1), len(self.volts) - 1)
        low, high = self.volts[index - 1], self.volts[index]
        return column[index - 1] + (volts - low) / (high - low) * (column[index] - column[index - 1])


@dataclass
class CornerData:
    corner: Corner
    tables: dict
    resistor: tuple  # one segment's ohms = resistor[0] + resistor[1] * l

    trips: dict = field(default_factory=dict)

    def segment_ohms(self, length):
        return self.resistor[0] + self.resistor[1] * length

    def trip(self, length, units_n, units_p):
        key = (length, units_n, units_p)
        if key not in self.trips:
            self.trips[key] = trip_point(self.tables[length], units_n, units_p)
        return self.trips[key]


PARAMETERS = ("cgs", "cgb", "cgso", "cgdo", "cgbo", "capbd", "cdb")


def draw_pairs(folder, lengths=LENGTHS):
    """The drawn finger pair of each kind and length, extracted with R and C: {(kind, length): netlist path}."""
    wanted = [(kind, length) for kind, _letter in KINDS for length in lengths]
    cells = [pair(f"{kind}_01v8", FINGER, length) for kind, length in wanted]
    try:
        found = extract(cells, folder, parasitics="rc")
    except ExtractError as error:
        raise SimulationError(str(error)) from None
    return {(kind, length): found[pair_name(f"{kind}_01v8", length)] for kind, length in wanted}


def sweep_deck(entry, lengths, pairs):
    unit = 2 * FINGER
    start, stop, step = SWEEP
    lines = [f"* device sweep at {entry.name}", spice.header(entry).rstrip(),
             # tight tolerances, because the slopes are differences of currents 10 mV apart
             ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
             "Vsweep v 0 0.9", f"Vplus vp v {STEP:g}", f"Vminus vm v {-STEP:g}", "Vsupply vdd 0 {vdd}"]
    lines += [f".include {path}" for path in sorted({str(path) for path in pairs.values()})]
    saves, sources = [], []
    for index, length in enumerate(lengths):
        lines.append(device_line(f"N{index}", "v", "v", "0", "0", "nfet_01v8", unit, length, 2))
        lines.append(device_line(f"P{index}", "v", "v", "vdd", "vdd", "pfet_01v8", unit, length, 2))
        for kind, letter in KINDS:
            saves += [f"@m.x{letter}{index}.msky130_fd_pr__{kind}_01v8[{name}]" for name in PARAMETERS]
            name = pair_name(f"{kind}_01v8", length)
            for tag, (drain, gate) in OFFSETS.items():
                source = f"s{letter}{index}{tag}"
                lines.append(f"V{source} {source} 0 0" if kind == "nfet" else f"V{source} vdd {source} 0")
                lines.append(f"X{letter}{index}{tag} {drain} {gate} {source} {name}")
                sources.append(f"v{source}")
    for tag in ("2", "8"):
        lines += [f"Vr{tag} r{tag} 0 1", f"XR{tag} r{tag} 0 0 {resistor_model(RF_WIDTH)} l={tag}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              *[f"let segment{tag} = -1/i(vr{tag})" for tag in ("2", "8")], "print segment2", "print segment8",
              "save " + " ".join(saves + [f"{source}#branch" for source in sources]),
              f"dc Vsweep {start} {stop} {step}", "wrdata sweep.txt " + " ".join(saves + [f"i({source})" for source in sources]),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saves + [f"i({source})" for source in sources]


def read_columns(path, count):
    """The columns of a wrdata file with one scale and count vectors; a short, ragged or unparsable file fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"simulation output missing: {path}")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise SimulationError(f"simulation output too short: {path}")
    if len(rows[0].split()) != count + 1:
        raise SimulationError(f"{path} has {len(rows[0].split())} columns, expected {count + 1}")
    columns = [[] for _ in range(count + 1)]
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        if len(words) != count + 1:
            raise SimulationError(f"{path}:{number}: expected {count + 1} numbers")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: {error}") from error
    return columns


def trip_point(table, units_n, units_p):
    """The voltage at which the nfets' current equals the pfets', by bisection on the tables."""
    low, high = table.volts[0], table.volts[-1]
    imbalance = lambda volts: units_n * table.at("nfet", "id", volts) - units_p * table.at("pfet", "id", volts)
    if imbalance(low) > 0 or imbalance(high) < 0:
        raise ValueError(f"{units_n}:{units_p} has no trip point inside the sweep from {low} to {high} V")
    for _ in range(40):
        middle = (low + high) / 2
        if imbalance(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def slopes(named, letter, index):
    """Current, transconductance and output conductance of the drawn pair, by central differences."""
    current = lambda tag: [abs(value) for value in named[f"i(vs{letter}{index}{tag})"]]
    middle = current("c")
    gm = [abs(up - down) / (2 * STEP) for up, down in zip(current("gp"), current("gm"))]
    gds = [abs(up - down) / (2 * STEP) for up, down in zip(current("dp"), current("dm"))]
    return middle, gm, gds


def measure_corner(entry, folder, lengths=LENGTHS, pairs=None):
    folder = Path(folder)
    if pairs is None:
        pairs = draw_pairs(folder / "pairs", lengths)
    deck, saves = sweep_deck(entry, lengths, pairs)
    output = spice.run(deck, folder)
    short, long = (spice.value(output, f"segment{tag}") for tag in ("2", "8"))
    slope = (long - short) / 6.0
    columns = read_columns(folder / "sweep.txt", len(saves))
    named = dict(zip(saves, columns[1:]))
    tables = {}
    for index, length in enumerate(lengths):
        sides = {}
        for kind, letter in KINDS:
            get = lambda name: named[f"@m.x{letter}{index}.msky130_fd_pr__{kind}_01v8[{name}]"]
            current, gm, gds = slopes(named, letter, index)
            # intrinsic parts are signed transcapacitances, so their size is taken
            sides[kind] = {
                "id": current,
                "gm": gm,
                "gds": gds,
                "cgs": [abs(a) + b for a, b in zip(get("cgs"), get("cgso"))],
                # in saturation the intrinsic gate-drain part is near zero in an AC run, so the overlap alone couples X to IN
                "cgd": list(get("cgdo")),
                "cgb": [abs(a) + b for a, b in zip(get("cgb"), get("cgbo"))],
                "cx": [a + abs(b) for a, b in zip(get("capbd"), get("cdb"))],
            }
        tables[length] = Table(columns[0], sides["nfet"], sides["pfet"])
    return CornerData(entry, tables, (short - 2.0 * slope, slope))


def parallel(work, items):
    jobs = int(os.environ.get("SIZING_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(items)))) as pool:
        return list(pool.map(work, items))


HIGH_RESISTANCE = Corner("ss_cold_high", "ss", -40, passives="high")


LOW_RESISTANCE = Corner("ss_cold_low", "ss", -40, passives="low")


PASSIVE_CORNERS = (HIGH_RESISTANCE.name, LOW_RESISTANCE.name)


def measure(folder, corners=CORNERS, lengths=LENGTHS):
    """Device tables at every corner, and the resistor at ss, -40 C with the high and the low passive corners."""
    folder = Path(folder) / "sweep"
    pairs = draw_pairs(folder / "pairs", lengths)
    tasks = [(entry, lengths) for entry in corners] + [(extra, lengths[:1]) for extra in (HIGH_RESISTANCE, LOW_RESISTANCE)]
    found = parallel(lambda task: measure_corner(task[0], folder / task[0].name, task[1], pairs), tasks)
    return {data.corner.name: data for data in found}
