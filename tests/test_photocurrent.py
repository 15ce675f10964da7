import json
import math
import re
import statistics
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
        "standing": ("tt seed 24", 3e-6),
        "standing_sigmas": ("ss_cold_low_1v71", 5.0),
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
    ("standing_sigmas", 4.001, 3.999),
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


@pytest.mark.parametrize("key, limit", [("capacity", loop.CAPACITY), ("low_corner", loop.LOW_CORNER), ("tail_margin", loop.TAIL_MARGIN),
                                        ("standing", loop.STANDING_LEAST), ("standing_sigmas", loop.STANDING_SIGMAS),
                                        ("added_noise", loop.ADDED_NOISE), ("settling", 40e-6)])
def test_each_budget_holds_at_its_limit(key, limit):
    figures = good_figures()
    figures[key] = (figures[key][0], limit)
    assert all(ok for _, ok, _ in loop.verdicts(figures))


def test_verdict_names_the_corner_that_sets_it():
    texts = {name: text for name, _, text in loop.verdicts(good_figures())}
    assert "ss_hot_high_1v71" in texts["capacity"]
    assert "ff_cold 200 uA" in texts["low_corner"]
    assert "tt seed 24" in texts["standing"]
    assert "ss_cold_low_1v71" in texts["standing_sigmas"]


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


def exponential(times, start=0.6, final=0.8, tau=10e-6):
    return [final - (final - start) * math.exp(-time / tau) for time in times]


def test_settling_of_an_exponential():
    times = [index * 1e-7 for index in range(1001)]
    # 0.2 exp(-t / tau) = 5 mV at t = tau ln 40
    assert loop.settling(times, exponential(times), 0.0, 100e-6, 5e-3, 0.1) == pytest.approx(10e-6 * math.log(40), abs=0.2e-6)


def test_settling_that_never_ends_fails():
    times = [index * 1e-7 for index in range(1001)]
    with pytest.raises(loop.SizingError):
        loop.settling(times, [0.3 * (index % 2) for index in range(1001)], 0.0, 100e-6, 5e-3, 0.1)


def test_settling_of_a_step_that_never_reaches_x_fails():
    times = [index * 1e-7 for index in range(1001)]
    with pytest.raises(loop.SizingError, match="moved X by 0.0 mV"):
        loop.settling(times, [0.8] * 1001, 0.0, 100e-6, 5e-3, 0.1)
    # a wiggle inside the band reads no excursion either
    with pytest.raises(loop.SizingError, match="moved X by 4.0 mV"):
        loop.settling(times, [0.8 + 0.004 * (index % 2) for index in range(1001)], 0.0, 100e-6, 5e-3, 0.1)


@pytest.mark.parametrize("least, moved", [(0.1999, True), (0.2001, False)])
def test_settling_needs_its_least_excursion(least, moved):
    # the curve moves 0.2 V less 0.2 exp(-10), so 0.19999 V, from its first point
    times = [index * 1e-7 for index in range(1001)]
    if moved:
        assert loop.settling(times, exponential(times), 0.0, 100e-6, 5e-3, least) > 0
    else:
        with pytest.raises(loop.SizingError):
            loop.settling(times, exponential(times), 0.0, 100e-6, 5e-3, least)


def test_settling_holds_an_excursion_of_exactly_the_least():
    times = [index * 1e-7 for index in range(1001)]
    values = [0.5] + [0.75] * 1000
    assert loop.settling(times, values, 0.0, 100e-6, 5e-3, 0.25) == pytest.approx(0.0, abs=1e-12)


def test_settling_excursion_is_counted_from_the_first_point():
    # X rises 0.2 V, then comes back to 0.1 V above where it started
    times = [index * 1e-7 for index in range(1001)]
    values = [0.8] + [0.9 + 0.1 * math.exp(-time / 10e-6) for time in times[1:]]
    assert loop.settling(times, values, 0.0, 100e-6, 5e-3, 0.15) > 0


def test_settling_excursion_is_counted_either_way():
    times = [index * 1e-7 for index in range(1001)]
    falling = exponential(times, start=0.8, final=0.6)
    assert loop.settling(times, falling, 0.0, 100e-6, 5e-3, 0.1) == pytest.approx(10e-6 * math.log(40), abs=0.2e-6)


def test_step_needs_half_of_step_rf():
    assert loop.EXCURSION_SHARE * loop.STEP * 2480.0 == pytest.approx(0.124, rel=1e-9)


def stand_in_step(height):
    """read_columns() of X at 0.8 V that moves by height after each edge of the step and comes back with 5 us."""
    def read_columns(path, count):
        times = [index * 1e-8 for index in range(20201)]
        values = []
        for time in times:
            if time <= 2.1e-6:
                values.append(0.8)
            elif time <= 102.1e-6:
                values.append(0.8 + height * math.exp(-(time - 2.1e-6) / 5e-6))
            else:
                values.append(0.8 - height * math.exp(-(time - 102.1e-6) / 5e-6))
        return times, values
    return read_columns


@pytest.mark.parametrize("height, reached", [(0.125, True), (0.123, False)])
def test_step_just_past_half_of_step_rf(monkeypatch, tmp_path, height, reached):
    # with Rf 2480 ohm half of STEP Rf is 124 mV
    monkeypatch.setattr(loop.spice, "run", lambda deck, folder: "")
    monkeypatch.setattr(loop, "read_columns", stand_in_step(height))
    setup = loop.Setup("", 2480.0, tmp_path)
    if reached:
        rise, fall = loop.step(setup, spice.corner("tt"), sized(), "step")
        assert rise == pytest.approx(5e-6 * math.log(height / 5e-3) + 0.1e-6, abs=0.02e-6)
        assert fall == pytest.approx(rise, abs=0.02e-6)
    else:
        with pytest.raises(loop.SizingError, match="moved X by 123.0 mV, under the 124.0 mV expected"):
            loop.step(setup, spice.corner("tt"), sized(), "step")


# settle limit by hand: 2.5 pF slewed 0.3 V by 125 nA is 6 us, ln(250 mV / 5 mV) / (2 pi 50 kHz) is 12.45 us
SETTLE_POINT = {"vg_dark": 0.6, "vg_lit": 0.9, "tail": 125e-9, "rf": 2500.0}


