"""Sizing of the photocurrent loop on the schematic box TIA, with its figures at the sign-off's corners.

Every figure comes from ngspice runs of the box TIA's schematic netlist with the loop's netlist attached to
its IN and X, except the hand figures' second simulations, which run one part of the loop alone. The box TIA
itself is read, never changed.
"""

import argparse
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from quickreceiver import capacitor, netlist, spice
from quickreceiver.cells import photocurrent
from quickreceiver.mirror import choose_patterns as mirror_patterns
from quickreceiver.sizing.compensation import with_mismatch
from quickreceiver.sizing.devices import parallel, read_columns
from quickreceiver.studies import mismatch

BOLTZMANN = 1.380649e-23

# budgets
CAPACITY = 200e-6
CAPACITY_TARGET = 220e-6
SLIP = 10e-6
SWEEP_TOP = 300e-6
SWEEP_STEP = 2e-6
LOW_CORNER = 100e3
LOW_CORNER_TARGET = 70e3
AC_LIGHTS = (100e-6, 200e-6)
TAIL_MARGIN = 0.05
STANDING_LEAST = 1e-6
# The dark sink current must stay this many standard deviations of its mismatch spread above zero at every corner.
# A standard deviation from 20 samples is itself uncertain by about 16 %, so the pedestal is chosen for 5.
STANDING_SIGMAS = 4.0
CHOSEN_SIGMAS = 5.0
ADDED_NOISE = 0.15e-6
FILTER_FIRST_OHMS = 1500.0
# Each filter is a resistor to AC ground for the signal on IN and X, and on this box 10 kOhm takes about a
# tenth of the bandwidth at ss, -40 C, so the sizing tries larger ones as well.
FILTER_CHOICES = ((10e3, 3), (20e3, 4), (40e3, 6))
FILTER_CORNER = spice.Corner("ss_cold", "ss", -40)
# The settling limit is set from the loop's design before the step bench runs: the tail slews the
# integrating capacitor across the sink's gate swing, then the loop closes with its corner at 100 uA.
# Twice that estimate is allowed, because the tail current and the swing both move with the corner.
SETTLE_BAND = 5e-3
SETTLE_FACTOR = 2.0
STEP = 100e-6
# Right after an edge the slow loop has not moved, so the step flows in Rf and X moves by A / (1 + A) of
# STEP Rf. A step that moves X by less than half of STEP Rf did not reach X.
EXCURSION_SHARE = 0.5
# The pedestal is chosen on one set of mismatch seeds and the standing current is reported on the other.
CHOOSING_SEEDS = tuple(range(1, 21))
REPORTING_SEEDS = tuple(range(21, 41))
LOW_SUPPLY = 1.71
HAND_TOLERANCE = 0.3
# The hand figure of the standing current leaves out the OTA's own systematic offset over Rf, a few millivolts.
STANDING_TOLERANCE = 0.2
# A device's room to the edge of saturation, read from a sweep of its drain alone, ends where its current
# has fallen this share below its value at the operating point.
KNEE_SHARE = 0.05
SWEEP_POINT = 2e-3

# The corners that the sign-off does not hold but the loop must: 1.71 V with high passives at 125 C (RD2)
# and with low passives at -40 C, where IN is lowest (RD5).
EXTRA_CORNERS = (
    spice.Corner("ss_hot_high_1v71", "ss", 125, 1.71, "high"),
    spice.Corner("ff_hot_high_1v71", "ff", 125, 1.71, "high"),
    spice.Corner("tt_hot_high_1v71", "tt", 125, 1.71, "high"),
    spice.Corner("ss_cold_low_1v71", "ss", -40, 1.71, "low"),
)

PAIR_LENGTHS = (0.5, 0.35, 0.25, 0.15)
# the OTA's mirrors by their names in the netlist
LOADS = {"load_a": "mla", "load_b": "mlb", "load_p": "mlp"}
# A (IN) and B (X) with one centroid and no designed offset, so that no standing current flows in Rf
PAIR_PATTERN = "ABBAABBA"
# A resistor from VDD into IN carries the sink's standing current, by falling resistance (ohm, segments).
# A designed offset of the pair would carry it through Rf instead, and at ss, -40 C every microampere in Rf
# costs the block about 21 MHz. Every choice has 4 segments, so that each device of the loop draws the same
# mismatch from one seed whichever is tried.
PEDESTAL_CHOICES = ((100e3, 4), (80e3, 4), (60e3, 4), (50e3, 4), (40e3, 4), (30e3, 4))
RS_CHOICES = (3000.0, 2700.0, 2400.0, 2200.0, 2000.0, 1800.0, 1600.0)
MS_FINGERS = (2, 4, 6, 8, 12)
FINGER = 2.5
CINT_SIDE_MAX = 30.0


class SizingError(RuntimeError):
    pass


def start_sizes():
    """The loop before the search: the filters, the load and the bias are fixed, the rest is searched."""
    filter_rest = FILTER_CHOICES[0][0] - FILTER_FIRST_OHMS
    return {
        "Ms": {"device": "nfet_01v8", "w": 8 * FINGER, "l": 0.15, "nf": 8},
        "Rs": {"device": "res_high_po", "ohms": 2000.0, "w": 1.41, "segments": 2},
        "Rfi1": {"device": "res_high_po", "ohms": FILTER_FIRST_OHMS, "w": 0.35, "segments": 1},
        "Rfi2": {"device": "res_high_po", "ohms": filter_rest, "w": 0.35, "segments": 3},
        "Rfx1": {"device": "res_high_po", "ohms": FILTER_FIRST_OHMS, "w": 0.35, "segments": 1},
        "Rfx2": {"device": "res_high_po", "ohms": filter_rest, "w": 0.35, "segments": 3},
        "Cfi": {"device": "cap_mim_m3_1", "w": 20.0, "l": 20.0},
        "Cfx": {"device": "cap_mim_m3_1", "w": 20.0, "l": 20.0},
        # Loads of 2 by 4 um and pair fingers of 8 um hold the OTA's random offset near 4 mV. With loads of
        # 1 by 2 um and fingers of 4 um at L = 0.15 um the kit's mismatch gives 7.7 mV at tt, 5.8 mV of it
        # from the loads, whose threshold steps reach the input scaled up by the short pair's large I / gm.
        "pair": {"device": "pfet_01v8", "finger_w": 8.0, "l": 0.5, "pattern": PAIR_PATTERN},
        "load_a": {"device": "nfet_01v8", "finger_w": 2.0, "l": 4.0, "ratio": 1},
        "load_b": {"device": "nfet_01v8", "finger_w": 2.0, "l": 4.0, "ratio": 1},
        "load_p": {"device": "pfet_01v8", "finger_w": 2.0, "l": 4.0, "ratio": 1},
        "bias": {"device": "pfet_01v8", "finger_w": 1.0, "l": 2.0, "pattern": "AAAAAAAABAAAAAAAA"},
        "Rb": {"device": "res_high_po", "ohms": 400e3, "w": 0.35, "segments": 10},
        "Cint": {"device": "cap_mim_m3_1", "w": 30.0, "l": 30.0, "units": [2, 1]},
        "Rped": pedestal(*PEDESTAL_CHOICES[0]),
    }


