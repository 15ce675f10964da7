import json
import math
import re
from pathlib import Path

import pytest

from quickreceiver import spice
from quickreceiver.cells import photocurrent as cell
from quickreceiver.sizing import photocurrent as loop

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SIZED = CASES / "photocurrent_sizes.json"
SCHEMATIC = ROOT / "build" / "spice" / "box_tia.spice"
SIZES = ROOT / "build" / "sizes.json"
CONFIG = ROOT / "signoff" / "box_tia.toml"


def sized():
    record = json.loads(SIZED.read_text())
    return {name: entry for name, entry in record.items() if name in cell.DEVICES}


def good_figures():
    return {
        "capacity": ("ss_hot_high_1v71", 230e-6),
        "low_corner": ("ff_cold 200 uA", 80e3),
        "tail_margin": ("ss_cold_low_1v71 0 uA", 0.1),
        "standing": ("tt seed 4", 3e-6),
        "added_noise": ("tt", 0.1e-6),
        "settling": ("tt up", 20e-6),
        "settle_limit": 40e-6,
    }


# budgets just inside and just past

@pytest.mark.parametrize("key, inside, past", [
    ("capacity", 200.1e-6, 199.9e-6),
    ("low_corner", 99.9e3, 100.1e3),
    ("tail_margin", 0.0501, 0.0499),
    ("standing", 1.001e-6, 0.999e-6),
    ("added_noise", 0.1499e-6, 0.1501e-6),
    ("settling", 39.9e-6, 40.1e-6),
])
def test_each_budget_holds_inside_and_fails_past(key, inside, past):
    for value, held in ((inside, True), (past, False)):
        figures = good_figures()
        figures[key] = (figures[key][0], value)
        rows = {name: ok for name, ok, _ in loop.verdicts(figures)}
        assert rows[key] is held
        assert all(ok for name, ok in rows.items() if name != key)


def test_verdict_names_the_corner_that_sets_it():
    texts = {name: text for name, _, text in loop.verdicts(good_figures())}
    assert "ss_hot_high_1v71" in texts["capacity"]
    assert "ff_cold 200 uA" in texts["low_corner"]


# worst-corner picks in both orders

@pytest.mark.parametrize("pick, expected", [(min, ("b", 1.0)), (max, ("a", 2.0))])
def test_worst_picks_in_either_order(pick, expected):
    assert loop.worst({"a": 2.0, "b": 1.0}, pick) == expected
    assert loop.worst({"b": 1.0, "a": 2.0}, pick) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(loop.SizingError):
        loop.worst({}, min)


# measurements on made-up curves

def test_capacity_is_the_last_current_before_the_current_in_rf_slips():
    currents = [index * 10e-6 for index in range(31)]
    rf_currents = [5e-6] * 21 + [5e-6 - 9.99e-6, 5e-6 - 10.01e-6] + [-20e-6] * 8
    assert loop.capacity(currents, rf_currents) == pytest.approx(210e-6, rel=1e-9, abs=0)
    rf_currents[22] = 5e-6 + 9.99e-6
    assert loop.capacity(currents, rf_currents) == pytest.approx(220e-6, rel=1e-9, abs=0)
    rf_currents[21] = 5e-6 + 10.01e-6
    assert loop.capacity(currents, rf_currents) == pytest.approx(200e-6, rel=1e-9, abs=0)
    assert loop.capacity(currents, [5e-6] * 31) == pytest.approx(300e-6, rel=1e-9, abs=0)


def test_capacity_of_a_garbled_sweep_fails():
    with pytest.raises(loop.SizingError):
        loop.capacity([0.0, 1e-6], [0.0])


def high_pass(corner, frequencies):
    return [60 + 20 * math.log10(frequency / math.hypot(frequency, corner)) for frequency in frequencies]


def test_low_corner_of_a_single_zero_response():
    frequencies = [10 ** (1 + index / 40) for index in range(241)]
    for corner in (3e3, 47e3):
        assert loop.low_corner(frequencies, high_pass(corner, frequencies)) == pytest.approx(corner, rel=0.01)


def test_low_corner_of_a_flat_response_fails():
    frequencies = [10 ** (1 + index / 40) for index in range(241)]
    with pytest.raises(loop.SizingError):
        loop.low_corner(frequencies, [60.0] * len(frequencies))