def settle_case():
    """The limit at 2.5 pF, and the hand figure, whose slew is scaled by what the plates on the grid give."""
    entry = loop.cint_for(2.5e-12)
    scale = loop.plate_farads(entry) / 2.5e-12
    assert scale == pytest.approx(1, rel=0.01)
    hand = 2 * (6e-6 * scale + math.log(50) / (2 * math.pi * 50e3))
    return loop.settle_limit(SETTLE_POINT, {"Cint": entry}, 50e3), hand


def test_settle_limit_by_hand():
    limit, hand = settle_case()
    assert limit == pytest.approx(hand, rel=1e-6)
    assert hand == pytest.approx(36.9e-6, rel=0.01)


@pytest.mark.parametrize("share, held", [(0.999, True), (1.001, False)])
def test_settling_just_inside_and_past_the_limit_from_the_design(share, held):
    limit, hand = settle_case()
    figures = dict(good_figures(), settle_limit=limit, settling=("tt up", share * hand))
    rows = {name: ok for name, ok, _ in loop.verdicts(figures)}
    assert rows["settling"] is held


def test_hand_corner_by_hand():
    # 1 uS from the pair, 2480 ohm, 1/2000 from the sink with gm Rs large, 3.6 pF
    hand = loop.hand_corner(1e-6, 1e-6, 2480.0, 1.0, 0.0, 2000.0, 3.6e-12)
    assert hand == pytest.approx(1e-6 * 2480 / 2000 / (2 * math.pi * 3.6e-12), rel=1e-3)
    assert loop.within(hand, hand)
    assert not loop.within(2 * hand, hand)
    assert not loop.within(hand / 2, hand)


@pytest.mark.parametrize("tolerance, share", [(loop.HAND_TOLERANCE, 0.3), (loop.STANDING_TOLERANCE, 0.2)])
def test_hand_tolerances_just_inside_and_past(tolerance, share):
    for ratio, held in ((1 + 0.99 * share, True), (1 + 1.01 * share, False), (1 - 0.99 * share, True), (1 - 1.01 * share, False)):
        assert loop.within(ratio * 5e-6, 5e-6, tolerance) is held


def test_hand_corner_takes_the_ota_gm_of_unequal_halves():
    # halves of 1 and 3 uS make 1.5 uS either way round
    want = 1.5e-6 * 2480 / 2000 / (2 * math.pi * 3.6e-12)
    assert loop.hand_corner(1e-6, 3e-6, 2480.0, 1.0, 0.0, 2000.0, 3.6e-12) == pytest.approx(want, rel=1e-3)
    assert loop.hand_corner(3e-6, 1e-6, 2480.0, 1.0, 0.0, 2000.0, 3.6e-12) == pytest.approx(want, rel=1e-3)


def test_hand_standing_by_hand():
    # 1.8 V less 0.85 V over 50 kOhm
    assert loop.hand_standing(1.8, 0.85, 50e3) == pytest.approx(19e-6, rel=1e-9, abs=0)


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


def test_loop_without_its_pedestal_fails():
    sizes = sized()
    del sizes["Rped"]
    with pytest.raises(ValueError, match="Rped"):
        cell.spice(sizes)


def test_part_alone_that_the_loop_does_not_hold_fails():
    with pytest.raises(loop.SizingError, match="no part named Mx"):
        loop.alone(sized(), ("Mx",), ("IN", "VSS"))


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
    hand = loop.hand_noise(sizes["Rs"]["ohms"], loop.shunt_ohms(sizes), 27.0, 1e6, edge)
    assert loop.within(added, hand), (added, hand)


def test_standing_current_against_the_pedestal(tt_runs):
    dark = tt_runs["dark"]
    hand = loop.hand_standing(tt_runs["tt"].vdd, dark["in"], tt_runs["sizes"]["Rped"]["ohms"])
    assert loop.within(dark["sink"], hand, loop.STANDING_TOLERANCE), (dark["sink"], hand)


@pytest.mark.parametrize("seed", [None, 21])
def test_sink_current_is_the_sum_of_its_fingers(tt_runs, seed):
    # every finger of Ms feeds Rs, so the sum must match the drop across Rs, with or without mismatch
    sizes = tt_runs["sizes"]
    point = tt_runs["dark"] if seed is None else loop.operating_point(tt_runs["setup"], tt_runs["tt"], sizes, 0.0, "seeded", seed=seed)
    assert point["sink"] == pytest.approx(point["ss"] / sizes["Rs"]["ohms"], rel=0.01, abs=0)


def test_capacity_against_the_sink_alone(tt_runs):
    setup, sizes, tt = tt_runs["setup"], tt_runs["sizes"], tt_runs["tt"]
    measured = loop.sweep(setup, tt, sizes, "sweep")
    hand = loop.hand_capacity(setup, tt, sizes, tt_runs["dark"])
    assert loop.within(measured, hand), (measured, hand)


def test_sink_margin_against_its_own_drain_sweep(tt_runs):
    setup, sizes, tt = tt_runs["setup"], tt_runs["sizes"], tt_runs["tt"]
    point = loop.operating_point(setup, tt, sizes, loop.CAPACITY, "full")
    room = loop.sink_room(setup, tt, sizes, point["vg"], point["in"], point["ss"], "sink_room")
    assert loop.within(point["ms_margin"], room), (point["ms_margin"], room)


def first_currents(monkeypatch):
    """knee_room() that also keeps the current at the first point of each sweep."""
    found = []
    knee_room = loop.knee_room
    monkeypatch.setattr(loop, "knee_room", lambda voltages, currents, share=loop.KNEE_SHARE: found.append(abs(currents[0])) or
                        knee_room(voltages, currents, share))
    return found


