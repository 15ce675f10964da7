"""The plain single-stage reference TIA, tia_single, sized on the schematic at the box TIA's supply current."""

import functools
import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from quickreceiver import resistor, spice
from quickreceiver.cells import box_tia
from quickreceiver.mosfet import transistor
from quickreceiver.sizing.compensation import PASSIVE_CORNERS
from quickreceiver.sizing.devices import FINGER, LENGTHS, RF_WIDTH, parallel, read_columns
from quickreceiver.sizing.model import CD, RF_SEGMENTS, crossing

# Mb to Ma in finger pairs
RATIOS = (0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)
# gain-setting diode loads (Mdn, Mdp) in finger pairs, tried at each length's best ratio
LOADS = ((1, 1), (1, 2), (2, 2))
RF_GRID = tuple(float(ohms) for ohms in range(1000, 5001, 100))
CURRENT_WINDOW = 0.03
PEAKING_DB = 1.5
TZ_DBOHM = 60.0
OUTPUT_LOAD = 100e-15
RULE_CORNERS = spice.CORNERS + PASSIVE_CORNERS
COMPARED = ("tt", "ss_cold", "ff_hot")
# a first shape of each ratio, from whose current the size at the box's current is estimated
FIRST_PAIRS = 10
NEIGHBOURS = 2
# candidates a deck and candidates a shape in each round of corner runs
BATCH = 100
PER_ROUND = 2
# The drawn cell must give the search's current and bandwidth at tt within this share.
AGREEMENT = 1e-3


@dataclass(frozen=True)
class Shape:
    """Ma and Mb, and a diode-connected load Mdn and Mdp on OUT, in finger pairs at one length."""
    length: float
    units_n: int
    units_p: int
    load_n: int = 0
    load_p: int = 0

    @property
    def ratio(self):
        return self.units_p / self.units_n

    def devices(self):
        """(name, device, finger pairs, gate net) of each device."""
        return (("Ma", "nfet_01v8", self.units_n, "IN"), ("Mb", "pfet_01v8", self.units_p, "IN"),
                ("Mdn", "nfet_01v8", self.load_n, "OUT"), ("Mdp", "pfet_01v8", self.load_p, "OUT"))


@dataclass(frozen=True)
class Reference:
    shape: Shape
    rf: float


@dataclass(frozen=True)
class Figures:
    tz: float
    bandwidth: float
    peaking: float
    current: float

    @property
    def product(self):
        """Transimpedance in ohms times bandwidth in Hz."""
        return 10 ** (self.tz / 20) * self.bandwidth


# Selection

def in_window(current, box_current, window=CURRENT_WINDOW):
    """At most the box's current, and within window of it."""
    return box_current * (1 - window) <= current <= box_current


def rule_failures(figures, box_current, corners=RULE_CORNERS):
    """The rules that a candidate breaks over {corner: Figures}, as (rule, corner, figure) rows."""
    failures = []
    for entry in corners:
        name = entry.name
        found = figures.get(name)
        if found is None or any(math.isnan(value) for value in (found.tz, found.bandwidth, found.peaking, found.current)):
            failures.append(("simulated", name, "no figures"))
            continue
        if name == "tt" and not in_window(found.current, box_current):
            failures.append(("current", name, f"{found.current * 1e3:.3f} mA outside {box_current * (1 - CURRENT_WINDOW) * 1e3:.3f}"
                                              f" to {box_current * 1e3:.3f} mA"))
        if found.peaking > PEAKING_DB:
            failures.append(("peaking", name, f"{found.peaking:.2f} dB over {PEAKING_DB}"))
        if found.tz < TZ_DBOHM:
            failures.append(("transimpedance", name, f"{found.tz:.2f} dBOhm under {TZ_DBOHM}"))
    return failures


def best(candidates, box_current, corners=RULE_CORNERS):
    """Of (candidate, {corner: Figures}) pairs, the one that breaks no rule with the largest product at tt, or None."""
    passing = [(candidate, figures) for candidate, figures in candidates if not rule_failures(figures, box_current, corners)]
    if not passing:
        return None
    return max(passing, key=lambda item: item[1]["tt"].product)


