import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from quickreceiver import resistor, spice
from quickreceiver.sizing import devices, model, report, runs, search
from quickreceiver.build import read_sizes

ROOT = Path(__file__).resolve().parents[1]
BUDGETS = model.BUDGETS


# Budget checks on stand-in loops

@dataclass
class Stub:
    current: float = 1e-3
    tz: float = 63.0
    share: float = 1.0
    pole_hz: float = 900e6
    bandwidth: float = 1e9
    peaking: float = 0.0

    def transimpedance_dbohm(self):
        return self.tz

    def discriminant_share(self):
        return self.share

    def input_pole(self):
        return 2 * math.pi * self.pole_hz

    def bandwidth_peaking(self):
        return self.bandwidth, self.peaking


def evaluation(**changed):
    loops = {name: Stub() for name in ("tt", "ss_cold", "ff_hot")}
    check = Stub()
    for key, value in changed.items():
        corner, field = key.split("__")
        setattr(check if corner == "check" else loops[corner], field, value)
    return model.Evaluation(loops, loops, check, loops["ss_cold"])


def broken(**changed):
    return [row[0] for row in search.check_budgets(evaluation(**changed))]


def test_a_good_candidate_holds():
    assert broken() == []


@pytest.mark.parametrize("key, inside, outside, budget", [
    ("ff_hot__current", 3.499e-3, 3.501e-3, "inverter current"),
    ("ss_cold__tz", 62.01, 61.99, "transimpedance"),
    ("tt__share", 0.21, 0.19, "real main-loop poles"),
    ("check__pole_hz", 701e6, 699e6, "input pole, high resistance"),
    ("ss_cold__bandwidth", 841e6, 839e6, "first-form bandwidth"),
    ("ff_hot__peaking", 0.69, 0.71, "first-form peaking"),
])
def test_each_budget_just_inside_and_just_past(key, inside, outside, budget):
    assert budget not in broken(**{key: inside})
    assert budget in broken(**{key: outside})


def test_worst_in_both_orders():
    assert search.worst({"a": 1.0, "b": 2.0}, largest=True) == ("b", 2.0)
    assert search.worst({"b": 2.0, "a": 1.0}, largest=True) == ("b", 2.0)
    assert search.worst({"a": 1.0, "b": 2.0}, largest=False) == ("a", 1.0)
    assert search.worst({"b": 2.0, "a": 1.0}, largest=False) == ("a", 1.0)
    with pytest.raises(ValueError):
        search.worst({}, largest=True)


def run_failures(**changed):
    made = {}
    for name in ("tt", "ss_cold", "ff_hot"):
        made[name] = runs.Run(name, 1e-3, 0.85, [40e-15, 100e-15], tz=[63.0, 63.0], bandwidth=[1e9, 1e9],
                                peaking=[0.0, 0.0], poles=[[complex(-6e9, 0), complex(-2e10, 0)]] * 2, noise=[0.2e-6, 0.2e-6])
    for key, value in changed.items():
        corner, field = key.split("__")
        setattr(made[corner], field, value)
    return [row[0] for row in runs.check_runs(made)]


@pytest.mark.parametrize("key, inside, outside, budget", [
    ("ff_hot__idd", 3.499e-3, 3.501e-3, "inverter current"),
    ("tt__tz", [62.01, 63.0], [61.99, 63.0], "transimpedance"),
    ("ss_cold__bandwidth", [1e9, 841e6], [1e9, 839e6], "first-form bandwidth"),
    ("tt__peaking", [0.0, 0.69], [0.0, 0.71], "first-form peaking"),
    ("ff_hot__noise", [0.2e-6, 0.699e-6], [0.2e-6, 0.701e-6], "input noise"),
    ("ss_cold__poles", [[complex(-6e9, 0)]] * 2, [[complex(-6e9, 1e8), complex(-6e9, -1e8)]] * 2, "real main-loop poles"),
])
def test_each_run_budget_just_inside_and_just_past(key, inside, outside, budget):
    assert budget not in run_failures(**{key: inside})
    assert budget in run_failures(**{key: outside})


