import json
from pathlib import Path

import klayout.db as db
import pytest

from quickreceiver import build, resistor
from quickreceiver.cells import box_tia

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "sizes_example.json"
LARGE = CASES / "sizes_large.json"
WHOLE = CASES / "sizes_whole.json"


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*") if path.is_file())


@pytest.mark.parametrize("sizes", [EXAMPLE, LARGE, WHOLE])
def test_build_writes_box_tia_and_nothing_else(tmp_path, drawn, sizes):
    assert build.main(["--sizes", str(sizes), "--out", str(tmp_path), "--cells", "box_tia"]) == 0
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
    assert build.main(["--sizes", str(EXAMPLE), "--out", str(tmp_path), "--cells", "box_tia"]) == 0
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
    (json.dumps({**json.loads(EXAMPLE.read_text()), "Mx": {"device": "nfet_01v8", "w": 10.0, "l": 0.15, "nf": 2}}), "names Mx, which no cell draws"),
])
def test_garbled_sizes_are_refused(tmp_path, capsys, text, words):
    out = tmp_path / "out"
    assert build.main(["--sizes", str(broken(tmp_path, text)), "--out", str(out), "--cells", "box_tia"]) == 2
    assert words in capsys.readouterr().err
    assert not out.exists()


def without(device):
    return json.dumps({key: value for key, value in json.loads(WHOLE.read_text()).items() if key != device})


def changed(device, field, value):
    sizes = json.loads(WHOLE.read_text())
    if value is None:
        del sizes[device][field]
    else:
        sizes[device][field] = value
    return json.dumps(sizes)


@pytest.mark.parametrize("text, words", [
    (without("Mc"), "no entry for Mc, which the compensation stage needs beside M1, Rg, Cz"),
    (without("M1"), "no entry for M1"),
    (without("Rg"), "no entry for Rg"),
    (without("Cz"), "no entry for Cz"),
    (json.dumps({**json.loads(EXAMPLE.read_text()), "Mc": json.loads(WHOLE.read_text())["Mc"]}), "no entry for M1"),
    (changed("Mc", "nf", "16"), "Mc.nf must be a int"),
    (changed("Mc", "device", "nfet_01v8"), "Mc.device must be 'pfet_01v8', not 'nfet_01v8'"),
    (changed("M1", "device", "pfet_01v8"), "M1.device must be 'nfet_01v8'"),
    (changed("M1", "w", None), "M1.w must be a float, not None"),
    (changed("Rg", "segments", 2.0), "Rg.segments must be a int"),
    (changed("Rg", "ohms", "2k8"), "Rg.ohms must be a float"),
    (changed("Cz", "device", "cap_mim_m4_2"), "Cz.device must be 'cap_mim_m3_1'"),
    (changed("Cz", "w", True), "Cz.w must be a float"),
    (changed("Cz", "l", None), "Cz.l must be a float"),
])
def test_compensation_sizes_come_whole_and_typed(tmp_path, capsys, text, words):
    out = tmp_path / "out"
    assert build.main(["--sizes", str(broken(tmp_path, text)), "--out", str(out), "--cells", "box_tia"]) == 2
    assert words in capsys.readouterr().err
    assert not out.exists()


def subcircuit(path):
    """The ports and the device lines of a written netlist, each line as (name, nets, model)."""
    lines = [line.split() for line in Path(path).read_text().splitlines()]
    ports = next(line[2:] for line in lines if line[:1] == [".subckt"])
    devices = []
    for line in lines:
        if line[:1] and line[0].startswith("X"):
            model = next(index for index, word in enumerate(line) if word.startswith("sky130_"))
            devices.append((line[0], line[1:model], line[model]))
    return ports, devices


def parameter(line, key):
    return float(next(word for word in line.split() if word.startswith(f"{key}=")).removeprefix(f"{key}="))