def test_parts_alone_carry_the_loops_currents(tt_runs, monkeypatch):
    # a drain sweep of a part alone starts where the loop holds that part, so it starts on the loop's current
    setup, sizes, tt, dark = tt_runs["setup"], tt_runs["sizes"], tt_runs["tt"], tt_runs["dark"]
    found = first_currents(monkeypatch)
    full = loop.operating_point(setup, tt, sizes, loop.CAPACITY, "alone_full")
    loop.sink_room(setup, tt, sizes, full["vg"], full["in"], full["ss"], "alone_sink")
    loop.tail_room(setup, tt, sizes, dark["tail_node"], "alone_tail")
    assert found == [pytest.approx(full["sink"], rel=1e-3, abs=0), pytest.approx(dark["tail"], rel=1e-3, abs=0)]


def test_tail_margin_against_its_own_drain_sweep(tt_runs):
    dark = tt_runs["dark"]
    room = loop.tail_room(tt_runs["setup"], tt_runs["tt"], tt_runs["sizes"], dark["tail_node"], "tail_room")
    assert loop.within(dark["tail_margin"], room), (dark["tail_margin"], room)


def test_settling_against_hand(tt_runs):
    setup, sizes, tt, dark, lit = tt_runs["setup"], tt_runs["sizes"], tt_runs["tt"], tt_runs["dark"], tt_runs["lit"]
    frequencies, tz_db = loop.response(setup, tt, sizes, 100e-6, "ac_settling")
    corner = loop.low_corner(frequencies, tz_db)
    rise, _ = loop.step(setup, tt, sizes, "step")
    hand = loop.hand_settling(loop.plate_farads(sizes["Cint"]), lit["vg"] - dark["vg"], lit["tail"], loop.ota_gm(lit["gm_a"], lit["gm_b"]),
                              loop.STEP * tt_runs["rf"], corner)
    assert loop.within(rise, hand), (rise, hand)


def test_offset_spread_against_the_kit_mismatch(tt_runs):
    setup, sizes, tt = tt_runs["setup"], tt_runs["sizes"], tt_runs["tt"]
    samples = loop.standing_samples(setup, [tt], sizes, loop.REPORTING_SEEDS, "spread")
    measured = statistics.stdev(samples["tt"]) * tt_runs["rf"]
    hand = loop.hand_offset_sigma(sizes, tt_runs["dark"])
    assert loop.within(measured, hand), (measured, hand)


def test_standing_samples_of_a_deck_without_the_mismatch_switch_fail(tt_runs, monkeypatch):
    setup, sizes, tt = tt_runs["setup"], tt_runs["sizes"], tt_runs["tt"]
    found = loop.standing_samples(setup, [tt], sizes, (21, 22), "switched")
    assert found["tt"][0] != found["tt"][1]
    monkeypatch.setattr(loop, "with_mismatch", lambda deck, seed: deck)
    with pytest.raises(loop.SizingError, match="tt: every mismatch sample gave one sink current"):
        loop.standing_samples(setup, [tt], sizes, (21, 22), "unswitched")


def test_added_noise_is_the_difference_of_squares_and_less_with_the_loop_fails():
    assert loop.added_noise(0.5e-6, 0.3e-6, "tt") == pytest.approx(0.4e-6, abs=0, rel=1e-9)
    assert loop.added_noise(0.3e-6, 0.3e-6, "tt") == 0.0
    with pytest.raises(loop.SizingError, match="tt: input noise with the loop"):
        loop.added_noise(0.29e-6, 0.3e-6, "tt")


# choices on stand-in runs, with the best first and last

def stub_setup(tmp_path):
    return loop.Setup("", 2480.0, tmp_path)


def single_pole(edge):
    frequencies = [10 ** (5 + index / 40) for index in range(201)]
    return frequencies, [64 - 10 * math.log10(1 + (frequency / edge) ** 2) for frequency in frequencies]


@pytest.mark.parametrize("edges, chosen", [
    ({10e3: 950e6, 20e3: 900e6, 40e3: 920e6}, 10e3),
    ({10e3: 900e6, 20e3: 920e6, 40e3: 950e6}, 40e3),
    ({10e3: 900e6, 20e3: 950e6, 40e3: 920e6}, 20e3),
])
def test_choose_filters_keeps_the_widest_band(monkeypatch, tmp_path, edges, chosen):
    def response(setup, entry, sizes, iavg, tag, low=10.0):
        return single_pole(edges[sizes["Rfi1"]["ohms"] + sizes["Rfi2"]["ohms"]])

    monkeypatch.setattr(loop, "response", response)
    sizes, found = loop.choose_filters(stub_setup(tmp_path), loop.start_sizes())
    assert sizes["Rfi1"]["ohms"] + sizes["Rfi2"]["ohms"] == pytest.approx(chosen, rel=1e-9)
    assert sizes["Rfx2"] == sizes["Rfi2"]
    assert sizes["Rfi2"]["segments"] == dict(loop.FILTER_CHOICES)[chosen]
    assert found[chosen] == pytest.approx(edges[chosen], rel=0.01)


CORNERS = [spice.corner("tt"), spice.corner("ss_cold")]


def stub_capacities(table):
    """capacities() from a table of (Rs, fingers) to the capacity at tt and at ss_cold."""
    def capacities(setup, corners, sizes, tag):
        tt, cold = table.get((sizes["Rs"]["ohms"], sizes["Ms"]["nf"]), (100e-6, 100e-6))
        return {"tt": tt, "ss_cold": cold}
    return capacities


def test_choose_sink_keeps_the_first_to_hold_at_its_worst_corner(monkeypatch, tmp_path):
    # 3000 ohm with 12 fingers holds at tt only; 2700 ohm with 6 holds at both
    table = {(3000.0, 12): (300e-6, 210e-6), (2700.0, 6): (230e-6, 225e-6), (2700.0, 8): (300e-6, 300e-6)}
    monkeypatch.setattr(loop, "capacities", stub_capacities(table))
    sizes, found, tried = loop.choose_sink(stub_setup(tmp_path), CORNERS, loop.start_sizes())
    assert (sizes["Rs"]["ohms"], sizes["Ms"]["nf"], sizes["Ms"]["w"]) == (2700.0, 6, 6 * loop.FINGER)
    assert tried[-1] == (2700.0, 6, ("ss_cold", 225e-6))
    assert ("tt", 300e-6) not in [entry[2] for entry in tried]


