"""Sizing of the box TIA's main loop (Ma, Mb, Rf) from the paper's equations and ngspice device figures.

The first part is the paper's algebra in its own symbols and signs. The second is a two-node model of the
main loop we build (inverter Ma and Mb, Rf from X back to the input), fed by device figures from ngspice
sweeps of one finger pair of each device at every corner. We search W and L of Ma and Mb and the value of
Rf against all seven corners, keep the largest Cgs that holds every budget, and then run the sized
schematic at every corner to check the model before writing build/sizes.json and a short report.
"""

import argparse
import re
import bisect
import cmath
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from quickreceiver import netlist, spice
from quickreceiver.cells import box_tia
from quickreceiver.spice import CORNERS, Corner, SimulationError

BOLTZMANN = 1.380649e-23
CD = 300e-15


# Paper's algebra, Sections II and III

def _paper_sign(B):
    if not isinstance(B, (int, float)) or math.isnan(B):
        raise ValueError(f"B must be a number, got {B!r}")
    if B >= 0:
        raise ValueError(f"B = {B}, but the paper writes the compensation gain as -B with B < 0 (Section III.A)")


def _positive(**named):
    for name, number in named.items():
        if not isinstance(number, (int, float)) or math.isnan(number) or number <= 0:
            raise ValueError(f"{name} must be a positive number, got {number!r}")


def zero_for_pole(p, B, unity=1.0):
    """Equation (24), z (B + unity) / B = p, solved for z. unity is the weight of the direct path: 1 in the paper, 0 in our stage."""
    _positive(p=p)
    if B == 0:
        raise ValueError("B = 0 leaves no compensation path to place a zero with")
    if B + unity == 0:
        raise ValueError(f"B = {B} with a direct path of weight {unity} cancels the sum, so (24) places no zero")
    zero = p * B / (B + unity)
    if zero <= 0:
        raise ValueError(f"B = {B} with a direct path of weight {unity} puts the zero in the right half plane")
    return zero


def pole_for_zero(z, B, unity=1.0):
    """Equation (24) as written: the pole that a zero z cancels."""
    _positive(z=z)
    if B == 0:
        raise ValueError("B = 0 leaves no compensation path")
    return z * (B + unity) / B


def active_inductor_zero(Rg, Cgs1):
    """Equation (25): the zero of M1 with Rg from its gate, 1 / (Rg Cgs,1), in rad/s."""
    _positive(Rg=Rg, Cgs1=Cgs1)
    return 1.0 / (Rg * Cgs1)


def dominant_pole(A, B, Rf, C, C_Ma, C_Mb):
    """Equation (26): (A B + A + 1) / (Rf (C + C_Ma + C_Mb)), in rad/s. B = 0 is the loop with no compensation gain inside it."""
    _positive(A=A, Rf=Rf, C=C)
    if B > 0:
        raise ValueError(f"B = {B}, but the paper writes the compensation gain as -B with B <= 0 (Section III.A)")
    if C_Ma < 0 or C_Mb < 0:
        raise ValueError("device capacitances can't be negative")
    gain = A * B + A + 1
    if gain <= 0:
        raise ValueError(f"A B + A + 1 = {gain:.3g} puts the pole in the right half plane")
    return gain / (Rf * (C + C_Ma + C_Mb))


def noise_conductance_28(omega, Gf, Cd, Cgs_Ma, Cgs_Mb, gm_Ma, gm_Mb, B):
    """Equation (28): S(i_eq) / 4kT, in siemens."""
    _paper_sign(B)
    _positive(omega=omega, Cd=Cd, Cgs_Ma=Cgs_Ma, Cgs_Mb=Cgs_Mb, gm_Ma=gm_Ma, gm_Mb=gm_Mb)
    total = Cd + Cgs_Ma + Cgs_Mb
    return Gf + (2.0 / 3.0) * omega**2 * total**2 * (-B / ((1 - B) * gm_Ma) + 2.0 / ((1 - B) ** 2 * gm_Mb))


def noise_conductance_31(omega, Gf, L, mobility, overdrive, Cgs_Ma, alpha, Cd, B):
    """Equation (31): (28) with the long-channel (29) and (30), and Cgs,Mb = alpha Cgs,Ma."""
    _paper_sign(B)
    _positive(omega=omega, L=L, mobility=mobility, overdrive=overdrive, Cgs_Ma=Cgs_Ma, alpha=alpha, Cd=Cd)
    scale = 4 * L**2 * omega**2 / (9 * (1 - B) * mobility * overdrive)
    return Gf + scale * (-B / Cgs_Ma + 2.0 / (alpha * (1 - B) * Cgs_Ma)) * ((alpha + 1) * Cgs_Ma + Cd) ** 2


def optimum_split(Cd, alpha):
    """Equations (32) and (33): the Cgs of Ma and of Mb that make (31) least."""
    _positive(Cd=Cd, alpha=alpha)
    return Cd / (alpha + 1), alpha * Cd / (alpha + 1)


def optimum_alpha(B):
    """The alpha at which (34) is least, sqrt(2 / (-B (1 - B)))."""
    _paper_sign(B)
    return math.sqrt(2.0 / (-B * (1 - B)))


