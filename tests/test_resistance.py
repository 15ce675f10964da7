import math
import re
from pathlib import Path

import pytest

from quickreceiver import build, extract
from quickreceiver.cells import box_tia
from quickreceiver.studies import resistance

CASES = Path(__file__).parent / "cases"
PAIR = CASES / "resistance_pair.spice"
SWAPPED = CASES / "resistance_pair_swapped.spice"
SCHEMATIC = CASES / "resistance_pair_schematic.spice"
C_ONLY = CASES / "resistance_c_only.spice"
STRINGS = CASES / "resistance_strings.spice"
STRINGS_SCHEMATIC = CASES / "resistance_strings_schematic.spice"
THREE = CASES / "resistance_strings_three.spice"
THREE_SCHEMATIC = CASES / "resistance_strings_three_schematic.spice"


def parallel(*ohms):
    return 1 / sum(1 / value for value in ohms)


# hand figures of the pair, 10 ohm of strap and then 20 and 60 ohm branches bridged by 30 ohm
NEAR = 10 + parallel(20, 60 + 30)
FAR = 10 + parallel(60, 20 + 30)
JOINED = 10 + parallel(20, 60)
ACROSS = parallel(30, 20 + 60)


def broken(tmp_path, old, new, source=PAIR):
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / "broken.spice"
    path.write_text(text.replace(old, new))
    return path


def diffusions(path, schematic=None):
    terminals, joined = resistance.study(path, schematic)["OUT"]["diffusion"]
    return {terminal.device: terminal.ohms for terminal in terminals}, joined


# hand figures

def test_pair_solves_to_the_hand_figures():
    ohms, joined = diffusions(PAIR)
    assert ohms == {"X1": pytest.approx(NEAR, rel=1e-9), "X2": pytest.approx(FAR, rel=1e-9)}
    assert joined == pytest.approx(JOINED, rel=1e-9)


def test_between_the_two_fingers_is_the_hand_figure():
    _, resistors, _ = resistance.read(PAIR)
    assert resistance.between(resistors, ["OUT__a"], ["OUT__b"]) == pytest.approx(ACROSS, rel=1e-9)
    assert resistance.paths(PAIR, SCHEMATIC) == [("OUT", "Ma", "Mb", pytest.approx(ACROSS, rel=1e-9))]


def test_pin_to_each_group_is_the_hand_figure():
    assert resistance.from_pins(PAIR, SCHEMATIC) == [("OUT", "Ma", pytest.approx(NEAR, rel=1e-9)),
                                                     ("OUT", "Mb", pytest.approx(FAR, rel=1e-9))]
    # with the two devices swapped the far finger is Ma's
    assert resistance.from_pins(SWAPPED, SCHEMATIC)[0][2] == pytest.approx(FAR, rel=1e-9)


def test_drops_with_every_finger_drawing_one_amp_are_the_hand_figures():
    # 2 A through the strap, then the bridged branches solved by hand: 5x - 2y = 60 and -2x + 3y = 60
    assert resistance.drops(PAIR, SCHEMATIC, 1.0) == [("OUT", "Ma", 1, pytest.approx(20 + 300 / 11, rel=1e-9)),
                                                      ("OUT", "Mb", 1, pytest.approx(20 + 420 / 11, rel=1e-9))]
    assert resistance.drops(SWAPPED, SCHEMATIC, 1.0)[0][3] == pytest.approx(20 + 420 / 11, rel=1e-9)


def test_only_the_wired_nets_are_reported():
    results = resistance.study(PAIR)
    assert list(results) == ["OUT"]
    assert list(results["OUT"]) == ["diffusion"]


# largest and smallest in both orders

@pytest.mark.parametrize("path, largest, smallest", [(PAIR, "X2", "X1"), (SWAPPED, "X1", "X2")])
def test_largest_and_smallest_name_the_right_finger(path, largest, smallest):
    terminals, _ = resistance.study(path)["OUT"]["diffusion"]
    far, median, near = resistance.summary(terminals)
    assert (far.device, far.ohms) == (largest, pytest.approx(FAR, rel=1e-9))
    assert (near.device, near.ohms) == (smallest, pytest.approx(NEAR, rel=1e-9))
    assert median == pytest.approx((NEAR + FAR) / 2, rel=1e-9)