def pedestal(ohms, segments):
    return {"device": "res_high_po", "ohms": ohms, "w": 0.35, "segments": segments}


# inputs

def read_corners(config):
    """The [[corner]] entries of a sign-off configuration and of the files it includes, as spice corners."""
    config = Path(config)
    if not config.is_file():
        raise SizingError(f"{config}: no such configuration")
    found = []
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{config}: {error}") from None
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        path = Path(name) if Path(name).is_absolute() else config.parent.parent / name
        if not path.is_file():
            path = config.parent / Path(name).name
        found += read_corners(path)
    for entry in data.get("corner", []):
        try:
            res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
            if res != cap:
                raise SizingError(f"{config}: corner {entry['name']} has res {res} and cap {cap}; the model header takes one passive corner")
            found.append(spice.Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]), res))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{config}: corner entry {entry!r} cannot be read ({error})") from None
    return found


def expose_x(box_text):
    """The box TIA's subcircuit renamed box_tia_x, with its internal node X as a sixth port."""
    head = re.search(r"^\.subckt box_tia IN FB OUT VDD VSS[ \t]*$", box_text, re.M | re.I)
    if not head or not re.search(r"^\.ends box_tia\s*$", box_text, re.M | re.I):
        raise SizingError("the schematic holds no .subckt box_tia IN FB OUT VDD VSS ... .ends box_tia")
    body = box_text[head.end():]
    if not re.search(r"^X\S+ .*\bX\b", body, re.M):
        raise SizingError("the box TIA's netlist has no device on X")
    text = box_text[:head.start()] + ".subckt box_tia_x IN FB OUT VDD VSS X" + box_text[head.end():]
    return re.sub(r"^\.ends box_tia\s*$", ".ends box_tia_x", text, flags=re.M | re.I)