# The model against hand calculations

def hand_loop(**changed):
    values = dict(corner="tt", temp=27.0, trip=0.85, current=1e-3, gm=10e-3, go=2e-3, rf=1600.0, cin=400e-15, cf=20e-15,
                  cx=80e-15, cgs_n=50e-15, cgs_p=50e-15, gm_n=5e-3, gm_p=5e-3, noise_units=(1, 1))
    values.update(changed)
    return model.Loop(**values)


def test_transimpedance_against_its_closed_form():
    entry = hand_loop()
    gf = 1 / entry.rf
    expected = (entry.gm - gf) / (gf * (entry.gm + entry.go))
    assert 10 ** (entry.transimpedance_dbohm() / 20) == pytest.approx(expected, rel=1e-4)


def test_poles_against_the_quadratic_worked_by_hand():
    entry = hand_loop()
    a = 400e-15 * 80e-15 + 20e-15 * 480e-15
    b = 400e-15 * (2e-3 + 1 / 1600) + 80e-15 / 1600 + 20e-15 * 12e-3
    c = 12e-3 / 1600
    roots = sorted([(-b + s * math.sqrt(b * b - 4 * a * c)) / (2 * a) for s in (1, -1)], key=abs)
    assert [pole.real for pole in entry.poles()] == pytest.approx(roots, rel=1e-9)
    assert entry.real_poles()


def test_input_pole_against_its_formula():
    entry = hand_loop()
    gain = 10e-3 / (2e-3 + 1 / 1600)
    assert entry.input_pole() == pytest.approx((1 + gain) / (1600 * (400e-15 + (1 + gain) * 20e-15)), rel=1e-9, abs=0)


def test_feedback_capacitance_counts_ma_and_mb_only():
    # the diode load has its gate and drain both on X, so it adds nothing across Rf
    volts = [0.3, 0.9, 1.5]

    def side(current, cgd):
        return {"id": current, "gm": [1e-3] * 3, "gds": [0.1e-3] * 3, "cgs": [5e-15] * 3, "cgd": [cgd] * 3,
                "cgb": [1e-15] * 3, "cx": [2e-15] * 3}

    table = devices.Table(volts, side([0.0, 1e-4, 2e-4], 1e-15), side([2e-4, 1e-4, 0.0], 0.1e-15))
    data = devices.CornerData(spice.corner("tt"), {0.15: table}, (100.0, 300.0))
    entry = model.loop(data, model.Candidate(0.15, 3, 5, 2, 1, 1500.0), data, 0.0)
    assert entry.cf == pytest.approx(3 * 1e-15 + 5 * 0.1e-15, rel=1e-9, abs=0)


def test_complex_poles_are_refused():
    # a fast, lightly loaded inverter with a heavy X: Q above 0.5
    heavy = hand_loop(go=0.3e-3, cx=150e-15, cf=2e-15)
    assert not heavy.real_poles()
    with pytest.raises(ValueError, match="complex at ss_cold"):
        search.refuse_complex({"tt": hand_loop(), "ss_cold": heavy})
    search.refuse_complex({"tt": hand_loop()})


def test_crossing_of_a_single_pole():
    grid = model.log_grid(1e6, 1e11, 80)
    magnitude = [1 / math.sqrt(1 + (f / 2e9) ** 2) for f in grid]
    assert model.crossing(grid, magnitude) == pytest.approx(2e9, rel=0.01)
    with pytest.raises(ValueError):
        model.crossing(grid, [1.0] * len(grid))


