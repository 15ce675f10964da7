import json
from pathlib import Path

import klayout.db as db
import pytest

from quickreceiver import build, resistor

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "sizes_example.json"
LARGE = CASES / "sizes_large.json"


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*") if path.is_file())


@pytest.mark.parametrize("sizes", [EXAMPLE, LARGE])
def test_build_writes_box_tia_and_nothing_else(tmp_path, drawn, sizes):
    assert build.main(["--sizes", str(sizes), "--out", str(tmp_path)]) == 0
    assert written(tmp_path) == ["gds/box_tia.gds", "spice/box_tia.spice"]

    spice = (tmp_path / "spice" / "box_tia.spice").read_text()
    assert ".subckt box_tia IN FB OUT VDD VSS" in spice
    layout = drawn(tmp_path / "gds" / "box_tia.gds")

    labels = {}
    for metal in ("met1", "met2"):
        for name, x, y in layout.texts(f"{metal}_label"):
            labels[name] = (metal, x, y)
    assert sorted(labels) == sorted(["IN", "FB", "OUT", "VDD", "VSS"])
    for name, (metal, x, y) in labels.items():
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        assert not layout.region(f"{metal}_pin").interacting(spot).is_empty(), name
        assert not layout.region(metal).interacting(spot).is_empty(), name


def test_rf_in_the_netlist_is_the_sized_value(tmp_path):
    sizes = json.loads(EXAMPLE.read_text())
    assert build.main(["--sizes", str(EXAMPLE), "--out", str(tmp_path)]) == 0
    lines = [line.split() for line in (tmp_path / "spice" / "box_tia.spice").read_text().splitlines()
             if "res_high_po" in line]
    assert len(lines) == sizes["Rf"]["segments"]
    total = sum(resistor.segment_ohms(sizes["Rf"]["w"], float(line[5].removeprefix("l="))) for line in lines)
    assert total == pytest.approx(sizes["Rf"]["ohms"], rel=0.01)
    ends = [net for line in lines for net in line[1:3]]
    assert "OUT" in ends and "FB" in ends and "IN" not in ends


def broken(tmp_path, text):
    path = tmp_path / "sizes.json"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, words", [
    ("{not json", "is not JSON"),
    ("[1, 2]", "one JSON object"),
    ('{"generator": "someone", "Ma": {}, "Mb": {}, "Rf": {}}', "was not written by quickreceiver.sizing"),
    (json.dumps({key: value for key, value in json.loads(EXAMPLE.read_text()).items() if key != "Rf"}), "no entry for Rf"),
    (EXAMPLE.read_text().replace('"nf": 6', '"nf": "six"', 1), "Ma.nf must be a int"),
    (json.dumps({key: value for key, value in json.loads(EXAMPLE.read_text()).items() if key != "Mdp"}), "no entry for Mdp"),
    (json.dumps({**json.loads(EXAMPLE.read_text()), "Mc": {"device": "nfet_01v8", "w": 10.0, "l": 0.15, "nf": 2}}), "names Mc, which no cell draws"),
])
def test_garbled_sizes_are_refused(tmp_path, capsys, text, words):
    out = tmp_path / "out"
    assert build.main(["--sizes", str(broken(tmp_path, text)), "--out", str(out)]) == 2
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_missing_sizes_are_refused(tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main(["--sizes", str(tmp_path / "absent.json"), "--out", str(out)]) == 2
    assert "is missing" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("old, new, words", [
    ('"l": 0.15, "nf": 6}', '"l": 0.1, "nf": 6}', ("l = 0.1", "poly.1a")),
    ('"w": 30.0', '"w": 2.4', ("w / nf", "difftap.2")),
    ('"w": 30.0', '"w": 30.002', ("w = 30.002", "x.1b")),
    ('"nf": 6', '"nf": 0', ("nf = 0",)),
    ('"device": "nfet_01v8"', '"device": "nokit"', ("device 'nokit'",)),
    ('"w": 1.41', '"w": 1.0', ("w = 1.0", "poly.1a")),
    ('"device": "res_high_po"', '"device": "nokit"', ("device 'nokit'",)),
])
def test_bad_sizes_write_nothing(tmp_path, capsys, old, new, words):
    text = EXAMPLE.read_text()
    assert old in text
    out = tmp_path / "out"
    assert build.main(["--sizes", str(broken(tmp_path, text.replace(old, new, 1))), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    for word in words:
        assert word in message
    assert not out.exists()


@pytest.mark.parametrize("ma, mb, rf", [
    ((200.0, 0.5, 40), (200.0, 0.5, 40), (2500.0, 1.41, 4)),
    ((10.0, 0.15, 2), (20.0, 0.15, 4), (800.0, 1.41, 1)),
    ((10.0, 0.15, 2), (20.0, 0.15, 4), (1600.0, 1.41, 2)),
    ((35.0, 0.25, 7), (63.0, 0.25, 9), (1000.0, 2.85, 2)),
    ((150.0, 0.15, 30), (180.0, 0.4, 36), (2200.0, 5.73, 2)),
])
def test_box_tia_routes_across_the_sizing_range(tmp_path, ma, mb, rf):
    sizes = {"generator": "quickreceiver.sizing",
             "Ma": {"device": "nfet_01v8", "w": ma[0], "l": ma[1], "nf": ma[2]},
             "Mb": {"device": "pfet_01v8", "w": mb[0], "l": mb[1], "nf": mb[2]},
             "Mdn": {"device": "nfet_01v8", "w": 5.0, "l": ma[1], "nf": 2},
             "Mdp": {"device": "pfet_01v8", "w": 15.0, "l": mb[1], "nf": 6},
             "Rf": {"device": "res_high_po", "ohms": rf[0], "w": rf[1], "segments": rf[2]}}
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    assert build.main(["--sizes", str(path), "--out", str(tmp_path / "out")]) == 0
