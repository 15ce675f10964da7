"""Command line of the sizing: python -m quickreceiver.sizing --out build."""

import argparse
import json
import sys
import time
from pathlib import Path

from quickreceiver.sizing.devices import measure
from quickreceiver.sizing.model import evaluate, sizes
from quickreceiver.sizing.prediction import predicted
from quickreceiver.sizing.report import noise_cost, report
from quickreceiver.sizing.runs import settle, simulate_split, with_noise
from quickreceiver.sizing.search import refusal_counts, refuse_complex, search

VERIFY_COUNT = 6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.sizing", description="Size the box TIA's main loop")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    start = time.time()
    try:
        measured = measure(out / "sizing")
        passing, refusals = search(measured)
        if not passing:
            counts = refusal_counts(refusals)
            raise ValueError("no candidate holds every budget in the model: " + ", ".join(f"{k} {v}" for k, v in counts.items()))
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
        split = simulate_split(cost[3], measured, out / "sizing" / "split")
    except (ValueError, RuntimeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    written = sizes(candidate, measured)
    written["figures"] = predicted(evaluation)
    (out / "sizes.json").write_text(json.dumps(written, indent=2) + "\n")
    text = report(candidate, evaluation, runs, refusals, cost, split, time.time() - start)
    (out / "sizing.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
