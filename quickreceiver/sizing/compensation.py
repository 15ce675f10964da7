"""Second part of the sizing: the compensation stage Mc, M1, Rg and Cz on the main loop.

Mc and M1 carry one current, so their bias and the stage gain Kc come from operating-point runs of
the schematic at every corner, dark and lit. The zero 1/(Rg C1) is placed on the main loop's lower
root from the two-node model and then moved up by the smallest factor z/p that holds the peaking
budgets in AC runs of the schematic.
"""

import math
import sys
from dataclasses import dataclass, field, replace

import numpy

from quickreceiver import capacitor, resistor, spice, tech
from quickreceiver.cells import box_tia
from quickreceiver.sizing.devices import FINGER, RF_WIDTH, device_line, parallel, read_columns, resistor_model
from quickreceiver.sizing.model import (BOLTZMANN, CD, GRID, crossing, evaluate, integrate, interpolate_log, log_grid, loop,
                                        sizes)
from quickreceiver.sizing.paper import optimum_alpha, stage_zero
from quickreceiver.sizing.search import RF_STEP, check_budgets
from quickreceiver.spice import CORNERS, Corner

LENGTH = 0.15
MC_FINGERS = tuple(range(6, 27, 2))
M1_FINGERS = tuple(range(2, 9))
LIGHT = 100e-6
LIGHTS = (0.0, LIGHT)
# vds - vdsat of Mc and M1 at every corner, dark and lit, nominal devices only. mismatch_margins prints how far
# mismatch moves Mc's margin, and at ff_hot with light its lowest sample is under this bound.
SATURATION_MARGIN = 0.05
MISMATCH_SEEDS = tuple(range(1, 21))
BLOCK_MA_FF_HOT = 5.5
OUTPUT_LOAD = 100e-15
TZ_DBOHM = 62.0
RATIOS = (1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3)
PEAKING_TYPICAL_DB = 0.7
PEAKING_PASSIVE_DB = 1.2
# C1 = Cgs1 + Cz is chosen so that Rg lands near this value at z/p = 1
RG_TARGET = 3000.0
RG_SEGMENTS = 2
CZ_STEP = 0.05
PASSIVE_CORNERS = (
    Corner("ss_cold_high", "ss", -40, passives="high"),
    Corner("ss_cold_low", "ss", -40, passives="low"),
    Corner("ff_hot_high", "ff", 125, passives="high"),
    Corner("ff_hot_low", "ff", 125, passives="low"),
)
PASSIVE_NAMES = tuple(entry.name for entry in PASSIVE_CORNERS)
PARAMETERS = ("id", "gm", "gds", "vds", "vdsat", "cgs", "cgd", "cgb", "cdb", "cgso", "cgdo", "cgbo", "capbd")


@dataclass(frozen=True)
class Stage:
    """Mc and M1 in fingers of FINGER um, Rg in ohms, and Cz as a square plate of cz um."""
    mc_fingers: int
    m1_fingers: int
    rg: float = RG_TARGET
    cz: float = 5.0
    ratio: float = 1.0

    @property
    def mc_width(self):
        return self.mc_fingers * FINGER

    @property
    def m1_width(self):
        return self.m1_fingers * FINGER


@dataclass
class Bias:
    """One copy's operating point: the block's current, node voltages, and Mc's and M1's figures."""
    idd: float
    x: float
    out: float
    kc: float
    tz: float
    mc: dict
    m1: dict

    @property
    def mc_margin(self):
        return abs(self.mc["vds"]) - abs(self.mc["vdsat"])

    @property
    def m1_margin(self):
        return abs(self.m1["vds"]) - abs(self.m1["vdsat"])


def main_subcircuit(candidate, measured):
    """The main loop drawn from the candidate, as subcircuit main_loop with ports IN FB X VDD VSS."""
    text = box_tia.build(sizes(candidate, measured)).spice()
    return text.replace(".subckt box_tia", ".subckt main_loop").replace(".ends box_tia", ".ends main_loop")


def segment_length(ohms, segments=RG_SEGMENTS):
    return resistor.segment_length(ohms / segments, RF_WIDTH) / 1000