def read_box(sizes_path, schematic_path):
    sizes_path, schematic_path = Path(sizes_path), Path(schematic_path)
    for path in (sizes_path, schematic_path):
        if not path.is_file():
            raise SizingError(f"{path}: no such file")
    try:
        sizes = json.loads(sizes_path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{sizes_path}: {error}") from None
    rf = sizes.get("Rf", {}).get("ohms") if isinstance(sizes, dict) else None
    if not isinstance(rf, (int, float)) or not rf > 0:
        raise SizingError(f"{sizes_path}: no Rf ohms")
    return float(rf), expose_x(schematic_path.read_text())


# decks

@dataclass(frozen=True)
class Setup:
    box: str
    rf: float
    folder: Path


def deck(setup, entry, loop_sizes, control, iavg=0.0, source=None, seed=None):
    """The box TIA with the loop on IN and X (loop_sizes None for none), the sign-off's bench elements and control."""
    lines = [f"* photocurrent loop at {entry.name}", spice.header(entry).rstrip(), setup.box.rstrip()]
    if loop_sizes is not None:
        lines += [photocurrent.spice(loop_sizes).rstrip(), "Xloop sink x vdd vss photocurrent_loop"]
    else:
        lines.append("Rnone sink 0 1e12")
    lines += ["Xdut in fb out vdd vss x box_tia_x", "Vsink in sink 0", "Vfb fb in 0", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
              "Cd in 0 300f", "Cload out 0 100f", source or f"Iin 0 in dc {iavg} ac 1", ".control", "set wr_singlescale",
              "set wr_vecnames"]
    lines += control + [".endc", ".end", ""]
    text = "\n".join(lines)
    return with_mismatch(text, seed) if seed is not None else text


def finger_count(pattern, letter):
    return pattern.count(letter)


def operating_point(setup, entry, sizes, iavg, tag, seed=None):
    """The loop's operating point. Per-device figures are one finger's times the finger count, which holds only
    without mismatch; the sink's current is summed over its fingers, because mismatch runs read it."""
    ms = "@m.xloop.xms_0.msky130_fd_pr__nfet_01v8"
    sink_fingers = [f"@m.xloop.xms_{index}.msky130_fd_pr__nfet_01v8[id]" for index in range(sizes["Ms"]["nf"])]
    tail = "@m.xloop.xmtb_0.msky130_fd_pr__pfet_01v8"
    pair_a = "@m.xloop.xmpa_0.msky130_fd_pr__pfet_01v8"
    pair_b = "@m.xloop.xmpb_0.msky130_fd_pr__pfet_01v8"
    loads = {key: f"@m.xloop.x{name}a_0.msky130_fd_pr__{sizes[key]['device']}" for key, name in LOADS.items()}
    control = ["op", "print v(in) v(x) v(xloop.vg) v(xloop.tail) v(xloop.ss) i(vfb)",
               f"print {tail}[vds] {tail}[vdsat] {tail}[id]",
               f"print {pair_a}[gm] {pair_a}[id] {pair_b}[gm] {pair_b}[id]",
               f"print {ms}[gm] {ms}[gmbs] {ms}[vds] {ms}[vdsat]", "print " + " ".join(sink_fingers),
               "print " + " ".join(f"{device}[gm] {device}[id]" for device in loads.values())]
    output = spice.run(deck(setup, entry, sizes, control, iavg, seed=seed), setup.folder / tag)
    get = lambda name: spice.value(output, name)
    pattern = sizes["pair"]["pattern"]
    return {
        "in": get("v(in)"), "x": get("v(x)"), "vg": get("v(xloop.vg)"), "tail_node": get("v(xloop.tail)"), "ss": get("v(xloop.ss)"),
        "sink": sum(get(name) for name in sink_fingers), "rf_current": get("i(vfb)"),
        "tail_margin": abs(get(f"{tail}[vds]")) - abs(get(f"{tail}[vdsat]")), "tail": abs(get(f"{tail}[id]")),
        "gm_a": get(f"{pair_a}[gm]") * finger_count(pattern, "A"), "gm_b": get(f"{pair_b}[gm]") * finger_count(pattern, "B"),
        "id_a": abs(get(f"{pair_a}[id]")) * finger_count(pattern, "A"), "id_b": abs(get(f"{pair_b}[id]")) * finger_count(pattern, "B"),
        "gm_s": get(f"{ms}[gm]") * sizes["Ms"]["nf"], "gmb_s": get(f"{ms}[gmbs]") * sizes["Ms"]["nf"],
        "ms_margin": get(f"{ms}[vds]") - get(f"{ms}[vdsat]"),
        "load_gm_per_id": {key: get(f"{device}[gm]") / abs(get(f"{device}[id]")) for key, device in loads.items()},
    }


def sweep(setup, entry, sizes, tag):
    folder = setup.folder / tag
    control = [f"dc Iin 0 {SWEEP_TOP} {SWEEP_STEP}", "wrdata sweep.txt i(vfb)"]
    spice.run(deck(setup, entry, sizes, control), folder)
    currents, rf_currents = read_columns(folder / "sweep.txt", 1)
    return capacity(currents, rf_currents)


def response(setup, entry, sizes, iavg, tag, low=10.0):
    folder = setup.folder / tag
    control = [f"ac dec 40 {low:g} 30e9", "wrdata response.txt vdb(out)"]
    spice.run(deck(setup, entry, sizes, control, iavg), folder)
    return read_columns(folder / "response.txt", 1)


def noise(setup, entry, sizes, iavg, tag, edge=None):
    """Input noise integrated from 1 MHz to the run's own bandwidth, or to edge when given, and that upper end."""
    if edge is None:
        control = ["ac dec 100 1e6 30e9", "meas ac reference_dbohm find vdb(out) at=1e6", "let relative = vdb(out) - reference_dbohm",
                   "meas ac edge_hz when relative=-3 fall=last", "set edge = $&edge_hz", "noise v(out) Iin dec 100 1e6 $edge",
                   "print inoise_total"]
    else:
        control = [f"noise v(out) Iin dec 100 1e6 {edge:.6g}", "print inoise_total", f"let edge_hz = {edge:.6g}", "print edge_hz"]
    output = spice.run(deck(setup, entry, sizes, control, iavg), setup.folder / tag)
    return spice.value(output, "inoise_total"), spice.value(output, "edge_hz")


def step(setup, entry, sizes, tag, up=2e-6, down=102e-6, end=202e-6):
    folder = setup.folder / tag
    source = f"Iin 0 in pwl(0 0 {up} 0 {up + 100e-9} {STEP} {down} {STEP} {down + 100e-9} 0 {end} 0)"
    control = [f"tran 10n {end}", "wrdata step.txt v(x)"]
    spice.run(deck(setup, entry, sizes, control, source=source), folder)
    times, x = read_columns(folder / "step.txt", 1)
    least = EXCURSION_SHARE * STEP * setup.rf
    return settling(times, x, up, down, SETTLE_BAND, least), settling(times, x, down, end, SETTLE_BAND, least)


def alone(sizes, names, ports):
    """A subcircuit of the loop's own parts named names, such as the sink Ms and Rs, with the loop's nets ports."""
    devices = [device for part in photocurrent.parts(sizes) if part.name in names for device in part.devices]
    if not devices:
        raise SizingError(f"the loop has no part named {', '.join(names)}")
    return netlist.subcircuit("alone", ports, devices)


def alone_deck(entry, text, sources, control, tag):
    """A part alone with each of its ports held by a bench source, and the given control lines."""
    lines = [f"* {tag}", spice.header(entry).rstrip(), text.rstrip(), "Xalone " + " ".join(name for name, _ in sources) + " alone"]
    lines += [f"V{name} {name} 0 {value:.6g}" for name, value in sources]
    return "\n".join(lines + [".control", "set wr_singlescale", "set wr_vecnames"] + control + [".endc", ".end", ""])


def alone_sweep(setup, entry, text, sources, swept, start, stop, tag):
    """A DC sweep of one bench source of a part alone, from start to stop: (voltages, currents in that source)."""
    folder = setup.folder / tag
    step_size = SWEEP_POINT if stop > start else -SWEEP_POINT
    control = [f"dc V{swept} {start:.6g} {stop:.6g} {step_size:g}", f"wrdata sweep.txt i(V{swept})"]
    spice.run(alone_deck(entry, text, sources, control, tag), folder)
    return read_columns(folder / "sweep.txt", 1)


def sink_current(setup, entry, sizes, gate, drain, tag):
    """The current of Ms and Rs alone with the gate and drain held."""
    text = alone(sizes, ("Ms", "Rs"), ("VG", "IN", "VSS"))
    output = spice.run(alone_deck(entry, text, (("VG", gate), ("IN", drain), ("VSS", 0.0)), ["op", "print i(VIN)"], tag),
                       setup.folder / tag)
    return abs(spice.value(output, "i(vin)"))


def hand_capacity(setup, entry, sizes, dark):
    """The capacity from Ms and Rs alone, with the gate at the OTA's highest output and the drain at IN's dark level.

    At the capacity the sink carries its dark current plus the photocurrent, less the slip that flows in Rf.
    """
    top = operating_point(setup, entry, sizes, SWEEP_TOP, f"hand/top_{entry.name}")
    most = sink_current(setup, entry, sizes, top["vg"], dark["in"], f"hand/sink_{entry.name}")
    return most - dark["sink"] + SLIP


def sink_room(setup, entry, sizes, gate, drain, source, tag):
    """Ms's room below its drain voltage before its current falls KNEE_SHARE, from Ms alone with its source held.

    The source is held at its operating point, because Rs's feedback would hold the current up well past the
    edge of saturation.
    """
    text = alone(sizes, ("Ms",), ("VG", "IN", "SS", "VSS"))
    sources = (("VG", gate), ("IN", drain), ("SS", source), ("VSS", 0.0))
    voltages, currents = alone_sweep(setup, entry, text, sources, "IN", drain, source, tag)
    return knee_room(voltages, currents)


def tail_room(setup, entry, sizes, tail, tag):
    """The tail's room above its drain voltage before its current falls KNEE_SHARE, from the bias mirror and Rb alone."""
    text = alone(sizes, ("Mt", "Rb"), ("TAIL", "VDD", "VSS"))
    voltages, currents = alone_sweep(setup, entry, text, (("TAIL", tail), ("VDD", entry.vdd), ("VSS", 0.0)), "TAIL", tail,
                                     entry.vdd, tag)
    return knee_room(voltages, currents)


# measurements

def knee_room(voltages, currents, share=KNEE_SHARE):
    """How far a sweep that starts at the operating point goes before the current falls share below its saturated trend.

    The trend is the line through the first two points, so that the output conductance of a short device
    (drain-induced barrier lowering) is not read as the edge of saturation.
    """
    if len(voltages) != len(currents) or len(voltages) < 3:
        raise SizingError("the sweep holds no voltages against currents")
    first = abs(currents[0])
    if not first > 0:
        raise SizingError("the device carries no current at its operating point")
    slope = (abs(currents[1]) - first) / (voltages[1] - voltages[0])
    shortfall = [abs(current) - (1 - share) * (first + slope * (voltage - voltages[0])) for voltage, current in zip(voltages, currents)]
    for index in range(1, len(voltages)):
        before, after = shortfall[index - 1], shortfall[index]
        if after <= 0:
            part = before / (before - after)
            return abs(voltages[index - 1] + part * (voltages[index] - voltages[index - 1]) - voltages[0])
    raise SizingError(f"the current never fell {share:.0%} below its saturated trend")


def capacity(currents, rf_currents, slip=SLIP):
    """The highest photocurrent of the sweep up to which the current in Rf stays within slip of its dark value."""
    if len(currents) != len(rf_currents) or len(currents) < 2:
        raise SizingError("the sweep holds no photocurrent against current in Rf")
    dark = rf_currents[0]
    held = currents[0]
    for current, rf_current in zip(currents, rf_currents):
        if abs(rf_current - dark) > slip:
            break
        held = current
    return held


def mid_band(frequencies, tz_db, at=1e6):
    for index in range(1, len(frequencies)):
        if frequencies[index] >= at:
            low_f, high_f = frequencies[index - 1], frequencies[index]
            share = math.log(at / low_f) / math.log(high_f / low_f) if high_f > low_f else 0.0
            return tz_db[index - 1] + share * (tz_db[index] - tz_db[index - 1])
    raise SizingError(f"the response does not reach {at:g} Hz")


def low_corner(frequencies, tz_db, at=1e6):
    """The highest frequency under at where the response is 3 dB under its value at at, on a log axis."""
    reference = mid_band(frequencies, tz_db, at) - 3.0
    found = None
    for index in range(1, len(frequencies)):
        if frequencies[index] > at:
            break
        below, above = tz_db[index - 1] - reference, tz_db[index] - reference
        if below < 0 <= above:
            share = -below / (above - below)
            found = math.exp(math.log(frequencies[index - 1]) + share * math.log(frequencies[index] / frequencies[index - 1]))
    if found is None:
        if tz_db[0] >= reference:
            raise SizingError(f"the response never falls 3 dB under its {at:g} Hz value above {frequencies[0]:g} Hz")
        raise SizingError("no low corner found")
    return found


def band(frequencies, tz_db, at=1e6):
    """Transimpedance at at, the highest -3 dB frequency and the peaking above at, as the ac bench takes them."""
    reference = mid_band(frequencies, tz_db, at)
    edge = None
    for index in range(1, len(frequencies)):
        if frequencies[index] <= at:
            continue
        before, after = tz_db[index - 1] - reference + 3, tz_db[index] - reference + 3
        if before >= 0 > after:
            share = before / (before - after)
            edge = math.exp(math.log(frequencies[index - 1]) + share * math.log(frequencies[index] / frequencies[index - 1]))
    if edge is None:
        raise SizingError("the response never falls 3 dB above 1 MHz")
    top = max(value for frequency, value in zip(frequencies, tz_db) if frequency >= at)
    return reference, edge, top - reference


def settling(times, values, start, stop, tolerance, least_excursion):
    """Time after start until values stay within tolerance of their value at stop.

    A step that never reaches the node would read as settled at once, so the values must first move by
    least_excursion from where they start.
    """
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(inside) < 2:
        raise SizingError(f"the transient holds no points between {start:g} and {stop:g} s")
    excursion = max(abs(value - inside[0][1]) for _, value in inside)
    if excursion < least_excursion:
        raise SizingError(f"the step at {start:g} s moved X by {excursion * 1e3:.1f} mV, under the {least_excursion * 1e3:.1f} mV expected")
    final = inside[-1][1]
    last_out = None
    for time, value in inside:
        if abs(value - final) > tolerance:
            last_out = time
    if last_out is None:
        return 0.0
    if last_out >= inside[-2][0]:
        raise SizingError(f"X has not settled within {tolerance * 1e3:g} mV by {stop:g} s")
    return last_out - start


def worst(figures, pick):
    """The corner and value that pick (min or max) chooses from a dict of corner to value."""
    if not figures:
        raise SizingError("no figures to pick from")
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]