# Netlists

@functools.lru_cache(maxsize=None)
def finger_parameters(device, length):
    """The model and parameters of one drawn finger, which are the same for every finger of any even count."""
    drawn = transistor(device, 2 * FINGER, length, 2, {"d": "D", "g": "G", "s": "S", "b": "B"})
    kinds = {tuple(line.params.items()) for line in drawn.devices}
    if len(kinds) != 1:
        raise ValueError(f"{device} at L = {length} um has fingers of {len(kinds)} kinds")
    line = drawn.devices[0]
    return line.model, " ".join(f"{key}={value}" for key, value in line.params.items())


def device_lines(tag, shape, nets):
    # m= on the kit's device gives exactly the drawn fingers in parallel, because they are alike, at a fraction of
    # the parse time. The cell's own netlist repeats the line, and size_single holds the drawn cell to the search.
    lines = []
    for name, device, pairs, gate in shape.devices():
        if pairs:
            model, parameters = finger_parameters(device, shape.length)
            supply = nets["VSS"] if device.startswith("nfet") else nets["VDD"]
            lines.append(f"X{name}{tag} {nets['OUT']} {nets[gate]} {supply} {supply} {model} {parameters} m={2 * pairs}")
    return lines


def reference_lines(tag, reference):
    """One candidate with its own supply, FB joined to IN, the photodiode model, the output load and the source."""
    nets = {"IN": f"in{tag}", "FB": f"in{tag}", "OUT": f"out{tag}", "VDD": f"vdd{tag}", "VSS": "0"}
    lines = device_lines(tag, reference.shape, nets)
    string = resistor.resistor_string(reference.rf, RF_WIDTH, RF_SEGMENTS, ("FB", "OUT"), dummy_net="VSS", body_net="VSS", name="Rf")
    for segment in string.devices:
        ends = tuple(nets.get(net, f"{net}_{tag}") for net in segment.nets)
        lines.append(replace(segment, name=f"{segment.name}_{tag}", nets=ends).line())
    return lines + [f"Vdd{tag} vdd{tag} 0 {{vdd}}", f"Cd{tag} in{tag} 0 {CD * 1e15:g}f",
                    f"Cload{tag} out{tag} 0 {OUTPUT_LOAD * 1e15:g}f", f"Iin{tag} 0 in{tag} dc 0 ac 1"]


def current_deck(entry, shapes):
    """Each shape as a self-biased inverter on its own supply. In the dark Rf carries no current, so it is left out."""
    lines = [f"* tia_single currents at {entry.name}", spice.header(entry).rstrip()]
    for tag, shape in enumerate(shapes):
        nets = {"IN": f"n{tag}", "OUT": f"n{tag}", "VDD": f"vdd{tag}", "VSS": "0"}
        lines += device_lines(tag, shape, nets) + [f"Vdd{tag} vdd{tag} 0 {{vdd}}"]
    lines += [".control", "op"] + [f"let idd{tag} = -i(vdd{tag})\nprint idd{tag}" for tag in range(len(shapes))]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def response_deck(entry, references):
    lines = [f"* tia_single candidates at {entry.name}", spice.header(entry).rstrip()]
    for tag, reference in enumerate(references):
        lines += reference_lines(tag, reference)
    lines += [".control", "set wr_singlescale", "op"] + [f"let idd{tag} = -i(vdd{tag})\nprint idd{tag}" for tag in range(len(references))]
    lines += ["ac dec 80 1e6 30e9", "wrdata response.txt " + " ".join(f"vm(out{tag})" for tag in range(len(references)))]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def shape_of(grid, magnitude, current):
    return Figures(20 * math.log10(magnitude[0]), crossing(grid, magnitude), 20 * math.log10(max(magnitude) / magnitude[0]), current)


def chunks(items, size=BATCH):
    return [items[start:start + size] for start in range(0, len(items), size)]


