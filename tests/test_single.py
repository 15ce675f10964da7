import math
from dataclasses import replace
from pathlib import Path

import pytest

from quickreceiver import spice
from quickreceiver.build import read_sizes
from quickreceiver.sizing import model, single
from quickreceiver.sizing.devices import read_columns
from quickreceiver.sizing.single import Figures, Outcome, Reference, Shape

ROOT = Path(__file__).resolve().parents[1]
# operating-point figures of one finger; ngspice gives the intrinsic capacitances as signed derivatives dQx/dVy
PARAMETERS = ("gm", "gds", "cgs", "cgd", "cgb", "cdd", "cgso", "cgdo", "cgbo", "capbd")
BOX = 2.0e-3
SHAPE = Shape(0.15, 14, 29)


# Selection on stand-in figures

def figures(current=0.99 * BOX, **changed):
    """Figures at every rule corner, each corner's tz, bandwidth and peaking changeable as corner__field."""
    made = {entry.name: Figures(65.0, 1.5e9, 0.2, current) for entry in single.RULE_CORNERS}
    for key, value in changed.items():
        corner, name = key.split("__")
        made[corner] = replace(made[corner], **{name: value})
    return made


def broken(found):
    return [rule for rule, _corner, _figure in single.rule_failures(found, BOX)]


def test_stand_in_holds_every_rule():
    assert broken(figures()) == []


@pytest.mark.parametrize("inside, outside", [(0.971, 0.969), (0.999, 1.001)])
def test_current_just_inside_and_just_past_the_window(inside, outside):
    assert broken(figures(current=inside * BOX)) == []
    assert broken(figures(current=outside * BOX)) == ["current"]


def test_current_is_held_at_tt_only():
    assert broken(figures(ff_hot__current=2 * BOX)) == []


@pytest.mark.parametrize("key, inside, outside, rule", [
    ("ss_cold_low__peaking", 1.49, 1.51, "peaking"),
    ("tt__peaking", 1.49, 1.51, "peaking"),
    ("ff_hot_high__tz", 60.01, 59.99, "transimpedance"),
    ("ss_cold__tz", 60.01, 59.99, "transimpedance"),
])
def test_each_rule_just_inside_and_just_past(key, inside, outside, rule):
    assert broken(figures(**{key: inside})) == []
    assert broken(figures(**{key: outside})) == [rule]


def test_a_missing_corner_fails():
    found = figures()
    del found["ff_hot_low"]
    assert single.rule_failures(found, BOX) == [("simulated", "ff_hot_low", "no figures")]


def test_a_garbled_figure_fails():
    assert broken(figures(ss_hot__bandwidth=math.nan)) == ["simulated"]


def test_best_takes_the_larger_product_in_both_orders():
    low = ("low", figures(tt__bandwidth=1.4e9))
    high = ("high", figures(tt__bandwidth=1.6e9))
    assert single.best([low, high], BOX)[0] == "high"
    assert single.best([high, low], BOX)[0] == "high"


def test_best_passes_over_a_larger_product_that_breaks_a_rule():
    peaked = ("peaked", figures(tt__bandwidth=1.6e9, ff_cold__peaking=1.6))
    plain = ("plain", figures(tt__bandwidth=1.4e9))
    for order in ([peaked, plain], [plain, peaked]):
        assert single.best(order, BOX)[0] == "plain"
    assert single.best([peaked], BOX) is None


def test_transimpedance_counts_in_the_product():
    lower = ("lower", figures(tt__tz=64.0, tt__bandwidth=1.5e9))
    higher = ("higher", figures(tt__tz=66.0, tt__bandwidth=1.3e9))
    for order in ([lower, higher], [higher, lower]):
        assert single.best(order, BOX)[0] == "higher"


def outcome(name, bandwidth):
    shape = Shape(0.15, name, 2 * name)
    found = figures(tt__bandwidth=bandwidth)
    return Outcome(shape, {}, Reference(shape, 2000.0), found)


def test_winner_in_both_orders():
    small, large = outcome(10, 1.4e9), outcome(11, 1.6e9)
    assert single.winner([small, large], BOX) is large
    assert single.winner([large, small], BOX) is large
    unsettled = Outcome(Shape(0.15, 12, 24), {})
    assert single.winner([unsettled], BOX) is None


