import json
import subprocess
from pathlib import Path

import pytest

from quickreceiver.sizing import prediction

ROOT = Path(__file__).resolve().parents[1]
SIGNED = {"tt": {"supply_current": 1.0, "transimpedance": 62.0, "bandwidth": 900.0}}


def predicted(**changed):
    figures = dict(SIGNED["tt"])
    figures.update(changed)
    return {"tt": figures}


def misses(**changed):
    return [row for corner, row, *_rest, within in prediction.compare(predicted(**changed), SIGNED) if not within]


@pytest.mark.parametrize("row, inside, outside", [
    ("supply_current", 1.099, 1.101), ("supply_current", 0.901, 0.899),
    ("bandwidth", 989.0, 991.0), ("bandwidth", 811.0, 809.0),
    # 10 % of the transimpedance in ohms is +0.828 dB and -0.915 dB
    ("transimpedance", 62.82, 62.84), ("transimpedance", 61.09, 61.08),
])
def test_each_figure_just_inside_and_just_past(row, inside, outside):
    assert misses(**{row: inside}) == []
    assert misses(**{row: outside}) == [row]


def test_a_factor_of_two_is_caught_both_ways():
    assert misses(supply_current=2.0) == ["supply_current"]
    assert misses(bandwidth=450.0) == ["bandwidth"]


def test_a_missing_row_or_corner_fails():
    with pytest.raises(prediction.PredictionError, match="predicts no bandwidth"):
        prediction.compare({"tt": {"supply_current": 1.0, "transimpedance": 62.0}}, SIGNED)
    with pytest.raises(prediction.PredictionError, match="gives no transimpedance at ff_hot"):
        prediction.compare({"ff_hot": SIGNED["tt"]}, {"ff_hot": {"supply_current": 1.0, "bandwidth": 900.0}})
    with pytest.raises(prediction.PredictionError, match="no corner"):
        prediction.compare(SIGNED, {})


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},{unit},layout\n" for row, where, value, unit in rows))
    return path


def test_values_are_read_without_samples_or_bias_points(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        ("bandwidth", "tt", "900", "MHz"), ("bandwidth", "tt sample 3", "1", "MHz"),
        ("transimpedance_lit", "tt iavg=100u", "1", "dBOhm"), ("supply_current", "ff_hot", "2.1", "mA")])
    assert prediction.read_signed(path) == {"tt": {"bandwidth": 900.0}, "ff_hot": {"supply_current": 2.1}}


@pytest.mark.parametrize("rows, words", [
    ([("bandwidth", "tt", "fast", "MHz")], "not a number"),
    ([("bandwidth", "tt", "900", "GHz")], "in GHz, not MHz"),
])
def test_garbled_values_fail(tmp_path, rows, words):
    with pytest.raises(prediction.PredictionError, match=words):
        prediction.read_signed(write_values(tmp_path / "values.csv", rows))


def test_missing_files_fail(tmp_path):
    with pytest.raises(prediction.PredictionError, match="no sign-off values"):
        prediction.read_signed(tmp_path / "values.csv")
    with pytest.raises(prediction.PredictionError, match="no sizes file"):
        prediction.read_predicted(tmp_path / "sizes.json")
    (tmp_path / "sizes.json").write_text(json.dumps({"generator": "quickreceiver.sizing"}))
    with pytest.raises(prediction.PredictionError, match="no predicted figures"):
        prediction.read_predicted(tmp_path / "sizes.json")


def test_sizing_within_10_percent_of_the_extracted_cell_at_tt(tmp_path):
    """The built sizes' predictions against signoff sim of the drawn cell at tt, extracted with R and C."""
    sizes = ROOT / "build" / "sizes.json"
    if not sizes.is_file():
        pytest.fail("build/sizes.json is missing: run make build first")
    done = subprocess.run(["signoff", "sim", "signoff/box_tia.toml", "op", "ac", "--corner", "tt", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = prediction.compare(prediction.read_predicted(sizes), prediction.read_signed(tmp_path / "spec" / "values.csv"), ["tt"])
    assert [row[1] for row in rows] == list(prediction.ROWS)
    assert all(row[5] for row in rows), prediction.table(rows)