def currents(shapes, folder, entry=None):
    """{shape: supply current in A} at tt unless told, on the schematic."""
    entry = entry or spice.corner("tt")
    batches = chunks(sorted(set(shapes), key=repr))

    def one(indexed):
        index, batch = indexed
        output = spice.run(current_deck(entry, batch), Path(folder) / f"currents_{entry.name}_{index}")
        return {shape: spice.value(output, f"idd{tag}") for tag, shape in enumerate(batch)}

    found = {}
    for part in parallel(one, list(enumerate(batches))):
        found.update(part)
    return found


def responses(references, folder, corners):
    """{corner name: {reference: Figures}} from AC runs of the schematic, a deck for each corner and batch."""
    batches = chunks(list(references))
    tasks = [(entry, index) for entry in corners for index in range(len(batches))]

    def one(task):
        entry, index = task
        batch = batches[index]
        run_folder = Path(folder) / f"ac_{entry.name}_{index}"
        output = spice.run(response_deck(entry, batch), run_folder)
        columns = read_columns(run_folder / "response.txt", len(batch))
        return {reference: shape_of(columns[0], columns[tag + 1], spice.value(output, f"idd{tag}")) for tag, reference in enumerate(batch)}

    found = {entry.name: {} for entry in corners}
    for (entry, _index), part in zip(tasks, parallel(one, tasks)):
        found[entry.name].update(part)
    return found


# Search

def screen(targets, box_current, folder):
    """For each target (length, ratio, load_n, load_p), the shape nearest the ratio whose current at tt lies in the
    window, or None, with every current measured.

    The current grows about as the devices' size at a fixed ratio, so a first shape of each target gives the
    size, and the neighbouring sizes around it are run.
    """
    folder = Path(folder)
    first = {target: Shape(target[0], FIRST_PAIRS, max(1, round(target[1] * FIRST_PAIRS)), target[2], target[3]) for target in targets}
    measured = currents(first.values(), folder / "first")
    tried = {}
    for target, shape in first.items():
        length, ratio, load_n, load_p = target
        if measured[shape] <= 0:
            raise spice.SimulationError(f"{shape} draws no current at tt")
        size = round((FIRST_PAIRS + load_n) * box_current / measured[shape]) - load_n
        shapes = []
        for units_n in range(max(1, size - NEIGHBOURS), size + NEIGHBOURS + 1):
            middle = round(ratio * units_n)
            shapes += [Shape(length, units_n, units_p, load_n, load_p)
                       for units_p in range(max(1, middle - NEIGHBOURS), middle + NEIGHBOURS + 1)]
        tried[target] = shapes
    measured.update(currents([shape for shapes in tried.values() for shape in shapes if shape not in measured], folder / "near"))
    chosen = {}
    for target, shapes in tried.items():
        fitting = [shape for shape in shapes if in_window(measured[shape], box_current)]
        chosen[target] = min(fitting, key=lambda shape: (abs(shape.ratio - target[1]), -measured[shape])) if fitting else None
    return chosen, measured


@dataclass
class Outcome:
    """A shape's search: its figures at tt for every Rf, and the best reference with its figures at every corner."""
    shape: Shape
    at_tt: dict
    chosen: Reference = None
    figures: dict = field(default_factory=dict)
    checked: int = 0