@pytest.mark.parametrize("best", [(3000.0, 2), (1600.0, 12)])
def test_choose_sink_falls_back_to_the_greatest_capacity(monkeypatch, tmp_path, best):
    # nothing reaches the target; the best is the first or the last tried, and another has a higher best corner
    table = {(3000.0, 4): (250e-6, 150e-6), best: (219e-6, 218e-6), (2000.0, 8): (212e-6, 216e-6)}
    monkeypatch.setattr(loop, "capacities", stub_capacities(table))
    sizes, found, tried = loop.choose_sink(stub_setup(tmp_path), CORNERS, loop.start_sizes())
    assert (sizes["Rs"]["ohms"], sizes["Ms"]["nf"]) == best
    assert found == {"tt": 219e-6, "ss_cold": 218e-6}


def stub_points(values, key):
    """operating_point() whose figure key comes from values[(pair length or Rped, corner name, light)], 0.2 V unless listed."""
    def operating_point(setup, entry, sizes, iavg, tag, seed=None):
        point = {"tail_margin": 0.2, "sink": 20e-6}
        point[key] = values.get((sizes["pair"]["l"], entry.name, iavg), point[key])
        return point
    return operating_point


@pytest.mark.parametrize("short_corner", ["tt", "ss_cold"])
def test_choose_pair_keeps_the_longest_that_holds_at_its_worst_corner(monkeypatch, tmp_path, short_corner):
    # 0.5 um fails at one corner with 200 uA, which is either corner; 0.35 um holds
    values = {(0.5, short_corner, loop.CAPACITY): 0.04, (0.35, "tt", 0.0): 0.06, (0.35, "ss_cold", 0.0): 0.051}
    monkeypatch.setattr(loop, "operating_point", stub_points(values, "tail_margin"))
    sizes, least = loop.choose_pair(stub_setup(tmp_path), CORNERS, loop.start_sizes())
    assert sizes["pair"]["l"] == 0.35
    assert least == ("ss_cold 0 uA", pytest.approx(0.051, abs=0))


def test_choose_pair_falls_back_to_the_shortest(monkeypatch, tmp_path):
    values = {(length, "ss_cold", 0.0): 0.049 for length in loop.PAIR_LENGTHS}
    monkeypatch.setattr(loop, "operating_point", stub_points(values, "tail_margin"))
    sizes, least = loop.choose_pair(stub_setup(tmp_path), CORNERS, loop.start_sizes())
    assert sizes["pair"]["l"] == loop.PAIR_LENGTHS[-1]
    assert least[1] < loop.TAIL_MARGIN


@pytest.mark.parametrize("trial", [{"tt 100 uA": 50e3, "ss_cold 200 uA": 100e3}, {"tt 100 uA": 100e3, "ss_cold 200 uA": 50e3}])
def test_choose_cint_scales_on_the_highest_corner(monkeypatch, tmp_path, trial):
    calls = []

    def corners_of(setup, corners, sizes, tag):
        calls.append(loop.plate_farads(sizes["Cint"]))
        return trial

    monkeypatch.setattr(loop, "corners_of", corners_of)
    start = loop.start_sizes()
    sizes, _ = loop.choose_cint(stub_setup(tmp_path), CORNERS, start)
    want = loop.plate_farads(start["Cint"]) * 100e3 / loop.LOW_CORNER_TARGET
    assert loop.plate_farads(sizes["Cint"]) == pytest.approx(want, rel=0.01, abs=0)
    assert calls[1] == pytest.approx(want, rel=0.01, abs=0)


# standing current

def test_supply_variants_take_every_corner_at_both_supplies_once():
    corners = [spice.corner("tt"), spice.Corner("ss_cold_low", "ss", -40, 1.8, "low"),
               spice.Corner("ss_cold_low_1v71", "ss", -40, 1.71, "low"), spice.Corner("ss_hot_high_1v71", "ss", 125, 1.71, "high")]
    found = {entry.name: entry for entry in loop.supply_variants(corners)}
    assert sorted(found) == sorted(["tt", "tt_1v71", "ss_cold_low", "ss_cold_low_1v71", "ss_hot_high", "ss_hot_high_1v71"])
    assert found["tt_1v71"].vdd == 1.71 and found["tt"].vdd == 1.8
    assert found["ss_hot_high"] == spice.Corner("ss_hot_high", "ss", 125, 1.8, "high")


def test_supply_variants_keep_the_first_name_of_a_repeated_corner():
    # tt_low is tt at 1.71 V under another name, so it adds nothing and renames nothing
    corners = [spice.corner("tt"), spice.Corner("tt_low", "tt", 27, 1.71, "nom")]
    assert [entry.name for entry in loop.supply_variants(corners)] == ["tt", "tt_1v71"]


def test_supply_variants_of_the_sizing_corners():
    found = loop.supply_variants(loop.all_corners(CONFIG))
    assert len(found) == 26
    assert len({(entry.process, entry.temp, entry.vdd, entry.passives) for entry in found}) == 26
    assert {entry.vdd for entry in found} == {1.8, 1.71}


def margins_case(nominal, samples):
    return loop.standing_margins({"tt": nominal}, {"tt": samples})["tt"]


def test_standing_margins_by_hand():
    # samples 10, 12 and 14 uA have a standard deviation of 2 uA
    sigmas, least = margins_case(12e-6, [12e-6, 14e-6, 10e-6])
    assert sigmas == pytest.approx(6.0, rel=1e-9)
    assert least == pytest.approx(10e-6, rel=1e-9, abs=0)