def minimum_noise_conductance(omega, Gf, Cd, L, mobility, overdrive, alpha, B):
    """Equation (34): (31) at the split of (32) and (33)."""
    _paper_sign(B)
    _positive(omega=omega, Cd=Cd, L=L, mobility=mobility, overdrive=overdrive, alpha=alpha)
    return Gf + 16 * Cd * L**2 * omega**2 * (alpha + 1) / (9 * (1 - B) * mobility * overdrive) * (-B + 2.0 / (alpha * (1 - B)))


def mobility_overdrive(gm, Cgs, L):
    """mu_n Delta that (29) and (30) give for a measured gm and Cgs: gm / Cgs = 3 mu_n Delta / (2 L^2)."""
    _positive(gm=gm, Cgs=Cgs, L=L)
    return 2.0 * L**2 * gm / (3.0 * Cgs)


# Budgets and search space

@dataclass(frozen=True)
class Budgets:
    inverter_ma_ff_hot: float = 3.5
    tz_dbohm: float = 62.0
    input_pole_hz: float = 700e6
    first_form_bandwidth_hz: float = 840e6
    first_form_peaking_db: float = 0.7
    noise_ua: float = 0.7
    # Load on X from the compensation stage's input, until Mc is drawn
    compensation_input: float = 40e-15
    output_load: float = 100e-15
    # The discriminant must clear zero by this share, so that the poles stay real on the extracted netlist too
    pole_margin: float = 0.2


BUDGETS = Budgets()

LENGTHS = (0.15, 0.18, 0.2, 0.25, 0.3)
FINGER = 2.5
UNITS = range(2, 17)
RATIOS = (1.0, 1.5, 2.0, 2.5, 3.0)
LOAD_UNITS = range(0, 4)
LOAD_RATIOS = (1.0, 2.0, 3.0)
RF_WIDTH = 1.41
RF_SEGMENTS = 2
RF_STEP = 10.0
RF_RANGE = (600.0, 4000.0)
SWEEP = (0.3, 1.5, 0.005)
VERIFY_COUNT = 6
RF_RETRIES = 3
# Drawn length of a contacted source or drain strip, for the device areas of the sweeps
DIFFUSION = 0.29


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


# Device figures from ngspice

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


PARAMETERS = ("id", "gm", "gds", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "cdb")


