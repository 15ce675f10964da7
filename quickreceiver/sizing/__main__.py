"""Command line of the sizing: python -m quickreceiver.sizing --out build."""

import argparse
import json
import sys
import time
from dataclasses import replace
from pathlib import Path

from quickreceiver.sizing.compensation import (best_placement, block_figures, main_subcircuit, mismatch_margins, size_together,
                                               stage_report, stage_sizes)
from quickreceiver.sizing.devices import measure
from quickreceiver.sizing.model import BUDGETS, evaluate, sizes
from quickreceiver.sizing.prediction import predicted
from quickreceiver.sizing.report import noise_cost, report
from quickreceiver.sizing.runs import settle, simulate_split, with_noise
from quickreceiver.sizing.search import refuse_complex, search
from quickreceiver.sizing.single import single_report, single_sizes, size_single


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.sizing", description="Size the box TIA")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    start = time.time()
    try:
        measured = measure(out / "sizing")
        main_loop, choice, joint, history, refusals = size_together(measured, out / "sizing" / "together", BUDGETS, search)
        candidate, runs, failures = settle(main_loop, measured, out / "sizing", joint)
        if failures:
            raise ValueError(f"{candidate} breaks in simulation: {failures}")
        if candidate != main_loop:
            # Rf grew on the extracted main loop, so the zero follows the new pole
            choice, _screens, _tried = best_placement(measured, candidate, out / "sizing" / "settled")
            if choice is None:
                raise ValueError(f"no compensation stage holds the peaking budgets on {candidate}")
        evaluation = with_noise(evaluate(measured, candidate, joint), runs)
        refuse_complex(evaluation.box)
        # the noise is compared over the spec's 700 MHz, which the joint budgets no longer hold as a refusal
        cost = noise_cost(measured, candidate, runs, replace(joint, input_pole_hz=BUDGETS.input_pole_hz))
        split = simulate_split(cost[3], measured, out / "sizing" / "split")
        block = block_figures(measured, candidate, choice, evaluation)
        margins = mismatch_margins(main_subcircuit(candidate, measured), choice.placement.stage, out / "sizing" / "mismatch")
    except (ValueError, RuntimeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    written = sizes(candidate, measured)
    written.update(stage_sizes(choice.placement.stage))
    written["figures"] = predicted(block)
    try:
        single = size_single(written, out / "sizing" / "single")
    except (ValueError, RuntimeError) as error:
        print(f"sizing: tia_single: {error}", file=sys.stderr)
        return 1
    written["single"] = single_sizes(single.chosen.chosen)
    (out / "sizes.json").write_text(json.dumps(written, indent=2) + "\n")
    text = report(candidate, evaluation, runs, refusals, cost, split, time.time() - start)
    text += stage_report(choice, history, block, margins)
    text += single_report(single)
    (out / "sizing.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
