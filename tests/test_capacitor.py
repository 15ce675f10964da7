import math
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest
from conftest import extract_built

from quickreceiver import capacitor as mim, tech
from quickreceiver.capacitor import capacitor
from quickreceiver.cell import Cell

PORTS = ["TOP", "BOT"]
SIZES = [(2.0, 2.0, (1, 1)), (6.0, 4.0, (1, 1)), (3.0, 3.0, (2, 2)), (2.5, 7.35, (3, 1)), (30.0, 30.0, (1, 2)),
         (3.01, 3.01, (2, 2)), (12.41, 23.24, (2, 1)), (4.58, 2.9, (3, 1)), (24.245, 15.655, (2, 3))]
CELLS = ["prim_cap_single", "prim_cap_array", "prim_cap_array_wide", "prim_cap_two_columns", "prim_cap_three_columns",
         "prim_cap_large_grid"]


@pytest.fixture
def write_capacitor(tmp_path):
    """Write one capacitor as cell dut, each port labelled on its met2 pad."""
    def write(part):
        cell = Cell("dut", PORTS)
        placed = cell.place(part)
        for net in PORTS:
            pin = placed.pins_of(net)[0]
            cell.label(net, pin.layer, pin.box)
        return cell.write(tmp_path)
    return write


def boxes(layout, key):
    return sorted((polygon.bbox() for polygon in layout.region(key).each()), key=lambda found: (found.bottom, found.left))


# kit model

def test_capm_layer_comes_from_the_kit():
    assert tech.layer("capm") == (89, 44)
    assert tech.layer("via3") == (70, 44)
    assert tech.layer("met4") == (71, 20)


def test_model_facts_come_from_the_kit():
    facts = mim.model()
    assert facts["area_f_per_um2"] == pytest.approx(2e-15, abs=0)
    assert facts["dw_um"] == pytest.approx(0.15)
    assert facts["perimeter_f_per_um"] == pytest.approx(1.5e-16, abs=0)


def test_missing_model_file_is_refused(tmp_path, monkeypatch):
    mim.model.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    try:
        with pytest.raises(tech.TechError, match="capacitor model file is missing"):
            mim.model()
    finally:
        monkeypatch.undo()
        mim.model.cache_clear()


def test_unit_grows_each_side_by_dw():
    assert mim.unit_farads(10.0, 5.0) == pytest.approx(2e-15 * 10.15 * 5.15, abs=0)


def test_square_side_gives_the_target():
    side = mim.square_side(1e-12, units=4)
    assert side == 11030
    assert 4 * mim.unit_farads(side / 1000, side / 1000) == pytest.approx(1e-12, rel=2e-3, abs=0)
    assert 4 * 2e-15 * (side / 1000 + 0.15) ** 2 == pytest.approx(1e-12, rel=2e-3, abs=0)