def test_band_of_a_single_pole_response():
    frequencies = [10 ** (5 + index / 40) for index in range(241)]
    response = [60 - 10 * math.log10(1 + (frequency / 1e9) ** 2) for frequency in frequencies]
    tz, edge, peaking = loop.band(frequencies, response)
    assert tz == pytest.approx(60, abs=1e-3)
    assert edge == pytest.approx(1e9, rel=0.01)
    assert peaking == pytest.approx(0, abs=1e-3)


def test_settling_of_an_exponential():
    times = [index * 1e-7 for index in range(1001)]
    values = [0.8 - 0.2 * math.exp(-time / 10e-6) for time in times]
    # 0.2 exp(-t / tau) = 5 mV at t = tau ln 40
    assert loop.settling(times, values, 0.0, 100e-6, 5e-3) == pytest.approx(10e-6 * math.log(40), abs=0.2e-6)


def test_settling_that_never_ends_fails():
    times = [index * 1e-7 for index in range(1001)]
    with pytest.raises(loop.SizingError):
        loop.settling(times, [0.01 * (index % 2) for index in range(1001)], 0.0, 100e-6, 5e-3)


def test_hand_corner_by_hand():
    # 1 uS from the pair, 2480 ohm, 1/2000 from the sink with gm Rs large, 3.6 pF
    hand = loop.hand_corner(1e-6, 1e-6, 2480.0, 1.0, 0.0, 2000.0, 3.6e-12)
    assert hand == pytest.approx(1e-6 * 2480 / 2000 / (2 * math.pi * 3.6e-12), rel=1e-3)
    assert loop.within(hand, hand)
    assert not loop.within(2 * hand, hand)
    assert not loop.within(hand / 2, hand)


def test_hand_standing_by_hand():
    # 60 nA at 1.5 uS is 40 mV of n UT, ln 2 of it over 2480 ohm
    assert loop.hand_standing(60e-9, 1.5e-6, "BABBAB", 2480.0) == pytest.approx(0.04 * math.log(2) / 2480, rel=1e-6)


def test_hand_noise_by_hand():
    # 4 kT / 2000 ohm at 300.15 K over 1 GHz is 90.9 nA, and two 10 kOhm filters add 4 kT / 5 kOhm
    bare = math.sqrt(4 * loop.BOLTZMANN * 300.15 / 2000 * 1e9)
    assert loop.hand_noise(2000.0, (), 27.0, 0.0, 1e9) == pytest.approx(bare, rel=1e-9, abs=0)
    assert loop.hand_noise(2000.0, (10e3, 10e3), 27.0, 0.0, 1e9) == pytest.approx(bare * math.sqrt(1.4), rel=1e-9, abs=0)


def test_cint_plates_stay_within_the_largest_plate():
    for farads in (1e-12, 3.6e-12, 9e-12):
        entry = loop.cint_for(farads)
        assert entry["w"] <= loop.CINT_SIDE_MAX
        assert loop.plate_farads(entry) == pytest.approx(farads, rel=0.02, abs=0)


# inputs

def test_corners_of_the_sign_off():
    corners = {entry.name: entry for entry in loop.read_corners(CONFIG)}
    assert len(corners) == 11
    assert corners["ss_cold_high"].passives == "high"
    assert corners["ff_hot"].temp == 125


