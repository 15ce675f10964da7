import os
import re
import subprocess

import pytest
from conftest import extract_built

from quickreceiver import resistor, tech
from quickreceiver.studies import resistance
from quickreceiver.resistor import resistor_string

PORTS = ["A", "B", "VSS"]


def test_model_facts_come_from_the_kit():
    facts = resistor.model()
    assert facts["rhead_ps"] == pytest.approx(345.8312)
    assert facts["head_dw"] == pytest.approx(0.1558)
    assert facts["dl"] == pytest.approx(0.247)
    assert facts["rsh"] == pytest.approx(325.0)


def test_missing_model_file_is_refused(tmp_path, monkeypatch):
    resistor.model.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    try:
        with pytest.raises(tech.TechError, match="resistor model file is missing"):
            resistor.model()
    finally:
        monkeypatch.undo()
        resistor.model.cache_clear()


@pytest.mark.parametrize("ohms, w, segments", [(1300.0, 1.41, 2), (2000.0, 1.41, 3), (2500.0, 0.35, 1), (600.0, 5.73, 4)])
def test_lines_match_drawn_bodies(write_part, drawn, ohms, w, segments):
    gds, spice = write_part(resistor_string(ohms, w, segments, ("A", "B"), dummy_net="VSS"), PORTS)
    bodies = sorted(drawn(gds).region("poly_res").each(), key=lambda polygon: polygon.bbox().left)
    lines = [line.split() for line in spice.read_text().splitlines() if line.startswith("X")]

    assert len(bodies) == segments + 2
    assert len(lines) == segments
    for body, line in zip(bodies[1:-1], lines):
        width, length = body.bbox().width() / 1000, body.bbox().height() / 1000
        assert line[4] == f"sky130_fd_pr__res_high_po_{f'{width:.2f}'.replace('.', 'p')}"
        assert float(line[5].removeprefix("l=")) == pytest.approx(length)


def test_solved_length_gives_the_target():
    length = resistor.segment_length(650.0, 1.41)
    assert resistor.segment_ohms(1.41, length / 1000) == pytest.approx(650.0, rel=2e-3)


def test_string_simulates_at_the_target(tmp_path, write_part):
    """An ngspice operating point at tt and 27 C of the string's own netlist lines."""
    ohms = 1300.0
    _, spice = write_part(resistor_string(ohms, 1.41, 2, ("A", "B"), dummy_net="VSS"), PORTS)
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    deck = tmp_path / "string.sp"
    deck.write_text(f"""* res_high_po string at tt
.lib {library} tt
.include {spice}
.temp 27
I1 0 a 1m
X1 a 0 0 dut
.control
set num_threads=1
op
print v(a)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    match = re.search(r"v\(a\)\s*=\s*([-+\d.eE]+)", result.stdout)
    assert match, result.stdout + result.stderr
    assert float(match.group(1)) / 1e-3 == pytest.approx(ohms, rel=0.01)


@pytest.mark.parametrize("ohms, w, segments, words", [
    (1300.0, 1.4, 2, ("w = 1.4", "poly.1a")),
    (1300.0, 1.413, 2, ("w = 1.413", "x.1b")),
    (1300.0, 1.41, 0, ("segments = 0",)),
    (0.0, 1.41, 2, ("ohms = 0.0",)),
    (400.0, 1.41, 2, ("ohms = 400.0", "minimum length")),
])
def test_bad_parameters_are_refused(ohms, w, segments, words):
    with pytest.raises(ValueError) as error:
        resistor_string(ohms, w, segments, ("A", "B"), dummy_net="VSS")
    for word in words:
        assert word in str(error.value)


def test_shortest_body_at_the_limit():
    least = resistor.segment_ohms(1.41, resistor.MIN_LENGTH / 1000)
    assert resistor_string(2 * least + 1.0, 1.41, 2, ("A", "B")).facts["length_nm"] >= resistor.MIN_LENGTH
    with pytest.raises(ValueError, match="minimum length"):
        resistor_string(2 * least - 10.0, 1.41, 2, ("A", "B"))


@pytest.fixture(scope="module")
def extracted_strings(tmp_path_factory):
    """The built resistor test cells, extracted with R and C by signoff extract."""
    return extract_built(["prim_res_narrow", "prim_res_wide"], tmp_path_factory.mktemp("strings"))


def body_ohms(path):
    """The kit model's value of the extracted bodies from A to B at 27 C, the dummies on VSS left out."""
    extraction = resistance.load(path)
    lengths = dict(re.findall(r"^(X\S+) .*\bl=([0-9.]+)", path.read_text(), re.M))
    total = 0.0
    for device in extraction.devices:
        if {extraction.net_of[node] for node in device.nodes} == {"VSS"}:
            continue
        width = float(re.search(r"res_high_po_(\d+p\d+)$", device.model).group(1).replace("p", "."))
        total += resistor.segment_ohms(width, float(lengths[device.name]))
    return total


# Magic's resistance extraction adds the head contacts to a model that already holds them, so the
# rc netlist reads the strings high. The drawn bodies are held to their value here instead.
@pytest.mark.parametrize("cell, ohms", [("prim_res_narrow", 2500.0), ("prim_res_wide", 600.0)])
def test_extracted_bodies_hold_the_drawn_value(extracted_strings, cell, ohms):
    assert body_ohms(extracted_strings[cell]) == pytest.approx(ohms, rel=0.01, abs=0)