def stage_lines(tag, stage, x, out, supply, plain=False):
    """Mc, M1, Rg and Cz of one copy; plain puts an ideal resistor for Rg and no Cz, for operating points."""
    gate = f"g{tag}"
    lines = [device_line(f"Mc{tag}", out, x, supply, supply, "pfet_01v8", stage.mc_width, LENGTH, stage.mc_fingers),
             device_line(f"Mone{tag}", out, gate, "0", "0", "nfet_01v8", stage.m1_width, LENGTH, stage.m1_fingers)]
    if plain:
        return lines + [f"Rg{tag} {out} {gate} 1k"]
    length = segment_length(stage.rg)
    ends = [out] + [f"rg{tag}_{index}" for index in range(1, RG_SEGMENTS)] + [gate]
    for index in range(RG_SEGMENTS):
        lines.append(f"XRg{tag}_{index} {ends[index]} {ends[index + 1]} 0 {resistor_model(RF_WIDTH)} l={length:.3f}")
    lines.append(f"XCz{tag} {gate} 0 {capacitor.MODEL} w={stage.cz:g} l={stage.cz:g}")
    return lines


def copy_lines(tag, main, stage, light, plain=False):
    """One copy of the block with its own supply, photodiode model, load and source."""
    lines = [f"Xmain{tag} in{tag} fb{tag} x{tag} vdd{tag} 0 {main}", f"Vfb{tag} fb{tag} in{tag} 0",
             f"Vdd{tag} vdd{tag} 0 {{vdd}}", f"Cd{tag} in{tag} 0 {CD * 1e15:g}f", f"Cload{tag} out{tag} 0 {OUTPUT_LOAD * 1e15:g}f",
             f"Iin{tag} 0 in{tag} dc {light:g} ac 1"]
    return lines + stage_lines(tag, stage, f"x{tag}", f"out{tag}", f"vdd{tag}", plain)


