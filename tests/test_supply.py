import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from quickreceiver import capacitor, spice
from quickreceiver.cell import Cell
from quickreceiver.cells import box_tia
from quickreceiver.netlist import Device
from quickreceiver.studies import supply

CASES = Path(__file__).parent / "cases"
STAND_IN = CASES / "supply_stand_in.spice"
ADMITTANCE = CASES / "supply_admittance.sp"
NAMES = [name for name, _, _ in supply.POINTS]
TAGS = {"100mhz": 100e6, "1ghz": 1e9}

# the stand-in's elements and the bench's load on OUT
LOAD, BYPASS, TOP, BOTTOM, CLOAD = 20.0, 1e-9, 1e3, 1e3, 100e-15


def package(frequency):
    return 1.0 + 2j * math.pi * frequency * 1e-9


def hand(frequency):
    """Ripple in mV at VDD and at OUT of the stand-in, for 1 V at the source behind 1 nH and 1 ohm."""
    omega = 2 * math.pi * frequency
    bottom = 1 / (1 / BOTTOM + 1j * omega * CLOAD)
    admittance = 1 / LOAD + 1j * omega * BYPASS + 1 / (TOP + bottom)
    pin = 1 / (1 + package(frequency) * admittance)
    return {"VDD": abs(pin) * 1e3, "OUT": abs(pin * bottom / (TOP + bottom)) * 1e3}


@pytest.fixture(scope="module")
def header():
    return spice.header(spice.corner("tt"))


# one point against the hand figures

@pytest.mark.parametrize("iavg", supply.LIGHTS)
def test_ripple_of_the_stand_in_is_the_hand_figure(tmp_path, header, iavg):
    found = supply.ripple(supply.BENCH, header, STAND_IN, iavg, tmp_path)
    for name, node, frequency in supply.POINTS:
        expected = hand(frequency)[node]
        assert found[name] == pytest.approx(expected, rel=0.01), name


def test_hand_figures_tell_the_pin_from_the_source():
    # The source side reads 1000 mV, and OUT half of the pin, so a swapped node misses by far more than 1 %.
    for frequency in TAGS.values():
        figures = hand(frequency)
        assert abs(figures["VDD"] / 1000 - 1) > 0.05
        assert abs(figures["OUT"] / figures["VDD"] - 1) > 0.05


def test_admittance_from_an_ideal_source_gives_the_package_run(tmp_path, header):
    output = spice.run(supply.filled(ADMITTANCE, header, STAND_IN, {}), tmp_path / "ideal")
    parts = supply.printed(output, [f"{part}_{tag}" for part in ("real", "imag") for tag in TAGS])
    found = supply.ripple(supply.BENCH, header, STAND_IN, 0.0, tmp_path / "package")
    for tag, frequency in TAGS.items():
        admittance = complex(parts[f"real_{tag}"], parts[f"imag_{tag}"])
        expected = abs(1 / (1 + package(frequency) * admittance)) * 1e3
        assert found[f"vdd_{tag}_mv"] == pytest.approx(expected, rel=0.01)


def test_supply_current_of_the_stand_in_is_the_hand_figure(tmp_path, header):
    found = supply.supply_current(supply.OPERATING, header, STAND_IN, 0.0, tmp_path)
    assert found == pytest.approx(1.8 / LOAD * 1e3 + 1.8 / (TOP + BOTTOM) * 1e3, rel=1e-6)


# failed runs and broken benches

def test_failed_ngspice_run_fails(tmp_path, header):
    netlist = tmp_path / "other.spice"
    netlist.write_text(STAND_IN.read_text().replace("box_tia", "other"))
    with pytest.raises(spice.SimulationError):
        supply.ripple(supply.BENCH, header, netlist, 0.0, tmp_path / "run")


def test_missing_netlist_fails(tmp_path, header):
    with pytest.raises(spice.SimulationError, match="include file"):
        supply.ripple(supply.BENCH, header, tmp_path / "none.spice", 0.0, tmp_path / "run")


def test_missing_bench_fails(tmp_path, header):
    with pytest.raises(supply.StudyError, match="is missing"):
        supply.filled(tmp_path / "none.sp", header, STAND_IN, {"iavg": 0})


def test_bench_without_the_parameter_fails(tmp_path, header):
    bench = tmp_path / "bench.sp"
    bench.write_text(supply.BENCH.read_text().replace(".param iavg=0\n", ""))
    with pytest.raises(supply.StudyError, match="iavg"):
        supply.filled(bench, header, STAND_IN, {"iavg": 0, "lpackage": 1e-9, "rpackage": 1.0})