def test_whole_block_puts_the_compensation_stage_on_its_nets(tmp_path, drawn):
    sizes = json.loads(WHOLE.read_text())
    assert build.main(["--sizes", str(WHOLE), "--out", str(tmp_path), "--cells", "box_tia"]) == 0
    spice = tmp_path / "spice" / "box_tia.spice"
    ports, devices = subcircuit(spice)
    assert ports == ["IN", "FB", "OUT", "VDD", "VSS"]

    nets = {}
    for name, terminals, model in devices:
        nets.setdefault(name.rsplit("_", 1)[0], set()).add((tuple(terminals), model))
    # drain, gate, source, body
    assert nets["XMc"] == {(("OUT", "X", "VDD", "VDD"), "sky130_fd_pr__pfet_01v8")}
    assert nets["XM1"] == {(("OUT", "G1", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8")}
    assert nets["XMa"] == {(("X", "IN", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8")}
    assert nets["XMb"] == {(("X", "IN", "VDD", "VDD"), "sky130_fd_pr__pfet_01v8")}
    assert nets["XMdn"] == {(("X", "X", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8")}
    assert nets["XMdp"] == {(("X", "X", "VDD", "VDD"), "sky130_fd_pr__pfet_01v8")}

    lines = spice.read_text().splitlines()
    for name in ("Mc", "M1"):
        fingers = [line for line in lines if line.startswith(f"X{name}_")]
        assert len(fingers) == sizes[name]["nf"]
        assert sum(parameter(line, "w") for line in fingers) == pytest.approx(sizes[name]["w"])

    # Rg runs from OUT to G1 through its inner nodes, with its body on VSS as Rf's is.
    segments = [(terminals, model) for name, terminals, model in devices if name.startswith("XRg_")]
    assert len(segments) == sizes["Rg"]["segments"]
    assert {model for _, model in segments} == {"sky130_fd_pr__res_high_po_1p41"}
    assert {terminals[2] for terminals, _ in segments} == {"VSS"}
    ends = [net for terminals, _ in segments for net in terminals[:2]]
    assert ends.count("OUT") == 1 and ends.count("G1") == 1
    assert not {"IN", "FB", "X", "VDD"} & set(ends)
    total = sum(resistor.segment_ohms(sizes["Rg"]["w"], parameter(line, "l")) for line in lines if line.startswith("XRg_"))
    assert total == pytest.approx(sizes["Rg"]["ohms"], rel=0.01)
    # Cz's top plate is G1 and its bottom plate VSS.
    plates = [line for line in lines if line.startswith("XCz_")]
    assert [line.split()[1:4] for line in plates] == [["G1", "VSS", "sky130_fd_pr__cap_mim_m3_1"]]
    assert (parameter(plates[0], "w"), parameter(plates[0], "l")) == (sizes["Cz"]["w"], sizes["Cz"]["l"])

    feedback = [net for name, terminals, _ in devices if name.startswith("XRf_") for net in terminals[:2]]
    assert "X" in feedback and "FB" in feedback and "OUT" not in feedback

    layout = drawn(tmp_path / "gds" / "box_tia.gds")
    texts = {name for metal in ("met1", "met2") for name, _, _ in layout.texts(f"{metal}_label")}
    assert texts == {"IN", "FB", "OUT", "VDD", "VSS"}


def test_main_loop_alone_drives_out_itself(tmp_path):
    assert build.main(["--sizes", str(EXAMPLE), "--out", str(tmp_path), "--cells", "box_tia"]) == 0
    _, devices = subcircuit(tmp_path / "spice" / "box_tia.spice")
    nets = {net for _, terminals, _ in devices for net in terminals}
    assert nets == {"IN", "FB", "OUT", "VDD", "VSS", "Rf_1"}
    assert not any(name.startswith(("XMc", "XM1", "XRg", "XCz")) for name, _, _ in devices)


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
    assert build.main(["--sizes", str(broken(tmp_path, text.replace(old, new, 1))), "--out", str(out), "--cells", "box_tia"]) == 1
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
    assert build.main(["--sizes", str(path), "--out", str(tmp_path / "out"), "--cells", "box_tia"]) == 0


@pytest.mark.parametrize("mc, m1, rg, cz", [
    ((20.0, 8), (5.0, 2), (1500.0, 1.41, 2), 3.0),
    ((80.0, 32), (30.0, 12), (6000.0, 1.41, 2), 10.0),
    ((80.0, 16), (30.0, 6), (6000.0, 1.41, 3), 10.0),
    ((20.0, 4), (5.0, 1), (1500.0, 1.41, 1), 3.0),
    ((60.0, 24), (10.0, 4), (4000.0, 0.69, 2), 7.0),
    ((30.0, 12), (20.0, 8), (5000.0, 2.85, 4), 8.0),
])
def test_whole_box_tia_routes_across_the_compensation_range(tmp_path, mc, m1, rg, cz):
    sizes = json.loads(WHOLE.read_text())
    sizes["Mc"].update(w=mc[0], nf=mc[1])
    sizes["M1"].update(w=m1[0], nf=m1[1])
    sizes["Rg"].update(ohms=rg[0], w=rg[1], segments=rg[2])
    sizes["Cz"].update(w=cz, l=cz)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    assert build.main(["--sizes", str(path), "--out", str(tmp_path / "out"), "--cells", "box_tia"]) == 0


# decoupling array

def test_decoupling_plates_lie_between_the_supplies(tmp_path, drawn):
    sizes = json.loads(WHOLE.read_text())
    cell = box_tia.build(sizes)
    cell.write(tmp_path)
    lines = (tmp_path / "spice" / "box_tia.spice").read_text().splitlines()
    plates = {line.split()[0]: line.split()[1:4] for line in lines if line.startswith("XCdec_")}
    assert plates and set(plates) == {name for name in plates if name.startswith(("XCdec_p_", "XCdec_n_"))}
    for name, nets in plates.items():
        # met4 on VDD over the substrate ring, and on VSS over the n-well ring
        expected = ["VDD", "VSS"] if name.startswith("XCdec_p_") else ["VSS", "VDD"]
        assert nets == expected + ["sky130_fd_pr__cap_mim_m3_1"], name
    assert {name[:8] for name in plates} == {"XCdec_p_", "XCdec_n_"}

    layout = drawn(tmp_path / "gds" / "box_tia.gds")
    assert layout.region("capm").count() == len(plates) + sizes["Cz"].get("units", 1)
    # every plate over the wells stays inside the one n-well it sits in, or clear of it
    wells = layout.region("nwell")
    for plate in layout.region("capm").each():
        inside = (db.Region(plate) - wells).is_empty()
        assert inside or (db.Region(plate) & wells).is_empty()


def test_box_tia_without_its_array_has_no_plates_but_cz(tmp_path, drawn):
    cell = box_tia.build(json.loads(WHOLE.read_text()), decoupling=False)
    cell.write(tmp_path)
    spice = (tmp_path / "spice" / "box_tia.spice").read_text()
    assert "XCdec_" not in spice and "XCz_0" in spice
    assert drawn(tmp_path / "gds" / "box_tia.gds").region("capm").count() == 1


def test_main_loop_alone_carries_its_array(tmp_path):
    assert build.main(["--sizes", str(EXAMPLE), "--out", str(tmp_path), "--cells", "box_tia"]) == 0
    spice = (tmp_path / "spice" / "box_tia.spice").read_text()
    assert "XCdec_p_0 VDD VSS" in spice and "XCdec_n_0 VSS VDD" in spice


def spans(area_um, parts_um):
    area = db.Box(0, 0, int(area_um * 1000), 10000)
    parts = [db.Box(int(left * 1000), 1000, int(right * 1000), 9000) for left, right in parts_um]
    return [(left / 1000, right / 1000) for left, right in box_tia.plate_spans(area, parts)]


def test_plates_end_in_the_channels_between_parts():
    # channels of 2.4 um at 20 to 22.4 and 40 to 42.4 um
    assert spans(60, [(0.7, 20), (22.4, 40), (42.4, 59.3)]) == [(0, 20.78), (21.62, 40.78), (41.62, 60)]


def test_a_part_wider_than_the_largest_plate_goes_without_one():
    assert spans(51, [(0.7, 35), (37.4, 50)]) == [(36.62, 51)]
    assert spans(51, [(0.7, 14), (16.4, 50)]) == [(0, 14.78)]


@pytest.mark.parametrize("gap, parted", [(1.84, True), (1.835, False)])
def test_a_channel_narrower_than_a_plate_gap_and_two_edges_is_not_used(gap, parted):
    found = spans(40, [(0.7, 20), (20 + gap, 39.3)])
    assert found == ([(0, 20.5), (20.5 + 0.84, 40)] if parted else [])


@pytest.mark.parametrize("width, found", [(30, [(0, 30)]), (30.005, [])])
def test_an_open_row_takes_one_plate_up_to_the_largest(width, found):
    assert spans(width, []) == found


SINGLE = CASES / "sizes_single.json"


def test_single_is_drawn_by_the_box_code_under_its_own_name(tmp_path, drawn):
    assert build.main(["--sizes", str(SINGLE), "--out", str(tmp_path)]) == 0
    assert written(tmp_path) == ["gds/box_tia.gds", "gds/tia_single.gds", "spice/box_tia.spice", "spice/tia_single.spice"]
    ports, devices = subcircuit(tmp_path / "spice" / "tia_single.spice")
    assert ports == ["IN", "FB", "OUT", "VDD", "VSS"]
    nets = {}
    for name, terminals, model in devices:
        nets.setdefault(name.rsplit("_", 1)[0], set()).add((tuple(terminals), model))
    assert nets["XMa"] == {(("OUT", "IN", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8")}
    assert nets["XMb"] == {(("OUT", "IN", "VDD", "VDD"), "sky130_fd_pr__pfet_01v8")}
    assert not {"XMdn", "XMdp", "XMc", "XM1", "XRg", "XCz"} & set(nets)
    sizes = json.loads(SINGLE.read_text())["single"]
    assert len([name for name, _, _ in devices if name.startswith("XMa_")]) == sizes["Ma"]["nf"]
    assert len([name for name, _, _ in devices if name.startswith("XMb_")]) == sizes["Mb"]["nf"]
    feedback = [net for name, terminals, _ in devices if name.startswith("XRf_") for net in terminals[:2]]
    assert "OUT" in feedback and "FB" in feedback and "IN" not in feedback

    layout = drawn(tmp_path / "gds" / "tia_single.gds")
    assert layout.top.name == "tia_single"
    texts = {name for metal in ("met1", "met2") for name, _, _ in layout.texts(f"{metal}_label")}
    assert texts == {"IN", "FB", "OUT", "VDD", "VSS"}


def test_single_leaves_the_box_netlist_unchanged(tmp_path):
    assert build.main(["--sizes", str(SINGLE), "--out", str(tmp_path / "with"), "--cells", "box_tia"]) == 0
    assert build.main(["--sizes", str(WHOLE), "--out", str(tmp_path / "without"), "--cells", "box_tia"]) == 0
    assert (tmp_path / "with" / "spice" / "box_tia.spice").read_bytes() == (tmp_path / "without" / "spice" / "box_tia.spice").read_bytes()


def test_single_with_a_diode_load_draws_it(tmp_path):
    sizes = json.loads(SINGLE.read_text())
    sizes["single"]["Mdn"] = {"device": "nfet_01v8", "w": 5.0, "l": 0.15, "nf": 2}
    sizes["single"]["Mdp"] = {"device": "pfet_01v8", "w": 10.0, "l": 0.15, "nf": 4}
    assert build.main(["--sizes", str(broken(tmp_path, json.dumps(sizes))), "--out", str(tmp_path / "out"), "--cells", "tia_single"]) == 0
    _, devices = subcircuit(tmp_path / "out" / "spice" / "tia_single.spice")
    assert {tuple(terminals) for name, terminals, _ in devices if name.startswith("XMdn_")} == {("OUT", "OUT", "VSS", "VSS")}
    assert len([name for name, _, _ in devices if name.startswith("XMdp_")]) == 4


def test_single_needs_its_sizes(tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main(["--sizes", str(WHOLE), "--out", str(out), "--cells", "tia_single"]) == 2
    assert "has no entry single, which tia_single is drawn from" in capsys.readouterr().err
    assert not out.exists()


def single_changed(change):
    sizes = json.loads(SINGLE.read_text())
    change(sizes["single"])
    return json.dumps(sizes)


@pytest.mark.parametrize("change, words", [
    (lambda entry: entry.pop("Rf"), "single has no entry for Rf"),
    (lambda entry: entry.pop("Ma"), "single has no entry for Ma"),
    (lambda entry: entry.update(Mc={"device": "pfet_01v8", "w": 5.0, "l": 0.15, "nf": 2}), "single names Mc, which tia_single does not draw"),
    (lambda entry: entry["Mb"].update(nf="58"), "single.Mb.nf must be a int"),
    (lambda entry: entry["Ma"].update(device="pfet_01v8"), "single.Ma.device must be 'nfet_01v8'"),
    (lambda entry: entry.update(Mdn=[]), "single has no entry for Mdn"),
])
def test_garbled_single_sizes_are_refused(tmp_path, capsys, change, words):
    out = tmp_path / "out"
    assert build.main(["--sizes", str(broken(tmp_path, single_changed(change))), "--out", str(out)]) == 2
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_single_that_is_not_an_object_is_refused(tmp_path, capsys):
    text = json.dumps({**json.loads(WHOLE.read_text()), "single": [1]})
    assert build.main(["--sizes", str(broken(tmp_path, text)), "--out", str(tmp_path / "out")]) == 2
    assert "single must be a JSON object" in capsys.readouterr().err