def test_capacitor_simulates_at_its_value(tmp_path, write_capacitor):
    """An ngspice AC run at tt of the array's own netlist lines, read as the reactance at 1 MHz."""
    part = capacitor(10.0, 8.0, ("TOP", "BOT"), units=(2, 3))
    _, spice = write_capacitor(part)
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    deck = tmp_path / "cap.sp"
    deck.write_text(f"""* cap_mim_m3_1 array at tt
.lib {library} tt
.include {spice}
I1 0 a dc 0 ac 1
R1 a 0 1e12
X1 a 0 dut
.control
set num_threads=1
ac lin 1 1meg 1meg
print vm(a)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    match = re.search(r"vm\(a\)\s*=\s*([-+\d.eE]+)", result.stdout)
    assert match, result.stdout + result.stderr
    farads = 1 / (2 * math.pi * 1e6 * float(match.group(1)))
    assert farads == pytest.approx(part.facts["farads"], rel=0.01, abs=0)
    assert farads == pytest.approx(6 * 2e-15 * 10.15 * 8.15, rel=0.01, abs=0)


# a doubled model

@pytest.fixture
def doubled_model(monkeypatch):
    facts = mim.model()
    doubled = dict(facts, area_f_per_um2=2 * facts["area_f_per_um2"], perimeter_f_per_um=2 * facts["perimeter_f_per_um"])
    monkeypatch.setattr(mim, "model", lambda: doubled)


@pytest.mark.parametrize("comparison", [test_model_facts_come_from_the_kit, test_unit_grows_each_side_by_dw,
                                        test_square_side_gives_the_target], ids=["facts", "unit", "square side"])
def test_doubled_model_fails(doubled_model, comparison):
    with pytest.raises(AssertionError):
        comparison()


def test_doubled_model_fails_the_simulated_value(doubled_model, tmp_path, write_capacitor):
    # the comparison with part.facts, not a failed ngspice run
    with pytest.raises(AssertionError, match="±"):
        test_capacitor_simulates_at_its_value(tmp_path, write_capacitor)


# drawn geometry

@pytest.mark.parametrize("width, length, units", SIZES)
def test_plates_and_lines_agree(write_capacitor, drawn, width, length, units):
    gds, spice = write_capacitor(capacitor(width, length, ("TOP", "BOT"), units=units))
    layout = drawn(gds)
    plates = boxes(layout, "capm")
    lines = [line.split() for line in spice.read_text().splitlines() if line.startswith("X")]

    assert len(plates) == units[0] * units[1]
    assert len(lines) == len(plates)
    for plate in plates:
        assert (plate.width(), plate.height()) == (round(width * 1000), round(length * 1000))
        assert all(value % tech.GRID == 0 for value in (plate.left, plate.bottom, plate.right, plate.top))
    for line in lines:
        assert line[1:4] == ["TOP", "BOT", "sky130_fd_pr__cap_mim_m3_1"]
        assert line[4:] == [f"l={length:g}", f"w={width:g}"]


@pytest.mark.parametrize("width, length, units", SIZES)
def test_both_plates_reach_met2_pads(drawn, write_capacitor, width, length, units):
    part = capacitor(width, length, ("TOP", "BOT"), units=units)
    assert sorted(pin.net for pin in part.pins) == ["BOT", "TOP"]
    assert {pin.layer for pin in part.pins} == {"met2"}
    layout = drawn(write_capacitor(part)[0])
    met3 = layout.region("met3")
    assert met3.count() == 2
    for pin in part.pins:
        pad = db.Region(pin.box)
        assert pin.box.height() >= 600
        assert not (layout.region("via2") & pad).is_empty()
        assert met3.interacting(pad).count() == 1
    bottom_plate = met3.interacting(db.Region(part.pins_of("BOT")[0].box))
    island = met3.interacting(db.Region(part.pins_of("TOP")[0].box))
    capm = layout.region("capm")
    assert (capm - bottom_plate).is_empty()
    assert (capm & island).is_empty()
    assert not (layout.region("via3") & island).is_empty()
    assert layout.region("met4").count() == 1


@pytest.mark.parametrize("width, length, units", SIZES)
def test_one_met4_sheet_covers_every_plate(drawn, write_capacitor, width, length, units):
    part = capacitor(width, length, ("TOP", "BOT"), units=units)
    layout = drawn(write_capacitor(part)[0])
    capm = layout.region("capm")
    plates = capm.bbox()
    sheet = layout.region("met4") - db.Region(part.pins_of("TOP")[0].box)
    assert sheet.count() == 1
    assert sheet.is_box()
    assert (sheet.bbox().left, sheet.bbox().bottom, sheet.bbox().right) == (plates.left, plates.bottom, plates.right)
    assert sheet.bbox().top > plates.top
    assert (capm - sheet).is_empty()


@pytest.mark.parametrize("width, length, units", SIZES)
def test_plates_keep_the_capm_rules(drawn, write_capacitor, width, length, units):
    layout = drawn(write_capacitor(capacitor(width, length, ("TOP", "BOT"), units=units))[0])
    capm, met3, via3, via2 = (layout.region(key) for key in ("capm", "met3", "via3", "via2"))
    plate_cuts = via3 & capm
    assert (via3 - capm).interacting(capm).is_empty()
    assert capm.space_check(tech.CAPM_2A).is_empty()
    assert met3.enclosing_check(capm, tech.CAPM_3).is_empty()
    assert capm.enclosing_check(plate_cuts, tech.CAPM_4).is_empty()
    assert capm.separation_check(via3 - plate_cuts, tech.CAPM_5).is_empty()
    assert capm.separation_check(via2, tech.CAPM_8).is_empty()
    island = met3.not_interacting(capm)
    assert island.separation_check(capm.sized(tech.CAPM_3), tech.CAPM_2B).is_empty()


# refusals

@pytest.mark.parametrize("width, length, words", [
    (1.995, 3.0, ("width_um = 1.995", "smallest", "2 um")),
    (3.0, 1.0, ("length_um = 1.0", "smallest")),
    (3.002, 3.0, ("width_um = 3.002", "x.1b")),
    (3.0, 2.0001, ("length_um = 2.0001", "x.1b")),
    (30.005, 3.0, ("width_um = 30.005", "largest", "more units")),
    (0.0, 3.0, ("width_um = 0.0", "smallest")),
    (-3.0, 3.0, ("width_um = -3.0", "smallest")),
    (float("nan"), 3.0, ("width_um = nan", "finite number")),
    (3.0, float("inf"), ("length_um = inf", "finite number")),
    ("3", 3.0, ("width_um = '3'", "finite number")),
    (True, 3.0, ("width_um = True", "finite number")),
])
def test_bad_plates_are_refused(width, length, words):
    with pytest.raises(ValueError) as error:
        capacitor(width, length, ("TOP", "BOT"))
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("units, words", [
    ((0, 1), ("columns = 0",)),
    ((1, 0), ("rows = 0",)),
    ((-2, 2), ("columns = -2",)),
    ((2, -1), ("rows = -1",)),
    ((1.5, 2), ("columns = 1.5", "whole number")),
    ((True, 2), ("columns = True", "whole number")),
    ((2,), ("(columns, rows)",)),
    ((2, 2, 2), ("(columns, rows)",)),
    ("22", ("(columns, rows)",)),
])
def test_bad_units_are_refused(units, words):
    with pytest.raises(ValueError) as error:
        capacitor(3.0, 3.0, ("TOP", "BOT"), units=units)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("nets, words", [
    (("A", "A"), ("both plates on one net",)),
    (("A", "a"), ("both plates on one net",)),
    (("A",), ("two nets",)),
    (("A", "B", "C"), ("two nets",)),
    ("AB", ("two nets",)),
    (("A", ""), ("two nets",)),
    (("A", None), ("two nets",)),
])
def test_bad_nets_are_refused(nets, words):
    with pytest.raises(ValueError) as error:
        capacitor(3.0, 3.0, nets)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("farads, units, words", [
    (0.0, 1, ("farads = 0.0",)),
    (-1e-12, 1, ("farads = -1e-12",)),
    (1e-12, 0, ("units = 0",)),
])
def test_bad_targets_are_refused(farads, units, words):
    with pytest.raises(ValueError) as error:
        mim.square_side(farads, units)
    for word in words:
        assert word in str(error.value)


# Magic's form of the device line

@pytest.fixture(scope="module")
def extracted_capacitors(tmp_path_factory):
    """The built capacitor test cells, extracted with R and C by signoff extract, beside their schematics."""
    root = Path(__file__).resolve().parents[1]
    extracted = extract_built(CELLS, tmp_path_factory.mktemp("capacitors"))
    return {cell: (extracted[cell], root / "build" / "spice" / f"{cell}.spice") for cell in CELLS}


def device_lines(path):
    """Device lines without their names, each node cut back to its net (A__label0xt1 is A)."""
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            found.append([re.sub(r"__.*$", "", word) for word in words[1:3]] + words[3:])
    return sorted(found)


@pytest.mark.parametrize("cell", CELLS)
def test_lines_take_magics_form(extracted_capacitors, cell):
    extracted, written = extracted_capacitors[cell]
    assert device_lines(written) == device_lines(extracted)


# rows of plates for decoupling

ROW = db.Box(0, 0, 20000, 5000)


def test_plate_row_draws_a_plate_for_each_span(tmp_path, drawn):
    part = mim.plate_row(ROW, [(0, 10000), (10840, 20000)], ("TOP", "BOT"), name="Cd")
    assert [device.line() for device in part.devices] == [
        "XCd_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=5 w=10",
        "XCd_1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=5 w=9.16",
    ]
    assert part.facts["farads"] == pytest.approx(mim.unit_farads(10, 5) + mim.unit_farads(9.16, 5), rel=1e-9, abs=0)

    cell = Cell("dut", PORTS)
    cell.place(part)
    cell.label("TOP", "met2", db.Box(0, 0, 1000, 1000))
    cell.label("BOT", "met2", db.Box(2000, 0, 3000, 1000))
    layout = drawn(cell.write(tmp_path)[0])
    assert layout.region("capm").count() == 2
    assert (layout.region("met3") ^ db.Region(ROW.enlarged(tech.CAPM_3, tech.CAPM_3))).is_empty()
    assert (layout.region("met4") ^ db.Region(ROW)).is_empty()
    assert (layout.region("via3") - layout.region("capm").sized(-tech.CAPM_4)).is_empty()


@pytest.mark.parametrize("spans, words", [
    ([], ("no plate spans",)),
    ([(0, 10000), (10835, 20000)], ("closer than 0.84 um", "capm.2a")),
    ([(10840, 20000), (0, 10000)], ("in order",)),
    ([(-5, 10000)], ("in order",)),
    ([(0, 20005)], ("in order",)),
    ([(0, 1995)], ("1.995 um", "outside the kit's")),
    ([(0, 10002)], ("x.1b",)),
])
def test_bad_plate_rows_are_refused(spans, words):
    with pytest.raises(ValueError) as error:
        mim.plate_row(ROW, spans, ("TOP", "BOT"))
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("width, fits", [(30000, True), (30005, False)])
def test_plate_row_takes_plates_up_to_the_largest(width, fits):
    area = db.Box(0, 0, width, 5000)
    if fits:
        assert len(mim.plate_row(area, [(0, width)], ("TOP", "BOT")).devices) == 1
    else:
        with pytest.raises(ValueError, match="30.005 um"):
            mim.plate_row(area, [(0, width)], ("TOP", "BOT"))


@pytest.mark.parametrize("height, fits", [(2000, True), (1995, False)])
def test_plate_row_takes_rows_down_to_the_smallest(height, fits):
    area = db.Box(0, 0, 5000, height)
    if fits:
        assert len(mim.plate_row(area, [(0, 5000)], ("TOP", "BOT")).devices) == 1
    else:
        with pytest.raises(ValueError, match="1.995 um"):
            mim.plate_row(area, [(0, 5000)], ("TOP", "BOT"))


@pytest.mark.parametrize("nets", [("A", "a"), ("A",), ("A", None), "AB"])
def test_plate_row_refuses_bad_nets(nets):
    with pytest.raises(ValueError, match="nets = "):
        mim.plate_row(ROW, [(0, 20000)], nets)
