import cmath
import math
import re
from pathlib import Path

import pytest

from quickreceiver import spice
from quickreceiver.build import read_sizes
from quickreceiver.studies import supply

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "loop.sp"
BROKEN = CASES / "loop_broken.sp"
SCHEMATIC = ROOT / "build" / "spice" / "box_tia.spice"
SIZES = ROOT / "build" / "sizes.json"
STAND_IN_HEADER = ".temp 27\n.param vdd=1.8\n"

# the stand-ins' elements and the bench's photodiode model
RF, COUTPUT, CD = 2.5e3, 100e-15, 300e-15

# transconductance and load on X of each stand-in worked by hand
STAND_INS = {
    "loop_stand_in": (10e-3, 1e3),
    "loop_stand_in_fast": (50e-3, 1e3),
    "loop_stand_in_just_under": (0.98e-3, 1e3),
    "loop_stand_in_just_over": (1.02e-3, 1e3),
    "loop_stand_in_slow_pole": (1e-3, 20e6),
    "loop_stand_in_negative_load": (1e-3, -20e6),
}


def hand_sides(frequency, transconductance, load):
    """FB side's admittance, IN side's admittance, and the current pushed into FB per volt on IN."""
    s = 2j * math.pi * frequency
    x = 1 / load + s * COUTPUT
    return x / (1 + RF * x), s * CD, -transconductance / (1 + RF * x)


def hand_loop(frequency, transconductance, load, injection="both"):
    """T of a stand-in, or what voltage or current injection alone would read."""
    fb_side, in_side, forward = hand_sides(frequency, transconductance, load)
    if injection == "voltage":
        return (in_side - forward) / fb_side
    if injection == "current":
        return (fb_side - forward) / in_side
    return -forward / (fb_side + in_side)


def hand_crossover(transconductance, load, injection="both"):
    low, high = 1e6, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(hand_loop(middle, transconductance, load, injection)) > 1:
            low = middle
        else:
            high = middle
    return low


def hand_figures(name, injection="both"):
    transconductance, load = STAND_INS[name]
    crossover = hand_crossover(transconductance, load, injection)
    loop = hand_loop(crossover, transconductance, load, injection)
    return {"loop_gain_db": 20 * math.log10(abs(hand_loop(1e6, transconductance, load, injection))),
            "unity_ghz": crossover / 1e9,
            "phase_margin_deg": 180 + math.degrees(cmath.phase(loop))}


def probe(netlist, folder, header=STAND_IN_HEADER, iavg=0.0):
    return spice.run(supply.filled(BENCH, header, netlist, {"iavg": iavg}), folder)


@pytest.fixture(scope="module")
def header():
    return spice.header(spice.corner("tt"))


@pytest.fixture(scope="module")
def schematic():
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC.name} not built: run make build first")
    return SCHEMATIC


# the probe against stand-ins worked by hand

@pytest.mark.parametrize("name", ["loop_stand_in", "loop_stand_in_fast", "loop_stand_in_just_over", "loop_stand_in_slow_pole"])
def test_stand_in_figures_are_the_hand_figures(tmp_path, name):
    output = probe(CASES / f"{name}.spice", tmp_path)
    expected = hand_figures(name)
    assert spice.value(output, "loop_gain_db") == pytest.approx(expected["loop_gain_db"], abs=0.1)
    assert spice.value(output, "unity_ghz") == pytest.approx(expected["unity_ghz"], rel=0.01)
    assert spice.value(output, "phase_margin_deg") == pytest.approx(expected["phase_margin_deg"], abs=1.0)


def test_stand_ins_hold_a_margin_on_each_side_of_the_row():
    assert hand_figures("loop_stand_in")["phase_margin_deg"] > 60
    assert hand_figures("loop_stand_in_fast")["phase_margin_deg"] < 40


@pytest.mark.parametrize("injection", ["voltage", "current"])
def test_stand_in_tells_the_combination_from_either_run_alone(injection):
    both, alone = hand_figures("loop_stand_in"), hand_figures("loop_stand_in", injection)
    assert (abs(alone["loop_gain_db"] - both["loop_gain_db"]) > 0.1 or abs(alone["unity_ghz"] / both["unity_ghz"] - 1) > 0.01
            or abs(alone["phase_margin_deg"] - both["phase_margin_deg"]) > 1.0)


# curves with no single crossover print no margin

@pytest.mark.parametrize("name, reason", [
    ("loop_stand_in_just_under", "crosses 1 0 times"),
    ("loop_stand_in_notch", "crosses 1 3 times"),
    ("loop_stand_in_positive", "at 179.586 degrees"),
    ("loop_stand_in_negative_load", "at -91.2073 degrees"),
])
def test_curve_without_one_crossover_prints_no_margin(tmp_path, name, reason):
    output = probe(CASES / f"{name}.spice", tmp_path)
    assert "no phase margin" in output and reason in output
    for figure in ("phase_margin_deg", "unity_ghz"):
        with pytest.raises(spice.SimulationError, match=f"one value of {figure}, found 0"):
            spice.value(output, figure)


def test_loop_gain_is_printed_without_a_crossover(tmp_path):
    output = probe(CASES / "loop_stand_in_just_under.spice", tmp_path)
    assert spice.value(output, "loop_gain_db") == pytest.approx(hand_figures("loop_stand_in_just_under")["loop_gain_db"], abs=0.1)
    assert spice.value(output, "loop_gain_db") < 0