@pytest.mark.parametrize("text", [
    "[[corner]\nname = 'x'\n",
    "[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 1.8\n",
    "[[corner]]\nname = 'x'\nprocess = 'nokit'\nvdd = 1.8\ntemp = 27\n",
    "[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 1.8\ntemp = 27\nres = 'high'\ncap = 'low'\n",
])
def test_garbled_corners_fail(tmp_path, text):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(loop.SizingError):
        loop.read_corners(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(loop.SizingError):
        loop.read_corners(tmp_path / "none.toml")


def test_missing_included_limits_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    path = tmp_path / "signoff" / "config.toml"
    path.write_text('include = "signoff/none.limits.toml"\n')
    with pytest.raises(loop.SizingError):
        loop.read_corners(path)
    assert loop.main(["--sizes", str(SIZES), "--config", str(path), "--out", str(tmp_path / "out")]) == 1


def test_garbled_schematic_fails():
    with pytest.raises(loop.SizingError):
        loop.expose_x(".subckt other IN FB OUT VDD VSS\nR1 IN X 1k\n.ends other\n")


def test_schematic_gains_x_as_a_port():
    text = loop.expose_x(SCHEMATIC.read_text())
    assert ".subckt box_tia_x IN FB OUT VDD VSS X" in text
    assert ".ends box_tia_x" in text


@pytest.mark.parametrize("content", [None, "{not json", json.dumps({"Rg": {"ohms": 1000}})])
def test_missing_or_garbled_sizes_fail(tmp_path, content):
    path = tmp_path / "sizes.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(loop.SizingError):
        loop.read_box(path, SCHEMATIC)
    assert loop.main(["--sizes", str(path), "--out", str(tmp_path / "out")]) == 1


def test_missing_schematic_fails(tmp_path):
    assert loop.main(["--sizes", str(SIZES), "--schematic", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")]) == 1


# the loop's netlist

def test_loop_netlist_holds_kit_devices_only():
    text = cell.spice(sized())
    assert f".subckt {cell.NAME} IN X VDD VSS" in text
    body = [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert body and all(line.startswith("X") for line in body)
    models = {line.split()[-1] if "=" not in line.split()[-1] else next(word for word in line.split() if word.startswith("sky130"))
              for line in body}
    assert all(model.startswith("sky130_fd_pr__") for model in models)
    assert not re.search(r"\b(m|mult)=", text)


def test_loop_without_a_device_fails():
    sizes = sized()
    del sizes["Cint"]
    with pytest.raises(ValueError):
        cell.spice(sizes)


# hand figures at tt on the sized loop

@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    rf, box = loop.read_box(SIZES, SCHEMATIC)
    setup = loop.Setup(box, rf, tmp_path_factory.mktemp("photocurrent"))
    sizes = sized()
    tt = spice.corner("tt")
    return {"setup": setup, "sizes": sizes, "tt": tt, "rf": rf,
            "dark": loop.operating_point(setup, tt, sizes, 0.0, "dark"),
            "lit": loop.operating_point(setup, tt, sizes, 100e-6, "lit")}


def test_loop_corner_against_hand(tt_runs):
    setup, sizes, lit = tt_runs["setup"], tt_runs["sizes"], tt_runs["lit"]
    frequencies, tz_db = loop.response(setup, tt_runs["tt"], sizes, 100e-6, "ac")
    measured = loop.low_corner(frequencies, tz_db)
    hand = loop.hand_corner(lit["gm_a"], lit["gm_b"], tt_runs["rf"], lit["gm_s"], lit["gmb_s"], sizes["Rs"]["ohms"],
                            loop.plate_farads(sizes["Cint"]))
    assert loop.within(measured, hand), (measured, hand)


def test_added_noise_against_rs(tt_runs):
    setup, sizes = tt_runs["setup"], tt_runs["sizes"]
    with_loop, edge = loop.noise(setup, tt_runs["tt"], sizes, 100e-6, "noise_loop")
    bare, _ = loop.noise(setup, tt_runs["tt"], None, 0.0, "noise_bare", edge=edge)
    added = math.sqrt(with_loop ** 2 - bare ** 2)
    hand = loop.hand_noise(sizes["Rs"]["ohms"], loop.filter_ohms(sizes), 27.0, 1e6, edge)
    assert loop.within(added, hand), (added, hand)


def test_standing_current_against_designed_offset(tt_runs):
    dark = tt_runs["dark"]
    hand = loop.hand_standing(dark["id_b"], dark["gm_b"], tt_runs["sizes"]["pair"]["pattern"], tt_runs["rf"])
    assert loop.within(dark["sink"], hand), (dark["sink"], hand)


def test_added_noise_is_the_difference_of_squares_and_less_with_the_loop_fails():
    assert loop.added_noise(0.5e-6, 0.3e-6, "tt") == pytest.approx(0.4e-6, abs=0, rel=1e-9)
    assert loop.added_noise(0.3e-6, 0.3e-6, "tt") == 0.0
    with pytest.raises(loop.SizingError, match="tt: input noise with the loop"):
        loop.added_noise(0.29e-6, 0.3e-6, "tt")
