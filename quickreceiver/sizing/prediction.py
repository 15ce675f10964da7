"""The sizing's predicted current, transimpedance and bandwidth against the sign-off's figures.

python -m quickreceiver.sizing.prediction build/sizes.json build/signoff/box_tia/spec/values.csv
"""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

SHARE = 0.10
# sign-off row, its unit, and whether it is compared as a level in dB
ROWS = {"supply_current": ("mA", False), "transimpedance": ("dBOhm", True), "bandwidth": ("MHz", False)}


class PredictionError(ValueError):
    pass


def predicted(blocks):
    """The whole block's model at each corner, with the sign-off bench's 100 fF on OUT."""
    figures = {}
    for corner, block in blocks.items():
        bandwidth, _peaking = block.bandwidth_peaking()
        figures[corner] = {"supply_current": block.current * 1e3, "transimpedance": block.transimpedance_dbohm(),
                           "bandwidth": bandwidth / 1e6}
    return figures


def read_predicted(path):
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: no sizes file")
    try:
        figures = json.loads(path.read_text()).get("figures")
    except (json.JSONDecodeError, AttributeError) as error:
        raise PredictionError(f"{path}: not a sizes file ({error})") from None
    if not isinstance(figures, dict) or not figures:
        raise PredictionError(f"{path} holds no predicted figures")
    return figures


def read_signed(path):
    """{corner: {row: value}} of the rows compared, from the sign-off's values.csv (no samples, no bias points)."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: no sign-off values")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise PredictionError(f"{path} does not have the columns row, where, value and unit")
        for number, entry in enumerate(reader, 2):
            if entry["row"] not in ROWS or " " in entry["where"] or "sample" in entry["where"]:
                continue
            unit = ROWS[entry["row"]][0]
            if entry["unit"] != unit:
                raise PredictionError(f"{path}:{number}: {entry['row']} in {entry['unit']}, not {unit}")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise PredictionError(f"{path}:{number}: {entry['value']!r} is not a number") from None
            found.setdefault(entry["where"], {})[entry["row"]] = value
    return found


def deviation(row, predicted_value, signed_value):
    """(predicted - signed) / signed, with a level in dB taken as the ratio it stands for."""
    if ROWS[row][1]:
        return 10 ** ((predicted_value - signed_value) / 20) - 1
    if signed_value == 0:
        raise PredictionError(f"{row} signed off at 0, so no share can be taken of it")
    return (predicted_value - signed_value) / signed_value


def compare(predictions, signed, corners=None, share=SHARE):
    """(corner, row, predicted, signed, deviation, within) for each row at each corner; a row missing on
    either side fails."""
    corners = corners or sorted(signed)
    if not corners:
        raise PredictionError("no corner to compare")
    rows = []
    for corner in corners:
        for row in ROWS:
            if row not in predictions.get(corner, {}):
                raise PredictionError(f"the sizing predicts no {row} at {corner}")
            if row not in signed.get(corner, {}):
                raise PredictionError(f"the sign-off gives no {row} at {corner}")
            ours, theirs = predictions[corner][row], signed[corner][row]
            if not (math.isfinite(ours) and math.isfinite(theirs)):
                raise PredictionError(f"{row} at {corner} is not a number ({ours}, {theirs})")
            off = deviation(row, ours, theirs)
            rows.append((corner, row, ours, theirs, off, abs(off) <= share))
    return rows


def table(rows):
    lines = ["| corner | figure | sizing | sign-off | off |", "|---|---|---|---|---|"]
    for corner, row, ours, theirs, off, within in rows:
        unit = ROWS[row][0]
        mark = "" if within else " (over 10 %)"
        lines.append(f"| {corner} | {row.replace('_', ' ')} ({unit}) | {ours:.3f} | {theirs:.3f} | {100 * off:+.1f} %{mark} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.sizing.prediction",
                                     description="The sizing's predictions against the sign-off's figures, within 10 %")
    parser.add_argument("sizes", help="sizes JSON that the sizing wrote")
    parser.add_argument("values", help="values.csv of a sign-off or signoff sim run")
    parser.add_argument("--corner", action="append", help="compare at this corner only (repeatable)")
    arguments = parser.parse_args(argv)
    try:
        rows = compare(read_predicted(arguments.sizes), read_signed(arguments.values), arguments.corner)
    except PredictionError as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    print(table(rows), end="")
    missed = [row for row in rows if not row[5]]
    if missed:
        print(f"prediction: {len(missed)} figures off by more than {SHARE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