def test_printed_table_names_the_far_finger_by_group(capsys):
    assert resistance.main([str(SWAPPED), "--schematic", str(SCHEMATIC)]) == 0
    printed = capsys.readouterr().out
    assert f"| OUT | diffusion | 2 | {FAR:.1f} | X1 (Ma) | {(NEAR + FAR) / 2:.1f} | {NEAR:.1f} | X2 (Mb) | {JOINED:.2f} |" in printed
    assert f"| OUT | Ma | Mb | {ACROSS:.2f} |" in printed


# values

@pytest.mark.parametrize("text, number", [
    ("20", 20.0), ("1k", 1e3), ("1meg", 1e6), ("1MEG", 1e6), ("2.5m", 2.5e-3), ("3u", 3e-6), ("4n", 4e-9),
    ("5p", 5e-12), ("1.5f", 1.5e-15), ("2g", 2e9), ("1t", 1e12), ("1.5e3", 1500.0), ("2e-3k", 2.0), ("10ohm", 10.0),
    ("3a", 3e-18), ("2mil", 50.8e-6), ("10pF", 1e-11),
])
def test_spice_suffixes(text, number):
    assert resistance.value(text, "here") == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["1e", "1x", "k", "1kk", "1.2.3"])
def test_garbled_values_are_refused(text):
    with pytest.raises(resistance.NetlistError, match="is not a number"):
        resistance.value(text, "here")


def test_one_node_instance_is_named_without_a_crash(tmp_path):
    path = broken(tmp_path, "X3 ", "Xlone OUT__a stray\nX3 ")
    groups = {terminal.device: terminal.group for _, terminal in resistance.terminals(resistance.load(path), SCHEMATIC)}
    assert groups["Xlone"] == "dummy"


def test_suffixed_resistor_gives_the_same_figures(tmp_path):
    path = broken(tmp_path, "Rw0 OUT OUT__n1 10", "Rw0 OUT OUT__n1 0.01k")
    assert diffusions(path) == diffusions(PAIR)


# schematic groups

def test_devices_are_named_by_schematic_group():
    groups = {terminal.device: terminal.group for _, terminal in
              resistance.terminals(resistance.load(PAIR), SCHEMATIC)}
    assert groups == {"X1": "Ma", "X2": "Mb", "X3": "dummy"}


def test_device_missing_from_the_schematic_is_said_so(tmp_path):
    schematic = broken(tmp_path, "XMb_0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n", "", SCHEMATIC)
    groups = {terminal.device: terminal.group for _, terminal in
              resistance.terminals(resistance.load(PAIR), schematic)}
    assert groups == {"X1": "Ma", "X2": "not in the schematic", "X3": "dummy"}


def groups_of(path, schematic):
    return {terminal.device: terminal.group for _, terminal in resistance.terminals(resistance.load(path), schematic)}


def test_string_segments_are_named_each_by_its_own_instance():
    assert groups_of(STRINGS, STRINGS_SCHEMATIC) == {
        "X1": "Rf_0", "X2": "Rf_1", "X3": "Ma", "X4": "Mc", "X5": "Mc", "X6": "Rg_0", "X7": "Rg_1", "X8": "M1", "X9": "Cz"}


