import subprocess
import sys
from pathlib import Path

import pytest

from quickreceiver import tech
from quickreceiver.mosfet import group, orient, pattern_centroids, row_kinds, transistor

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

# a common source S, drains DA and DB
COMMON = {"A": {"g": "G", "d": "DA", "s": "S"}, "B": {"g": "G", "d": "DB", "s": "S"}, "b": "B"}
PAIR = {"A": {"g": "INP", "d": "DA", "s": "S"}, "B": {"g": "INN", "d": "DB", "s": "S"}, "b": "B"}
MIRROR = {"A": {"g": "DA", "d": "DA", "s": "S"}, "B": {"g": "DA", "d": "DB", "s": "S"}, "b": "B"}


def strips(fingers):
    """The row's strip nets in order, with | at a break."""
    found = [fingers[0][0]]
    for index, (left, right) in enumerate(fingers):
        if index and left != fingers[index - 1][1]:
            found += ["|", left]
        found.append(right)
    return " ".join(found)


def gaps(kinds):
    return sum(1 for kind, _ in kinds if kind == "break")


# the architecture's table, then rows worked by hand
@pytest.mark.parametrize("pattern, nets, expected, count", [
    ("AABB", COMMON, "S DA S DB S", 0),
    ("AABBAA", COMMON, "S DA S DB S DA S", 0),
    ("ABBA", COMMON, "DA S DB S DA", 2),
    ("ABAB", COMMON, "DA S DB | DA S DB", 3),
    ("AAAA", COMMON, "S DA S DA S", 0),
    ("AAA", COMMON, "S DA S DA", 1),
    ("BAAB", COMMON, "DB S DA S DB", 2),
    ("AB", COMMON, "DA S DB", 2),
    ("BBAABB", MIRROR, "S DB S DA S DB S", 0),
    ("ABBBBA", COMMON, "DA S DB S DB S DA", 2),
])
def test_fingers_share_strips_where_their_nets_allow(pattern, nets, expected, count):
    fingers = orient(pattern, nets, "S")
    found = strips(fingers)
    inside = found.count("|")
    ends = (found.split()[0] != "S") + (found.split()[-1] != "S")
    assert found == expected
    assert inside + ends == count
    # Inside the row a break holds an island of two dummies between two gaps in the diffusion.
    assert gaps(row_kinds(fingers, "S")) == 2 * inside + ends


def test_without_dummies_the_ends_cost_nothing():
    fingers = orient("ABBA", COMMON)
    assert strips(fingers) == "DA S DB S DA"
    assert gaps(row_kinds(fingers, None)) == 0
    assert strips(orient("AAA", COMMON)) == "S DA S DA"


def test_a_break_inside_the_row_gets_a_dummy_on_each_side():
    kinds = [kind for kind, _ in row_kinds(orient("ABAB", COMMON, "S"), "S")]
    middle = kinds[kinds.index("gate") + 4:]
    assert middle[:7] == ["break", "region", "dummy", "region", "dummy", "region", "break"]


def test_an_end_strip_on_the_dummy_net_is_shared_with_the_dummy():
    kinds = [kind for kind, _ in row_kinds(orient("AABB", COMMON, "S"), "S")]
    assert kinds[:3] == ["region", "dummy", "region"]
    assert kinds[-3:] == ["region", "dummy", "region"]
    assert "break" not in kinds


@pytest.mark.parametrize("first, second", [("ABBA", "BAAB"), ("AAB", "BAA")])
def test_centroids_of_unequal_patterns_in_both_orders(first, second):
    one, other = pattern_centroids(first), pattern_centroids(second)
    if first == "ABBA":
        assert one == {"A": (2, 1.5), "B": (2, 1.5)}
        assert other == {"B": (2, 1.5), "A": (2, 1.5)}
    else:
        assert one == {"A": (2, 0.5), "B": (1, 2.0)}
        assert other == {"B": (1, 0.0), "A": (2, 1.5)}