def bias_deck(entry, main_text, stages, light):
    """One main loop whose X drives every stage; each stage has its own supply, so its current is read apart.

    Gates draw no current, so the operating point of each stage is the one it would have alone, and at
    1.5 MHz the other stages' load on X does not move the ratio of OUT to X.
    """
    lines = [f"* compensation stage bias at {entry.name}, {light * 1e6:g} uA", spice.header(entry).rstrip(), main_text,
             "Xmain in fb x vdd 0 main_loop", "Vfb fb in 0", "Vdd vdd 0 {vdd}", f"Cd in 0 {CD * 1e15:g}f",
             f"Iin 0 in dc {light:g} ac 1"]
    prints = ["let idd = -i(vdd)", "print idd v(x)"]
    for index, stage in enumerate(stages):
        lines += [f"Vdd{index} vdd{index} 0 {{vdd}}", f"Cload{index} out{index} 0 {OUTPUT_LOAD * 1e15:g}f"]
        lines += stage_lines(index, stage, "x", f"out{index}", f"vdd{index}", plain=True)
        prints += [f"let idd{index} = -i(vdd{index})", f"print idd{index} v(out{index})"]
        for device, kind in (("mc", "pfet"), ("mone", "nfet")):
            for name in PARAMETERS:
                prints.append(f"let {device}{index}_{name} = @m.x{device}{index}.msky130_fd_pr__{kind}_01v8[{name}]")
            prints.append("print " + " ".join(f"{device}{index}_{name}" for name in PARAMETERS))
    lines += [".control", "op"] + prints
    lines += ["ac lin 3 1e6 2e6"]
    for index in range(len(stages)):
        lines += [f"let gain{index} = vm(out{index}) / vm(x)", f"meas ac kc{index} find gain{index} at=1.5e6",
                  f"meas ac tz{index} find vdb(out{index}) at=1.5e6"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_bias(output, index):
    devices = {}
    for device in ("mc", "mone"):
        devices[device] = {name: spice.value(output, f"{device}{index}_{name}") for name in PARAMETERS}
    return Bias(spice.value(output, "idd") + spice.value(output, f"idd{index}"), spice.value(output, "v(x)"), spice.value(output, f"v(out{index})"),
                spice.value(output, f"kc{index}"), spice.value(output, f"tz{index}"), devices["mc"], devices["mone"])


def bias_runs(main_text, stages, folder, corners=CORNERS, lights=LIGHTS):
    """{(corner, light): [Bias of each stage]} from one deck a corner and light."""
    tasks = [(entry, light) for entry in corners for light in lights]

    def one(task):
        entry, light = task
        output = spice.run(bias_deck(entry, main_text, stages, light), folder / f"bias_{entry.name}_{light * 1e6:g}u")
        return [read_bias(output, index) for index in range(len(stages))]

    return dict(zip([(entry.name, light) for entry, light in tasks], parallel(one, tasks)))


def bias_failures(points, margin=SATURATION_MARGIN, current_ma=BLOCK_MA_FF_HOT):
    """The bias rules that one stage breaks over {(corner, light): Bias}, as (rule, where, figure) rows."""
    failures = []
    for (corner, light), bias in sorted(points.items()):
        where = f"{corner}, {light * 1e6:g} uA"
        if bias.mc_margin < margin:
            failures.append(("Mc saturation", where, f"vds - vdsat {bias.mc_margin * 1e3:.0f} mV under {margin * 1e3:.0f}"))
        if bias.m1_margin < margin:
            failures.append(("M1 saturation", where, f"vds - vdsat {bias.m1_margin * 1e3:.0f} mV under {margin * 1e3:.0f}"))
        if corner == "ff_hot" and bias.idd * 1e3 > current_ma:
            failures.append(("block current", where, f"{bias.idd * 1e3:.2f} mA over {current_ma}"))
    return failures


def grounded_gate(device):
    return abs(device["cgs"]) + device["cgso"] + abs(device["cgb"]) + device["cgbo"]


def gate_drain(device):
    return abs(device["cgd"]) + device["cgdo"]


def drain_junction(device):
    return device["capbd"] + abs(device["cdb"])


def input_capacitance(bias):
    """Mc's load on X: its gate to source and body, and its gate to drain taken (1 + Kc) times."""
    return grounded_gate(bias.mc) + (1 + bias.kc) * gate_drain(bias.mc)


@dataclass
class Screen:
    stage: Stage
    points: dict
    failures: list

    @property
    def kc(self):
        return min(bias.kc for bias in self.points.values())

    @property
    def load(self):
        return max(input_capacitance(bias) for bias in self.points.values())


def screen(main_text, folder, stages=None):
    """Every stage on the grid with its bias at every corner, dark and lit, and the rules it breaks."""
    stages = stages or [Stage(mc, m1) for mc in MC_FINGERS for m1 in M1_FINGERS]
    found = bias_runs(main_text, stages, folder)
    screens = []
    for index, stage in enumerate(stages):
        points = {key: biases[index] for key, biases in found.items()}
        screens.append(Screen(stage, points, bias_failures(points)))
    return screens


def ranked(screens):
    """Stages that keep their bias, the highest worst-case Kc first and, at equal Kc, the least load on X."""
    good = [entry for entry in screens if not entry.failures]
    return sorted(good, key=lambda entry: (-round(entry.kc, 2), entry.load))


# Zero placement

def plate(capacitance):
    """The side in um of the square cap_mim_m3_1 plate nearest to capacitance, on the CZ_STEP grid and at least the kit's least."""
    least = tech.CAP_MIM_MIN / 1000
    if capacitance <= capacitor.unit_farads(least, least):
        return least
    return round(capacitor.square_side(capacitance) / 1000 / CZ_STEP) * CZ_STEP


def place_zero(pole, stage, bias, target=RG_TARGET):
    """Rg and Cz that put 1/(Rg C1) at z/p times pole (rad/s), with Cz sized for Rg near target at z/p = 1."""
    cgs1 = grounded_gate(bias.m1)
    zero = stage_zero(pole, bias.kc)
    side = plate(1 / (target * zero) - cgs1)
    c1 = cgs1 + capacitor.unit_farads(side, side)
    return replace(stage, cz=round(side, 3), rg=round(1 / (stage.ratio * zero * c1), 1)), c1


def ac_deck(entry, main_text, stages, light):
    lines = [f"* compensation stage z/p at {entry.name}, {light * 1e6:g} uA", spice.header(entry).rstrip(), main_text]
    for index, stage in enumerate(stages):
        lines += copy_lines(index, "main_loop", stage, light)
    lines += [".control", "set wr_singlescale", "ac dec 80 1e6 30e9",
              "wrdata response.txt " + " ".join(f"vm(out{index})" for index in range(len(stages))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Shape:
    tz: float
    bandwidth: float
    peaking: float


def shape_of(grid, magnitude):
    return Shape(20 * math.log10(magnitude[0]), crossing(grid, magnitude), 20 * math.log10(max(magnitude) / magnitude[0]))


def read_responses(path, count):
    columns = read_columns(path, count)
    grid = columns[0]
    return [shape_of(grid, column) for column in columns[1:]]


def ac_runs(main_text, stages, folder, corners, lights=LIGHTS):
    tasks = [(entry, light) for entry in corners for light in lights]

    def one(task):
        entry, light = task
        run_folder = folder / f"ac_{entry.name}_{light * 1e6:g}u"
        spice.run(ac_deck(entry, main_text, stages, light), run_folder)
        return read_responses(run_folder / "response.txt", len(stages))

    return dict(zip([(entry.name, light) for entry, light in tasks], parallel(one, tasks)))


@dataclass
class Placement:
    ratio: float
    stage: Stage
    shapes: dict
    at_one: dict = field(default_factory=dict)
    tried: list = field(default_factory=list)


def peaking_failures(shapes, typical=PEAKING_TYPICAL_DB, passive=PEAKING_PASSIVE_DB, tz=TZ_DBOHM):
    """The AC budgets that one stage breaks over {(corner, light): Shape}, as (budget, where, figure) rows."""
    failures = []
    passives = {entry.name for entry in PASSIVE_CORNERS}
    for (corner, light), shape in sorted(shapes.items()):
        where = f"{corner}, {light * 1e6:g} uA"
        limit = passive if corner in passives else typical
        if shape.peaking > limit:
            failures.append(("peaking", where, f"{shape.peaking:.2f} dB over {limit}"))
        if corner not in passives and shape.tz < tz:
            failures.append(("transimpedance", where, f"{shape.tz:.2f} dBOhm under {tz}"))
    return failures


def search_ratio(main_text, stage, pole, bias, folder, target=RG_TARGET):
    """The smallest z/p on RATIOS that holds the peaking budgets, with every ratio's shapes; None where none does."""
    placed = [place_zero(pole, replace(stage, ratio=ratio), bias, target)[0] for ratio in RATIOS]
    found = ac_runs(main_text, placed, folder, list(CORNERS) + list(PASSIVE_CORNERS))
    tried = []
    for index, candidate in enumerate(placed):
        shapes = {key: value[index] for key, value in found.items()}
        tried.append((candidate.ratio, shapes, peaking_failures(shapes)))
    at_one = tried[0][1]
    for ratio, shapes, failures in tried:
        if not failures:
            chosen = next(candidate for candidate in placed if candidate.ratio == ratio)
            return Placement(ratio, chosen, shapes, at_one, tried)
    return Placement(None, None, {}, at_one, tried)


# Sizing together

KC_SPREAD = 0.05
TZ_ALLOWANCE = 0.2
TZ_STEP = 0.1
ATTEMPTS = 3


def choose(screens, spread=KC_SPREAD):
    """Of the stages that keep their bias, the least load on X among those within spread of the highest worst-case Kc."""
    good = ranked(screens)
    if not good:
        raise ValueError("no compensation stage on the grid keeps Mc and M1 saturated within the current budget")
    best = max(entry.kc for entry in good)
    return min((entry for entry in good if entry.kc >= best - spread), key=lambda entry: (entry.load, -entry.kc))


def joint_budgets(budgets, chosen, extra=0.0):
    """The main loop's budgets with X loaded by Mc, and the transimpedance that Kc leaves to the main loop.

    The input-pole and first-form bandwidth budgets are dropped from the refusals, because with Kc under 1
    no main loop holds them, and the main loop with the highest input pole is taken instead.
    """
    return replace(budgets, compensation_input=chosen.load, output_load=chosen.load,
                   tz_dbohm=TZ_DBOHM - 20 * math.log10(chosen.kc) + TZ_ALLOWANCE + extra,
                   input_pole_hz=0.0, first_form_bandwidth_hz=0.0)


def fastest(measured, passing, budgets):
    """The passing main loop whose input pole at ss, -40 C with high resistance is highest."""
    return max(passing, key=lambda candidate: evaluate(measured, candidate, budgets).pole_check.input_pole())


STAGE_COUNT = 3
RG_TARGETS = (1500.0, 2000.0)


@dataclass
class Choice:
    screen: Screen
    pole: float
    placement: Placement
    rg_target: float

    @property
    def bandwidth(self):
        return min(shape.bandwidth for shape in self.placement.shapes.values())


def options(screens, count=STAGE_COUNT, spread=KC_SPREAD):
    """Stages within spread of the highest worst-case Kc, the largest load on X first, because a larger M1 moves the
    output's poles up."""
    good = ranked(screens)
    if not good:
        raise ValueError("no compensation stage on the grid keeps Mc and M1 saturated within the current budget")
    best = max(entry.kc for entry in good)
    near = [entry for entry in good if entry.kc >= best - spread]
    return sorted(near, key=lambda entry: -entry.load)[:count]


def lower_root(measured, main, load):
    """The two-node model's lower root at tt, in rad/s, with X loaded by load."""
    data = measured["tt"]
    return abs(loop(data, main, data, load).poles()[0])


def best_placement(measured, main, folder, count=STAGE_COUNT, targets=RG_TARGETS):
    """Screen the stages on this main loop, then search z/p for the best of them at each Rg target; the choice with
    the highest worst-case bandwidth wins."""
    text = main_subcircuit(main, measured)
    screens = screen(text, folder / "screen")
    best, tried = None, []
    for entry in options(screens, count):
        pole = lower_root(measured, main, entry.load)
        bias = entry.points[("tt", 0.0)]
        for target in targets:
            name = f"zp_{entry.stage.mc_fingers}_{entry.stage.m1_fingers}_{target:g}"
            placement = search_ratio(text, entry.stage, pole, bias, folder / name, target)
            choice = Choice(entry, pole, placement, target)
            tried.append(choice)
            if placement.ratio is not None and (best is None or choice.bandwidth > best.bandwidth):
                best = choice
    return best, screens, tried


def shortfall(tried):
    """The transimpedance that the main loop must add where only the transimpedance budget failed, or None."""
    short = []
    for choice in tried:
        for _ratio, shapes, failures in choice.placement.tried:
            if failures and {name for name, _where, _figure in failures} == {"transimpedance"}:
                short.append(TZ_DBOHM - min(shape.tz for key, shape in shapes.items() if key[0] not in PASSIVE_NAMES))
    return min(short) if short else None


def size_together(measured, folder, budgets, search):
    """The main loop and the compensation stage, each sized on the other, until the main loop stops changing, with
    the refusals of the last search of the main loop.

    Where a stage holds every budget but the transimpedance, the main loop's transimpedance budget grows by
    the shortfall and the round is run again.
    """
    passing, _refusals = search(measured, budgets)
    if not passing:
        raise ValueError("no main loop holds the first part's budgets")
    chosen = choose(screen(main_subcircuit(passing[0], measured), folder / "start"))
    extra = 0.0
    joint = joint_budgets(budgets, chosen, extra)
    passing, refusals = search(measured, joint)
    main = fastest(measured, require(passing), joint)
    history = []
    for attempt in range(ATTEMPTS):
        best, _screens, tried = best_placement(measured, main, folder / f"round{attempt}")
        if best is None:
            short = shortfall(tried)
            if short is None:
                raise ValueError(f"no compensation stage holds the peaking budgets for z/p up to {RATIOS[-1]} on {main}")
            # the same main loop with Rf grown by the shortfall, on the search's step
            extra += short + TZ_STEP
            grown = math.ceil(main.rf * 10 ** ((short + TZ_STEP) / 20) / RF_STEP) * RF_STEP
            print(f"sizing: round {attempt}: transimpedance {short:.2f} dB short, Rf {main.rf:g} to {grown:g} ohm", file=sys.stderr)
            main = replace(main, rf=grown)
            continue
        history.append((main, best))
        print(f"sizing: round {attempt}: {main}, Mc {best.screen.stage.mc_width:g} um, M1 {best.screen.stage.m1_width:g} um, "
              f"z/p {best.placement.ratio:g}, worst bandwidth {best.bandwidth / 1e6:.0f} MHz", file=sys.stderr)
        chosen = best.screen
        joint = joint_budgets(budgets, chosen, extra)
        # the main loop is kept while it still holds its budgets with this stage's load on X and its gain
        if not check_budgets(evaluate(measured, main, joint), joint):
            return main, best, joint, history, refusals
        passing, refusals = search(measured, joint)
        main = fastest(measured, require(passing), joint)
    best, _screens, tried = best_placement(measured, main, folder / "final")
    if best is None:
        raise ValueError(f"no compensation stage holds every budget for z/p up to {RATIOS[-1]} on {main}")
    history.append((main, best))
    return main, best, joint_budgets(budgets, best.screen, extra), history, refusals


def require(passing):
    if not passing:
        raise ValueError("no main loop holds its budgets with the compensation stage's load and gain")
    return passing


def stage_sizes(stage):
    """The sizes file's entries for Mc, M1, Rg and Cz."""
    return {
        "Mc": {"device": "pfet_01v8", "w": stage.mc_width, "l": LENGTH, "nf": stage.mc_fingers},
        "M1": {"device": "nfet_01v8", "w": stage.m1_width, "l": LENGTH, "nf": stage.m1_fingers},
        "Rg": {"device": "res_high_po", "ohms": stage.rg, "w": RF_WIDTH, "segments": RG_SEGMENTS,
               "segment_length": segment_length(stage.rg)},
        "Cz": {"device": "cap_mim_m3_1", "w": stage.cz, "l": stage.cz},
    }


def stage_from_sizes(entry):
    """The stage that a sizes file describes."""
    for name, device in (("Mc", "pfet_01v8"), ("M1", "nfet_01v8")):
        if entry[name]["device"] != device or abs(entry[name]["w"] - FINGER * entry[name]["nf"]) > 1e-6:
            raise ValueError(f"{name} of {entry[name]['w']} um in {entry[name]['nf']} fingers is not in fingers of {FINGER} um")
    if entry["Cz"]["w"] != entry["Cz"]["l"]:
        raise ValueError("Cz is not a square plate")
    return Stage(entry["Mc"]["nf"], entry["M1"]["nf"], entry["Rg"]["ohms"], entry["Cz"]["w"])


# The whole block's small-signal model

IN, X, OUT, G1 = range(4)


@dataclass
class Block:
    """The main loop's two-node model with Mc, M1, Rg and Cz at one corner, from the stage's operating point."""
    main: object
    bias: Bias
    rg: float
    cz: float
    mc_units: float
    cload: float = OUTPUT_LOAD

    @property
    def c1(self):
        return grounded_gate(self.bias.m1) + self.cz

    @property
    def current(self):
        return self.main.current + abs(self.bias.mc["id"])

    @property
    def kc(self):
        mc, m1 = self.bias.mc, self.bias.m1
        return mc["gm"] / (m1["gm"] + mc["gds"] + m1["gds"])

    @property
    def zero(self):
        return 1 / (self.rg * self.c1)

    def matrix(self, f):
        s = 2j * math.pi * f
        main, mc, m1 = self.main, self.bias.mc, self.bias.m1
        yf, yc, y1, yg = 1 / main.rf + s * main.cf, s * gate_drain(mc), s * gate_drain(m1), 1 / self.rg
        matrix = numpy.zeros((4, 4), dtype=complex)
        matrix[IN, IN] = s * main.cin + yf
        matrix[IN, X] = -yf
        matrix[X, IN] = main.gm - yf
        matrix[X, X] = main.go + s * (main.cx + grounded_gate(mc)) + yf + yc
        matrix[X, OUT] = -yc
        matrix[OUT, X] = mc["gm"] - yc
        matrix[OUT, OUT] = mc["gds"] + m1["gds"] + s * (self.cload + drain_junction(mc) + drain_junction(m1)) + yc + y1 + yg
        matrix[OUT, G1] = m1["gm"] - y1 - yg
        matrix[G1, OUT] = -y1 - yg
        matrix[G1, G1] = s * self.c1 + y1 + yg
        return matrix

    def to_out(self, f):
        """OUT's voltage for a unit current into each node."""
        return numpy.linalg.solve(self.matrix(f).T, numpy.eye(4)[OUT])

    def transimpedance(self, f):
        return abs(self.to_out(f)[IN])

    def transimpedance_dbohm(self):
        return 20 * math.log10(self.transimpedance(1e6))

    def bandwidth_peaking(self):
        magnitude = [self.transimpedance(f) for f in GRID]
        return crossing(GRID, magnitude), 20 * math.log10(max(magnitude) / magnitude[0])

    def noise_density(self, f):
        """Input-referred current noise in A^2/Hz: the main loop's channels and Rf, then Mc, M1 and Rg."""
        main = self.main
        gains = self.to_out(f)
        thermal = 4 * BOLTZMANN * (main.temp + 273.15)
        channel_n = interpolate_log(main.noise_n, f)
        channel_p = interpolate_log(main.noise_p, f)
        # the unit finger pairs were run at the trip point; M1 is scaled from the nfet pair by its gm
        unit_gm_n = main.gm_n / main.noise_units[0] if main.noise_units[0] else 0
        sources = [
            (main.noise_units[0] * channel_n + main.noise_units[1] * channel_p, abs(gains[X])),
            (thermal / main.rf, abs(gains[IN] - gains[X])),
            (self.mc_units * channel_p, abs(gains[OUT])),
            (channel_n * self.bias.m1["gm"] / unit_gm_n if unit_gm_n else 0.0, abs(gains[OUT])),
            (thermal / self.rg, abs(gains[OUT] - gains[G1])),
        ]
        return sum(density * gain * gain for density, gain in sources) / abs(gains[IN]) ** 2

    def input_noise(self, stop):
        grid = log_grid(1e6, stop, 100)
        return integrate([(f, math.sqrt(self.noise_density(f))) for f in grid], stop)


def block_figures(measured, candidate, choice, evaluation):
    """The block model at each corner, dark, for the chosen stage."""
    stage = choice.placement.stage
    blocks = {}
    for name, main in evaluation.box.items():
        data = measured[name]
        base = loop(data, candidate, measured["tt"], 0.0)
        base.noise_n, base.noise_p, base.noise_units = main.noise_n, main.noise_p, main.noise_units
        length = segment_length(stage.rg)
        rg = RG_SEGMENTS * data.segment_ohms(length)
        blocks[name] = Block(base, choice.screen.points[(name, 0.0)], rg, capacitor.unit_farads(stage.cz, stage.cz),
                             stage.mc_fingers / 2)
    return blocks


def stage_report(choice, history, blocks, margins=()):
    stage = choice.placement.stage
    entry = choice.screen
    lines = ["", "Compensation stage", ""]
    for index, (main, best) in enumerate(history):
        lines.append(f"  round {index}: main loop {main}, stage Mc {best.screen.stage.mc_width:g} um, M1 {best.screen.stage.m1_width:g} um, "
                     f"worst-case Kc {best.screen.kc:.3f}, load on X {best.screen.load * 1e15:.1f} fF")
    lines += ["", f"  Mc  pfet_01v8 W {stage.mc_width:5.1f} um  L {LENGTH} um  nf {stage.mc_fingers}",
              f"  M1  nfet_01v8 W {stage.m1_width:5.1f} um  L {LENGTH} um  nf {stage.m1_fingers}",
              f"  Rg  res_high_po {RF_WIDTH} um wide, {stage.rg:.0f} ohm at tt in {RG_SEGMENTS} segments",
              f"  Cz  cap_mim_m3_1 {stage.cz:g} x {stage.cz:g} um, {capacitor.unit_farads(stage.cz, stage.cz) * 1e15:.1f} fF", ""]
    typical = blocks["tt"]
    pole = choice.pole
    lines += [f"  Zero from (24) with the unity-path weight 0 on the model's lower root at tt: {stage_zero(pole, typical.kc) / 2e6 / math.pi:.0f} MHz,"
              f" moved up by z/p = {choice.placement.ratio:g} to {typical.zero / 2e6 / math.pi:.0f} MHz (C1 = {typical.c1 * 1e15:.1f} fF,"
              f" Rg chosen near {choice.rg_target:.0f} ohm).",
              f"  Worst peaking at z/p = 1: {max(shape.peaking for shape in choice.placement.at_one.values()):.2f} dB;"
              f" at z/p = {choice.placement.ratio:g}: {max(shape.peaking for shape in choice.placement.shapes.values()):.2f} dB.",
              f"  The paper's alpha from (34) at B = -Kc = {-typical.kc:.2f}: {optimum_alpha(-typical.kc):.2f}, and at B = -1: {optimum_alpha(-1.0):.2f};"
              f" built Cgs,Mb / Cgs,Ma = {typical.main.cgs_p / typical.main.cgs_n:.2f}.", ""]
    lines += ["  z/p tried (schematic, every corner dark and lit, passive corners included): worst bandwidth MHz, worst peaking dB, budgets broken", ""]
    for ratio, shapes, failures in choice.placement.tried:
        lines.append(f"    {ratio:4.2f}  {min(shape.bandwidth for shape in shapes.values()) / 1e6:6.0f}"
                     f"  {max(shape.peaking for shape in shapes.values()):5.2f}  {len(failures)}")
    lines += ["", "  Bias of the stage on the schematic (Kc is OUT over X at 1.5 MHz)", "",
              "  corner        light    block mA   Mc margin mV   M1 margin mV   Kc     OUT V"]
    for (corner, light), bias in sorted(entry.points.items()):
        lines.append(f"  {corner:12} {light * 1e6:5.0f} uA   {bias.idd * 1e3:6.2f}       {bias.mc_margin * 1e3:6.0f}         "
                     f"{bias.m1_margin * 1e3:6.0f}      {bias.kc:5.3f}  {bias.out:5.3f}")
    lines += ["", f"  Saturation margin held: {SATURATION_MARGIN * 1e3:.0f} mV; block current at ff_hot held under {BLOCK_MA_FF_HOT} mA, dark and lit."]
    if margins:
        nominal = entry.points[("ff_hot", LIGHT)].mc_margin
        lines.append(f"  Mc's margin at ff_hot with {LIGHT * 1e6:g} uA over {len(margins)} fixed-seed mismatch samples: "
                     f"{min(margins) * 1e3:.1f} to {max(margins) * 1e3:.1f} mV ({nominal * 1e3:.1f} mV without mismatch).")
    lines += ["",
              "  Whole-block model at each corner, dark (schematic AC of the chosen z/p beside it)", "",
              "  corner     idd mA   tz dBOhm       bandwidth MHz    peaking dB   noise uA (Rf, Rg, Mc, M1 and the inverter)"]
    for name, block in blocks.items():
        bandwidth, peaking = block.bandwidth_peaking()
        shape = choice.placement.shapes[(name, 0.0)]
        lines.append(f"  {name:9} {block.current * 1e3:6.3f}   {block.transimpedance_dbohm():5.2f} {shape.tz:5.2f}   "
                     f"{bandwidth / 1e6:6.0f} {shape.bandwidth / 1e6:6.0f}    {peaking:4.2f} {shape.peaking:4.2f}   "
                     f"{block.input_noise(shape.bandwidth) * 1e6:5.3f}")
    return "\n".join(lines) + "\n"


def with_mismatch(deck, seed):
    """The deck with the kit's device mismatch on and ngspice's seed fixed, both set just after the model sections.

    The kit's sections hold MC_MM_SWITCH at 0 and a later .param wins, so the switch goes ahead of the deck's
    .temp line, which follows the models. A deck without one fails rather than run every sample nominal.
    """
    lines = deck.splitlines()
    where = next((index for index, line in enumerate(lines) if line.split()[:1] == [".temp"]), None)
    if where is None:
        raise ValueError("the deck has no .temp line after its models, so mismatch cannot be switched on")
    lines[where:where] = [".param MC_MM_SWITCH=1", f".option seed={seed}"]
    return "\n".join(lines) + "\n"


def mismatch_margins(main_text, stage, folder, entry=None, light=LIGHT, seeds=MISMATCH_SEEDS):
    """Mc's margin in fixed-seed samples of the kit's device mismatch, at ff, 125 C with light unless told.

    The sign-off's own mismatch samples run at tt only, where the margin is widest.
    """
    entry = entry or spice.corner("ff_hot")

    def one(seed):
        deck = with_mismatch(bias_deck(entry, main_text, [stage], light), seed)
        return read_bias(spice.run(deck, folder / f"seed{seed}"), 0).mc_margin

    margins = parallel(one, list(seeds))
    # samples that all agree mean the switch did not reach the models
    if len(margins) > 1 and len(set(margins)) == 1:
        raise RuntimeError(f"every mismatch sample gave Mc's margin of {margins[0] * 1e3:.1f} mV, so mismatch was not on")
    return margins