# The order of the corner runs, on stand-in responses

def fake_responses(table):
    """A stand-in for single.responses that answers from {rf: {corner: Figures}}, and records what it was asked."""
    asked = []

    def answer(references, _folder, corners):
        asked.append([reference.rf for reference in references])
        return {entry.name: {reference: table[reference.rf][entry.name] for reference in references} for entry in corners}

    return answer, asked


def test_search_takes_the_best_rf_that_holds_every_corner(monkeypatch, tmp_path):
    # products at tt fall with the grid's order; the two best peak at ss_cold_low, the third holds
    grid = (1000.0, 1100.0, 1200.0, 1300.0)
    table = {rf: figures(tt__bandwidth=2e9 - rf * 1e5) for rf in grid}
    table[1000.0]["ss_cold_low"] = replace(table[1000.0]["ss_cold_low"], peaking=2.0)
    table[1100.0]["ss_cold_low"] = replace(table[1100.0]["ss_cold_low"], peaking=1.6)
    answer, asked = fake_responses(table)
    monkeypatch.setattr(single, "responses", answer)
    found = single.search_rf([SHAPE], BOX, tmp_path, grid=grid)[SHAPE]
    assert found.chosen == Reference(SHAPE, 1200.0)
    assert found.checked == 4
    assert asked == [list(grid), [1000.0, 1100.0], [1200.0, 1300.0]]


def test_search_leaves_a_shape_unsettled_when_no_rf_holds(monkeypatch, tmp_path):
    grid = (1000.0, 1100.0)
    table = {rf: figures(ff_hot__tz=59.0) for rf in grid}
    answer, _asked = fake_responses(table)
    monkeypatch.setattr(single, "responses", answer)
    found = single.search_rf([SHAPE], BOX, tmp_path, grid=grid)[SHAPE]
    assert found.chosen is None and found.checked == 2


def test_search_skips_the_corners_for_an_rf_that_fails_at_tt(monkeypatch, tmp_path):
    grid = (1000.0, 1100.0)
    table = {1000.0: figures(current=1.01 * BOX), 1100.0: figures()}
    answer, asked = fake_responses(table)
    monkeypatch.setattr(single, "responses", answer)
    found = single.search_rf([SHAPE], BOX, tmp_path, grid=grid)[SHAPE]
    assert found.chosen == Reference(SHAPE, 1100.0)
    assert asked[1] == [1100.0]


def test_screen_keeps_the_shape_nearest_the_ratio_inside_the_window(monkeypatch, tmp_path):
    # 25 uA a finger pair of either device, so Ma and Mb of 78 to 80 pairs together lie inside the window at 2 mA
    monkeypatch.setattr(single, "currents", lambda shapes, _folder: {shape: 25e-6 * (shape.units_n + shape.units_p) for shape in shapes})
    chosen, _measured = single.screen([(0.15, 1.0, 0, 0), (0.15, 3.0, 0, 0)], BOX, tmp_path)
    assert chosen[(0.15, 1.0, 0, 0)] == Shape(0.15, 40, 40)
    assert chosen[(0.15, 3.0, 0, 0)] == Shape(0.15, 20, 60)


def test_screen_gives_none_where_no_shape_fits(monkeypatch, tmp_path):
    # every size draws either 5 % under or over the box
    monkeypatch.setattr(single, "currents",
                        lambda shapes, _folder: {shape: BOX * (0.95 if shape.units_n < 20 else 1.05) for shape in shapes})
    chosen, _measured = single.screen([(0.15, 1.0, 0, 0)], BOX, tmp_path)
    assert chosen[(0.15, 1.0, 0, 0)] is None


# The drawn reference against simulation

@pytest.fixture(scope="module")
def sized():
    path = ROOT / "build" / "sizes.json"
    netlist = ROOT / "build" / "spice" / "tia_single.spice"
    for needed in (path, netlist):
        if not needed.is_file():
            pytest.fail(f"{needed} is missing: run make build first")
    sizes = read_sizes(path)
    if "single" not in sizes:
        pytest.fail("build/sizes.json has no single entry: run make build first")
    return sizes, netlist.read_text()


