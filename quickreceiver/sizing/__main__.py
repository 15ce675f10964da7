"""Command line of the sizing: python -m quickreceiver.sizing --out build."""

import argparse
import json
import sys
import time
from pathlib import Path

from quickreceiver.sizing.devices import measure
from quickreceiver.sizing.model import evaluate, sizes
from quickreceiver.sizing.report import noise_cost, report
from quickreceiver.sizing.runs import settle, with_noise
from quickreceiver.sizing.search import refuse_complex, search

VERIFY_COUNT = 6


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
