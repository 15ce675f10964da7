"""Two-node model of the main loop: IN with Cin, X with Cx, and Rf with Cf between them."""

import cmath
import math
from dataclasses import dataclass, field

from quickreceiver.sizing.devices import FINGER, PASSIVE_CORNERS, HIGH_RESISTANCE, LOW_RESISTANCE, RF_WIDTH

BOLTZMANN = 1.380649e-23
CD = 300e-15
RF_SEGMENTS = 2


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
