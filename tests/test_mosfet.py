import klayout.db as db
import pytest

from quickreceiver import tech
from quickreceiver.cell import Part, box
from quickreceiver.mosfet import transistor, via_row

NETS = {"g": "G", "d": "D", "s": "S", "b": "S"}
PORTS = ["G", "D", "S"]


def gates(drawn, gds):
    layout = drawn(gds)
    channel = layout.region("poly") & layout.region("diff")
    return sorted(channel.each(), key=lambda polygon: polygon.bbox().left)


def finger_lines(spice):
    lines = []
    for line in spice.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            lines.append((words[1:5], words[5], {key: float(value) for key, value in params.items()}))
    return lines


def test_diffusion_areas_add_up_to_the_drawn_diffusion(write_part, drawn):
    gds, spice = write_part(transistor("nfet_01v8", 6.0, 0.15, 4, NETS, dummies=False), PORTS)
    layout = drawn(gds)
    bare = (layout.region("diff") - layout.region("poly")).area() / 1e6
    lines = finger_lines(spice)
    assert sum(params["ad"] + params["as"] for _, _, params in lines) == pytest.approx(bare)


@pytest.mark.parametrize("nf", [4, 5])
def test_dummies_sit_outside_the_fingers(write_part, drawn, nf):
    gds, spice = write_part(transistor("nfet_01v8", 0.5 * nf, 0.15, nf, NETS), PORTS)
    found = gates(drawn, gds)
    islands = list(drawn(gds).region("diff").each())

    assert len(found) == nf + 2
    assert len(finger_lines(spice)) == nf
    assert len(islands) == (1 if nf % 2 == 0 else 2)


def test_pfet_sits_in_nwell(write_part, drawn):
    gds, _ = write_part(transistor("pfet_01v8", 2.0, 0.15, 2, NETS), PORTS)
    layout = drawn(gds)
    assert (layout.region("diff") - layout.region("nwell")).is_empty()
    assert (layout.region("diff") - layout.region("psdm")).is_empty()


def test_terminals_are_met1_pins():
    part = transistor("nfet_01v8", 4.0, 0.15, 4, NETS, gate="both")
    assert {pin.net for pin in part.pins} == {"G", "D", "S"}
    assert all(pin.layer == "met1" for pin in part.pins)


@pytest.mark.parametrize("device, w, l, nf, words", [
    ("nfet_01v8", 1.0, 0.145, 1, ("l = 0.145", "poly.1a")),
    ("pfet_01v8", 1.0, 0.145, 1, ("l = 0.145", "poly.1a")),
    ("nfet_01v8", 0.415, 0.15, 1, ("w / nf", "difftap.2")),
    ("pfet_01v8", 4.0, 0.15, 10, ("w / nf", "difftap.2")),
    ("nfet_01v8", 1.002, 0.15, 1, ("w = 1.002", "x.1b")),
    ("nfet_01v8", 1.0, 0.152, 1, ("l = 0.152", "x.1b")),
    ("nfet_01v8", 1.005, 0.15, 2, ("w / nf", "x.1b")),
    ("nfet_01v8", 1.0, 0.15, 0, ("nf = 0",)),
    ("nfet_01v8", 1.0, 0.15, 1.5, ("nf = 1.5",)),
    ("nokit", 1.0, 0.15, 1, ("device 'nokit'",)),
])
def test_bad_parameters_are_refused(device, w, l, nf, words):
    with pytest.raises(ValueError) as error:
        transistor(device, w, l, nf, NETS)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("device, w, l, nf", [("nfet_01v8", 0.42, 0.15, 1), ("pfet_01v8", 4.2, 0.15, 10)])
def test_sizes_at_the_limits_are_drawn(device, w, l, nf):
    assert transistor(device, w, l, nf, NETS).facts["nf"] == nf


def test_unknown_gate_side_is_refused():
    with pytest.raises(ValueError, match="gate = 'left'"):
        transistor("nfet_01v8", 1.0, 0.15, 1, NETS, gate="left")


def boxes(part, layer, net=None):
    return [shape.box for shape in part.shapes if shape.layer == layer and (net is None or shape.net == net)]


@pytest.mark.parametrize("nf", [2, 4])
def test_diode_closes_on_every_drain_strip(nf):
    part = transistor("nfet_01v8", 2.5 * nf, 0.15, nf, {"g": "D", "d": "D", "s": "S", "b": "S"}, gate="top")
    bus = next(pin.box for pin in part.pins if pin.net == "D")
    strips = [strip for strip in boxes(part, "met1", "D") if strip != bus]
    poly = db.Region(boxes(part, "poly", "D"))
    bar = db.Region([li for li in boxes(part, "li", "D") if not (db.Region(li) & poly).is_empty()])
    on_bar = [cut for cut in boxes(part, "mcon") if (db.Region(cut) - bar).is_empty()]

    assert len(strips) == nf // 2
    for strip in strips:
        assert any(cut.inside(strip) for cut in on_bar)
    assert {pin.group for pin in part.pins if pin.net == "D"} == {"M.d"}


def test_top_gate_pads_are_joined_off_the_routing_layers():
    part = transistor("nfet_01v8", 4.0, 0.15, 4, NETS, gate="top")
    pads = [pin for pin in part.pins if pin.net == "G"]
    assert len(pads) == 2
    assert not any(pin.through for pin in pads)


def test_gate_pads_of_both_bars_are_joined_on_met1():
    part = transistor("nfet_01v8", 4.0, 0.15, 4, NETS, gate="both")
    assert all(pin.through for pin in part.pins if pin.net == "G")


def test_straps_double_the_buses_in_met2():
    part = transistor("pfet_01v8", 5.0, 0.15, 2, NETS, gate="bottom", straps=True)
    assert {pin.net for pin in part.pins if pin.layer == "met2"} == {"S", "D"}

    cuts = boxes(part, "via")
    assert cuts
    for cut in cuts:
        grown = cut.enlarged(tech.VIA_5A, tech.VIA_5A)
        for layer in ("met1", "met2"):
            assert any(grown.inside(metal) for metal in boxes(part, layer))


@pytest.mark.parametrize("width, height", [(320 - tech.GRID, 320), (320, 320 - tech.GRID)])
def test_bus_too_small_for_a_via_is_refused(width, height):
    with pytest.raises(ValueError, match="the S bus .* is too small for a via1"):
        via_row(Part("bus").add, box(0, 0, width, height), "S")


def test_bus_at_the_via_limit_takes_one_via():
    part = Part("bus")
    strap = via_row(part.add, box(0, 0, 320, 320), "S")
    assert strap == box(0, 0, 320, 320)
    assert boxes(part, "via") == [box(85, 85, 235, 235)]