def added_noise(with_loop, bare, corner):
    """The noise that the loop adds at the input, from the totals with and without it."""
    # Less noise with the loop than without it would mean the two runs do not compare, so it fails rather than read zero.
    if with_loop < bare:
        raise SizingError(f"{corner}: input noise with the loop, {with_loop:.4g} A, is under the bare block's {bare:.4g} A")
    return math.sqrt(with_loop * with_loop - bare * bare)


def hand_noise(rs, shunts, temp_c, low, high):
    """Rs's 4kT/R at IN, and that of every other resistor from IN to AC ground.

    Above its corner a filter's far end sits on its capacitor, so each filter counts, and the X side's
    is taken as if it were at IN. Ms's own channel noise is left out, because the degeneration holds it
    under Rs's.
    """
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    return math.sqrt(kt4 * (1 / rs + sum(1 / ohms for ohms in shunts)) * (high - low))


def hand_corner(gm_a, gm_b, rf, gm_s, gmb_s, rs, cint):
    """The loop's corner from the OTA's gm, Rf, the sink's degenerated transconductance and the integrating capacitor."""
    ota = ota_gm(gm_a, gm_b)
    sink = gm_s / (1 + (gm_s + gmb_s) * rs)
    return ota * rf * sink / (2 * math.pi * cint)


def ota_gm(gm_a, gm_b):
    """The current-mirror OTA's transconductance from its two halves."""
    return 2 * gm_a * gm_b / (gm_a + gm_b)