def search_rf(shapes, box_current, folder, corners=RULE_CORNERS, grid=RF_GRID):
    """For each shape, the Rf on grid with the largest product at tt that holds every rule at every corner.

    Every Rf is run at tt. The other corners take the Rf values of each shape in falling order of their
    product at tt, PER_ROUND at a time, so the first that holds every rule is the shape's best.
    """
    folder = Path(folder)
    typical = [entry for entry in corners if entry.name == "tt"]
    others = [entry for entry in corners if entry.name != "tt"]
    at_tt = responses([Reference(shape, rf) for shape in shapes for rf in grid], folder / "tt", typical)["tt"]
    outcomes, queues = {}, {}
    for shape in shapes:
        figures = {reference.rf: found for reference, found in at_tt.items() if reference.shape == shape}
        outcomes[shape] = Outcome(shape, figures)
        passing = [rf for rf, found in figures.items() if not rule_failures({"tt": found}, box_current, typical)]
        queues[shape] = sorted(passing, key=lambda rf: -figures[rf].product)
    for round_index in range(math.ceil(len(grid) / PER_ROUND)):
        asked = {shape: queue[:PER_ROUND] for shape, queue in queues.items() if queue}
        if not asked:
            break
        references = [Reference(shape, rf) for shape, values in asked.items() for rf in values]
        found = responses(references, folder / f"round{round_index}", others)
        for shape, values in asked.items():
            queues[shape] = queues[shape][PER_ROUND:]
            outcome = outcomes[shape]
            checked = []
            for rf in values:
                reference = Reference(shape, rf)
                checked.append((reference, {"tt": outcome.at_tt[rf], **{name: found[name][reference] for name in found}}))
            outcome.checked += len(checked)
            # every Rf not yet checked has a smaller product at tt than these
            chosen = best(checked, box_current, corners)
            if chosen:
                outcome.chosen, outcome.figures = chosen
                queues[shape] = []
    return outcomes


def winner(outcomes, box_current):
    """The outcome whose chosen reference has the largest product at tt, or None where no shape has one."""
    found = best([(outcome, outcome.figures) for outcome in outcomes if outcome.chosen is not None], box_current)
    return found[0] if found else None


# Schematic runs of the box TIA and of the drawn reference

def box_deck(entry, cells, names):
    lines = [f"* box TIA beside tia_single at {entry.name}", spice.header(entry).rstrip(), *cells]
    for tag, name in enumerate(names):
        lines += [f"X{tag} in{tag} fb{tag} out{tag} vdd{tag} 0 {name}", f"Vfb{tag} fb{tag} in{tag} 0", f"Vdd{tag} vdd{tag} 0 {{vdd}}",
                  f"Cd{tag} in{tag} 0 {CD * 1e15:g}f", f"Cload{tag} out{tag} 0 {OUTPUT_LOAD * 1e15:g}f", f"Iin{tag} 0 in{tag} dc 0 ac 1"]
    lines += [".control", "set wr_singlescale", "op"] + [f"let idd{tag} = -i(vdd{tag})\nprint idd{tag}" for tag in range(len(names))]
    lines += ["ac dec 80 1e6 30e9", "wrdata response.txt " + " ".join(f"vm(out{tag})" for tag in range(len(names)))]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def schematic_figures(cells, names, folder, corners):
    """{corner name: [Figures of each named cell]} from the cells' netlists, side by side in one deck a corner."""
    def one(entry):
        run_folder = Path(folder) / entry.name
        output = spice.run(box_deck(entry, cells, names), run_folder)
        columns = read_columns(run_folder / "response.txt", len(names))
        return [shape_of(columns[0], columns[tag + 1], spice.value(output, f"idd{tag}")) for tag in range(len(names))]

    return dict(zip([entry.name for entry in corners], parallel(one, list(corners))))


def box_current(box_text, folder):
    """The box TIA's supply current at tt in the dark, from an operating point of its schematic."""
    entry = spice.corner("tt")
    lines = [f"* box TIA current at {entry.name}", spice.header(entry).rstrip(), box_text,
             "X0 in fb out vdd 0 box_tia", "Vfb fb in 0", "Vdd vdd 0 {vdd}", f"Cd in 0 {CD * 1e15:g}f",
             f"Cload out 0 {OUTPUT_LOAD * 1e15:g}f", "Iin 0 in dc 0", ".control", "op", "let idd = -i(vdd)", "print idd", ".endc", ".end"]
    return spice.value(spice.run("\n".join(lines) + "\n", folder), "idd")


def single_sizes(reference):
    """The sizes file's entry for tia_single."""
    shape = reference.shape
    entry = {}
    for name, device, pairs, _gate in shape.devices():
        if pairs or name in ("Ma", "Mb"):
            entry[name] = {"device": device, "w": 2 * FINGER * pairs, "l": shape.length, "nf": 2 * pairs}
    entry["Rf"] = {"device": "res_high_po", "ohms": reference.rf, "w": RF_WIDTH, "segments": RF_SEGMENTS,
                   "segment_length": round(resistor.segment_length(reference.rf / RF_SEGMENTS, RF_WIDTH) / 1000, 3)}
    return entry