def test_internal_nets_match_whatever_their_case(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(STRINGS_SCHEMATIC.read_text().replace(" X ", " x ").replace(" G1 ", " g1 "))
    assert groups_of(STRINGS, schematic) == groups_of(STRINGS, STRINGS_SCHEMATIC)


@pytest.mark.xfail(strict=True, reason="the middle segments of two strings of three join only nets that are named "
                                       "differently in the two netlists, so the study cannot tell Rf_1 from Rg_1")
def test_middle_segments_of_two_long_strings_are_told_apart():
    groups = groups_of(THREE, THREE_SCHEMATIC)
    assert (groups["X2"], groups["X5"]) == ("Rf_1", "Rg_1")


def test_dummy_is_found_without_a_schematic():
    groups = {terminal.device: terminal.group for _, terminal in resistance.terminals(resistance.load(PAIR))}
    assert groups == {"X1": "", "X2": "", "X3": "dummy"}


# nets without a pin

def measured(path, net, kind):
    terminals, joined = resistance.study(path, STRINGS_SCHEMATIC)[net][kind]
    return {terminal.device: terminal.ohms for terminal in terminals}, joined


def test_net_without_a_pin_is_measured_from_its_diffusions():
    assert list(resistance.study(STRINGS)["x"]) == ["end", "gate"]
    assert measured(STRINGS, "x", "end") == ({"X2": pytest.approx(40, rel=1e-9)}, pytest.approx(40, rel=1e-9))
    gates, joined = measured(STRINGS, "x", "gate")
    assert gates == {"X4": pytest.approx(730, rel=1e-9), "X5": pytest.approx(630, rel=1e-9)}
    assert joined == pytest.approx(30 + parallel(700, 600), rel=1e-9)


def test_diffusions_are_taken_before_resistor_ends_in_either_order(tmp_path):
    line = "X3 x__d IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15\n"
    text = STRINGS.read_text().replace(line, "")
    path = tmp_path / "reordered.spice"
    path.write_text(text.replace("Rw0 FB", line + "Rw0 FB"))
    assert measured(path, "x", "end") == measured(STRINGS, "x", "end")
    assert measured(path, "x", "gate") == measured(STRINGS, "x", "gate")


def test_net_without_a_pin_or_diffusion_is_measured_from_its_resistor_end():
    assert list(resistance.study(STRINGS)["g1"]) == ["gate", "t1"]
    assert measured(STRINGS, "g1", "gate") == ({"X8": pytest.approx(515, rel=1e-9)}, pytest.approx(515, rel=1e-9))
    assert measured(STRINGS, "g1", "t1") == ({"X9": pytest.approx(40, rel=1e-9)}, pytest.approx(40, rel=1e-9))


def test_joint_between_segments_is_a_path_between_them():
    assert "net_0_1" not in resistance.study(STRINGS)
    assert resistance.paths(STRINGS, STRINGS_SCHEMATIC) == [
        ("net_0_1", "Rf_0", "Rf_1", pytest.approx(20, rel=1e-9)), ("net_0_2", "Rg_0", "Rg_1", pytest.approx(12, rel=1e-9)),
        ("x", "Ma", "Rf_1", pytest.approx(40, rel=1e-9))]


def test_printed_table_says_what_a_net_without_a_pin_is_measured_from(capsys):
    assert resistance.main([str(STRINGS), "--schematic", str(STRINGS_SCHEMATIC)]) == 0
    printed = capsys.readouterr().out
    assert "| x | gate | 2 | 730.0 | X4 (Mc) | 680.0 | 630.0 | X5 (Mc) |" in printed
    assert "| x | diffusion |" not in printed
    assert "A net without a pin is measured from its diffusions joined" in printed
    assert "| net_0_1 | Rf_0 | Rf_1 | 20.00 |" in printed


# refused netlists

def refused(path, words, capsys, schematic=None):
    with pytest.raises(resistance.NetlistError, match=words):
        resistance.study(path, schematic)
    arguments = [str(path)] + (["--schematic", str(schematic)] if schematic else [])
    assert resistance.main(arguments) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "resistance:" in captured.err and re.search(words, captured.err)


def test_missing_netlist_fails(tmp_path, capsys):
    refused(tmp_path / "absent.spice", "no such netlist", capsys)


def test_missing_schematic_fails(tmp_path, capsys):
    refused(PAIR, "no such netlist", capsys, schematic=tmp_path / "absent.spice")


@pytest.mark.parametrize("old, new, words", [
    ("OUT__a 20", "OUT__a twenty", "is not a number"),
    ("OUT__b 30", "OUT__b 3x0", "is not a number"),
    ("VSS 1.5f", "VSS much", "is not a number"),
    (".ends pair", "V1 IN 0 1\n.ends pair", "does not read 'V1'"),
    (".ends pair", ".param w=1\n.ends pair", "does not read"),
    ("Rw3 OUT__a OUT__b 30", "Rw3 OUT__a OUT__b", "needs two nodes and a value"),
    ("Rw3 OUT__a OUT__b 30", "Rw3 OUT__a OUT__b 0", "of 0.0 ohm"),
    ("Rw3 OUT__a OUT__b 30", "Rw3 OUT__a OUT__b -30", "of -30.0 ohm"),
    (".ends pair\n", "", "has no .ends"),
    (".subckt pair OUT IN VDD VSS\n", "", "outside the subcircuit"),
    (".subckt", "+ l=0.15\n.subckt", "continuation with no line before it"),
    (".ends pair", ".ends pair\n.subckt other A B\nRw0 A B 1\n.ends other", "a second subcircuit"),
    (".ends pair", ".ends pair\nRw9 OUT VSS 1", "outside the subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, capsys, old, new, words):
    refused(broken(tmp_path, old, new), words, capsys)


def test_netlist_of_comments_only_fails(tmp_path, capsys):
    path = tmp_path / "comments.spice"
    path.write_text("* nothing extracted\n")
    refused(path, "no .subckt line", capsys)


def test_wiring_without_a_pin_fails(tmp_path, capsys):
    refused(broken(tmp_path, "Rw0 OUT OUT__n1", "Rw0 OUT__p OUT__n1"), "net OUT has wiring but no pin node", capsys)


def test_net_without_a_pin_diffusion_or_resistor_end_fails(tmp_path, capsys):
    path = broken(tmp_path, "X7 net_0_2__b g1__r", "X7 net_0_2__b VSS", STRINGS)
    refused(path, "net g1 has wiring but no pin, diffusion or resistor end to measure from", capsys)


def test_diffusion_cut_off_from_the_others_fails(tmp_path, capsys):
    path = broken(tmp_path, ".ends", "X10 x__e IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15\nRw10 x__e x__f 5\n.ends", STRINGS)
    refused(path, "x__e not wired to x__d", capsys)


def test_terminal_cut_off_from_the_diffusions_fails(tmp_path, capsys):
    refused(broken(tmp_path, "Rw5 x__n1 x__g 600\n", "", STRINGS), r"x__g not wired to the diffusions of x", capsys)


def test_ports_joined_by_wiring_fail(tmp_path, capsys):
    refused(broken(tmp_path, "Rw3 OUT__a OUT__b 30", "Rw3 OUT__a OUT__b 30\nRw4 OUT__b IN 5"),
            "ports IN, OUT are joined by wiring", capsys)


@pytest.mark.parametrize("old, new", [
    ("Rw2 OUT__n1 OUT__b 60\nRw3 OUT__a OUT__b 30", "Rw2 OUT__c OUT__b 0.7\nRw3 OUT__b OUT__d 0.3\nRw4 OUT__c OUT__d 1.1"),
    ("Rw2 OUT__n1 OUT__b 60\nRw3 OUT__a OUT__b 30\n", ""),
])
def test_finger_cut_off_from_the_pin_fails(tmp_path, capsys, old, new):
    refused(broken(tmp_path, old, new), r"OUT__b not wired to OUT", capsys)


def test_capacitance_only_extraction_fails(capsys):
    assert resistance.study(C_ONLY) == {}
    assert resistance.main([str(C_ONLY)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "holds no wiring resistance" in captured.err


# box TIA as drawn

def drawn(tmp_path_factory, name):
    sizes = build.read_sizes(CASES / name)
    folder = tmp_path_factory.mktemp("box_tia")
    extracted = extract.extract([box_tia.build(sizes)], folder)["box_tia"]
    return sizes, extracted, folder / "spice" / "box_tia.spice"


@pytest.fixture(scope="module")
def box(tmp_path_factory):
    return drawn(tmp_path_factory, "sizes_example.json")


@pytest.fixture(scope="module")
def whole(tmp_path_factory):
    return drawn(tmp_path_factory, "sizes_whole.json")


def test_box_tia_inverter_current_path_is_short(box):
    _, extracted, schematic = box
    across = {(net, first, second): ohms for net, first, second, ohms in resistance.paths(extracted, schematic)}
    assert 0 < across[("OUT", "Ma", "Mb")] < 50


def test_box_tia_finds_every_gate_on_in(box):
    sizes, extracted, schematic = box
    results = resistance.study(extracted, schematic)
    gates, joined = results["IN"]["gate"]
    groups = [terminal.group for terminal in gates]
    assert sorted(set(groups)) == ["Ma", "Mb"]
    assert groups.count("Ma") == sizes["Ma"]["nf"] and groups.count("Mb") == sizes["Mb"]["nf"]
    assert all(math.isfinite(terminal.ohms) and terminal.ohms > joined > 0 for terminal in gates)


def test_whole_box_tia_names_each_resistor_segment(whole):
    _, extracted, schematic = whole
    found = resistance.terminals(resistance.load(extracted), schematic)
    assert {terminal.group for _, terminal in found if terminal.terminal == "end"} == {"Rf_0", "Rf_1", "Rg_0", "Rg_1", "dummy"}


def test_whole_box_tia_measures_x_and_g1_from_their_drivers(whole):
    _, extracted, schematic = whole
    results = {net.casefold(): kinds for net, kinds in resistance.study(extracted, schematic).items()}
    assert list(results["x"]) == ["end", "gate"]
    assert list(results["g1"]) == ["gate", "t1"]
    gates = results["x"]["gate"][0] + results["g1"]["gate"][0]
    assert all(math.isfinite(terminal.ohms) and terminal.ohms > 0 for terminal in gates)