def hand_settling(cint, swing, tail, gm, x_step, corner_hz, band=SETTLE_BAND):
    """Settling after a step: the tail slews Cint until X's error falls to the OTA's linear range, tail / gm,
    and the loop then closes from there with its corner's time constant."""
    linear = tail / gm
    slew = cint * swing * max(0.0, 1 - linear / x_step) / tail
    return slew + math.log(min(linear, x_step) / band) / (2 * math.pi * corner_hz)


def hand_offset_sigma(sizes, point):
    """The OTA's random input offset from the kit's threshold mismatch of each finger.

    A threshold step in a mirror shifts its current by gm / I times the step, and the pair takes it back with
    I / gm of its own, so each mirror counts at the ratio of the two gm / I.
    """
    pair = sizes["pair"]
    pair_finger = mismatch.vth_sigma(pair["device"], pair["finger_w"], pair["l"])
    variance = pair_finger ** 2 * (1 / pair["pattern"].count("A") + 1 / pair["pattern"].count("B"))
    pair_gm_per_id = point["gm_b"] / point["id_b"]
    for key in LOADS:
        load = sizes[key]
        rows = mirror_patterns(load["ratio"])
        fingers = ["".join(rows).count(letter) for letter in "AB"]
        finger = mismatch.vth_sigma(load["device"], load["finger_w"], load["l"])
        scale = point["load_gm_per_id"][key] / pair_gm_per_id
        variance += (finger * scale) ** 2 * (1 / fingers[0] + 1 / fingers[1])
    return math.sqrt(variance)


def hand_standing(vdd, v_in, rped):
    """Sink current in the dark: the pedestal's current into IN, the OTA's own offset over Rf left out."""
    return (vdd - v_in) / rped


def within(measured, hand, tolerance=HAND_TOLERANCE):
    return hand > 0 and abs(measured / hand - 1) <= tolerance


def shunt_ohms(sizes):
    """The filters and the pedestal, each a resistor from IN to AC ground for the signal."""
    return filter_ohms(sizes) + (sizes["Rped"]["ohms"],)


def filter_ohms(sizes):
    return (sizes["Rfi1"]["ohms"] + sizes["Rfi2"]["ohms"], sizes["Rfx1"]["ohms"] + sizes["Rfx2"]["ohms"])


def plate_farads(entry):
    units = entry.get("units", [1, 1])
    return capacitor.unit_farads(entry["w"], entry["l"]) * units[0] * units[1]


def cint_for(farads):
    """The squarest set of MIM plates, each at most CINT_SIDE_MAX um, that gives farads."""
    for count in range(1, 65):
        side = capacitor.square_side(farads, count) / 1000
        if side <= CINT_SIDE_MAX:
            columns_count = math.ceil(math.sqrt(count))
            rows = math.ceil(count / columns_count)
            side = capacitor.square_side(farads, columns_count * rows) / 1000
            return {"device": "cap_mim_m3_1", "w": side, "l": side, "units": [columns_count, rows]}
    raise SizingError(f"{farads:g} F needs more than 64 MIM plates")


# budgets

def verdicts(figures):
    """Each budget as (name, held, text), from a dict of the figures' worst values."""
    rows = []

    def row(name, held, text):
        rows.append((name, bool(held), text))

    corner, value = figures["capacity"]
    row("capacity", value >= CAPACITY, f"sink capacity {value * 1e6:.0f} uA at {corner}, at least {CAPACITY * 1e6:.0f} uA (RD2)")
    corner, value = figures["low_corner"]
    row("low_corner", value <= LOW_CORNER, f"low corner {value / 1e3:.1f} kHz at {corner}, at most {LOW_CORNER / 1e3:.0f} kHz")
    corner, value = figures["tail_margin"]
    row("tail_margin", value >= TAIL_MARGIN, f"tail vds - vdsat {value * 1e3:.0f} mV at {corner}, at least {TAIL_MARGIN * 1e3:.0f} mV (RD5)")
    corner, value = figures["standing"]
    row("standing", value >= STANDING_LEAST, f"dark sink current {value * 1e6:.2f} uA at {corner}, at least {STANDING_LEAST * 1e6:.0f} uA (RD4)")
    corner, value = figures["standing_sigmas"]
    row("standing_sigmas", value >= STANDING_SIGMAS,
        f"dark sink current {value:.2f} standard deviations of its mismatch spread at {corner}, at least {STANDING_SIGMAS:g} (RD4)")
    corner, value = figures["added_noise"]
    row("added_noise", value <= ADDED_NOISE, f"added input noise {value * 1e6:.3f} uA at {corner}, at most {ADDED_NOISE * 1e6:.2f} uA")
    corner, value = figures["settling"]
    limit = figures["settle_limit"]
    row("settling", value <= limit, f"settling of X to {SETTLE_BAND * 1e3:g} mV {value * 1e6:.1f} us at {corner}, at most {limit * 1e6:.1f} us")
    return rows


# search

def all_corners(config):
    return read_corners(config) + list(EXTRA_CORNERS)


def with_filters(sizes, ohms, segments):
    rest = {"device": "res_high_po", "ohms": ohms - FILTER_FIRST_OHMS, "w": 0.35, "segments": segments}
    return dict(sizes, Rfi2=dict(rest), Rfx2=dict(rest))


def choose_filters(setup, sizes):
    """The filters that cost the block the least bandwidth in the dark at ss, -40 C, where it is lowest."""
    def one(choice):
        frequencies, tz_db = response(setup, FILTER_CORNER, with_filters(sizes, *choice), 0.0, f"filters/{choice[0]:.0f}", low=1e5)
        return band(frequencies, tz_db)[1]

    found = dict(zip((ohms for ohms, _ in FILTER_CHOICES), parallel(one, list(FILTER_CHOICES))))
    ohms = max(found, key=lambda key: found[key])
    segments = dict(FILTER_CHOICES)[ohms]
    return with_filters(sizes, ohms, segments), found


def choose_pair(setup, corners, sizes):
    """The longest pair that leaves the tail its margin at every corner, dark and at 200 uA."""
    best = None
    for length in PAIR_LENGTHS:
        trial = dict(sizes, pair=dict(sizes["pair"], l=length))
        jobs = [(entry, light) for entry in corners for light in (0.0, CAPACITY)]
        points = parallel(lambda job: operating_point(setup, job[0], trial, job[1], f"pair/{length}/{job[0].name}_{job[1] * 1e6:.0f}"), jobs)
        margins = {f"{entry.name} {light * 1e6:.0f} uA": point["tail_margin"] for (entry, light), point in zip(jobs, points)}
        least = worst(margins, min)
        best = (trial, least)
        if least[1] >= TAIL_MARGIN:
            break
    return best