def reference_of(entry):
    pairs = lambda name: entry[name]["nf"] // 2 if name in entry else 0
    shape = Shape(entry["Ma"]["l"], pairs("Ma"), pairs("Mb"), pairs("Mdn"), pairs("Mdp"))
    return Reference(shape, entry["Rf"]["ohms"])


def operating_deck(entry, cell):
    """tia_single at tt with the bench's loads, and the figures of one finger of Ma and of Mb."""
    lines = ["* tia_single operating point", spice.header(entry).rstrip(), cell,
             "Xdut in fb out vdd 0 tia_single", "Vfb fb in 0", "Vdd vdd 0 {vdd}", "Cd in 0 300f", "Cload out 0 100f",
             "Iin 0 in dc 0 ac 1", ".control", "set wr_singlescale", "op", "let idd = -i(vdd)", "print idd"]
    for device, kind in (("ma", "nfet"), ("mb", "pfet")):
        for name in PARAMETERS:
            lines.append(f"let {device}_{name} = @m.xdut.x{device}_0.msky130_fd_pr__{kind}_01v8[{name}]")
        lines.append("print " + " ".join(f"{device}_{name}" for name in PARAMETERS))
    lines += ["ac dec 80 1e6 30e9", "wrdata response.txt vm(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_bandwidth_against_the_two_node_model(sized, tmp_path):
    sizes, cell = sized
    entry = sizes["single"]
    assert "Mdn" not in entry and "Mdp" not in entry, "the two-node model below has no diode load"
    corner = spice.corner("tt")
    output = spice.run(operating_deck(corner, cell), tmp_path)
    value = lambda name: spice.value(output, name)
    fingers = {"ma": entry["Ma"]["nf"], "mb": entry["Mb"]["nf"]}

    def summed(figure):
        return sum(count * figure(lambda key: value(f"{device}_{key}")) for device, count in fingers.items())

    # The pfet's intrinsic dQg/dVd is positive at the trip point and takes most of its overlap back, so Cgd is
    # cgdo - cgd. The drain's own charge gives Cout, less what Cgd already holds.
    loop = model.Loop(
        corner="tt", temp=27.0, trip=0.0, current=value("idd"),
        gm=summed(lambda get: get("gm")),
        go=summed(lambda get: get("gds")),
        rf=entry["Rf"]["ohms"],
        cin=model.CD + summed(lambda get: get("cgso") + get("cgbo") - get("cgs") - get("cgb")),
        cf=summed(lambda get: get("cgdo") - get("cgd")),
        cx=single.OUTPUT_LOAD + summed(lambda get: get("cdd") + get("capbd") + get("cgd")),
        cgs_n=0.0, cgs_p=0.0, gm_n=0.0, gm_p=0.0)
    columns = read_columns(tmp_path / "response.txt", 1)
    simulated = model.crossing(columns[0], columns[1])
    predicted, _peaking = loop.bandwidth_peaking()
    assert predicted == pytest.approx(simulated, rel=0.15)
    assert loop.transimpedance_dbohm() == pytest.approx(20 * math.log10(columns[1][0]), abs=0.3)


def test_search_netlist_matches_the_drawn_cell(sized, tmp_path):
    # ngspice could drop the search's m= on the kit's device silently; the drawn netlist repeats each finger
    sizes, cell = sized
    reference = reference_of(sizes["single"])
    corner = spice.corner("ss_cold")
    searched = single.responses([reference], tmp_path / "search", [corner])["ss_cold"][reference]
    drawn = single.schematic_figures([cell], ["tia_single"], tmp_path / "drawn", [corner])["ss_cold"][0]
    assert searched.current == pytest.approx(drawn.current, rel=1e-4, abs=0)
    assert searched.bandwidth == pytest.approx(drawn.bandwidth, rel=1e-4)
    assert searched.tz == pytest.approx(drawn.tz, abs=1e-3)


def test_drawn_cell_draws_the_box_current_at_tt(sized, tmp_path):
    sizes, cell = sized
    box = (ROOT / "build" / "spice" / "box_tia.spice").read_text()
    found = single.schematic_figures([box, cell], ["box_tia", "tia_single"], tmp_path, [spice.corner("tt")])["tt"]
    assert single.in_window(found[1].current, found[0].current), (found[0].current, found[1].current)