def single_cell(entry):
    return box_tia.build(entry, name="tia_single")


@dataclass
class Result:
    box_current: float
    plain: dict
    loaded: dict
    chosen: Outcome
    plain_best: Outcome
    loaded_best: Outcome
    compared: dict
    seconds: float
    screened: int


def size_single(box_sizes, folder):
    """Size tia_single at the box's current; box_sizes are the box TIA's, as written to the sizes file."""
    start = time.time()
    folder = Path(folder)
    box_text = box_tia.build(box_sizes).spice()
    current = box_current(box_text, folder / "box")

    targets = [(length, ratio, 0, 0) for length in LENGTHS for ratio in RATIOS]
    shapes, measured = screen(targets, current, folder / "screen")
    outcomes = search_rf([shape for shape in shapes.values() if shape], current, folder / "plain")
    plain = {target: outcomes.get(shape) if shape else None for target, shape in shapes.items()}
    plain_best = winner(outcomes.values(), current)
    if plain_best is None:
        raise ValueError("no plain inverter TIA at the box's current holds the peaking and transimpedance rules at every corner")

    # diode loads at each length's best ratio
    load_targets = []
    for length in LENGTHS:
        ratios = {target[1]: outcome for target, outcome in plain.items() if target[0] == length and outcome}
        best_here = winner(ratios.values(), current)
        if best_here:
            ratio = next(ratio for ratio, outcome in ratios.items() if outcome is best_here)
            load_targets += [(length, ratio, load_n, load_p) for load_n, load_p in LOADS]
    loaded_shapes, more = screen(load_targets, current, folder / "screen_loaded")
    measured.update(more)
    loaded_outcomes = search_rf([shape for shape in loaded_shapes.values() if shape], current, folder / "loaded")
    loaded = {target: loaded_outcomes.get(shape) if shape else None for target, shape in loaded_shapes.items()}
    loaded_best = winner(loaded_outcomes.values(), current)
    chosen = plain_best
    if loaded_best and loaded_best.figures["tt"].product > plain_best.figures["tt"].product:
        chosen = loaded_best

    single_text = single_cell(single_sizes(chosen.chosen)).spice()
    corners = [spice.corner(name) for name in COMPARED]
    compared = schematic_figures([box_text, single_text], ["box_tia", "tia_single"], folder / "compared", corners)
    drawn, searched = compared["tt"][1], chosen.figures["tt"]
    if abs(drawn.current / searched.current - 1) > AGREEMENT or abs(drawn.bandwidth / searched.bandwidth - 1) > AGREEMENT:
        raise ValueError(f"the drawn tia_single gives {drawn.current * 1e3:.4f} mA and {drawn.bandwidth / 1e6:.1f} MHz at tt, "
                         f"the search {searched.current * 1e3:.4f} mA and {searched.bandwidth / 1e6:.1f} MHz")
    return Result(current, plain, loaded, chosen, plain_best, loaded_best, compared, time.time() - start, len(measured))


# Report

def describe(shape):
    text = f"Ma {2 * FINGER * shape.units_n:g} um, Mb {2 * FINGER * shape.units_p:g} um"
    if shape.load_n or shape.load_p:
        text += f", Mdn {2 * FINGER * shape.load_n:g} um, Mdp {2 * FINGER * shape.load_p:g} um"
    return text + f", L {shape.length:g} um"