def capacities(setup, corners, sizes, tag):
    found = parallel(lambda entry: sweep(setup, entry, sizes, f"{tag}/{entry.name}"), corners)
    return dict(zip((entry.name for entry in corners), found))


def choose_sink(setup, corners, sizes):
    """The largest Rs, for the least noise, and then the fewest fingers of Ms that hold the capacity target."""
    tried = []
    for rs in RS_CHOICES:
        for fingers in MS_FINGERS:
            trial = dict(sizes, Ms=dict(sizes["Ms"], nf=fingers, w=fingers * FINGER), Rs=dict(sizes["Rs"], ohms=rs))
            found = capacities(setup, corners, trial, f"sink/{rs:.0f}_{fingers}")
            least = worst(found, min)
            tried.append((rs, fingers, least))
            if least[1] >= CAPACITY_TARGET:
                return trial, found, tried
    rs, fingers, _ = max(tried, key=lambda item: item[2][1])
    trial = dict(sizes, Ms=dict(sizes["Ms"], nf=fingers, w=fingers * FINGER), Rs=dict(sizes["Rs"], ohms=rs))
    return trial, capacities(setup, corners, trial, "sink/best"), tried


def corners_of(setup, corners, sizes, tag):
    jobs = [(entry, light) for entry in corners for light in AC_LIGHTS]

    def one(job):
        entry, light = job
        frequencies, tz_db = response(setup, entry, sizes, light, f"{tag}/{entry.name}_{light * 1e6:.0f}")
        return low_corner(frequencies, tz_db)

    found = parallel(one, jobs)
    return {f"{entry.name} {light * 1e6:.0f} uA": value for (entry, light), value in zip(jobs, found)}


def choose_cint(setup, corners, sizes):
    """Cint scaled once from a trial so that the worst corner lands on its target, then run again."""
    trial = corners_of(setup, corners, sizes, "cint/trial")
    _, highest = worst(trial, max)
    farads = plate_farads(sizes["Cint"]) * highest / LOW_CORNER_TARGET
    sized = dict(sizes, Cint=cint_for(farads))
    return sized, corners_of(setup, corners, sized, "cint/sized")


# figures

def block_table(setup, sizes, names=("tt", "ss_cold", "ff_hot")):
    jobs = [(spice.corner(name), light, loop) for name in names for light in (0.0, 100e-6, 200e-6) for loop in (False, True)]

    def one(job):
        entry, light, loop = job
        frequencies, tz_db = response(setup, entry, sizes if loop else None, light,
                                      f"table/{entry.name}_{light * 1e6:.0f}_{'loop' if loop else 'bare'}", low=1e5)
        return band(frequencies, tz_db)

    found = parallel(one, jobs)
    return [(entry.name, light, loop) + tuple(values) for (entry, light, loop), values in zip(jobs, found)]


# standing current

def supply_variants(corners, low=LOW_SUPPLY):
    """Every corner at 1.8 V and at the low supply, each once; a low-supply variant is named with a _1v71 suffix."""
    suffix = f"_{low:g}".replace(".", "v")
    found = {}
    for entry in corners:
        base = entry.name.removesuffix(suffix)
        for vdd, name in ((1.8, base), (low, base + suffix)):
            key = (entry.process, entry.temp, vdd, entry.passives)
            if key not in found:
                found[key] = spice.Corner(name, entry.process, entry.temp, vdd, entry.passives)
    return list(found.values())


def dark_sinks(setup, corners, sizes, tag):
    points = parallel(lambda entry: operating_point(setup, entry, sizes, 0.0, f"{tag}/{entry.name}"), corners)
    return {entry.name: point["sink"] for entry, point in zip(corners, points)}


def standing_samples(setup, corners, sizes, seeds, tag):
    """The dark sink current at each corner for each mismatch seed, as {corner: [current for each seed]}."""
    if len(seeds) < 2:
        raise SizingError("one mismatch seed cannot show whether mismatch was on")
    jobs = [(entry, seed) for entry in corners for seed in seeds]
    points = parallel(lambda job: operating_point(setup, job[0], sizes, 0.0, f"{tag}/{job[0].name}/seed{job[1]}", seed=job[1]), jobs)
    found = {entry.name: [] for entry in corners}
    for (entry, _), point in zip(jobs, points):
        found[entry.name].append(point["sink"])
    for name, currents in found.items():
        if len(set(currents)) == 1:
            raise SizingError(f"{name}: every mismatch sample gave one sink current, so mismatch was not on")
    return found


def standing_margins(nominal, samples):
    """For each corner, the nominal dark sink current over the samples' standard deviation, and the least sample."""
    found = {}
    for name, currents in samples.items():
        if name not in nominal:
            raise SizingError(f"{name}: no nominal dark sink current")
        if len(currents) < 2:
            raise SizingError(f"{name}: fewer than two mismatch samples")
        spread = statistics.stdev(currents)
        if not spread > 0:
            raise SizingError(f"{name}: the mismatch samples do not spread, so mismatch was not on")
        found[name] = (nominal[name] / spread, min(currents))
    if not found:
        raise SizingError("no mismatch samples")
    return found


def standing_held(margins, sigmas_least=STANDING_SIGMAS):
    return all(sigmas >= sigmas_least and least >= STANDING_LEAST for sigmas, least in margins.values())


def pick_pedestal(tried):
    """The first pedestal tried whose margins hold at every corner, else the one with the most standard deviations."""
    if not tried:
        raise SizingError("no pedestal was tried")
    for entry in tried:
        if standing_held(entry[1], CHOSEN_SIGMAS):
            return entry
    return max(tried, key=lambda entry: min(sigmas for sigmas, _ in entry[1].values()))