def test_standing_margins_of_two_samples():
    sigmas, least = margins_case(3e-6, [2e-6, 4e-6])
    assert sigmas == pytest.approx(3e-6 / math.sqrt(2e-12), rel=1e-9)
    assert least == pytest.approx(2e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("samples", [[10e-6, 14e-6, 12e-6], [12e-6, 14e-6, 10e-6], [14e-6, 10e-6, 12e-6]])
def test_standing_margins_take_the_least_sample_wherever_it_lies(samples):
    assert margins_case(12e-6, samples)[1] == pytest.approx(10e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("nominal, held", [(8.002e-6, True), (7.998e-6, False)])
def test_standing_held_just_inside_and_past_four_deviations(nominal, held):
    margins = {"tt": margins_case(nominal, [10e-6, 12e-6, 14e-6]), "ss_cold": (9.0, 2e-6)}
    assert loop.standing_held(margins) is held


@pytest.mark.parametrize("least, held", [(1.001e-6, True), (0.999e-6, False)])
def test_standing_held_just_inside_and_past_the_floor(least, held):
    assert loop.standing_held({"tt": (9.0, 5e-6), "ss_cold": (9.0, least)}) is held


def test_standing_held_at_exactly_its_limits():
    assert loop.standing_held({"tt": (loop.STANDING_SIGMAS, loop.STANDING_LEAST), "ss_cold": (9.0, 5e-6)})
    assert loop.standing_held({"tt": (loop.CHOSEN_SIGMAS, loop.STANDING_LEAST)}, loop.CHOSEN_SIGMAS)


@pytest.mark.parametrize("nominal, samples", [
    ({}, {"tt": [1e-6, 2e-6]}),
    ({"tt": 1e-6}, {"tt": [1e-6]}),
    ({"tt": 1e-6}, {"tt": [2e-6, 2e-6, 2e-6]}),
    ({"tt": 1e-6}, {}),
])
def test_standing_margins_of_missing_or_flat_samples_fail(nominal, samples):
    with pytest.raises(loop.SizingError):
        loop.standing_margins(nominal, samples)


def test_pick_pedestal_keeps_the_first_that_holds_five_deviations():
    tried = [("100k", {"tt": (4.999, 5e-6)}), ("80k", {"tt": (5.001, 6e-6)}), ("60k", {"tt": (6.0, 9e-6)})]
    assert loop.pick_pedestal(tried)[0] == "80k"
    # the floor counts in the choice too
    tried[1] = ("80k", {"tt": (5.5, 0.999e-6)})
    assert loop.pick_pedestal(tried)[0] == "60k"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_pedestal_falls_back_to_the_most_deviations_at_the_worst_corner(order):
    # neither holds five; the second has the higher best corner but the lower worst corner
    tried = [("a", {"tt": (4.5, 5e-6), "ss_cold": (4.2, 5e-6)}), ("b", {"tt": (4.9, 5e-6), "ss_cold": (3.0, 5e-6)})][::order]
    assert loop.pick_pedestal(tried)[0] == "a"


def test_pick_pedestal_of_nothing_fails():
    with pytest.raises(loop.SizingError):
        loop.pick_pedestal([])


@pytest.mark.parametrize("holds_at", [1, 2])
def test_choose_pedestal_stops_at_the_first_that_holds(monkeypatch, tmp_path, holds_at):
    held = loop.PEDESTAL_CHOICES[holds_at][0]

    def dark_sinks(setup, corners, sizes, tag):
        return {entry.name: 20e-6 if sizes["Rped"]["ohms"] <= held else 5e-6 for entry in corners}

    def standing_samples(setup, corners, sizes, seeds, tag):
        assert tuple(seeds) == loop.CHOOSING_SEEDS
        return {entry.name: [2e-6, 4e-6, 6e-6] for entry in corners}

    monkeypatch.setattr(loop, "dark_sinks", dark_sinks)
    monkeypatch.setattr(loop, "standing_samples", standing_samples)
    sizes, summary = loop.choose_pedestal(stub_setup(tmp_path), CORNERS, loop.start_sizes())
    assert sizes["Rped"]["ohms"] == held
    assert len(summary) == holds_at + 1
    assert summary[-1][1][1] == pytest.approx(10.0, rel=1e-9)


def stub_pedestal(monkeypatch, nominal, samples):
    """dark_sinks() and standing_samples() from nominal[Rped ohms][corner] and samples[corner], the same for every Rped."""
    monkeypatch.setattr(loop, "dark_sinks", lambda setup, corners, sizes, tag: dict(nominal[sizes["Rped"]["ohms"]]))
    monkeypatch.setattr(loop, "standing_samples", lambda setup, corners, sizes, seeds, tag: {name: list(values) for name, values in samples.items()})


def test_choose_pedestal_passes_one_that_holds_four_deviations_only(monkeypatch, tmp_path):
    # samples of 2, 4 and 6 uA spread 2 uA, so 9 uA is 4.5 deviations and 20 uA is 10
    nominal = {ohms: {"tt": 20e-6} for ohms, _ in loop.PEDESTAL_CHOICES}
    nominal[loop.PEDESTAL_CHOICES[0][0]] = {"tt": 9e-6}
    stub_pedestal(monkeypatch, nominal, {"tt": [2e-6, 4e-6, 6e-6]})
    sizes, summary = loop.choose_pedestal(stub_setup(tmp_path), CORNERS[:1], loop.start_sizes())
    assert sizes["Rped"]["ohms"] == loop.PEDESTAL_CHOICES[1][0]
    assert [row[1][1] for row in summary] == [pytest.approx(4.5, rel=1e-9), pytest.approx(10.0, rel=1e-9)]


@pytest.mark.parametrize("best", [1, len(loop.PEDESTAL_CHOICES) - 2])
def test_choose_pedestal_falls_back_to_the_most_deviations(monkeypatch, tmp_path, best):
    # none reaches five deviations; the best is 4.9 and the last tried is 4.5
    nominal = {ohms: {"tt": 9e-6} for ohms, _ in loop.PEDESTAL_CHOICES}
    nominal[loop.PEDESTAL_CHOICES[0][0]] = {"tt": 8e-6}
    nominal[loop.PEDESTAL_CHOICES[best][0]] = {"tt": 9.8e-6}
    stub_pedestal(monkeypatch, nominal, {"tt": [2e-6, 4e-6, 6e-6]})
    sizes, summary = loop.choose_pedestal(stub_setup(tmp_path), CORNERS[:1], loop.start_sizes())
    assert sizes["Rped"]["ohms"] == loop.PEDESTAL_CHOICES[best][0]
    assert len(summary) == len(loop.PEDESTAL_CHOICES)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_pedestal_summary_names_the_worst_corner_of_each_margin(monkeypatch, tmp_path, order):
    # one corner has the fewest deviations (9 against 10), the other the least sample (2 uA against 8 uA)
    names = ["tt", "ss_cold"][::order]
    nominal = {ohms: {names[0]: 20e-6, names[1]: 9e-6} for ohms, _ in loop.PEDESTAL_CHOICES}
    stub_pedestal(monkeypatch, nominal, {names[0]: [2e-6, 4e-6, 6e-6], names[1]: [8e-6, 9e-6, 10e-6]})
    _, summary = loop.choose_pedestal(stub_setup(tmp_path), CORNERS, loop.start_sizes())
    assert summary == [(loop.PEDESTAL_CHOICES[0][0], (names[1], pytest.approx(9.0, rel=1e-9)), (names[0], pytest.approx(2e-6, rel=1e-9, abs=0)))]


def stub_sinks(values):
    def operating_point(setup, entry, sizes, iavg, tag, seed=None):
        return {"sink": values[entry.name](seed)}
    return operating_point


def test_standing_samples_group_by_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "operating_point", stub_sinks({"tt": lambda seed: seed * 1e-6, "ss_cold": lambda seed: 2 * seed * 1e-6}))
    found = loop.standing_samples(stub_setup(tmp_path), CORNERS, {}, (21, 22), "t")
    assert found == {"tt": [21e-6, 22e-6], "ss_cold": [42e-6, 44e-6]}


def test_standing_samples_that_agree_fail_at_the_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "operating_point", stub_sinks({"tt": lambda seed: seed * 1e-6, "ss_cold": lambda seed: 5e-6}))
    with pytest.raises(loop.SizingError, match="ss_cold: every mismatch sample gave one sink current"):
        loop.standing_samples(stub_setup(tmp_path), CORNERS, {}, (21, 22), "t")