@pytest.mark.parametrize("first, second", [("ABBA", "BAAB"), ("AAB", "BAA")])
def test_drawn_centroids_follow_the_pattern(first, second):
    for pattern in (first, second):
        part = group("nfet_01v8", 1.0, 0.15, pattern, COMMON, dummies=False)
        expected = pattern_centroids(pattern)
        assert part.facts["fingers"] == {letter: count for letter, (count, _) in expected.items()}
    ends = group("nfet_01v8", 1.0, 0.15, "ABBA", COMMON).facts["centroids_nm"]
    assert ends["A"] == pytest.approx(ends["B"], abs=0)
    lopsided = group("nfet_01v8", 1.0, 0.15, "AAB", COMMON, dummies=False).facts["centroids_nm"]
    mirrored = group("nfet_01v8", 1.0, 0.15, "BAA", COMMON, dummies=False).facts["centroids_nm"]
    assert lopsided["A"] < lopsided["B"]
    assert mirrored["B"] < mirrored["A"]


def test_a_group_of_one_is_the_transistor_under_the_group_name():
    alone = group("nfet_01v8", 1.0, 0.15, "AAA", {"A": {"g": "G", "d": "D", "s": "S"}, "b": "B"}, name="M")
    plain = transistor("nfet_01v8", 3.0, 0.15, 3, {"g": "G", "d": "D", "s": "S", "b": "B"}, name="MA")
    assert sorted((shape.layer, shape.box.to_s(), shape.net) for shape in alone.shapes) == \
        sorted((shape.layer, shape.box.to_s(), shape.net) for shape in plain.shapes)
    assert [device.line() for device in alone.devices] == [device.line() for device in plain.devices]


def test_every_finger_is_a_line_with_its_own_nets_in_row_order():
    part = group("nfet_01v8", 1.5, 0.15, "ABAB", PAIR, name="M")
    lines = [device.line().split()[:5] for device in part.devices]
    assert lines == [["XMA_0", "DA", "INP", "S", "B"], ["XMB_0", "DB", "INN", "S", "B"],
                     ["XMA_1", "DA", "INP", "S", "B"], ["XMB_1", "DB", "INN", "S", "B"]]


def test_two_gate_nets_put_one_bar_on_top_and_one_at_the_bottom():
    part = group("nfet_01v8", 1.5, 0.15, "ABAB", PAIR)
    top = [pin for pin in part.pins if pin.net == "INP"]
    bottom = [pin for pin in part.pins if pin.net == "INN"]
    assert len(top) == 2 and len(bottom) == 1
    assert min(pin.box.bottom for pin in top) > 1500
    assert bottom[0].box.top < 0


def strip_cuts(part, layer, net):
    """For each met1 strip of net, the heights of the cuts of layer inside it and over the diffusion."""
    finger = part.facts["finger_nm"]
    cuts = [shape.box for shape in part.shapes if shape.layer == layer and shape.box.top <= finger]
    found = []
    for shape in part.shapes:
        if shape.layer == "met1" and shape.net == net and shape.box.width() < 500 and shape.box.bottom > 0:
            found.append(sorted(cut.bottom for cut in cuts if cut.inside(shape.box)))
    return found


@pytest.mark.parametrize("pattern, nets", [("AABB", MIRROR), ("ABAB", PAIR), ("ABBA", COMMON)])
def test_both_drains_reach_met2_through_the_same_cuts(pattern, nets):
    part = group("nfet_01v8", 2.5, 0.5, pattern, nets)
    for layer in ("via", "mcon"):
        first, second = strip_cuts(part, layer, "DA"), strip_cuts(part, layer, "DB")
        assert first and second
        assert all(cuts == first[0] for cuts in first + second)
    assert {pin.layer for pin in part.pins if pin.net in ("DA", "DB")} == {"met1", "met2"}


def test_a_diode_drain_takes_the_met1_bus_whatever_its_place_in_the_pattern():
    part = group("nfet_01v8", 2.5, 0.5, "BBAABB", MIRROR)
    assert [pin.layer for pin in part.pins if pin.net == "DA"] == ["met1"]
    assert [pin.layer for pin in part.pins if pin.net == "DB"] == ["met2"]


def test_odd_diode_joins_its_end_strip_on_li1():
    part = transistor("nfet_01v8", 1.5, 0.15, 3, {"g": "D", "d": "D", "s": "S", "b": "S"})
    bars = [shape.box for shape in part.shapes if shape.layer == "li" and shape.net == "D" and shape.box.bottom > 500]
    cuts = [shape.box for shape in part.shapes if shape.layer == "mcon" and shape.box.bottom >= bars[0].bottom]
    assert len(cuts) == 2
    assert all(cut.inside(bars[0]) for cut in cuts)