def choose_pedestal(setup, corners, sizes):
    """The largest pedestal resistor, for the least current and noise, that keeps the dark sink current CHOSEN_SIGMAS
    standard deviations above zero and above STANDING_LEAST at every corner, judged on the choosing seeds only."""
    tried = []
    for ohms, segments in PEDESTAL_CHOICES:
        trial = dict(sizes, Rped=pedestal(ohms, segments))
        nominal = dark_sinks(setup, corners, trial, f"pedestal/{ohms:.0f}/nominal")
        samples = standing_samples(setup, corners, trial, CHOOSING_SEEDS, f"pedestal/{ohms:.0f}")
        tried.append((trial, standing_margins(nominal, samples)))
        if standing_held(tried[-1][1], CHOSEN_SIGMAS):
            break
    trial, margins = pick_pedestal(tried)
    summary = [(entry["Rped"]["ohms"], worst({name: sigmas for name, (sigmas, _) in found.items()}, min),
                worst({name: least for name, (_, least) in found.items()}, min)) for entry, found in tried]
    return trial, summary


def settle_limit(point, sizes, corner_hz):
    """Twice the slew of Cint by the tail across the gate's swing plus ln(swing of X / band) loop time constants."""
    swing = point["vg_lit"] - point["vg_dark"]
    slew = plate_farads(sizes["Cint"]) * swing / point["tail"]
    x_step = STEP * point["rf"]
    closing = math.log(x_step / SETTLE_BAND) / (2 * math.pi * corner_hz)
    return SETTLE_FACTOR * (slew + closing)