def test_standing_samples_of_one_seed_fail(tmp_path):
    with pytest.raises(loop.SizingError):
        loop.standing_samples(stub_setup(tmp_path), CORNERS, {}, (21,), "t")


def test_standing_samples_need_two_seeds(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(loop, "operating_point", lambda setup, entry, sizes, iavg, tag, seed=None: calls.append(seed) or {"sink": seed * 1e-6})
    with pytest.raises(loop.SizingError, match="one mismatch seed"):
        loop.standing_samples(stub_setup(tmp_path), CORNERS, {}, (21,), "t")
    assert not calls
    # two seeds are enough
    assert loop.standing_samples(stub_setup(tmp_path), CORNERS, {}, (21, 22), "t")["tt"] == [21e-6, 22e-6]


def test_standing_runs_are_dark(monkeypatch, tmp_path):
    calls = []

    def operating_point(setup, entry, sizes, iavg, tag, seed=None):
        calls.append((entry.name, iavg, seed))
        return {"sink": 10e-6 + (seed or 0) * 1e-7}

    monkeypatch.setattr(loop, "operating_point", operating_point)
    assert loop.dark_sinks(stub_setup(tmp_path), CORNERS, {}, "t") == {"tt": 10e-6, "ss_cold": 10e-6}
    loop.standing_samples(stub_setup(tmp_path), CORNERS, {}, (21, 22), "t")
    assert sorted(calls, key=repr) == sorted([("tt", 0.0, None), ("ss_cold", 0.0, None), ("tt", 0.0, 21), ("tt", 0.0, 22),
                                              ("ss_cold", 0.0, 21), ("ss_cold", 0.0, 22)], key=repr)


def test_choosing_and_reporting_seeds_do_not_meet():
    assert len(loop.CHOOSING_SEEDS) == len(loop.REPORTING_SEEDS) == 20
    assert not set(loop.CHOOSING_SEEDS) & set(loop.REPORTING_SEEDS)


# rooms to the edge of saturation, on made-up sweeps

def falling_sweep(slope=0.0):
    # drain from 1 V down to 0, saturated above 0.2 V, with an output conductance given by slope
    voltages = [1.0 - index * 0.01 for index in range(101)]
    return voltages, [1e-4 * (1 + slope * (voltage - 1.0)) * min(1.0, voltage / 0.2) for voltage in voltages]


@pytest.mark.parametrize("slope", [0.0, 0.3])
def test_knee_room_of_a_falling_sweep(slope):
    # 5 % under the saturated trend at 0.19 V, whatever the output conductance
    assert loop.knee_room(*falling_sweep(slope)) == pytest.approx(0.81, rel=1e-6)


def test_knee_room_of_a_rising_sweep():
    # a tail from 0.5 V toward 1.8 V that loses its current over the last 0.1 V
    voltages = [0.5 + index * 0.01 for index in range(131)]
    currents = [-1e-7 * min(1.0, (1.8 - voltage) / 0.1) for voltage in voltages]
    assert loop.knee_room(voltages, currents) == pytest.approx(1.205, rel=1e-6)


def test_knee_room_of_three_points_ending_on_the_knee():
    # half the current at the last point is exactly on a knee of share 0.5
    assert loop.knee_room([1.0, 0.5, 0.0], [1.0, 1.0, 0.5], share=0.5) == 1.0


@pytest.mark.parametrize("voltages, currents", [
    ([1.0, 0.9], [1e-4, 1e-4]),
    ([1.0, 0.9, 0.8], [0.0, 0.0, 0.0]),
    ([1.0, 0.9, 0.8], [1e-4, 1e-4]),
    ([1.0, 0.9, 0.8], [1e-4, 1e-4, 1e-4]),
    ([1.0, 0.9], [1e-4, 0.0]),
    ([1.0, 0.9, 0.8, 0.7], [1e-4, 1e-4, 0.5e-4]),
])
def test_knee_room_of_a_short_dead_or_flat_sweep_fails(voltages, currents):
    with pytest.raises(loop.SizingError):
        loop.knee_room(voltages, currents)


def test_ota_gm_of_equal_and_unequal_halves():
    assert loop.ota_gm(1e-6, 1e-6) == pytest.approx(1e-6, rel=1e-12, abs=0)
    assert loop.ota_gm(1e-6, 3e-6) == pytest.approx(1.5e-6, rel=1e-12, abs=0)
    assert loop.ota_gm(3e-6, 1e-6) == pytest.approx(1.5e-6, rel=1e-12, abs=0)


def test_hand_settling_by_hand():
    # 100 nA over 1 uS is a linear range of 100 mV; 2 pF slewed over 0.6 of 0.3 V by 100 nA is 3.6 us,
    # then ln(100 mV / 5 mV) time constants of a 50 kHz corner
    closing = math.log(20) / (2 * math.pi * 50e3)
    assert loop.hand_settling(2e-12, 0.3, 100e-9, 1e-6, 0.25, 50e3) == pytest.approx(3.6e-6 + closing, rel=1e-9, abs=0)
    # a step inside the linear range does not slew
    assert loop.hand_settling(2e-12, 0.3, 100e-9, 1e-6, 0.08, 50e3) == pytest.approx(math.log(16) / (2 * math.pi * 50e3), rel=1e-9, abs=0)


def test_hand_capacity_adds_the_slip_to_what_the_sink_gains(monkeypatch, tmp_path):
    asked = {}

    def operating_point(setup, entry, sizes, iavg, tag, seed=None):
        asked["light"] = iavg
        return {"vg": 1.7}

    def sink_current(setup, entry, sizes, gate, drain, tag):
        asked["gate"], asked["drain"] = gate, drain
        return 290e-6

    monkeypatch.setattr(loop, "operating_point", operating_point)
    monkeypatch.setattr(loop, "sink_current", sink_current)
    found = loop.hand_capacity(stub_setup(tmp_path), spice.corner("tt"), {}, {"in": 0.86, "sink": 20e-6})
    assert found == pytest.approx(290e-6 - 20e-6 + loop.SLIP, rel=1e-9, abs=0)
    assert asked == {"light": loop.SWEEP_TOP, "gate": 1.7, "drain": 0.86}


def test_shunts_at_in_are_the_filters_and_the_pedestal():
    sizes = dict(loop.start_sizes(), Rped=loop.pedestal(60e3, 3))
    assert sorted(loop.shunt_ohms(sizes)) == sorted([loop.FILTER_CHOICES[0][0]] * 2 + [60e3])


def test_hand_offset_sigma_by_hand(monkeypatch):
    # 6 mV a pair finger over 4 and 4 fingers is 18 (mV)^2; each 1:1 mirror has 4 and 4 fingers of 2 mV, and at
    # twice the pair's gm / I it counts 4 mV, so 8 (mV)^2 each
    steps = {"pfet_01v8": 6e-3, "nfet_01v8": 2e-3}
    monkeypatch.setattr(loop.mismatch, "vth_sigma", lambda device, w, l: steps[device] if w == 8.0 else 2e-3)
    sizes = loop.start_sizes()
    point = {"gm_b": 15e-6, "id_b": 1e-6, "load_gm_per_id": {"load_a": 30.0, "load_b": 30.0, "load_p": 30.0}}
    assert loop.hand_offset_sigma(sizes, point) == pytest.approx(math.sqrt(42e-6), rel=1e-9, abs=0)
    # a mirror in deeper weak inversion than the pair counts for more, one at a lower gm / I for less
    point["load_gm_per_id"] = {"load_a": 45.0, "load_b": 15.0, "load_p": 30.0}
    assert loop.hand_offset_sigma(sizes, point) == pytest.approx(math.sqrt(18e-6 + 2e-6 * (9 + 1 + 4)), rel=1e-9, abs=0)


def test_hand_offset_sigma_of_unequal_finger_counts(monkeypatch):
    # a pair of 3 A and 6 B fingers of 6 mV is 36 (mV)^2 / 2; a 1:3 pfet mirror has 4 A and 12 B fingers of 3 mV,
    # which at twice the pair's gm / I is 36 (mV)^2 / 3; each 1:1 nfet mirror of 2 mV counts 8 (mV)^2
    steps = {("pfet_01v8", 8.0, 0.5): 6e-3, ("nfet_01v8", 2.0, 4.0): 2e-3, ("pfet_01v8", 3.0, 5.0): 3e-3}
    monkeypatch.setattr(loop.mismatch, "vth_sigma", lambda device, w, l: steps[(device, w, l)])
    sizes = loop.start_sizes()
    sizes["pair"] = dict(sizes["pair"], pattern="BABBABBAB")
    sizes["load_p"] = dict(sizes["load_p"], finger_w=3.0, l=5.0, ratio=3)
    point = {"gm_b": 15e-6, "id_b": 1e-6, "load_gm_per_id": {"load_a": 30.0, "load_b": 30.0, "load_p": 30.0}}
    assert loop.hand_offset_sigma(sizes, point) == pytest.approx(math.sqrt(18e-6 + 12e-6 + 2 * 8e-6), rel=1e-9, abs=0)


# the whole sizing on stand-in runs

def stand_in_point(setup, entry, sizes, iavg, tag, seed=None):
    sink = 12e-6 + iavg + (seed or 0) * 0.1e-6
    return {"in": 0.86, "x": 0.861, "vg": 0.6 + 2000 * iavg, "tail_node": 1.1, "ss": 2700 * sink, "sink": sink,
            "rf_current": 0.4e-6, "tail_margin": 0.2, "tail": 120e-9, "gm_a": 1.5e-6, "gm_b": 1.5e-6, "id_a": 60e-9,
            "id_b": 60e-9, "gm_s": 1e-3, "gmb_s": 0.2e-3, "ms_margin": 0.15,
            "load_gm_per_id": {"load_a": 28.0, "load_b": 28.0, "load_p": 26.0}}


def band_pass(setup, entry, sizes, iavg, tag, low=10.0):
    frequencies = [10 ** (1 + index / 40) for index in range(380)]
    return frequencies, [64 + 20 * math.log10(frequency / math.hypot(frequency, 50e3)) - 10 * math.log10(1 + (frequency / 1.2e9) ** 2)
                         for frequency in frequencies]


def stand_in_sizing(monkeypatch, operating_point=stand_in_point):
    monkeypatch.setattr(loop, "read_box", lambda sizes, schematic: (2480.0, "* box\n"))
    monkeypatch.setattr(loop, "operating_point", operating_point)
    monkeypatch.setattr(loop, "sweep", lambda setup, entry, sizes, tag: 240e-6)
    monkeypatch.setattr(loop, "response", band_pass)
    monkeypatch.setattr(loop, "noise", lambda setup, entry, sizes, iavg, tag, edge=None: (2.6e-7 if sizes else 2.3e-7, 1.2e9))
    monkeypatch.setattr(loop, "step", lambda setup, entry, sizes, tag: (15e-6, 20e-6))
    monkeypatch.setattr(loop, "sink_current", lambda setup, entry, sizes, gate, drain, tag: 280e-6)
    monkeypatch.setattr(loop, "sink_room", lambda setup, entry, sizes, gate, drain, source, tag: 0.14)
    monkeypatch.setattr(loop, "tail_room", lambda setup, entry, sizes, tail, tag: 0.19)


def test_the_whole_sizing_writes_every_section(monkeypatch, tmp_path):
    stand_in_sizing(monkeypatch)
    rows = loop.run(SIZES, SCHEMATIC, CONFIG, tmp_path)
    assert [name for name, _, _ in rows] == ["capacity", "low_corner", "tail_margin", "standing", "standing_sigmas", "added_noise", "settling"]
    report = (tmp_path / "report.txt").read_text()
    for heading in ("Budgets", "Hand figures at tt", "Pedestal, chosen on mismatch seeds 1 to 20",
                    "Dark sink current on mismatch seeds 21 to 40, which chose nothing", "Block with and without the loop"):
        assert heading in report
    figures = json.loads((tmp_path / "figures.json").read_text())
    assert set(figures["hand"]) == {"corner", "noise", "noise_rs_alone", "standing", "offset_sigma", "capacity", "ms_margin",
                                    "tail_margin", "settling"}
    assert len(figures["dark_sink"]) == 26
    sizes = json.loads((tmp_path / "sizes.json").read_text())
    assert set(cell.DEVICES) <= set(sizes)


# Dark sink current in uA at the nominal run, and its change for each seed past 20, at the corners that differ
# from 12 and 0.1: ss_cold_low_1v71 has the fewest deviations, and ff_hot the least nominal current.
STANDING = {"ss_cold_low_1v71": (12.0, 0.4), "ff_hot": (4.0, 0.01)}


def standing_point(corners, calls):
    def operating_point(setup, entry, sizes, iavg, tag, seed=None):
        point = stand_in_point(setup, entry, sizes, iavg, tag)
        if tag.startswith(("standing/", "pedestal/")):
            calls.append((tag.split("/")[0], entry.name, iavg, seed))
        if iavg == 0.0:
            nominal, change = corners.get(entry.name, (12.0, 0.1))
            point["sink"] = (nominal + (0 if seed is None else change * (seed - 20))) * 1e-6
        return point
    return operating_point


@pytest.mark.parametrize("corners, least", [
    (STANDING, ("ff_hot nominal", 4e-6)),
    (dict(STANDING, tt_1v71=(6.0, -0.15)), ("tt_1v71 seed 40", 3e-6)),
])
def test_the_whole_sizing_reports_the_worst_standing_current(monkeypatch, tmp_path, corners, least):
    calls = []
    stand_in_sizing(monkeypatch, standing_point(corners, calls))
    rows = {name: (held, text) for name, held, text in loop.run(SIZES, SCHEMATIC, CONFIG, tmp_path)}
    assert f"{least[1] * 1e6:.2f} uA at {least[0]}," in rows["standing"][1]
    assert "5.07 standard deviations of its mismatch spread at ss_cold_low_1v71," in rows["standing_sigmas"][1]
    assert rows["standing"][0] and rows["standing_sigmas"][0]
    figures = json.loads((tmp_path / "figures.json").read_text())
    assert figures["least_sink"]["ss_cold_low_1v71"] == pytest.approx(12.4e-6, rel=1e-9, abs=0)

    # the pedestal is chosen on the choosing seeds and the current reported on the others, dark at every variant
    variants = {entry.name for entry in loop.supply_variants(loop.all_corners(CONFIG))}
    for kind, seeds in (("pedestal", loop.CHOOSING_SEEDS), ("standing", loop.REPORTING_SEEDS)):
        assert {seed for found, _, _, seed in calls if found == kind} == set(seeds) | {None}
        assert {name for found, name, _, _ in calls if found == kind} == variants
    assert {light for _, _, light, _ in calls} == {0.0}

    report = (tmp_path / "report.txt").read_text()
    assert "  Rped 100 kOhm in 0.35 um from VDD to IN" in report
    assert re.search(r"^ +100 +5\.07 ss_cold_low_1v71 +3\.81 uA ff_hot$", report, re.M)
    assert re.search(r"^ +ss_cold_low_1v71 +12\.00 +12\.40 +5\.07$", report, re.M)


def test_the_whole_sizing_sets_hand_figures_from_its_runs(monkeypatch, tmp_path):
    stand_in_sizing(monkeypatch)
    loop.run(SIZES, SCHEMATIC, CONFIG, tmp_path)
    hand = json.loads((tmp_path / "figures.json").read_text())["hand"]
    sizes = json.loads((tmp_path / "sizes.json").read_text())
    low_corner = json.loads((tmp_path / "figures.json").read_text())["low_corner"]["tt 100 uA"]
    # the stand-in's tt samples rise 0.1 uA a seed, its gate 0.2 V from dark to 100 uA, and IN sits at 0.86 V
    assert hand["offset_sigma"][0] == pytest.approx(0.1e-6 * statistics.stdev(loop.REPORTING_SEEDS) * 2480.0, rel=1e-9)
    assert hand["standing"][1] == pytest.approx((1.8 - 0.86) / sizes["Rped"]["ohms"], rel=1e-9, abs=0)
    assert hand["noise"][1] == pytest.approx(loop.hand_noise(sizes["Rs"]["ohms"], loop.shunt_ohms(sizes), 27.0, 1e6, 1.2e9), rel=1e-9, abs=0)
    settling = loop.hand_settling(loop.plate_farads(sizes["Cint"]), 0.2, 120e-9, 1.5e-6, loop.STEP * 2480.0, low_corner)
    assert hand["settling"][1] == pytest.approx(settling, rel=1e-6, abs=0)