@pytest.mark.parametrize("finger_w, l, words", [
    (0.415, 0.15, ("finger_w = 0.415", "difftap.2")),
    (1.0, 0.145, ("l = 0.145", "poly.1a")),
    (1.002, 0.15, ("finger_w = 1.002", "x.1b")),
    (1.0, 0.152, ("l = 0.152", "x.1b")),
])
def test_sizes_past_the_limits_are_refused(finger_w, l, words):
    with pytest.raises(ValueError) as error:
        group("nfet_01v8", finger_w, l, "AB", COMMON)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_sizes_at_the_limits_are_drawn(device):
    assert group(device, 0.42, 0.15, "ABBA", COMMON).facts["finger_nm"] == 420


def test_an_unknown_device_is_refused():
    with pytest.raises(ValueError, match="device 'nokit'"):
        group("nokit", 1.0, 0.15, "AB", COMMON)


def three_gates():
    nets = {letter: {"g": f"G{letter}", "d": "DA" if letter == "A" else "DB", "s": "S"} for letter in "ABC"}
    nets["b"] = "B"
    return nets


def test_two_gate_nets_are_drawn_and_three_are_refused():
    assert group("nfet_01v8", 1.0, 0.15, "AB", three_gates()).facts["fingers"] == {"A": 1, "B": 1}
    with pytest.raises(ValueError, match="3 gate nets .* at most two"):
        group("nfet_01v8", 1.0, 0.15, "ABC", three_gates())


def test_three_drain_nets_are_refused():
    nets = dict(COMMON, C={"g": "G", "d": "DC", "s": "S"})
    assert group("nfet_01v8", 1.0, 0.15, "AB", nets).facts["pattern"] == "AB"
    with pytest.raises(ValueError, match="3 drain nets"):
        group("nfet_01v8", 1.0, 0.15, "ABC", nets)


@pytest.mark.parametrize("nets, words", [
    (dict(COMMON, B={"g": "G", "d": "DB", "s": "S2"}), "sources on S, S2"),
    (dict(COMMON, B={"g": "G", "d": "S", "s": "S"}), "drain and source both on S"),
    (dict(COMMON, B={"g": "G", "d": "DB"}), r"nets\['B'\] must map g, d and s"),
    ({"A": COMMON["A"], "B": COMMON["B"]}, "body net"),
])
def test_nets_that_the_row_cannot_carry_are_refused(nets, words):
    with pytest.raises(ValueError, match=words):
        group("nfet_01v8", 1.0, 0.15, "AB", nets)


@pytest.mark.parametrize("pattern, words", [
    ("", "must name at least one finger"),
    ("aabb", "'a', 'b'"),
    ("AB-A", "'-'"),
    ("ABC", r"nets\['C'\]"),
    (None, "must name at least one finger"),
])
def test_garbled_patterns_are_refused(pattern, words):
    with pytest.raises(ValueError, match=words):
        group("nfet_01v8", 1.0, 0.15, pattern, COMMON)


def test_dummies_on_another_net_are_refused():
    assert group("nfet_01v8", 1.0, 0.15, "AB", COMMON, dummy_net="S").facts["pattern"] == "AB"
    with pytest.raises(ValueError, match="dummy_net = 'VSS'"):
        group("nfet_01v8", 1.0, 0.15, "AB", COMMON, dummy_net="VSS")


def test_a_side_given_with_two_gate_nets_is_refused():
    with pytest.raises(ValueError, match="gate = 'top'"):
        group("nfet_01v8", 1.0, 0.15, "AB", PAIR, gate="top")
    with pytest.raises(ValueError, match="gate = 'left'"):
        group("nfet_01v8", 1.0, 0.15, "AB", COMMON, gate="left")


def test_straps_on_a_row_of_two_drains_are_refused():
    with pytest.raises(ValueError, match="straps"):
        group("nfet_01v8", 1.0, 0.15, "AB", COMMON, straps=True)


def test_box_tia_netlist_is_unchanged_by_the_row_code(tmp_path):
    """The committed netlist was written by python -m quickreceiver.build at b2ab19f, before transistor() became a group of one."""
    subprocess.run([sys.executable, "-m", "quickreceiver.build", "--sizes", str(CASES / "sizes_whole.json"),
                    "--out", str(tmp_path), "--cells", "box_tia"], cwd=ROOT, check=True, capture_output=True)
    assert (tmp_path / "spice" / "box_tia.spice").read_bytes() == (CASES / "box_tia_whole.spice").read_bytes()