def run(sizes_path, schematic_path, config, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    rf, box = read_box(sizes_path, schematic_path)
    setup = Setup(box, rf, out / "runs")
    corners = all_corners(config)
    standing_corners = supply_variants(corners)
    tt = spice.corner("tt")

    sizes = start_sizes()
    sizes, pair_margin = choose_pair(setup, corners, sizes)
    sizes, pedestal_tried = choose_pedestal(setup, standing_corners, sizes)
    sizes, capacity_found, tried = choose_sink(setup, corners, sizes)
    sizes, filter_bandwidths = choose_filters(setup, sizes)
    sizes, low_corners = choose_cint(setup, corners, sizes)

    # headroom and hand figures at every corner
    jobs = [(entry, light) for entry in corners for light in (0.0, 100e-6, CAPACITY)]
    points = parallel(lambda job: operating_point(setup, job[0], sizes, job[1], f"op/{job[0].name}_{job[1] * 1e6:.0f}"), jobs)
    point_at = {(entry.name, light): point for (entry, light), point in zip(jobs, points)}
    tail_margins = {f"{name} {light * 1e6:.0f} uA": point["tail_margin"] for (name, light), point in point_at.items()}
    ms_margins = {f"{name} {light * 1e6:.0f} uA": point["ms_margin"] for (name, light), point in point_at.items() if light == CAPACITY}

    # standing current at 1.8 V and 1.71 V, on the seeds that chose nothing
    dark = dark_sinks(setup, standing_corners, sizes, "standing/nominal")
    samples = standing_samples(setup, standing_corners, sizes, REPORTING_SEEDS, "standing")
    margins = standing_margins(dark, samples)
    sample_sinks = {f"{name} seed {seed}": current for name, currents in samples.items()
                    for seed, current in zip(REPORTING_SEEDS, currents)}

    # noise at tt and the corners that bound it, with 100 uA
    noise_corners = [tt, spice.corner("ss_cold"), spice.corner("ff_hot")]
    # Without the loop the light moves X and the bandwidth, so the loop's run at 100 uA is set against the bare
    # block in the dark, where X sits where the loop holds it, integrated over the same band.
    lit_found = parallel(lambda entry: noise(setup, entry, sizes, 100e-6, f"noise/{entry.name}_loop"), noise_corners)
    bare_found = parallel(lambda pair: noise(setup, pair[0], None, 0.0, f"noise/{pair[0].name}_bare", edge=pair[1][1]),
                          list(zip(noise_corners, lit_found)))
    noise_at = {}
    for entry, lit_noise, bare_noise in zip(noise_corners, lit_found, bare_found):
        noise_at[(entry.name, True)] = lit_noise
        noise_at[(entry.name, False)] = bare_noise
    added = {}
    for entry in noise_corners:
        with_loop, edge = noise_at[(entry.name, True)]
        bare, _ = noise_at[(entry.name, False)]
        added[entry.name] = added_noise(with_loop, bare, entry.name)

    # settling, with its limit set from the design before the step runs
    step_corners = [tt, spice.corner("ss_cold"), spice.corner("ff_hot")]
    limit_point = {"vg_dark": point_at[("tt", 0.0)]["vg"], "vg_lit": point_at[("tt", 100e-6)]["vg"],
                   "tail": point_at[("tt", 0.0)]["tail"], "rf": rf}
    limit = settle_limit(limit_point, sizes, low_corners["tt 100 uA"])
    steps = parallel(lambda entry: step(setup, entry, sizes, f"step/{entry.name}"), step_corners)
    settles = {}
    for entry, (rise, fall) in zip(step_corners, steps):
        settles[f"{entry.name} up"] = rise
        settles[f"{entry.name} down"] = fall

    table = block_table(setup, sizes)

    # hand figures at tt
    lit = point_at[("tt", 100e-6)]
    hand = {
        "corner": (low_corners["tt 100 uA"], hand_corner(lit["gm_a"], lit["gm_b"], rf, lit["gm_s"], lit["gmb_s"],
                                                         sizes["Rs"]["ohms"], plate_farads(sizes["Cint"]))),
        "noise": (added["tt"], hand_noise(sizes["Rs"]["ohms"], shunt_ohms(sizes), 27.0, 1e6, noise_at[("tt", True)][1])),
        "noise_rs_alone": (added["tt"], hand_noise(sizes["Rs"]["ohms"], (), 27.0, 1e6, noise_at[("tt", True)][1])),
        "standing": (dark["tt"], hand_standing(tt.vdd, point_at[("tt", 0.0)]["in"], sizes["Rped"]["ohms"])),
        "offset_sigma": (statistics.stdev(samples["tt"]) * rf, hand_offset_sigma(sizes, point_at[("tt", 0.0)])),
        "capacity": (capacity_found["tt"], hand_capacity(setup, tt, sizes, point_at[("tt", 0.0)])),
        "ms_margin": (ms_margins["tt 200 uA"], sink_room(setup, tt, sizes, point_at[("tt", CAPACITY)]["vg"],
                                                         point_at[("tt", CAPACITY)]["in"], point_at[("tt", CAPACITY)]["ss"], "hand/ms")),
        "tail_margin": (tail_margins["tt 0 uA"], tail_room(setup, tt, sizes, point_at[("tt", 0.0)]["tail_node"], "hand/tail")),
        "settling": (settles["tt up"], hand_settling(plate_farads(sizes["Cint"]), lit["vg"] - point_at[("tt", 0.0)]["vg"], lit["tail"],
                                                     ota_gm(lit["gm_a"], lit["gm_b"]), STEP * rf, low_corners["tt 100 uA"])),
    }

    figures = {
        "capacity": worst(capacity_found, min),
        "low_corner": worst(low_corners, max),
        "tail_margin": worst(tail_margins, min),
        "standing": worst({**sample_sinks, **{f"{name} nominal": value for name, value in dark.items()}}, min),
        "standing_sigmas": worst({name: sigmas for name, (sigmas, _) in margins.items()}, min),
        "added_noise": worst(added, max),
        "settling": worst(settles, max),
        "settle_limit": limit,
    }
    rows = verdicts(figures)

    record = {"generator": "quickreceiver.sizing.photocurrent", **sizes}
    (out / "sizes.json").write_text(json.dumps(record, indent=2) + "\n")
    (out / "loop.spice").write_text(photocurrent.spice(sizes))
    data = {"capacity": capacity_found, "low_corner": low_corners, "tail_margin": tail_margins, "ms_margin": ms_margins,
            "dark_sink": dark, "mismatch_sink": samples, "standing_sigmas": {name: sigmas for name, (sigmas, _) in margins.items()},
            "least_sink": {name: least for name, (_, least) in margins.items()},
            "seeds": {"choosing": list(CHOOSING_SEEDS), "reporting": list(REPORTING_SEEDS)}, "added_noise": added,
            "noise": {f"{name} {'loop' if loop else 'bare'}": list(value) for (name, loop), value in noise_at.items()},
            "settling": settles, "settle_limit": limit, "hand": {key: list(value) for key, value in hand.items()},
            "table": table, "pair_margin": list(pair_margin), "pedestal_tried": pedestal_tried, "filter_bandwidths": filter_bandwidths, "sink_tried": tried,
            "verdicts": [list(row) for row in rows]}
    (out / "figures.json").write_text(json.dumps(data, indent=2) + "\n")
    (out / "report.txt").write_text(report(sizes, data, rows))
    return rows


def report(sizes, data, rows):
    lines = ["Photocurrent loop, sized on the schematic box TIA (written by quickreceiver.sizing.photocurrent)", ""]
    lines.append("Sizes")
    lines.append(f"  Ms {sizes['Ms']['nf']} fingers of {FINGER} um by {sizes['Ms']['l']} um, Rs {sizes['Rs']['ohms']:.0f} ohm in {sizes['Rs']['w']} um")
    lines.append(f"  filters {FILTER_FIRST_OHMS:.0f} + {sizes['Rfi2']['ohms']:.0f} ohm in 0.35 um, "
                 f"{plate_farads(sizes['Cfi']) * 1e12:.2f} pF each")
    lines.append(f"  pair {sizes['pair']['pattern']} of {sizes['pair']['finger_w']} by {sizes['pair']['l']} um, "
                 f"nfet mirrors and pfet mirror 1:1 of {sizes['load_a']['finger_w']} by {sizes['load_a']['l']} um")
    lines.append(f"  bias {sizes['bias']['pattern']} of {sizes['bias']['finger_w']} by {sizes['bias']['l']} um, Rb {sizes['Rb']['ohms'] / 1e3:.0f} kOhm in 0.35 um")
    cint = sizes["Cint"]
    lines.append(f"  Cint {plate_farads(cint) * 1e12:.2f} pF in {cint['units'][0]} x {cint['units'][1]} plates of {cint['w']} um")
    lines.append(f"  Rped {sizes['Rped']['ohms'] / 1e3:.0f} kOhm in 0.35 um from VDD to IN")
    lines += ["", "Budgets"]
    lines += [f"  {'held' if held else 'FAILED'}  {text}" for _, held, text in rows]
    lines += ["", "Hand figures at tt (simulated, hand)"]
    for key, (measured, hand) in data["hand"].items():
        lines.append(f"  {key:<11} {measured:.4g}  {hand:.4g}  ratio {measured / hand:.3f}")
    lines += ["", "Bandwidth at ss_cold in the dark for each filter (ohm, MHz)"]
    for ohms, edge in data["filter_bandwidths"].items():
        lines.append(f"  {float(ohms):8.0f} {edge / 1e6:7.1f}")
    lines += ["", "Per corner"]
    for key in ("capacity", "low_corner", "tail_margin", "ms_margin", "added_noise", "settling"):
        lines.append(f"  {key}")
        for name, value in data[key].items():
            lines.append(f"    {name:<28} {value:.4g}")
    seeds = data["seeds"]
    lines += ["", f"Pedestal, chosen on mismatch seeds {seeds['choosing'][0]} to {seeds['choosing'][-1]} "
                  "(kOhm, fewest standard deviations and where, least sample and where)"]
    for ohms, (sigma_corner, sigmas), (least_corner, least) in data["pedestal_tried"]:
        lines.append(f"  {ohms / 1e3:5.0f} {sigmas:6.2f} {sigma_corner:<22} {least * 1e6:7.2f} uA {least_corner}")
    lines += ["", f"Dark sink current on mismatch seeds {seeds['reporting'][0]} to {seeds['reporting'][-1]}, which chose nothing "
                  "(corner, nominal uA, least sample uA, standard deviations)"]
    for name, nominal in data["dark_sink"].items():
        lines.append(f"  {name:<22} {nominal * 1e6:7.2f} {data['least_sink'][name] * 1e6:7.2f} {data['standing_sigmas'][name]:6.2f}")
    lines += ["", "Block with and without the loop (corner, uA, loop, dBOhm, MHz, dB)"]
    for name, light, loop, tz, edge, peaking in data["table"]:
        lines.append(f"  {name:<7} {light * 1e6:5.0f} {'loop' if loop else 'bare':<5} {tz:7.2f} {edge / 1e6:8.1f} {peaking:6.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the photocurrent loop on the schematic box TIA")
    parser.add_argument("--sizes", required=True)
    parser.add_argument("--schematic", default="build/spice/box_tia.spice")
    parser.add_argument("--config", default="signoff/box_tia.toml")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        rows = run(args.sizes, args.schematic, args.config, args.out)
    except (SizingError, spice.SimulationError, ValueError) as error:
        print(f"photocurrent sizing: {error}", file=sys.stderr)
        return 1
    print((Path(args.out) / "report.txt").read_text(), end="")
    return 0 if all(held for _, held, _ in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
