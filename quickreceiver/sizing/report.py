"""The sizing report, with the paper's figures beside ours."""

import math
from dataclasses import replace

from quickreceiver.sizing.devices import RF_WIDTH
from quickreceiver.sizing.model import BOLTZMANN, BUDGETS, CD, evaluate, loop
from quickreceiver.sizing.paper import dominant_pole, minimum_noise_conductance, mobility_overdrive, noise_conductance_28, optimum_alpha, optimum_split
from quickreceiver.sizing.runs import with_noise
from quickreceiver.sizing.search import refusal_counts, refusals_above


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
    return built.input_noise(stop), optimum.input_noise(stop), optimum.current, larger


def report(candidate, evaluation, runs, refusals, cost, split, seconds):
    lines = ["Sizing of the box TIA", "",
             f"Written by python -m quickreceiver.sizing in {seconds:.0f} s; generated, not edited.", ""]
    lines += ["Sizes", ""]
    for name, (model, width, nf) in candidate.devices().items():
        lines.append(f"  {name:4} {model:10} W {width:6.1f} um  L {candidate.length:.2f} um  nf {nf}")
    lines.append(f"  Rf   res_high_po {RF_WIDTH} um wide, {candidate.rf:.0f} ohm at tt in {candidate.segments} segments")
    counts = refusal_counts(refusals)
    if counts:
        lines += ["", "Refused in the model, by budget: " + ", ".join(f"{name} {count}" for name, count in sorted(counts.items()))]
    load = runs["tt"].loads[0] * 1e15
    lines += ["", f"Model against the run of the main loop drawn alone, extracted with R and C, at each corner (X loaded by Mc's input, {load:.1f} fF)", "",
              "  corner     idd mA        tz dBOhm       first pole MHz   input pole MHz   poles",
              "                                            (pz of the schematic)"]
    for name, run in runs.items():
        model = evaluation.box[name]
        poles = "real" if not any(pole.imag for pole in run.poles[0]) else "complex"
        lines.append(f"  {name:9} {model.current * 1e3:5.3f} {run.idd * 1e3:5.3f}  {model.transimpedance_dbohm():5.2f} {run.tz[0]:5.2f}"
                     f"    {abs(model.poles()[0]) / 2e6 / math.pi:5.0f} {abs(run.poles[0][0]) / 2e6 / math.pi:5.0f}"
                     f"       {model.input_pole() / 2e6 / math.pi:5.0f}          {poles}")
    lines += ["", "Trip point and the amplifier's gain A, loaded by Rf, at each corner (model, then extracted)", "",
              "  corner     trip V        A"]
    for name, run in runs.items():
        model = evaluation.box[name]
        lines.append(f"  {name:9} {model.trip:5.3f} {run.trip:5.3f}  {model.gain:4.2f} {run.gain:4.2f}")
    lines += ["", f"Main loop alone with X loaded by Mc's input, {runs['tt'].loads[1] * 1e15:.1f} fF (model, then extracted)", "",
              "  corner     bandwidth MHz   peaking dB    noise uA"]
    for name, run in runs.items():
        model = evaluation.first_form[name]
        bandwidth, peaking = model.bandwidth_peaking()
        lines.append(f"  {name:9} {bandwidth / 1e6:5.0f} {run.bandwidth[1] / 1e6:5.0f}     {peaking:4.2f} {run.peaking[1]:4.2f}"
                     f"   {model.input_noise(run.bandwidth[1]) * 1e6:5.3f} {run.noise[1] * 1e6:5.3f}")
    built, optimum, current, _larger = cost
    split_current, split_noise = split
    lines += ["", f"Input pole at ss_cold with high resistance: {evaluation.pole_check.input_pole() / 2e6 / math.pi:.0f} MHz", ""]
    built_cgs = evaluation.box["tt"].cgs_n + evaluation.box["tt"].cgs_p
    lines += ["Cgs split", "",
              f"  Built: Cgs,Ma + Cgs,Mb = {built_cgs * 1e15:.1f} fF, under the noise optimum of {CD * 1e15:.0f} fF (Cd)."]
    if refusals:
        lines += ["  Candidates of larger Cgs, by the budget that refused them (a candidate can break more than one):", ""]
        for name, (count, least) in sorted(refusals_above(refusals, built_cgs).items()):
            lines.append(f"    {name:30} {count:5} refused, the smallest at {least * 1e15:.1f} fF")
        unknown = sum(1 for cgs, _name in refusals if cgs is None)
        if unknown:
            lines.append(f"    {unknown} refusals of shapes with no trip point at tt, whose Cgs is not known")
    lines += ["",
              f"  Noise to 700 MHz at tt: {built * 1e6:.3f} uA built, {optimum * 1e6:.3f} uA at the optimum split "
              f"(cost {100 * (built / optimum - 1):+.0f} %), where the inverter would draw {current * 1e3:.2f} mA at tt.",
              f"  The optimum split in ngspice at tt: {split_noise * 1e6:.3f} uA to 700 MHz and {split_current * 1e3:.2f} mA.", ""]
    lines += ["The paper's figures beside ours (tt)", ""]
    for source, figure, paper, ours in paper_rows(evaluation, runs, candidate):
        lines.append(f"  {source:30} {figure:36} {paper:28} {ours}")
    return "\n".join(lines) + "\n"