def outcome_row(label, outcome):
    if outcome is None:
        return f"  {label}  no shape in the current window"
    if outcome.chosen is None:
        return f"  {label}  {outcome.shape.units_n * 2 * FINGER:6g} {outcome.shape.units_p * 2 * FINGER:6g}  no Rf holds the rules ({outcome.checked} checked)"
    typical = outcome.figures["tt"]
    corner, peaking = max(((name, found.peaking) for name, found in outcome.figures.items()), key=lambda item: item[1])
    low, tz = min(((name, found.tz) for name, found in outcome.figures.items()), key=lambda item: item[1])
    return (f"  {label}  {outcome.shape.units_n * 2 * FINGER:6g} {outcome.shape.units_p * 2 * FINGER:6g}  {typical.current * 1e3:6.3f}"
            f"  {outcome.chosen.rf:6.0f}  {typical.tz:6.2f}  {typical.bandwidth / 1e6:6.0f}  {typical.product / 1e12:6.3f}"
            f"   {peaking:4.2f} {corner:13} {tz:5.2f} {low}")


def single_report(result):
    chosen = result.chosen
    lines = ["", "Plain single-stage reference (tia_single)", "",
             f"  Sized in {result.seconds:.0f} s. Held to the box's current at tt on the schematic, {result.box_current * 1e3:.3f} mA, "
             f"at most that and within {CURRENT_WINDOW * 100:g} % of it ({result.box_current * (1 - CURRENT_WINDOW) * 1e3:.3f} mA).",
             f"  Grid: L {', '.join(f'{length:g}' for length in LENGTHS)} um; Mb to Ma {', '.join(f'{ratio:g}' for ratio in RATIOS)} "
             f"in finger pairs of {2 * FINGER:g} um, the size set by the current ({result.screened} shapes run for their current);",
             f"  Rf {RF_GRID[0]:.0f} to {RF_GRID[-1]:.0f} ohm in steps of {RF_GRID[1] - RF_GRID[0]:.0f} ohm; diode loads "
             f"{', '.join(f'({load_n}, {load_p})' for load_n, load_p in LOADS)} finger pairs of Mdn and Mdp at each length's best ratio.",
             f"  Rules at the seven corners and at {', '.join(entry.name for entry in PASSIVE_CORNERS)}: peaking at most {PEAKING_DB} dB, "
             f"transimpedance at least {TZ_DBOHM:g} dBOhm; 300 fF at IN and 100 fF at OUT.", "",
             "  Best of each L and ratio (product at tt in THz Ohm; worst peaking and least transimpedance over the corners)", "",
             "  L     ratio   Ma um  Mb um  mA      Rf ohm  tz dBOhm bw MHz  product  peaking dB        tz dBOhm"]
    for (length, ratio, _n, _p), outcome in result.plain.items():
        lines.append(outcome_row(f"{length:4g}  {ratio:5g}", outcome))
    lines += ["", "  With a diode load at each length's best ratio (Mdn, Mdp in finger pairs)", ""]
    for (length, ratio, load_n, load_p), outcome in result.loaded.items():
        lines.append(outcome_row(f"{length:4g}  {ratio:5g} ({load_n}, {load_p})", outcome))
    plain_product = result.plain_best.figures["tt"].product
    loaded_product = result.loaded_best.figures["tt"].product if result.loaded_best else math.nan
    lines += ["", f"  Best without a load: {plain_product / 1e12:.3f} THz Ohm; best with one: {loaded_product / 1e12:.3f} THz Ohm.",
              f"  Chosen: {describe(chosen.shape)}, Rf {chosen.chosen.rf:.0f} ohm.", "",
              "  corner         mA      tz dBOhm  bw MHz  peaking dB"]
    for name, found in chosen.figures.items():
        lines.append(f"  {name:13} {found.current * 1e3:6.3f}  {found.tz:6.2f}  {found.bandwidth / 1e6:6.0f}  {found.peaking:5.2f}")
    lines += ["", "  Box TIA over tia_single as drawn, both schematics, dark (tz times bandwidth)", "",
              "  corner     box mA  tz dBOhm bw MHz   single mA  tz dBOhm bw MHz   ratio"]
    for name, (box, single) in result.compared.items():
        lines.append(f"  {name:9} {box.current * 1e3:6.3f}  {box.tz:6.2f}  {box.bandwidth / 1e6:6.0f}    {single.current * 1e3:6.3f}"
                     f"  {single.tz:6.2f}  {single.bandwidth / 1e6:6.0f}   {box.product / single.product:5.3f}")
    return "\n".join(lines) + "\n"