def test_bench_without_a_title_line_fails(tmp_path, header):
    bench = tmp_path / "bench.sp"
    bench.write_text(".param iavg=0\n.end\n")
    with pytest.raises(supply.StudyError, match="title line"):
        supply.filled(bench, header, STAND_IN, {"iavg": 0})


def test_parameters_are_set_after_the_title_line(header):
    deck = supply.filled(supply.BENCH, header, STAND_IN, {"iavg": 100e-6, "lpackage": 2e-9, "rpackage": 3.0})
    lines = deck.splitlines()
    assert lines[0] == supply.BENCH.read_text().splitlines()[0]
    assert ".param iavg=0.0001" in lines and ".param lpackage=2e-09" in lines and ".param rpackage=3" in lines
    assert ".param iavg=0" not in lines


# printed values

GOOD = "\n".join(["vdd_100mhz_mv = 1.074811e+03", "vdd_1ghz_mv = 2.564657e+01", "out_100mhz_mv = 5.371407e+02",
                  "out_1ghz_mv = 1.223378e+01"]) + "\n"


def test_printed_values_are_read():
    found = supply.printed(GOOD, NAMES, positive=True)
    assert found == {"vdd_100mhz_mv": pytest.approx(1074.811, rel=1e-9), "vdd_1ghz_mv": pytest.approx(25.64657, rel=1e-9),
                     "out_100mhz_mv": pytest.approx(537.1407, rel=1e-9), "out_1ghz_mv": pytest.approx(12.23378, rel=1e-9)}


def test_missing_value_fails():
    output = GOOD.replace("out_1ghz_mv = 1.223378e+01\n", "")
    with pytest.raises(supply.StudyError, match="out_1ghz_mv 0 times"):
        supply.printed(output, NAMES)


def test_repeated_value_fails():
    with pytest.raises(supply.StudyError, match="vdd_1ghz_mv 2 times"):
        supply.printed(GOOD + "vdd_1ghz_mv = 3.0e+01\n", NAMES)


@pytest.mark.parametrize("garbled", ["1.2.3", "12.5mV", "nan", "inf", "", "1e+03 2e+03", "e+03"])
def test_garbled_value_fails(garbled):
    output = GOOD.replace("= 2.564657e+01", f"= {garbled}")
    with pytest.raises(supply.StudyError, match="vdd_1ghz_mv"):
        supply.printed(output, NAMES)


@pytest.mark.parametrize("number", ["0", "-1.0e+01"])
def test_ripple_that_is_not_positive_fails(number):
    output = GOOD.replace("= 2.564657e+01", f"= {number}")
    with pytest.raises(supply.StudyError, match="positive"):
        supply.printed(output, NAMES, positive=True)


# decoupling capacitance

def test_decoupling_sums_the_plates_between_the_supplies():
    cell = Cell("box_tia", box_tia.PORTS)
    cell.place(capacitor.capacitor(5, 5, ("VDD", "VSS"), units=(2, 2), name="Cdecouple"))
    cell.place(capacitor.capacitor(4, 4, ("VSS", "VDD"), name="Cturned"))
    cell.place(capacitor.capacitor(6, 6, ("G1", "VSS"), name="Cz"))
    farads, plates = supply.decoupling(cell.devices())
    assert plates == 5
    expected = 4 * capacitor.unit_farads(5, 5) + capacitor.unit_farads(4, 4)
    assert farads == pytest.approx(expected, rel=1e-12, abs=0)


def test_no_plates_give_no_decoupling():
    cell = Cell("box_tia", box_tia.PORTS)
    cell.place(capacitor.capacitor(6, 6, ("G1", "VSS"), name="Cz"))
    assert supply.decoupling(cell.devices()) == (0.0, 0)


@pytest.mark.parametrize("params", [{"w": "5", "l": "x"}, {"w": "5"}])
def test_unreadable_plate_fails(params):
    plate = Device("Cbad", capacitor.MODEL, ("VDD", "VSS"), params)
    with pytest.raises(supply.StudyError, match="Cbad"):
        supply.decoupling([plate])


# the report

def variant(name, vdd_1ghz_mv, plates=4):
    ripple = {light: {point: 100.0 for point in NAMES} for light in supply.LIGHTS}
    ripple[0.0]["vdd_1ghz_mv"] = vdd_1ghz_mv
    return supply.Variant(name, plates * 0.5e-12, plates, ripple, {light: 2.0 for light in supply.LIGHTS})