def test_integrate_a_flat_density():
    points = [(1e6, 1e-12), (51e6, 1e-12), (101e6, 1e-12)]
    assert model.integrate(points, 101e6) == pytest.approx(1e-8, rel=1e-9, abs=0)
    assert model.integrate(points, 51e6) == pytest.approx(1e-12 * math.sqrt(50e6), rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        model.integrate(points, 1e5)


def flat_noise_by_hand(rf_density, channel_density, gm=10e-3, rf=1600.0):
    """Input noise at low frequency: Rf's noise grows by gm / (gm - Gf) and the channel's comes through Gf / (gm - Gf)."""
    gf = 1 / rf
    return rf_density * (gm / (gm - gf)) ** 2 + channel_density * (gf / (gm - gf)) ** 2


def test_flat_channel_and_resistor_noise_against_hand():
    entry = hand_loop(noise_n=[(1e6, 1e-22), (1e10, 1e-22)], noise_p=[(1e6, 1e-22), (1e10, 1e-22)])
    thermal = 4 * model.BOLTZMANN * 300.15 / 1600
    expected = flat_noise_by_hand(thermal, 2e-22)
    found = entry.input_noise_density(1e6)
    assert found == pytest.approx(expected, rel=0.01, abs=0)


# Missing and garbled inputs

def test_missing_simulation_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        devices.read_columns(tmp_path / "none.txt", 1)


def test_garbled_simulation_output_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep   value\n 1.0  2.0\n 1.1  two\n 1.2  3.0\n")
    with pytest.raises(spice.SimulationError, match="could not convert"):
        devices.read_columns(path, 1)
    path.write_text(" v-sweep   value\n 1.0  2.0\n 1.1\n 1.2  3.0\n")
    with pytest.raises(spice.SimulationError, match="expected 2 numbers"):
        devices.read_columns(path, 1)


def test_missing_poles_fail(tmp_path):
    path = tmp_path / "poles.txt"
    path.write_text("pole(1) = 0.000000e+00,0.000000e+00\n")
    with pytest.raises(spice.SimulationError, match="no poles"):
        runs.read_poles(path)


def test_unknown_process_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        spice.Corner("odd", "nokit", 27)


def test_models_need_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.header(spice.corner("tt"))


# Predictions against ngspice on the extracted cell

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = ROOT / "build" / "sizes.json"
    if not path.is_file():
        pytest.fail("build/sizes.json is missing: run make build first")
    candidate = model.candidate_from_sizes(read_sizes(path))
    corners = [spice.corner(name) for name in ("tt", "ss_cold", "ff_hot")]
    return candidate, corners, devices.measure(tmp_path_factory.mktemp("sweep"), corners, (candidate.length,))


@pytest.fixture(scope="module")
def sized(built, tmp_path_factory):
    candidate, corners, measured = built
    simulated = runs.verify(candidate, measured, tmp_path_factory.mktemp("sizing"), corners)
    predicted = runs.with_noise(model.evaluate(measured, candidate), simulated)
    return candidate, predicted, simulated


def test_input_pole_within_25_percent(sized):
    _candidate, predicted, simulated = sized
    lower = abs(simulated["tt"].poles[0][0])
    assert not any(pole.imag for pole in simulated["tt"].poles[0])
    assert predicted.box["tt"].input_pole() == pytest.approx(lower, rel=0.25)


def test_noise_within_30_percent(sized):
    _candidate, predicted, simulated = sized
    run = simulated["tt"]
    assert predicted.first_form["tt"].input_noise(run.bandwidth[1]) == pytest.approx(run.noise[1], rel=0.30, abs=0)


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_supply_current_within_15_percent(sized, corner):
    _candidate, predicted, simulated = sized
    assert predicted.box[corner].current == pytest.approx(simulated[corner].idd, rel=0.15, abs=0)


def test_ff_hot_current_under_its_budget(sized):
    _candidate, _predicted, simulated = sized
    assert simulated["ff_hot"].idd * 1e3 <= BUDGETS.inverter_ma_ff_hot


def test_main_loop_transimpedance_at_ss_cold(sized):
    _candidate, _predicted, simulated = sized
    assert simulated["ss_cold"].tz[0] >= BUDGETS.tz_dbohm


# Listed miss: the compensation stage's Kc is under 1 at every corner, so Rf carries the transimpedance and
# the main loop alone no longer reaches 700 MHz. The peaking rows at the passive corners stand in for the
# case this budget was for, a zero that misses its pole.
@pytest.mark.xfail(strict=True, reason="the main loop alone misses the 700 MHz input-pole budget once Rf carries the transimpedance")
def test_main_loop_alone_clears_700_mhz_at_ss_cold(sized):
    _candidate, _predicted, simulated = sized
    assert simulated["ss_cold"].bandwidth[0] >= BUDGETS.input_pole_hz


def test_model_lower_root_within_10_percent_of_pz(sized):
    _candidate, predicted, simulated = sized
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert abs(predicted.box[corner].poles()[0]) == pytest.approx(abs(simulated[corner].poles[0][0]), rel=0.10)


def test_trip_point_and_gain_against_the_extracted_cell(sized):
    _candidate, predicted, simulated = sized
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert predicted.box[corner].trip == pytest.approx(simulated[corner].trip, abs=0.01)
        assert predicted.box[corner].gain == pytest.approx(simulated[corner].gain, rel=0.10, abs=0)


# Gate-drain coupling against an AC run of the drawn main loop

COUPLING_HZ = 10e6


def trip_deck(entry, main_text):
    return "\n".join([f"* main loop trip point at {entry.name}", spice.header(entry).rstrip(), main_text,
                      "Xmain in fb x vdd 0 main_loop", "Vfb fb in 0", "Vdd vdd 0 {vdd}", ".control", "op", "print v(in)",
                      ".endc", ".end"]) + "\n"


def coupling_deck(entry, main_text, trip, length):
    """The drawn main loop with IN, FB and X held at the trip point and 1 V AC on X, beside a lone finger pair of each kind.

    FB has a source of its own, so Rf's current never reaches IN's source, which carries Ma's and Mb's coupling alone.
    """
    held, unit, omega = f"{trip:.6f}", 2 * devices.FINGER, 2 * math.pi * COUPLING_HZ
    lines = [f"* gate-drain coupling at {entry.name}", spice.header(entry).rstrip(), main_text,
             "Xmain in fb x vdd 0 main_loop", f"Vin in 0 {held}", f"Vfb fb 0 {held}", f"Vx x 0 {held} ac 1", "Vdd vdd 0 {vdd}",
             f"Vgn gn 0 {held}", devices.device_line("Npair", "x", "gn", "0", "0", "nfet_01v8", unit, length, 2),
             f"Vgp gp 0 {held}", devices.device_line("Ppair", "x", "gp", "vdd", "vdd", "pfet_01v8", unit, length, 2),
             ".control", "op"]
    for name, kind in (("npair", "nfet"), ("ppair", "pfet")):
        lines += [f"let {name}_cgdo = @m.x{name}.msky130_fd_pr__{kind}_01v8[cgdo]", f"print {name}_cgdo"]
    lines += [f"ac lin 1 {COUPLING_HZ:g} {COUPLING_HZ:g}",
              f"let inverter_c = imag(i(vin)) / {omega:.8g}", "let inverter_g = real(i(vin))",
              f"let rf_c = imag(i(vfb)) / {omega:.8g}", "let rf_g = real(i(vfb))",
              f"let npair_c = imag(i(vgn)) / {omega:.8g}", f"let ppair_c = imag(i(vgp)) / {omega:.8g}",
              "print inverter_c inverter_g rf_c rf_g npair_c ppair_c", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def coupling(built, tmp_path_factory):
    """The model's loop at tt and the AC figures of the drawn main loop at its own trip point."""
    from quickreceiver.sizing.compensation import main_subcircuit
    candidate, _corners, measured = built
    entry, data = spice.corner("tt"), measured["tt"]
    text = main_subcircuit(candidate, measured)
    trip = spice.value(spice.run(trip_deck(entry, text), tmp_path_factory.mktemp("trip")), "v(in)")
    output = spice.run(coupling_deck(entry, text, trip, candidate.length), tmp_path_factory.mktemp("coupling"))
    names = ("npair_cgdo", "ppair_cgdo", "inverter_c", "inverter_g", "rf_c", "rf_g", "npair_c", "ppair_c")
    return model.loop(data, candidate, data, BUDGETS.compensation_input), data.tables[candidate.length], \
        {name: spice.value(output, name) for name in names}


# Listed miss: the tables take the overlap cgdo as Cgd, but at the trip point the pfet's signed intrinsic cgd
# (dQg/dVd) takes most of it back, so the model's Cf reads 1.6 times the AC run. Taking cgdo - cgd brings it
# within 2 %, but then the sizing's joint rounds of the main loop and the stage no longer settle.
PFET_CGD_MISS = "the model counts the pfet's whole overlap as Cgd, and the signed rule stops the joint rounds from settling"


@pytest.mark.xfail(strict=True, reason=PFET_CGD_MISS)
def test_feedback_capacitance_within_25_percent(coupling):
    loop, _table, simulated = coupling
    assert loop.cf == pytest.approx(simulated["inverter_c"], rel=0.25, abs=0)


@pytest.mark.parametrize("kind, pair", [
    ("nfet", "npair"),
    pytest.param("pfet", "ppair", marks=pytest.mark.xfail(strict=True, reason=PFET_CGD_MISS)),
])
def test_gate_drain_of_a_finger_pair_against_ac(coupling, kind, pair):
    # The pfet's coupling is a small difference of two figures near its overlap, so it is held in parts of the overlap
    loop, table, simulated = coupling
    assert table.at(kind, "cgd", loop.trip) == pytest.approx(simulated[f"{pair}_c"], rel=0, abs=0.05 * simulated[f"{pair}_cgdo"])


def test_rf_string_stays_apart_from_the_inverter(coupling):
    loop, _table, simulated = coupling
    assert simulated["rf_g"] == pytest.approx(1 / loop.rf, rel=0.01, abs=0)
    assert abs(simulated["inverter_g"]) < 0.001 * simulated["rf_g"]
    # the model leaves out what the string's own capacitance couples across it
    assert abs(simulated["rf_c"]) < 0.05 * simulated["inverter_c"]


@pytest.fixture(scope="module")
def optimum_split(built, sized, tmp_path_factory):
    candidate, _corners, measured = built
    _candidate, _predicted, simulated = sized
    _built, noise, current, larger = report.noise_cost(measured, candidate, simulated)
    idd, inoise = runs.simulate_split(larger, measured, tmp_path_factory.mktemp("split"))
    return noise, current, inoise, idd


def test_noise_at_the_optimum_split_against_ngspice(optimum_split):
    noise, _current, inoise, _idd = optimum_split
    assert noise == pytest.approx(inoise, rel=0.25, abs=0)


def test_current_at_the_optimum_split_against_ngspice(optimum_split):
    _noise, current, _inoise, idd = optimum_split
    assert current == pytest.approx(idd, rel=0.15, abs=0)


def test_rf_length_from_the_kit_formula_matches_simulation(sized, tmp_path):
    candidate, _predicted, _simulated = sized
    typical = devices.measure_corner(spice.corner("tt"), tmp_path, (candidate.length,))
    from_sweep = model.segment_length(candidate.rf, candidate.segments, typical)
    formula = resistor.segment_length(candidate.rf / candidate.segments, devices.RF_WIDTH) / 1000
    assert formula == pytest.approx(from_sweep, rel=0.01)


# Refusals of the sizing, just past each limit and at it

def test_segment_under_half_a_micron_is_refused():
    typical = devices.CornerData(spice.corner("tt"), {}, (100.0, 200.0))
    assert model.segment_length(400.0, 2, typical) == pytest.approx(0.5, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="under 0.5 um"):
        model.segment_length(399.9, 2, typical)


def test_trip_point_just_inside_and_just_past_the_sweep():
    # nfet current V and pfet current 1.6 - V, so n V = p (1.6 - V) worked by hand
    volts = [0.3 + 0.1 * step for step in range(13)]
    table = devices.Table(volts, {"id": list(volts)}, {"id": [1.6 - v for v in volts]})
    assert devices.trip_point(table, 1, 1) == pytest.approx(0.8, rel=1e-6, abs=0)
    assert devices.trip_point(table, 1299, 300) == pytest.approx(480 / 1599, rel=1e-6, abs=0)
    assert devices.trip_point(table, 100, 1499) == pytest.approx(2398.4 / 1599, rel=1e-6, abs=0)
    for units_n, units_p in ((1301, 300), (100, 1501)):
        with pytest.raises(ValueError, match="no trip point"):
            devices.trip_point(table, units_n, units_p)


@pytest.mark.parametrize("w, nf, words", [
    (7.5, 2, "not a whole number"),
    (10.0, 2, "not a whole number"),
    (10.0, 6, "not a whole number"),
    (10.005, 4, "not a whole number"),
])
def test_sizes_off_the_finger_pair_are_refused(w, nf, words):
    entry = {"Ma": {"w": 10.0, "l": 0.15, "nf": 4}, "Mb": {"w": 20.0, "nf": 8}, "Mdn": {"w": 5.0, "nf": 2},
             "Mdp": {"w": 15.0, "nf": 6}, "Rf": {"ohms": 1770.0, "segments": 2}}
    assert model.candidate_from_sizes(entry) == model.Candidate(0.15, 2, 4, 1, 3, 1770.0, 2)
    entry["Mb"] = {"w": w, "nf": nf}
    with pytest.raises(ValueError, match=words):
        model.candidate_from_sizes(entry)


# What held the split down

@pytest.mark.parametrize("refusals", [
    [(90e-15, "inverter current"), (86e-15, "inverter current"), (79e-15, "inverter current"), (None, "trip point"), (95e-15, "input pole")],
    [(None, "trip point"), (95e-15, "input pole"), (79e-15, "inverter current"), (86e-15, "inverter current"), (90e-15, "inverter current")],
])
def test_refusals_above_the_built_split_in_both_orders(refusals):
    assert search.refusals_above(refusals, 80e-15) == {"inverter current": (2, 86e-15), "input pole": (1, 95e-15)}
    assert search.refusals_above(refusals, 100e-15) == {}


def test_search_records_the_current_with_its_split(built):
    _candidate, _corners, measured = built
    passing, refusals = search.search(measured, lengths=(0.15,))
    assert passing
    current = [cgs for cgs, name in refusals if name == "inverter current"]
    assert current and all(cgs is not None and cgs > 0 for cgs in current)
    assert {"inverter current", "input pole, high resistance", "real main-loop poles"} <= set(search.refusal_counts(refusals))


# The report on hand-made figures

NOISE = [(1e6, 1e-22), (1e10, 1e-22)]


def hand_evaluation(noise=NOISE):
    loops = {name: hand_loop(corner=name, cgs_n=40e-15, cgs_p=60e-15, noise_n=noise, noise_p=noise) for name in ("tt", "ff_hot")}
    first = {name: hand_loop(corner=name, cx=140e-15, cgs_n=40e-15, cgs_p=60e-15, noise_n=noise, noise_p=noise) for name in ("tt", "ff_hot")}
    check = hand_loop(corner="ss_cold", rf=1800.0)
    return model.Evaluation(loops, first, check, check)


def hand_runs():
    return {name: runs.Run(name, 1.4e-3, 0.86, [67.4e-15, 100e-15], gain=3.26, tz=[65.5, 65.8], bandwidth=[0.55e9, 0.54e9],
                           peaking=[0.0, 0.0], poles=[[complex(-3.7e9, 0), complex(-2e10, 0)]] * 2, noise=[0.07e-6, 0.071e-6])
            for name in ("tt", "ff_hot")}


HAND_CANDIDATE = model.Candidate(0.15, 8, 20, 2, 2, 1600.0)


def test_paper_rows_of_26_28_and_34_against_hand():
    rows = {figure: (source, paper, ours) for source, figure, paper, ours in report.paper_rows(hand_evaluation(), hand_runs(), HAND_CANDIDATE)}
    omega = 2 * math.pi * 700e6
    gf, cd = 1 / 1600, 300e-15

    # (26) at B = 0 is (1 + A) / (Rf Cin)
    gain = 10e-3 / (2e-3 + gf)
    assert rows["input pole"][0] == "Section III, (26) with B = 0"
    assert rows["input pole"][1] == f"{(1 + gain) / (1600 * 400e-15) / (2e9 * math.pi):.2f} GHz"
    assert rows["input pole"][2].endswith("0.59 GHz in pz")

    # (28) at B = -1: Gf + 2/3 w^2 (Cd + Cgs,Ma + Cgs,Mb)^2 (1 / 2 gm,Ma + 1 / 2 gm,Mb)
    at_28 = gf + 2 / 3 * omega ** 2 * (cd + 100e-15) ** 2 * (1 / 10e-3 + 1 / 10e-3)
    assert rows["noise conductance at 700 MHz"][1] == f"{at_28 * 1e3:.3f} mS at B = -1"

    # (34) at B = -1 and alpha = 1, with mu_n Delta from gm,Ma / Cgs,Ma, is Gf + 16 Cd w^2 Cgs,Ma / 3 gm,Ma
    at_34 = gf + 16 * cd * omega ** 2 * 40e-15 / (3 * 5e-3)
    assert rows["least noise conductance at 700 MHz"][1] == f"{at_34 * 1e3:.3f} mS at B = -1"

    assert rows["alpha"][1:] == ("1.00 at B = -1", "1.50 built")
    assert rows["Cgs,Ma and Cgs,Mb"][1:] == ("150 and 150 fF", "40 and 60 fF built")
    assert rows["transimpedance"][2] == "65.8 dBOhm"
    assert rows["power"][2] == "2.52 mW at 1.8 V, main loop only"


def test_paper_rows_need_the_typical_run():
    found = hand_runs()
    del found["tt"]
    with pytest.raises(KeyError):
        report.paper_rows(hand_evaluation(), found, HAND_CANDIDATE)


COST = (0.086e-6, 0.083e-6, 3.96e-3, HAND_CANDIDATE)
REFUSALS = [(150e-15, "inverter current"), (130e-15, "inverter current"), (120e-15, "real main-loop poles"), (90e-15, "transimpedance"),
            (None, "trip point")]


@pytest.mark.parametrize("refusals", [REFUSALS, REFUSALS[::-1]])
def test_report_says_what_held_the_split_down(refusals):
    text = report.report(HAND_CANDIDATE, hand_evaluation(), hand_runs(), refusals, COST, (4.07e-3, 0.080e-6), 351.0)
    assert "Refused in the model, by budget: inverter current 2, real main-loop poles 1, transimpedance 1, trip point 1" in text
    assert "Built: Cgs,Ma + Cgs,Mb = 100.0 fF" in text
    lines = text.splitlines()
    assert any(re.fullmatch(r"\s+inverter current\s+2 refused, the smallest at 130.0 fF", line) for line in lines)
    assert any(re.fullmatch(r"\s+real main-loop poles\s+1 refused, the smallest at 120.0 fF", line) for line in lines)
    assert not any("transimpedance" in line and "refused, the smallest" in line for line in lines)
    assert "1 refusals of shapes with no trip point at tt" in text
    assert "0.086 uA built, 0.083 uA at the optimum split (cost +4 %)" in text
    assert "0.080 uA to 700 MHz and 4.07 mA" in text
    assert "Section III.A, (34)" in text


def test_report_without_refusals_leaves_their_lines_out():
    text = report.report(HAND_CANDIDATE, hand_evaluation(), hand_runs(), [], COST, (4.07e-3, 0.080e-6), 351.0)
    assert "Refused" not in text and "refused" not in text


def test_report_without_device_noise_fails():
    with pytest.raises(ValueError, match="noise"):
        report.report(HAND_CANDIDATE, hand_evaluation(noise=[]), hand_runs(), REFUSALS, COST, (4.07e-3, 0.080e-6), 351.0)