def sweep_deck(entry, lengths):
    unit = 2 * FINGER
    start, stop, step = SWEEP
    lines = [f"* device sweep at {entry.name}", spice.header(entry).rstrip(), "Vsweep v 0 0.9", "Vsupply vdd 0 {vdd}"]
    saves = []
    for index, length in enumerate(lengths):
        lines.append(device_line(f"N{index}", "v", "v", "0", "0", "nfet_01v8", unit, length, 2))
        lines.append(device_line(f"P{index}", "v", "v", "vdd", "vdd", "pfet_01v8", unit, length, 2))
        for kind, letter in (("nfet", "n"), ("pfet", "p")):
            saves += [f"@m.x{letter}{index}.msky130_fd_pr__{kind}_01v8[{name}]" for name in PARAMETERS]
    for tag in ("2", "8"):
        lines += [f"Vr{tag} r{tag} 0 1", f"XR{tag} r{tag} 0 0 {resistor_model(RF_WIDTH)} l={tag}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              *[f"let segment{tag} = -1/i(vr{tag})" for tag in ("2", "8")], "print segment2", "print segment8",
              "save " + " ".join(saves), f"dc Vsweep {start} {stop} {step}", "wrdata sweep.txt " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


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


def measure_corner(entry, folder, lengths=LENGTHS):
    deck, saves = sweep_deck(entry, lengths)
    output = spice.run(deck, folder)
    short, long = (spice.value(output, f"segment{tag}") for tag in ("2", "8"))
    slope = (long - short) / 6.0
    columns = read_columns(Path(folder) / "sweep.txt", len(saves))
    named = dict(zip(saves, columns[1:]))
    tables = {}
    for index, length in enumerate(lengths):
        sides = {}
        for kind, letter in (("nfet", "n"), ("pfet", "p")):
            get = lambda name: named[f"@m.x{letter}{index}.msky130_fd_pr__{kind}_01v8[{name}]"]
            # intrinsic parts are signed transcapacitances, so their size is taken
            sides[kind] = {
                "id": [abs(value) for value in get("id")],
                "gm": get("gm"),
                "gds": get("gds"),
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
    tasks = [(entry, lengths) for entry in corners] + [(extra, lengths[:1]) for extra in (HIGH_RESISTANCE, LOW_RESISTANCE)]
    found = parallel(lambda task: measure_corner(task[0], folder / task[0].name, task[1]), tasks)
    return {data.corner.name: data for data in found}


# Model of the main loop

@dataclass(frozen=True)
class Candidate:
    """Ma and Mb of units_n and units_p finger pairs, a diode-connected load of load_n and load_p pairs on X, and Rf."""
    length: float
    units_n: int
    units_p: int
    load_n: int
    load_p: int
    rf: float
    segments: int = RF_SEGMENTS

    def devices(self):
        unit = 2 * FINGER
        return {
            "Ma": ("nfet_01v8", unit * self.units_n, 2 * self.units_n),
            "Mb": ("pfet_01v8", unit * self.units_p, 2 * self.units_p),
            "Mdn": ("nfet_01v8", unit * self.load_n, 2 * self.load_n),
            "Mdp": ("pfet_01v8", unit * self.load_p, 2 * self.load_p),
        }


def log_grid(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


GRID = log_grid(1e6, 30e9, 80)


@dataclass
class Loop:
    """The main loop at one corner: IN with Cin to ground, X with Cx, and Rf with Cf between them."""
    corner: str
    temp: float
    trip: float
    current: float
    gm: float
    go: float
    rf: float
    cin: float
    cf: float
    cx: float
    cgs_n: float
    cgs_p: float
    gm_n: float
    gm_p: float
    noise_units: tuple = (0, 0)
    noise_n: list = field(default_factory=list)
    noise_p: list = field(default_factory=list)

    @property
    def gain(self):
        return self.gm / (self.go + 1 / self.rf)

    def coefficients(self):
        """a s^2 + b s + c, the main loop's characteristic polynomial."""
        a = self.cin * self.cx + self.cf * (self.cin + self.cx)
        b = self.cin * (self.go + 1 / self.rf) + self.cx / self.rf + self.cf * (self.gm + self.go)
        c = (self.gm + self.go) / self.rf
        return a, b, c

    def discriminant_share(self):
        """(b^2 - 4ac) / 4ac: at least zero when the poles are real."""
        a, b, c = self.coefficients()
        return (b * b - 4 * a * c) / (4 * a * c)

    def real_poles(self, margin=0.0):
        return self.discriminant_share() >= margin

    def poles(self):
        a, b, c = self.coefficients()
        root = cmath.sqrt(b * b - 4 * a * c)
        return sorted(((-b + root) / (2 * a), (-b - root) / (2 * a)), key=abs)

    def input_pole(self):
        """(1 + A) / (Rf (Cin + (1 + A) Cf)), in rad/s."""
        return (1 + self.gain) / (self.rf * (self.cin + (1 + self.gain) * self.cf))

    def responses(self, f):
        """At f in Hz: the transimpedance, the transfer to X of a current into X, and that of a current across Rf."""
        s = 2j * math.pi * f
        yf = 1 / self.rf + s * self.cf
        determinant = (s * self.cin + yf) * (self.go + s * self.cx + yf) + yf * (self.gm - yf)
        return -(self.gm - yf) / determinant, (s * self.cin + yf) / determinant, -(s * self.cin + self.gm) / determinant

    def transimpedance_dbohm(self):
        return 20 * math.log10(abs(self.responses(1e6)[0]))

    def bandwidth_peaking(self):
        magnitude = [abs(self.responses(f)[0]) for f in GRID]
        return crossing(GRID, magnitude), 20 * math.log10(max(magnitude) / magnitude[0])

    def input_noise_density(self, f):
        """Input-referred current noise in A^2/Hz from the channels at X and from Rf."""
        signal, at_x, across = self.responses(f)
        channel = self.noise_units[0] * interpolate_log(self.noise_n, f) + self.noise_units[1] * interpolate_log(self.noise_p, f)
        resistor = 4 * BOLTZMANN * (self.temp + 273.15) / self.rf
        return (channel * abs(at_x) ** 2 + resistor * abs(across) ** 2) / abs(signal) ** 2

    def input_noise(self, stop):
        """rms input-referred current from 1 MHz to stop, in A."""
        if not self.noise_n or not self.noise_p:
            raise ValueError(f"no device noise at {self.corner}")
        grid = log_grid(1e6, stop, 200)
        points = [(f, math.sqrt(self.input_noise_density(f))) for f in grid]
        return integrate(points, stop)


def crossing(grid, magnitude):
    """The first frequency at which magnitude is 3 dB under its first value, interpolated in dB over log f."""
    reference = magnitude[0]
    for index in range(1, len(grid)):
        if magnitude[index] < reference / math.sqrt(2):
            low = 20 * math.log10(magnitude[index - 1] / reference)
            high = 20 * math.log10(magnitude[index] / reference)
            share = (-20 * math.log10(math.sqrt(2)) - low) / (high - low)
            return grid[index - 1] * (grid[index] / grid[index - 1]) ** share
    raise ValueError("the response does not fall 3 dB inside the grid")


def interpolate_log(points, f):
    """Linear in log-log between (frequency, density) points, held flat past the ends."""
    if not points:
        raise ValueError("no noise points")
    if f <= points[0][0]:
        return points[0][1]
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        if f <= f1:
            share = math.log(f / f0) / math.log(f1 / f0)
            return math.exp(math.log(d0) + share * (math.log(d1) - math.log(d0)))
    return points[-1][1]


def integrate(points, stop):
    """rms of a density in A/sqrt(Hz) given at (f, value) points, from the first point to stop, by the trapezoid rule."""
    if len(points) < 2 or stop <= points[0][0]:
        raise ValueError("no band to integrate the noise over")
    total = 0.0
    for (f0, v0), (f1, v1) in zip(points, points[1:]):
        if f0 >= stop:
            break
        if f1 > stop:
            v1 = v0 + (v1 - v0) * (stop - f0) / (f1 - f0)
            f1 = stop
        total += (f1 - f0) * (v0 * v0 + v1 * v1) / 2
    return math.sqrt(total)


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


def segment_length(rf, segments, typical):
    """Body length of each series segment that gives rf at the typical corner, on the 5 nm grid."""
    length = (rf / segments - typical.resistor[0]) / typical.resistor[1]
    if length < 0.5:
        raise ValueError(f"Rf of {rf:g} ohm in {segments} segments needs {length:.2f} um each, under 0.5 um")
    return round(round(length / 0.005) * 0.005, 3)


def loop(data, candidate, typical, load, resistor=None):
    """The model at one corner's devices; resistor, if given, is the corner whose Rf is used."""
    table = data.tables[candidate.length]
    n, p, dn, dp = candidate.units_n, candidate.units_p, candidate.load_n, candidate.load_p
    trip = data.trip(candidate.length, n + dn, p + dp)
    get = lambda kind, name: table.at(kind, name, trip)
    gate = lambda kind: get(kind, "cgs") + get(kind, "cgb")
    length = segment_length(candidate.rf, candidate.segments, typical)
    return Loop(
        corner=data.corner.name,
        temp=data.corner.temp,
        trip=trip,
        current=(n + dn) * get("nfet", "id"),
        gm=n * get("nfet", "gm") + p * get("pfet", "gm"),
        # the diode-connected load adds its own transconductance to the output conductance
        go=(n + dn) * get("nfet", "gds") + (p + dp) * get("pfet", "gds") + dn * get("nfet", "gm") + dp * get("pfet", "gm"),
        rf=candidate.segments * (resistor or data).segment_ohms(length),
        cin=CD + n * gate("nfet") + p * gate("pfet"),
        cf=n * get("nfet", "cgd") + p * get("pfet", "cgd"),
        cx=(n + dn) * get("nfet", "cx") + (p + dp) * get("pfet", "cx") + dn * gate("nfet") + dp * gate("pfet") + load,
        cgs_n=n * get("nfet", "cgs"),
        cgs_p=p * get("pfet", "cgs"),
        gm_n=n * get("nfet", "gm"),
        gm_p=p * get("pfet", "gm"),
        noise_units=(n + dn, p + dp),
    )


@dataclass
class Evaluation:
    box: dict
    first_form: dict
    pole_check: Loop
    low_resistance: Loop


def evaluate(measured, candidate, budgets=BUDGETS):
    """The model at every corner with X loaded as in the box and as in the first form, and at ss, -40 C with high and low Rf."""
    typical = measured["tt"]
    corners = [name for name in measured if name not in PASSIVE_CORNERS]
    box = {name: loop(measured[name], candidate, typical, budgets.compensation_input) for name in corners}
    first_form = {name: loop(measured[name], candidate, typical, budgets.output_load) for name in corners}
    cold = measured["ss_cold"]
    pole_check = loop(cold, candidate, typical, budgets.compensation_input, measured[HIGH_RESISTANCE.name])
    low_resistance = loop(cold, candidate, typical, budgets.compensation_input, measured[LOW_RESISTANCE.name])
    return Evaluation(box, first_form, pole_check, low_resistance)


# Budget checks

def worst(figures, largest):
    """The (corner, figure) pair with the largest figure when largest is true, else the least."""
    if not figures:
        raise ValueError("no corners to pick the worst of")
    return (max if largest else min)(figures.items(), key=lambda item: item[1])


def check_budgets(evaluation, budgets=BUDGETS, quick=False):
    """The budgets that a candidate breaks, as (budget, corner, figure) rows; empty when it holds them all."""
    failures = []
    box, first_form = evaluation.box, evaluation.first_form
    current = box["ff_hot"].current * 1e3
    if current > budgets.inverter_ma_ff_hot:
        failures.append(("inverter current", "ff_hot", f"{current:.3f} mA over {budgets.inverter_ma_ff_hot} mA"))
    corner, tz = worst({name: entry.transimpedance_dbohm() for name, entry in box.items()}, largest=False)
    if tz < budgets.tz_dbohm:
        failures.append(("transimpedance", corner, f"{tz:.2f} dBOhm under {budgets.tz_dbohm}"))
    shares = {name: entry.discriminant_share() for name, entry in box.items()}
    shares[LOW_RESISTANCE.name] = evaluation.low_resistance.discriminant_share()
    corner, share = worst(shares, largest=False)
    if share < budgets.pole_margin:
        failures.append(("real main-loop poles", corner, f"discriminant {share:+.2f} of 4ac, under {budgets.pole_margin:+.2f}"))
    pole = evaluation.pole_check.input_pole() / (2 * math.pi)
    if pole < budgets.input_pole_hz:
        failures.append(("input pole, high resistance", "ss_cold", f"{pole / 1e6:.0f} MHz under {budgets.input_pole_hz / 1e6:.0f}"))
    if quick and failures:
        return failures
    shapes = {name: entry.bandwidth_peaking() for name, entry in first_form.items()}
    corner, bandwidth = worst({name: shape[0] for name, shape in shapes.items()}, largest=False)
    if bandwidth < budgets.first_form_bandwidth_hz:
        failures.append(("first-form bandwidth", corner, f"{bandwidth / 1e6:.0f} MHz under {budgets.first_form_bandwidth_hz / 1e6:.0f}"))
    corner, peaking = worst({name: shape[1] for name, shape in shapes.items()}, largest=True)
    if peaking > budgets.first_form_peaking_db:
        failures.append(("first-form peaking", corner, f"{peaking:.2f} dB over {budgets.first_form_peaking_db}"))
    return failures


def refuse_complex(loops):
    """Raise when the main loop's poles are complex at any corner, because then no real pole is left for the zero to cancel."""
    complex_at = [name for name, entry in loops.items() if not entry.real_poles()]
    if complex_at:
        details = ", ".join(f"{name} ({abs(loops[name].poles()[0]) / (2e6 * math.pi):.0f} MHz, Q {quality(loops[name].poles()[0]):.2f})"
                            for name in complex_at)
        raise ValueError(f"the main loop's poles are complex at {details}")


def quality(pole):
    return abs(pole) / (-2 * pole.real) if pole.imag else 0.5


# Search

def shapes(lengths=LENGTHS):
    for length in lengths:
        for units_n in UNITS:
            for ratio in RATIOS:
                for load_n in LOAD_UNITS:
                    for load_ratio in LOAD_RATIOS if load_n else (1.0,):
                        yield length, units_n, round(units_n * ratio), load_n, round(load_n * load_ratio)


def least_rf(measured, shape, budgets=BUDGETS):
    """The smallest Rf on the 10 ohm step that holds the transimpedance budget at every corner, or None."""
    typical = measured["tt"]
    corners = [data for name, data in measured.items() if name not in PASSIVE_CORNERS]

    def lowest(rf):
        candidate = Candidate(*shape, rf)
        return min(loop(data, candidate, typical, budgets.compensation_input).transimpedance_dbohm() for data in corners)

    low = max(RF_RANGE[0], math.ceil(RF_SEGMENTS * typical.segment_ohms(0.5) / RF_STEP) * RF_STEP)
    high = RF_RANGE[1]
    try:
        if lowest(high) < budgets.tz_dbohm:
            return None
        if lowest(low) >= budgets.tz_dbohm:
            return Candidate(*shape, low)
        # transimpedance rises with Rf, so bisect on the step
        while high - low > RF_STEP:
            middle = low + round((high - low) / 2 / RF_STEP) * RF_STEP
            if lowest(middle) >= budgets.tz_dbohm:
                high = middle
            else:
                low = middle
    except ValueError:
        return None
    return Candidate(*shape, high)


def search(measured, budgets=BUDGETS, lengths=LENGTHS):
    """Candidates that hold every budget in the model, the largest Cgs at tt first, and how many broke each budget.

    The third list holds (Cgs, budget) for every budget broken, so the report can say what held the split down.
    """
    passing, refused, bounds = [], {}, []
    hot = measured["ff_hot"]
    for shape in shapes(lengths):
        length, units_n, units_p, load_n, load_p = shape
        try:
            trip = hot.trip(length, units_n + load_n, units_p + load_p)
        except ValueError:
            refused["trip point"] = refused.get("trip point", 0) + 1
            continue
        # the current does not depend on Rf, so it is checked before Rf is solved
        if (units_n + load_n) * hot.tables[length].at("nfet", "id", trip) * 1e3 > budgets.inverter_ma_ff_hot:
            refused["inverter current"] = refused.get("inverter current", 0) + 1
            continue
        candidate = least_rf(measured, shape, budgets)
        if candidate is None:
            refused["transimpedance"] = refused.get("transimpedance", 0) + 1
            continue
        evaluation = evaluate(measured, candidate, budgets)
        failures = check_budgets(evaluation, budgets, quick=True)
        typical = evaluation.box["tt"]
        for name, _corner, _figure in failures:
            refused[name] = refused.get(name, 0) + 1
            bounds.append((typical.cgs_n + typical.cgs_p, name))
        if not failures:
            passing.append((typical.cgs_n + typical.cgs_p, evaluation.box["ff_hot"].current, candidate))
    passing.sort(key=lambda item: (-round(item[0] * 1e15), item[1]))
    return [candidate for _cgs, _current, candidate in passing], refused, bounds


# Schematic runs of a sized main loop

def verify_deck(entry, candidate, measured, trip, loads):
    """The cell's own netlist, drawn from the candidate's sizes, with the bench's sources and loads."""
    unit = 2 * FINGER
    lines = [f"* main loop at {entry.name}", spice.header(entry).rstrip(), ".param cload=15f"]
    lines += [box_tia.build(sizes(candidate, measured)).spice(), "Xdut in fb out vdd vss box_tia"]
    lines += ["Vfb fb in 0", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Cd in 0 300f", "Cload out 0 {cload}", "Iin 0 in dc 0 ac 1",
              # lone finger pairs for the channel noise at the trip point, on a supply of their own
              f"Vgn gn 0 {trip:.4f} ac 1", f"Vdn sn 0 {trip:.4f}", "Rn dn sn 1 noisy=0",
              device_line("Nunit", "dn", "gn", "0", "0", "nfet_01v8", unit, candidate.length, 2),
              "Vunit vu 0 {vdd}", f"Vgp gp 0 {trip:.4f} ac 1", f"Vdp sp 0 {trip:.4f}", "Rp dp sp 1 noisy=0",
              device_line("Punit", "dp", "gp", "vu", "vu", "pfet_01v8", unit, candidate.length, 2),
              ".control", "set wr_singlescale", "set wr_vecnames", "op", "let idd = -i(vdd)", "print idd", "print v(in)"]
    for index, load in enumerate(loads):
        lines += [f"alterparam cload={load * 1e15:g}f", "reset",
                  "ac dec 80 1e6 30e9", f"wrdata ac{index}.txt mag(v(out))",
                  "pz in 0 out 0 cur pol", f"print all > poles{index}.txt",
                  "noise v(out) Iin dec 40 1e6 30e9", "setplot previous", f"wrdata noise{index}.txt inoise_spectrum"]
    lines += ["noise v(dn) Vgn dec 10 1e6 30e9", "setplot previous", "wrdata unitn.txt onoise_spectrum",
              "noise v(dp) Vgp dec 10 1e6 30e9", "setplot previous", "wrdata unitp.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pairs(path):
    columns = read_columns(path, 1)
    return list(zip(columns[0], columns[1]))


def read_poles(path):
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    found = re.findall(r"^pole\(\d+\)\s*=\s*([-+0-9.eE]+),\s*([-+0-9.eE]+)", text, re.M)
    # pz gives the nodes of the lone noise devices, which no capacitor holds, as poles at exactly zero
    poles = [pole for pole in (complex(float(real), float(imaginary)) for real, imaginary in found) if pole != 0]
    if not poles:
        raise SimulationError(f"no poles in {path}")
    return sorted(poles, key=abs)


@dataclass
class Run:
    corner: str
    idd: float
    trip: float
    loads: list
    tz: list = field(default_factory=list)
    bandwidth: list = field(default_factory=list)
    peaking: list = field(default_factory=list)
    poles: list = field(default_factory=list)
    noise: list = field(default_factory=list)
    unit_noise_n: list = field(default_factory=list)
    unit_noise_p: list = field(default_factory=list)


def verify_corner(entry, candidate, measured, trip, folder, loads):
    output = spice.run(verify_deck(entry, candidate, measured, trip, loads), folder)
    folder = Path(folder)
    run = Run(entry.name, spice.value(output, "idd"), spice.value(output, "v(in)"), list(loads))
    run.unit_noise_n = [(f, value * value) for f, value in read_pairs(folder / "unitn.txt")]
    run.unit_noise_p = [(f, value * value) for f, value in read_pairs(folder / "unitp.txt")]
    for index in range(len(loads)):
        response = read_pairs(folder / f"ac{index}.txt")
        grid, magnitude = [f for f, _ in response], [value for _, value in response]
        bandwidth = crossing(grid, magnitude)
        run.tz.append(20 * math.log10(magnitude[0]))
        run.bandwidth.append(bandwidth)
        run.peaking.append(20 * math.log10(max(magnitude) / magnitude[0]))
        run.poles.append(read_poles(folder / f"poles{index}.txt")[:2])
        run.noise.append(integrate(read_pairs(folder / f"noise{index}.txt"), bandwidth))
    return run


def verify(candidate, measured, folder, corners=CORNERS, budgets=BUDGETS):
    """Runs of the cell's netlist for the candidate at each corner, with X loaded as in the box and as in the first form."""
    loads = (budgets.compensation_input, budgets.output_load)

    def one(entry):
        data = measured[entry.name]
        trip = data.trip(candidate.length, candidate.units_n + candidate.load_n, candidate.units_p + candidate.load_p)
        return verify_corner(entry, candidate, measured, trip, Path(folder) / "verify" / entry.name, loads)

    return {run.corner: run for run in parallel(one, list(corners))}


def with_noise(evaluation, runs):
    """Put each run's device noise into the model's loops, so the model can predict the input noise."""
    for name, run in runs.items():
        for entry in (evaluation.box[name], evaluation.first_form[name]):
            entry.noise_n, entry.noise_p = run.unit_noise_n, run.unit_noise_p
    return evaluation


def check_runs(runs, budgets=BUDGETS):
    """The budgets that the schematic runs break, as (budget, corner, figure) rows."""
    failures = []
    current = runs["ff_hot"].idd * 1e3
    if current > budgets.inverter_ma_ff_hot:
        failures.append(("inverter current", "ff_hot", f"{current:.3f} mA over {budgets.inverter_ma_ff_hot} mA"))
    corner, tz = worst({name: run.tz[0] for name, run in runs.items()}, largest=False)
    if tz < budgets.tz_dbohm:
        failures.append(("transimpedance", corner, f"{tz:.2f} dBOhm under {budgets.tz_dbohm}"))
    complex_at = [name for name, run in runs.items() if any(pole.imag for pole in run.poles[0])]
    if complex_at:
        failures.append(("real main-loop poles", ",".join(complex_at), "complex in pz"))
    corner, bandwidth = worst({name: run.bandwidth[1] for name, run in runs.items()}, largest=False)
    if bandwidth < budgets.first_form_bandwidth_hz:
        failures.append(("first-form bandwidth", corner, f"{bandwidth / 1e6:.0f} MHz under {budgets.first_form_bandwidth_hz / 1e6:.0f}"))
    corner, peaking = worst({name: run.peaking[1] for name, run in runs.items()}, largest=True)
    if peaking > budgets.first_form_peaking_db:
        failures.append(("first-form peaking", corner, f"{peaking:.2f} dB over {budgets.first_form_peaking_db}"))
    corner, noise = worst({name: run.noise[1] * 1e6 for name, run in runs.items()}, largest=True)
    if noise > budgets.noise_ua:
        failures.append(("input noise", corner, f"{noise:.3f} uA over {budgets.noise_ua}"))
    return failures


# Sizes, report and command line

def sizes(candidate, measured):
    typical = measured["tt"]
    entry = {"generator": "quickreceiver.sizing"}
    for name, (model, width, nf) in candidate.devices().items():
        entry[name] = {"device": model, "w": width, "l": candidate.length, "nf": nf}
    entry["Rf"] = {"device": "res_high_po", "ohms": candidate.rf, "w": RF_WIDTH, "segments": candidate.segments,
                   "segment_length": segment_length(candidate.rf, candidate.segments, typical)}
    return entry


def candidate_from_sizes(entry):
    """The candidate that a sizes file describes, in finger pairs of the search."""
    unit = 2 * FINGER

    def pairs(name):
        device = entry.get(name, {"w": 0, "nf": 0})
        count = device["w"] / unit
        if abs(count - round(count)) > 1e-6 or device["nf"] != 2 * round(count):
            raise ValueError(f"{name} of {device['w']} um in {device['nf']} fingers is not a whole number of {unit} um finger pairs")
        return round(count)

    return Candidate(entry["Ma"]["l"], pairs("Ma"), pairs("Mb"), pairs("Mdn"), pairs("Mdp"), entry["Rf"]["ohms"], entry["Rf"]["segments"])


def paper_rows(evaluation, runs, candidate):
    """The paper's figures beside ours, at tt, as (source, figure, paper, ours) rows."""
    typical, first, run = evaluation.box["tt"], evaluation.first_form["tt"], runs["tt"]
    omega = 2 * math.pi * BUDGETS.input_pole_hz
    B = -1.0
    alpha = optimum_alpha(B)
    split = optimum_split(CD, alpha)
    length = candidate.length * 1e-6
    # (29) and (30) meet only in mu_n times Delta, so Delta is taken as 1 V and mu_n carries the product
    product = mobility_overdrive(typical.gm_n, typical.cgs_n, length)
    thermal = 4 * BOLTZMANN * (typical.temp + 273.15)
    paper_28 = noise_conductance_28(omega, 1 / typical.rf, CD, typical.cgs_n, typical.cgs_p, typical.gm_n, typical.gm_p, B)
    paper_34 = minimum_noise_conductance(omega, 1 / typical.rf, CD, length, product, 1.0, alpha, B)
    paper_26 = dominant_pole(typical.gain, 0.0, typical.rf, CD, typical.cin - CD, 0.0)
    return [
        ("Section IV, Table I", "transimpedance", "58 dB", f"{run.tz[1]:.1f} dBOhm"),
        ("Section IV, Table I", "bandwidth", "1.32 GHz at 1 pF", f"{run.bandwidth[1] / 1e9:.2f} GHz at 300 fF"),
        ("Section IV, Table I", "input noise", "0.7 uA", f"{run.noise[1] * 1e6:.2f} uA rms to the bandwidth"),
        ("Section IV, Table I", "power", "50 mW at 2.5 V", f"{run.idd * 1.8e3:.2f} mW at 1.8 V, main loop only"),
        ("Section III, (26) with B = 0", "input pole", f"{paper_26 / (2e9 * math.pi):.2f} GHz",
         f"{typical.input_pole() / (2e9 * math.pi):.2f} GHz with Cf counted, {abs(run.poles[0][0]) / (2e9 * math.pi):.2f} GHz in pz"),
        ("Section III.A, (34)", "alpha", f"{alpha:.2f} at B = -1", f"{typical.cgs_p / typical.cgs_n:.2f} built"),
        ("Section III.A, (32) and (33)", "Cgs,Ma and Cgs,Mb", f"{split[0] * 1e15:.0f} and {split[1] * 1e15:.0f} fF",
         f"{typical.cgs_n * 1e15:.0f} and {typical.cgs_p * 1e15:.0f} fF built"),
        ("Section III.A, (28)", "noise conductance at 700 MHz", f"{paper_28 * 1e3:.3f} mS at B = -1",
         f"{first.input_noise_density(BUDGETS.input_pole_hz) / thermal * 1e3:.3f} mS in the model of the built loop"),
        ("Section III.A, (34)", "least noise conductance at 700 MHz", f"{paper_34 * 1e3:.3f} mS at B = -1", "not reached, see the split"),
    ]


def noise_cost(measured, candidate, runs, budgets=BUDGETS):
    """The model's input noise to 700 MHz as built, and with every device scaled until Cgs,Ma + Cgs,Mb = Cd."""
    built = with_noise(evaluate(measured, candidate, budgets), runs).first_form["tt"]
    scale = CD / (built.cgs_n + built.cgs_p)
    larger = replace(candidate, units_n=candidate.units_n * scale, units_p=candidate.units_p * scale,
                     load_n=candidate.load_n * scale, load_p=candidate.load_p * scale)
    optimum = loop(measured["tt"], larger, measured["tt"], budgets.output_load)
    optimum.noise_n, optimum.noise_p = built.noise_n, built.noise_p
    stop = budgets.input_pole_hz
    return built.input_noise(stop), optimum.input_noise(stop), optimum.current


def report(candidate, evaluation, runs, refused, bounds, cost, seconds):
    lines = ["Sizing of the box TIA main loop", "",
             f"Written by python -m quickreceiver.sizing in {seconds:.0f} s; generated, not edited.", ""]
    lines += ["Sizes", ""]
    for name, (model, width, nf) in candidate.devices().items():
        lines.append(f"  {name:4} {model:10} W {width:6.1f} um  L {candidate.length:.2f} um  nf {nf}")
    lines.append(f"  Rf   res_high_po {RF_WIDTH} um wide, {candidate.rf:.0f} ohm at tt in {candidate.segments} segments")
    lines += ["", "Refused in the model, by budget: " + ", ".join(f"{name} {count}" for name, count in sorted(refused.items())), ""]
    lines += ["Model against the schematic run at each corner (X loaded by the compensation input, 40 fF)", "",
              "  corner     idd mA        tz dBOhm       first pole MHz   input pole MHz   poles"]
    for name, run in runs.items():
        model = evaluation.box[name]
        poles = "real" if not any(pole.imag for pole in run.poles[0]) else "complex"
        lines.append(f"  {name:9} {model.current * 1e3:5.3f} {run.idd * 1e3:5.3f}  {model.transimpedance_dbohm():5.2f} {run.tz[0]:5.2f}"
                     f"    {abs(model.poles()[0]) / 2e6 / math.pi:5.0f} {abs(run.poles[0][0]) / 2e6 / math.pi:5.0f}"
                     f"       {model.input_pole() / 2e6 / math.pi:5.0f}          {poles}")
    lines += ["", "First form, OUT = X with the bench's 100 fF (model, then schematic)", "",
              "  corner     bandwidth MHz   peaking dB    noise uA"]
    for name, run in runs.items():
        model = evaluation.first_form[name]
        bandwidth, peaking = model.bandwidth_peaking()
        lines.append(f"  {name:9} {bandwidth / 1e6:5.0f} {run.bandwidth[1] / 1e6:5.0f}     {peaking:4.2f} {run.peaking[1]:4.2f}"
                     f"   {model.input_noise(run.bandwidth[1]) * 1e6:5.3f} {run.noise[1] * 1e6:5.3f}")
    built, optimum, current = cost
    lines += ["", f"Input pole at ss_cold with high resistance: {evaluation.pole_check.input_pole() / 2e6 / math.pi:.0f} MHz", ""]
    built_cgs = evaluation.box["tt"].cgs_n + evaluation.box["tt"].cgs_p
    above = {}
    for cgs, name in bounds:
        if cgs > built_cgs:
            above[name] = above.get(name, 0) + 1
    lines += ["Cgs split", "",
              f"  Built: Cgs,Ma + Cgs,Mb = {built_cgs * 1e15:.0f} fF, under the noise optimum of {CD * 1e15:.0f} fF (Cd).",
              "  Budgets broken by candidates of larger Cgs: " + ", ".join(f"{name} {count}" for name, count in sorted(above.items())),
              f"  Noise to 700 MHz at tt: {built * 1e6:.3f} uA built, {optimum * 1e6:.3f} uA at the optimum split "
              f"(cost {100 * (built / optimum - 1):+.0f} %), where the inverter would draw {current * 1e3:.2f} mA at tt.", ""]
    lines += ["The paper's figures beside ours (tt)", ""]
    for source, figure, paper, ours in paper_rows(evaluation, runs, candidate):
        lines.append(f"  {source:30} {figure:36} {paper:28} {ours}")
    return "\n".join(lines) + "\n"


def settle(candidate, measured, folder, budgets=BUDGETS):
    """Runs of the candidate; where only the transimpedance falls short on the drawn netlist, Rf grows a step at a time.

    The model's devices have estimated diffusions, so the drawn cell can land a few hundredths of a dB under the model.
    Each larger Rf must still hold every budget in the model, and at most RF_RETRIES steps are taken.
    """
    for _ in range(RF_RETRIES + 1):
        runs = verify(candidate, measured, folder, budgets=budgets)
        failures = check_runs(runs, budgets)
        if not failures or {name for name, _corner, _figure in failures} != {"transimpedance"}:
            return candidate, runs, failures
        larger = replace(candidate, rf=candidate.rf + RF_STEP)
        if check_budgets(evaluate(measured, larger, budgets), budgets):
            return candidate, runs, failures
        candidate = larger
    return candidate, runs, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.sizing", description="Size the box TIA's main loop")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    start = time.time()
    try:
        measured = measure(out / "sizing")
        passing, refused, bounds = search(measured)
        if not passing:
            raise ValueError("no candidate holds every budget in the model: " + ", ".join(f"{k} {v}" for k, v in refused.items()))
        for candidate in passing[:VERIFY_COUNT]:
            candidate, runs, failures = settle(candidate, measured, out / "sizing")
            if not failures:
                break
            print(f"sizing: {candidate} breaks in simulation: {failures}", file=sys.stderr)
        else:
            raise ValueError(f"none of the best {VERIFY_COUNT} candidates holds every budget in simulation")
        evaluation = with_noise(evaluate(measured, candidate), runs)
        refuse_complex(evaluation.box)
        cost = noise_cost(measured, candidate, runs)
    except (ValueError, RuntimeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    (out / "sizes.json").write_text(json.dumps(sizes(candidate, measured), indent=2) + "\n")
    text = report(candidate, evaluation, runs, refused, bounds, cost, time.time() - start)
    (out / "sizing.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