@pytest.mark.parametrize("with_mv, without_mv, change", [(50.0, 100.0, -6.02), (100.0, 50.0, 6.02)])
@pytest.mark.parametrize("reverse", [False, True])
def test_change_by_the_array_is_with_over_without(with_mv, without_mv, change, reverse):
    variants = [variant("with", with_mv), variant("without", without_mv)]
    delta = supply.changes(*variants)
    assert delta[0.0]["vdd_1ghz_mv"] == pytest.approx(change, abs=0.005)
    assert delta[100e-6]["vdd_1ghz_mv"] == 0
    text = supply.report(variants[::-1] if reverse else variants, "abc1234")
    assert f"| dark | +0.00 dB | {change:+.2f} dB | +0.00 dB | +0.00 dB |" in text


def test_report_gives_each_figure_in_mv_and_db():
    text = supply.report([variant("with", 50.0), variant("without", 100.0, plates=0)], "abc1234 with uncommitted changes")
    assert "Made at commit abc1234 with uncommitted changes," in text
    assert "| with | dark | 100.00 mV (-20.00 dB) | 50.00 mV (-26.02 dB) | 100.00 mV (-20.00 dB) | 100.00 mV (-20.00 dB) |" in text
    assert "| with | 2.00 pF | 4 | 2.000 mA | 2.000 mA |" in text
    assert "| without | 0.00 pF | 0 | 2.000 mA | 2.000 mA |" in text
    assert "same layout" not in text


def test_report_says_when_the_array_is_not_drawn():
    text = supply.report([variant("with", 100.0, plates=0), variant("without", 100.0, plates=0)], "abc1234")
    assert "holds no cap_mim_m3_1 plate between VDD and VSS" in text


# the commit

def git(folder, *arguments):
    environment = dict(os.environ, GIT_AUTHOR_NAME="quickreceiver", GIT_AUTHOR_EMAIL="quickreceiver@localhost",
                       GIT_COMMITTER_NAME="quickreceiver", GIT_COMMITTER_EMAIL="quickreceiver@localhost")
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True, env=environment)


def test_commit_is_marked_when_the_tree_has_changes(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "file.txt").write_text("one\n")
    git(tmp_path, "add", "file.txt")
    git(tmp_path, "commit", "-q", "-m", "one")
    clean = supply.commit(tmp_path)
    assert len(clean) >= 7 and " " not in clean
    (tmp_path / "file.txt").write_text("two\n")
    assert supply.commit(tmp_path) == f"{clean} with uncommitted changes"


def test_commit_outside_a_git_tree_fails(tmp_path):
    with pytest.raises(supply.StudyError, match="not in a git tree"):
        supply.commit(tmp_path)


# the study's steps, with drawing and extraction stood in

def test_study_draws_extracts_and_runs_each_variant(tmp_path, monkeypatch):
    flags, folders = [], []

    def drawn(sizes, decoupling):
        flags.append(decoupling)
        cell = Cell("box_tia", box_tia.PORTS)
        if decoupling:
            cell.place(capacitor.capacitor(5, 5, ("VDD", "VSS"), units=(2, 1), name="Cdecouple"))
        return cell

    def extracted(cells, folder, parasitics):
        assert [cell.name for cell in cells] == ["box_tia"] and parasitics == "rc"
        folders.append(Path(folder))
        Path(folder).mkdir(parents=True)
        path = Path(folder) / "box_tia.spice"
        shutil.copy(STAND_IN, path)
        return {"box_tia": path}

    monkeypatch.setattr(box_tia, "build", drawn)
    monkeypatch.setattr(supply.extract, "extract", extracted)
    variants = supply.study(CASES / "sizes_example.json", tmp_path)

    assert flags == [True, False]
    assert folders == [tmp_path / "with", tmp_path / "without"]
    assert [(item.name, item.plates) for item in variants] == [("with", 2), ("without", 0)]
    assert variants[0].farads == pytest.approx(2 * capacitor.unit_farads(5, 5), rel=1e-12, abs=0)
    for item in variants:
        for light in supply.LIGHTS:
            for name, node, frequency in supply.POINTS:
                assert item.ripple[light][name] == pytest.approx(hand(frequency)[node], rel=0.01)
            assert item.current[light] == pytest.approx(1.8 / LOAD * 1e3 + 1.8 / (TOP + BOTTOM) * 1e3, rel=1e-6)


def test_missing_sizes_fail_the_study(tmp_path, capsys):
    assert supply.main(["--sizes", str(tmp_path / "none.json"), "--out", str(tmp_path / "out")]) == 1
    assert "sizes file" in capsys.readouterr().err