def test_hand_figures_of_the_limit_cases_lie_on_each_side():
    assert hand_figures("loop_stand_in_just_under")["loop_gain_db"] < 0 < hand_figures("loop_stand_in_just_over")["loop_gain_db"]
    start = [math.degrees(cmath.phase(hand_loop(1e6, *STAND_INS[name]))) for name in ("loop_stand_in_slow_pole", "loop_stand_in_negative_load")]
    assert -90 < start[0] < -88 and -92 < start[1] < -90


# failed runs and missing figures

def test_failed_ngspice_run_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text((CASES / "loop_stand_in.spice").read_text().replace("box_tia", "other"))
    with pytest.raises(spice.SimulationError):
        probe(netlist, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        probe(tmp_path / "none.spice", tmp_path / "run")


@pytest.mark.parametrize("printed", ["", "phase_margin_deg = nan\n", "phase_margin_deg = 6.7e+01deg\n",
                                     "phase_margin_deg = 6.7e+01\nphase_margin_deg = 6.8e+01\n"])
def test_missing_or_garbled_margin_fails(printed):
    with pytest.raises(spice.SimulationError, match="phase_margin_deg"):
        spice.value("loop_gain_db = 1.0e+01\n" + printed, "phase_margin_deg")


# the probe against the loop cut by hand, on the schematic at tt in the dark

def test_probe_against_the_loop_cut_by_hand(tmp_path, header, schematic):
    probed = probe(schematic, tmp_path / "probe", header=header)
    cut = spice.run(supply.filled(BROKEN, header, schematic, {}), tmp_path / "cut")
    assert spice.value(probed, "loop_gain_db") == pytest.approx(spice.value(cut, "loop_gain_db"), abs=0.5)
    assert spice.value(probed, "phase_margin_deg") == pytest.approx(spice.value(cut, "phase_margin_deg"), abs=2.0)
    assert spice.value(probed, "unity_hz") == pytest.approx(spice.value(cut, "unity_hz"), rel=0.02)


# the probe against a hand figure from the operating point

def operating_deck(header, netlist, fingers):
    """The bench's circuit at its operating point, printing gm, gds and cgg of every finger."""
    lines = BENCH.read_text().split(".control")[0].splitlines()
    deck = [lines[0], header.rstrip(), f".include {netlist.resolve()}", *lines[1:], ".control", "op"]
    for finger, kind in fingers:
        for parameter in ("gm", "gds", "cgg"):
            deck.append(f"let {finger}_{parameter} = @m.xdut.x{finger}.msky130_fd_pr__{kind}_01v8[{parameter}]")
            deck.append(f"print {finger}_{parameter}")
    return "\n".join(deck + [".endc", ".end"]) + "\n"


def hand_loop_gain_db(totals, rf, frequency=1e6):
    """|T| at low frequency: Ma and Mb drive X, loaded by every conductance on X and by Rf into IN's capacitance."""
    drive = totals["ma"]["gm"] + totals["mb"]["gm"]
    on_x = sum(totals[device]["gds"] for device in ("ma", "mb", "mdn", "mdp")) + totals["mdn"]["gm"] + totals["mdp"]["gm"]
    load = 1 / (2j * math.pi * frequency * (CD + totals["ma"]["cgg"] + totals["mb"]["cgg"]))
    loop = drive / (on_x + 1 / (rf + load)) * load / (rf + load)
    return 20 * math.log10(abs(loop))


def test_loop_gain_against_the_operating_point(tmp_path, header, schematic):
    fingers = re.findall(r"^X(M(?:a|b|dn|dp)_\d+) \S+ \S+ \S+ \S+ sky130_fd_pr__([np]fet)_01v8 ", schematic.read_text(), re.M)
    fingers = [(finger.lower(), kind) for finger, kind in fingers]
    devices = {finger.split("_")[0] for finger, _ in fingers}
    assert devices == {"ma", "mb", "mdn", "mdp"}

    output = spice.run(operating_deck(header, schematic, fingers), tmp_path / "op")
    totals = {device: {"gm": 0.0, "gds": 0.0, "cgg": 0.0} for device in devices}
    for finger, _ in fingers:
        for parameter in ("gm", "gds", "cgg"):
            totals[finger.split("_")[0]][parameter] += spice.value(output, f"{finger}_{parameter}")
    expected = hand_loop_gain_db(totals, read_sizes(SIZES)["Rf"]["ohms"])

    probed = probe(schematic, tmp_path / "probe", header=header)
    assert spice.value(probed, "loop_gain_db") == pytest.approx(expected, abs=0.2)


def test_hand_loop_gain_is_the_conductance_ratio_at_low_frequency():
    totals = {"ma": {"gm": 4e-3, "gds": 1e-4, "cgg": 0.0}, "mb": {"gm": 2e-3, "gds": 2e-4, "cgg": 0.0},
              "mdn": {"gm": 1e-3, "gds": 1e-4, "cgg": 0.0}, "mdp": {"gm": 5e-4, "gds": 1e-4, "cgg": 0.0}}
    assert hand_loop_gain_db(totals, 2.5e3, frequency=1e3) == pytest.approx(20 * math.log10(6e-3 / 2e-3), abs=0.01)
