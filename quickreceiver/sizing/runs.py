"""Runs of the cell drawn from a candidate, at every corner, on its netlist extracted with R and C.

ngspice's pole-zero search gives up on the extracted netlist, whose wiring adds hundreds of
nodes, so the poles come from the schematic netlist of the same drawing.
"""

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from quickreceiver import spice
from quickreceiver.cells import box_tia
from quickreceiver.extract import ExtractError, extract
from quickreceiver.sizing.devices import FINGER, RF_WIDTH, device_line, parallel, read_columns, resistor_model
from quickreceiver.sizing.model import BUDGETS, crossing, evaluate, integrate, segment_length, sizes
from quickreceiver.sizing.search import RF_STEP, check_budgets, worst
from quickreceiver.spice import CORNERS, SimulationError

RF_RETRIES = 3


def verify_deck(entry, cell, candidate, trip, loads):
    """The netlist of the cell drawn from the candidate's sizes, with the bench's sources and loads."""
    unit = 2 * FINGER
    lines = [f"* main loop at {entry.name}", spice.header(entry).rstrip(), ".param cload=15f"]
    lines += [cell, "Xdut in fb out vdd vss box_tia"]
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
                  "noise v(out) Iin dec 40 1e6 30e9", "setplot previous", f"wrdata noise{index}.txt inoise_spectrum"]
    lines += ["noise v(dn) Vgn dec 10 1e6 30e9", "setplot previous", "wrdata unitn.txt onoise_spectrum",
              "noise v(dp) Vgp dec 10 1e6 30e9", "setplot previous", "wrdata unitp.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def poles_deck(entry, cell, loads):
    """The main loop's poles from the schematic netlist, with X loaded by each of loads."""
    lines = [f"* main loop poles at {entry.name}", spice.header(entry).rstrip(), ".param cload=15f"]
    lines += [cell, "Xdut in fb out vdd vss box_tia",
              "Vfb fb in 0", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Cd in 0 300f", "Cload out 0 {cload}", "Iin 0 in dc 0 ac 1",
              ".control", "op"]
    for index, load in enumerate(loads):
        lines += [f"alterparam cload={load * 1e15:g}f", "reset", "pz in 0 out 0 cur pol", f"print all > poles{index}.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_deck(entry, cell):
    """The drawn cell with Rf's FB end joined to IN at DC only and held at AC ground, for the loaded gain A."""
    lines = [f"* open main loop at {entry.name}", spice.header(entry).rstrip()]
    lines += [cell, "Xdut in fb out vdd vss box_tia",
              # 1 H is 6 MOhm at 1 MHz, so FB sees only the 1 F capacitor there
              "Lfb fb in 1", "Cfb fb 0 1", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Cd in 0 300f", "Iin 0 in dc 0 ac 1",
              ".control", "ac lin 1 1e6 1e6", "let gain = mag(v(out)) / mag(v(in))", "print gain", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_deck(entry, candidate, measured, load):
    """The main loop of a candidate with fractional finger pairs, as plain device lines, with the bench's loads."""
    typical = measured["tt"]
    nets = {"Ma": ("out", "in", "0", "0"), "Mb": ("out", "in", "vdd", "vdd"),
            "Mdn": ("out", "out", "0", "0"), "Mdp": ("out", "out", "vdd", "vdd")}
    lines = [f"* main loop of scaled devices at {entry.name}", spice.header(entry).rstrip(), "Vdd vdd 0 {vdd}"]
    for name, (model_name, width, _nf) in candidate.devices().items():
        if width > 0:
            fingers = 2 * max(1, round(width / (2 * FINGER)))
            lines.append(device_line(name, *nets[name], model_name, round(width, 3), candidate.length, fingers))
    length = segment_length(candidate.rf, candidate.segments, typical)
    ends = ["out"] + [f"r{index}" for index in range(1, candidate.segments)] + ["in"]
    for index in range(candidate.segments):
        lines.append(f"XRf{index} {ends[index]} {ends[index + 1]} 0 {resistor_model(RF_WIDTH)} l={length:g}")
    lines += ["Cd in 0 300f", f"Cload out 0 {load * 1e15:g}f", "Iin 0 in dc 0 ac 1",
              ".control", "op", "let idd = -i(vdd)", "print idd",
              f"noise v(out) Iin dec 40 1e6 {BUDGETS.input_pole_hz:g}", "print inoise_total", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_split(candidate, measured, folder, load=BUDGETS.output_load):
    """Supply current and input noise to 700 MHz at tt, from ngspice, as (A, A rms)."""
    output = spice.run(split_deck(spice.corner("tt"), candidate, measured, load), folder)
    return spice.value(output, "idd"), spice.value(output, "inoise_total")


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
    gain: float = math.nan
    tz: list = field(default_factory=list)
    bandwidth: list = field(default_factory=list)
    peaking: list = field(default_factory=list)
    poles: list = field(default_factory=list)
    noise: list = field(default_factory=list)
    unit_noise_n: list = field(default_factory=list)
    unit_noise_p: list = field(default_factory=list)


def verify_corner(entry, cells, candidate, trip, folder, loads):
    """One corner's run; cells holds the subcircuit text of the extracted and of the schematic netlist."""
    extracted, schematic = cells
    output = spice.run(verify_deck(entry, extracted, candidate, trip, loads), folder)
    folder = Path(folder)
    run = Run(entry.name, spice.value(output, "idd"), spice.value(output, "v(in)"), list(loads))
    run.gain = spice.value(spice.run(gain_deck(entry, extracted), folder / "gain"), "gain")
    spice.run(poles_deck(entry, schematic, loads), folder / "poles")
    run.unit_noise_n = [(f, value * value) for f, value in read_pairs(folder / "unitn.txt")]
    run.unit_noise_p = [(f, value * value) for f, value in read_pairs(folder / "unitp.txt")]
    for index in range(len(loads)):
        response = read_pairs(folder / f"ac{index}.txt")
        grid, magnitude = [f for f, _ in response], [value for _, value in response]
        bandwidth = crossing(grid, magnitude)
        run.tz.append(20 * math.log10(magnitude[0]))
        run.bandwidth.append(bandwidth)
        run.peaking.append(20 * math.log10(max(magnitude) / magnitude[0]))
        run.poles.append(read_poles(folder / "poles" / f"poles{index}.txt")[:2])
        run.noise.append(integrate(read_pairs(folder / f"noise{index}.txt"), bandwidth))
    return run


def verify(candidate, measured, folder, corners=CORNERS, budgets=BUDGETS):
    """Runs of the drawn cell for the candidate at each corner, with X loaded as in the box and as in the first form."""
    loads = (budgets.compensation_input, budgets.output_load)
    cell = box_tia.build(sizes(candidate, measured))
    schematic = cell.spice()
    try:
        path = extract([cell], Path(folder) / "verify" / "cell", parasitics="rc")[cell.name]
    except ExtractError as error:
        raise SimulationError(str(error)) from None
    cells = (path.read_text(), schematic)

    def one(entry):
        data = measured[entry.name]
        trip = data.trip(candidate.length, candidate.units_n + candidate.load_n, candidate.units_p + candidate.load_p)
        return verify_corner(entry, cells, candidate, trip, Path(folder) / "verify" / entry.name, loads)

    return {run.corner: run for run in parallel(one, list(corners))}


def with_noise(evaluation, runs):
    """Put each run's device noise into the model's loops, so the model can predict the input noise."""
    for name, run in runs.items():
        for entry in (evaluation.box[name], evaluation.first_form[name]):
            entry.noise_n, entry.noise_p = run.unit_noise_n, run.unit_noise_p
    return evaluation


def check_runs(runs, budgets=BUDGETS):
    """The budgets that the runs of the drawn cell break, as (budget, corner, figure) rows."""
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


def settle(candidate, measured, folder, budgets=BUDGETS):
    """Runs of the candidate; where only the transimpedance falls short on the extracted cell, Rf grows a step at a time.

    The model knows the finger pair's own wiring but not the cell's, so the extracted cell can land a little under it.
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
