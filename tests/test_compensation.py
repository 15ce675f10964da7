import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from quickreceiver import capacitor, spice
from quickreceiver.build import read_sizes
from quickreceiver.sizing import compensation, devices, model
from quickreceiver.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]


# Bias and AC budgets on stand-in figures

def device(vds=0.5, vdsat=0.3, gm=5e-3, gds=0.5e-3, current=1e-3):
    figures = {name: 0.0 for name in compensation.PARAMETERS}
    figures.update(vds=vds, vdsat=vdsat, gm=gm, gds=gds, id=current)
    return figures


def bias(idd=3e-3, mc_margin=0.2, m1_margin=0.2, kc=0.8):
    return compensation.Bias(idd, 0.8, 1.0, kc, 62.0, device(vds=-(0.3 + mc_margin), vdsat=-0.3), device(vds=0.3 + m1_margin, vdsat=0.3))


def rules(**changed):
    points = {(corner, light): bias() for corner in ("tt", "ss_cold", "ff_hot") for light in compensation.LIGHTS}
    for key, value in changed.items():
        corner, light, field = key.split("__")
        points[(corner, float(light))] = replace(points[(corner, float(light))], **{field: value}) if field == "idd" else \
            bias(**{field: value})
    return [row[0] for row in compensation.bias_failures(points)]


@pytest.mark.parametrize("key, inside, outside, rule", [
    ("ff_hot__0.0001__mc_margin", 0.051, 0.049, "Mc saturation"),
    ("tt__0.0__m1_margin", 0.051, 0.049, "M1 saturation"),
    ("ff_hot__0.0001__idd", 5.49e-3, 5.51e-3, "block current"),
    ("ff_hot__0.0__idd", 5.49e-3, 5.51e-3, "block current"),
])
def test_each_bias_rule_just_inside_and_just_past(key, inside, outside, rule):
    assert rule not in rules(**{key: inside})
    assert rule in rules(**{key: outside})


def test_current_is_held_at_ff_hot_only():
    assert rules(**{"tt__0.0001__idd": 5.6e-3}) == []


def shapes(**changed):
    made = {(corner, light): compensation.Shape(63.0, 1e9, 0.2)
            for corner in ("tt", "ss_cold", "ss_cold_high") for light in compensation.LIGHTS}
    for key, value in changed.items():
        corner, light, field = key.split("__")
        made[(corner, float(light))] = replace(made[(corner, float(light))], **{field: value})
    return [row[0] for row in compensation.peaking_failures(made)]


@pytest.mark.parametrize("key, inside, outside, budget", [
    ("tt__0.0001__peaking", 0.69, 0.71, "peaking"),
    ("ss_cold_high__0.0__peaking", 1.19, 1.21, "peaking"),
    ("ss_cold__0.0__tz", 62.01, 61.99, "transimpedance"),
])
def test_each_ac_budget_just_inside_and_just_past(key, inside, outside, budget):
    assert budget not in shapes(**{key: inside})
    assert budget in shapes(**{key: outside})


def test_transimpedance_is_not_held_at_the_passive_corners():
    assert shapes(**{"ss_cold_high__0.0__tz": 61.0}) == []


class Fixed(compensation.Screen):
    """A screened stage whose worst-case Kc and load are given rather than taken from its points."""

    def __init__(self, stage, kc, load, failures=()):
        super().__init__(stage, {("tt", 0.0): bias(kc=kc)}, list(failures))
        self._kc, self._load = kc, load

    @property
    def kc(self):
        return self._kc

    @property
    def load(self):
        return self._load


def test_choice_in_both_orders():
    small = Fixed(compensation.Stage(8, 2), 0.74, 30e-15)
    large = Fixed(compensation.Stage(16, 4), 0.75, 60e-15)
    weak = Fixed(compensation.Stage(6, 8), 0.50, 20e-15)
    broken = Fixed(compensation.Stage(26, 2), 0.90, 100e-15, [("Mc saturation", "ff_hot", "")])
    for order in ([small, large, weak, broken], [broken, weak, large, small]):
        assert compensation.choose(order).stage == small.stage
        assert [entry.stage for entry in compensation.options(order)] == [large.stage, small.stage]
    with pytest.raises(ValueError, match="no compensation stage"):
        compensation.choose([broken])


def test_spread_is_taken_from_the_highest_kc():
    # 0.784 and 0.776 both round to 0.78, so the lighter 0.776 stage ranks first
    highest = Fixed(compensation.Stage(20, 4), 0.784, 60e-15)
    near = Fixed(compensation.Stage(18, 4), 0.776, 40e-15)
    low = Fixed(compensation.Stage(12, 2), 0.730, 20e-15)
    for order in ([highest, near, low], [low, near, highest]):
        assert compensation.choose(order).stage == near.stage
        assert [entry.stage for entry in compensation.options(order)] == [highest.stage, near.stage]


def loaded(kc, cgs):
    entry = bias(kc=kc)
    entry.mc.update(cgs=cgs, cgdo=2e-15)
    return entry


def test_screen_takes_the_least_kc_and_the_largest_load():
    # Mc's load on X is Cgs plus Cgd taken 1 + Kc times: 40 + 1.9 * 2 and 30 + 1.7 * 2 fF
    points = [(("tt", 0.0), loaded(0.9, 40e-15)), (("ff_hot", compensation.LIGHT), loaded(0.7, 30e-15))]
    for order in (points, points[::-1]):
        entry = compensation.Screen(compensation.Stage(18, 4), dict(order), [])
        assert entry.kc == pytest.approx(0.7)
        assert entry.load == pytest.approx(43.8e-15, rel=1e-9, abs=0)


def test_choice_takes_the_least_bandwidth():
    shapes = [(("tt", 0.0), compensation.Shape(63.0, 1.2e9, 0.1)), (("ss_cold", compensation.LIGHT), compensation.Shape(63.0, 0.9e9, 0.3))]
    for order in (shapes, shapes[::-1]):
        placement = compensation.Placement(1.1, compensation.Stage(18, 4, 1200.0, 9.0), dict(order))
        choice = compensation.Choice(compensation.Screen(placement.stage, {}, []), 2 * math.pi * 550e6, placement, 1500.0)
        assert choice.bandwidth == pytest.approx(0.9e9)


def stand_in_measured():
    """Device tables of straight lines, trip point at 0.9 V for equal finger pairs, and a segment of 100 + 300 l ohms."""
    volts = [0.3, 0.9, 1.5]

    def side(rising):
        current = [0.0, 1e-4, 2e-4] if rising else [2e-4, 1e-4, 0.0]
        return {"id": current, "gm": [1e-3] * 3, "gds": [0.1e-3] * 3, "cgs": [5e-15] * 3, "cgd": [1e-15] * 3,
                "cgb": [1e-15] * 3, "cx": [2e-15] * 3}

    table = devices.Table(volts, side(True), side(False))
    corners = [spice.corner("tt"), spice.corner("ss_cold"), devices.HIGH_RESISTANCE, devices.LOW_RESISTANCE]
    ohms = {"ss_cold_high": (120.0, 360.0), "ss_cold_low": (80.0, 240.0)}
    return {entry.name: devices.CornerData(entry, {0.15: table}, ohms.get(entry.name, (100.0, 300.0))) for entry in corners}


def test_fastest_takes_the_highest_input_pole():
    measured = stand_in_measured()
    quick = model.Candidate(0.15, 4, 4, 0, 0, 1500.0)
    slow = model.Candidate(0.15, 4, 4, 0, 0, 2500.0)
    poles = [model.evaluate(measured, candidate).pole_check.input_pole() for candidate in (quick, slow)]
    assert poles[0] > 1.2 * poles[1]
    for order in ([quick, slow], [slow, quick]):
        assert compensation.fastest(measured, order, model.BUDGETS) == quick


def test_shortfall_takes_the_least_where_only_the_transimpedance_fails():
    low = {("tt", 0.0): compensation.Shape(61.7, 1e9, 0.0)}
    lower = {("tt", 0.0): compensation.Shape(61.5, 1e9, 0.0)}
    peaked = {("tt", 0.0): compensation.Shape(61.9, 1e9, 2.0)}

    def choice(*rows):
        return compensation.Choice(None, 1.0, compensation.Placement(None, None, {}, {}, list(rows)), 1500.0)

    for first, second in ((low, lower), (lower, low)):
        tried = [choice((1.0, first, compensation.peaking_failures(first))), choice((1.0, second, compensation.peaking_failures(second)))]
        assert compensation.shortfall(tried) == pytest.approx(0.3)
    assert compensation.shortfall([choice((1.0, peaked, compensation.peaking_failures(peaked)))]) is None


def test_zero_lands_on_the_ratio_times_the_pole():
    pole = 2 * math.pi * 700e6
    entry = bias(kc=0.8)
    entry.m1.update(cgs=9e-15, cgso=3e-15)
    for ratio in (1.0, 1.3):
        stage, c1 = compensation.place_zero(pole, compensation.Stage(10, 3, ratio=ratio), entry, 2000.0)
        assert 1 / (stage.rg * c1) == pytest.approx(ratio * pole, rel=1e-3)
        assert c1 == pytest.approx(12e-15 + capacitor.unit_farads(stage.cz, stage.cz), rel=1e-9, abs=0)


def test_plate_never_goes_under_the_kit_least():
    assert compensation.plate(1e-18) == 2.0
    assert compensation.plate(capacitor.unit_farads(6.0, 6.0)) == pytest.approx(6.0)


def test_sizes_round_trip_and_off_finger_widths_fail():
    stage = compensation.Stage(18, 4, 1150.0, 9.4)
    entry = compensation.stage_sizes(stage)
    assert compensation.stage_from_sizes(entry) == stage
    entry["Mc"]["w"] = 44.0
    with pytest.raises(ValueError, match="fingers"):
        compensation.stage_from_sizes(entry)


def test_garbled_bias_output_fails():
    with pytest.raises(SimulationError, match="mc0_id"):
        compensation.read_bias("idd = 1e-3\nv(x) = 0.8\nidd0 = 1e-3\nv(out0) = 1.0\n", 0)


# The block model against hand calculations

def hand_block(**changed):
    main = model.Loop(corner="tt", temp=27.0, trip=0.85, current=1e-3, gm=10e-3, go=2e-3, rf=2000.0, cin=400e-15, cf=20e-15,
                      cx=80e-15, cgs_n=50e-15, cgs_p=50e-15, gm_n=5e-3, gm_p=5e-3, noise_units=(1, 1))
    values = dict(main=main, bias=bias(kc=0.8), rg=1500.0, cz=150e-15, mc_units=4)
    values["bias"].mc.update(gm=4e-3, gds=0.2e-3, id=0.8e-3)
    values["bias"].m1.update(gm=5e-3, gds=0.3e-3)
    values.update(changed)
    return compensation.Block(**values)


def test_block_at_low_frequency_is_the_loop_times_kc():
    block = hand_block()
    loop = abs(block.main.responses(1e3)[0])
    assert block.kc == pytest.approx(4e-3 / (5e-3 + 0.2e-3 + 0.3e-3))
    assert block.transimpedance(1e3) == pytest.approx(loop * block.kc, rel=1e-4)


def test_block_current_and_zero_by_hand():
    block = hand_block()
    assert block.current == pytest.approx(1.8e-3)
    assert block.zero == pytest.approx(1 / (1500.0 * 150e-15))


# The stage report on hand-made figures

def reported(margins=(0.0636, 0.0479, 0.055), corners=("tt", "ff_hot"), lit=True):
    noise = [(1e6, 1e-22), (1e10, 1e-22)]
    blocks = {name: hand_block() for name in corners}
    for block in blocks.values():
        block.main.noise_n, block.main.noise_p = noise, noise
    stage = compensation.Stage(18, 4, 1150.0, 9.4, 1.3)
    points = {("tt", 0.0): hand_block().bias}
    if lit:
        points[("ff_hot", compensation.LIGHT)] = bias(mc_margin=0.054)
    screened = compensation.Screen(stage, points, [])
    shapes = {("tt", 0.0): compensation.Shape(64.3, 1.6e9, 0.1), ("ff_hot", 0.0): compensation.Shape(64.2, 1.3e9, 0.4)}
    at_one = {("tt", 0.0): compensation.Shape(64.3, 1.4e9, 2.66), ("ff_hot", 0.0): compensation.Shape(64.2, 1.5e9, 1.2)}
    placement = compensation.Placement(1.3, stage, shapes, at_one, [(1.0, at_one, [("peaking", "tt, 0 uA", "")] * 8), (1.3, shapes, [])])
    choice = compensation.Choice(screened, 2 * math.pi * 552e6, placement, 1500.0)
    main = model.Candidate(0.15, 8, 20, 2, 2, 2480.0)
    return compensation.stage_report(choice, [(main, choice)], blocks, margins)


def test_stage_report_gives_the_stage_its_zero_and_its_margins():
    text = reported()
    lines = text.splitlines()
    assert "stage Mc 45 um, M1 10 um, worst-case Kc 0.800" in text
    assert "  Mc  pfet_01v8 W  45.0 um  L 0.15 um  nf 18" in lines
    assert "  Rg  res_high_po 1.41 um wide, 1150 ohm at tt in 2 segments" in lines
    assert f"  Cz  cap_mim_m3_1 9.4 x 9.4 um, {capacitor.unit_farads(9.4, 9.4) * 1e15:.1f} fF" in lines
    assert "moved up by z/p = 1.3" in text
    assert "Worst peaking at z/p = 1: 2.66 dB; at z/p = 1.3: 0.40 dB." in text
    assert any(re.fullmatch(r"\s+1.00\s+1400\s+2.66\s+8", line) for line in lines)
    assert any(re.fullmatch(r"\s+1.30\s+1300\s+0.40\s+0", line) for line in lines)
    assert "over 3 fixed-seed mismatch samples: 47.9 to 63.6 mV (54.0 mV without mismatch)" in text
    assert "Saturation margin held: 50 mV" in text


def test_stage_report_leaves_out_mismatch_without_samples():
    assert "mismatch" not in reported(margins=())


@pytest.mark.parametrize("changed", [dict(corners=("tt", "ff_hot", "ss_cold")), dict(corners=("ff_hot",)), dict(lit=False)])
def test_stage_report_without_a_figure_it_prints_fails(changed):
    with pytest.raises(KeyError):
        reported(**changed)


# Mismatch samples

def test_mismatch_deck_carries_the_switch_and_the_seed():
    deck = compensation.bias_deck(spice.corner("ff_hot"), "* main loop", [compensation.Stage(18, 4)], compensation.LIGHT)
    lines = compensation.with_mismatch(deck, 7).splitlines()
    switch = lines.index(".param MC_MM_SWITCH=1")
    assert lines[switch + 1] == ".option seed=7"
    models = [index for index, line in enumerate(lines) if line.startswith((".include", ".lib"))]
    assert models and max(models) < switch < lines.index(".temp 125")
    assert lines[:switch] + lines[switch + 2:] == deck.splitlines()


@pytest.mark.parametrize("deck", ["* bias\n.include models.spice\nV1 a 0 1\n.end\n", "* bias\n* .temp 27\nV1 a 0 1\n.end\n", ""])
def test_mismatch_deck_without_a_temp_line_fails(deck):
    with pytest.raises(ValueError, match=".temp"):
        compensation.with_mismatch(deck, 7)


def test_mismatch_margins_take_each_seed_and_fail_when_every_sample_agrees(monkeypatch, tmp_path):
    monkeypatch.setattr(compensation.spice, "run", lambda deck, folder: deck)

    def by_seed(output, index):
        seed = int(re.search(r"^\.option seed=(\d+)$", output, re.M).group(1))
        return bias(mc_margin=0.05 + seed * 1e-3)

    monkeypatch.setattr(compensation, "read_bias", by_seed)
    stage = compensation.Stage(18, 4)
    margins = compensation.mismatch_margins("* main loop", stage, tmp_path, seeds=(3, 1, 2))
    assert margins == pytest.approx([0.053, 0.051, 0.052])
    monkeypatch.setattr(compensation, "read_bias", lambda output, index: bias(mc_margin=0.054))
    with pytest.raises(RuntimeError, match="mismatch was not on"):
        compensation.mismatch_margins("* main loop", stage, tmp_path, seeds=(3, 1, 2))


# One point each against ngspice at tt, on the built sizes

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = ROOT / "build" / "sizes.json"
    if not path.is_file():
        pytest.fail("build/sizes.json is missing: run make build first")
    sizes = read_sizes(path)
    candidate = model.candidate_from_sizes(sizes)
    stage = compensation.stage_from_sizes(sizes)
    corners = [spice.corner(name) for name in ("tt", "ff_hot")]
    measured = devices.measure(tmp_path_factory.mktemp("sweep"), corners, (candidate.length,))
    text = compensation.main_subcircuit(candidate, measured)
    folder = tmp_path_factory.mktemp("bias")
    points = compensation.bias_runs(text, [stage], folder, corners)
    return sizes, candidate, stage, measured, {key: found[0] for key, found in points.items()}


def test_kc_against_the_ac_ratio(built):
    _sizes, _candidate, stage, measured, points = built
    entry = points[("tt", 0.0)]
    main = model.loop(measured["tt"], _candidate, measured["tt"], 0.0)
    block = compensation.Block(main, entry, stage.rg, capacitor.unit_farads(stage.cz, stage.cz), stage.mc_fingers / 2)
    assert block.kc == pytest.approx(entry.kc, rel=0.05)


def whole_deck(entry, cell, light, names, parameters=("id",)):
    saves = " ".join(f"@m.xdut.x{name.lower()}.msky130_fd_pr__pfet_01v8[{parameter}]" for name in names for parameter in parameters)
    return "\n".join([f"* whole block at {entry.name}", spice.header(entry).rstrip(), cell,
                      "Xdut in fb out vdd vss box_tia", "Vfb fb in 0", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Cd in 0 300f",
                      "Cload out 0 100f", f"Iin 0 in dc {light:g}", ".control", "op", "let idd = -i(vdd)", "print idd",
                      f"print {saves}", ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def whole(tmp_path_factory):
    cell = (ROOT / "build" / "spice" / "box_tia.spice").read_text()
    names = drawn_mc_names(cell)
    found = {}
    for light in compensation.LIGHTS:
        output = spice.run(whole_deck(spice.corner("tt"), cell, light, names), tmp_path_factory.mktemp("whole"))
        currents = [float(value) for value in re.findall(r"^@m\.xdut\.xmc_\d+\S*\s*=\s*([-+0-9.eE]+)", output, re.M)]
        if len(currents) != len(names):
            pytest.fail(f"read {len(currents)} Mc finger currents of {len(names)}")
        found[light] = (spice.value(output, "idd"), sum(abs(current) for current in currents))
    return found


def drawn_mc_names(cell):
    names = re.findall(r"^X(Mc_\d+) ", cell, re.M)
    if not names:
        pytest.fail("build/spice/box_tia.spice has no Mc fingers")
    return names


# The drawn netlist has Mc in single fingers and the bias deck one device of 18, which read 0.9 mV apart here.
# 2 mV still refuses Mc drawn one finger short (17 mV off) or Rf 5 % long (11 mV off).
MARGIN_TOLERANCE = 2e-3


def test_mc_margin_of_the_drawn_netlist_against_the_bias_run(built, tmp_path):
    """Mc's margin at ff, 125 C with 100 uA, from the drawn box_tia netlist against the sizing's bias deck."""
    *_rest, points = built
    cell = (ROOT / "build" / "spice" / "box_tia.spice").read_text()
    names = drawn_mc_names(cell)
    output = spice.run(whole_deck(spice.corner("ff_hot"), cell, compensation.LIGHT, names, ("vds", "vdsat")), tmp_path)
    margins = []
    for name in names:
        device = f"@m.xdut.x{name.lower()}.msky130_fd_pr__pfet_01v8"
        margins.append(abs(spice.value(output, f"{device}[vds]")) - abs(spice.value(output, f"{device}[vdsat]")))
    assert min(margins) == pytest.approx(points[("ff_hot", compensation.LIGHT)].mc_margin, abs=MARGIN_TOLERANCE)


def test_block_current_against_ngspice(built, whole):
    _sizes, candidate, stage, measured, points = built
    main = model.loop(measured["tt"], candidate, measured["tt"], 0.0)
    block = compensation.Block(main, points[("tt", 0.0)], stage.rg, capacitor.unit_farads(stage.cz, stage.cz), stage.mc_fingers / 2)
    idd = whole[0.0][0]
    assert block.current == pytest.approx(idd, rel=0.10)


def test_mc_current_rises_with_light(whole):
    dark, lit = whole[0.0][1], whole[compensation.LIGHT][1]
    assert lit > 1.2 * dark


def stage_deck(entry, stage, vx):
    """The compensation stage alone, X driven by a source at the main loop's DC level, no load on OUT."""
    lines = [f"* compensation stage alone at {entry.name}", spice.header(entry).rstrip(), "Vdd vdd 0 {vdd}",
             f"Vx x 0 {vx:.4f} ac 1"]
    lines += compensation.stage_lines("", stage, "x", "out", "vdd")
    lines += [".control", "ac dec 40 1e6 100e9", "let ratio = vm(out) / vm(out)[0]", "set wr_singlescale",
              "wrdata stage.txt ratio", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_zero_against_the_stage_alone(built, tmp_path):
    _sizes, _candidate, stage, _measured, points = built
    entry = points[("tt", 0.0)]
    spice.run(stage_deck(spice.corner("tt"), stage, entry.x), tmp_path)
    grid, ratio = devices.read_columns(tmp_path / "stage.txt", 1)
    # |H / H0|^2 = (1 + f^2 / fz^2) / (1 + f^2 / fp^2) solved at two frequencies below the devices' own poles
    pairs = [(f, r * r) for f, r in zip(grid, ratio) if 50e6 <= f <= 3e9]
    (f1, r1), (f2, r2) = pairs[0], pairs[-1]
    a11, a12, a21, a22 = f1 * f1, -r1 * f1 * f1, f2 * f2, -r2 * f2 * f2
    determinant = a11 * a22 - a12 * a21
    inverse_zero = ((r1 - 1) * a22 - a12 * (r2 - 1)) / determinant
    measured_zero = 1 / math.sqrt(inverse_zero)
    c1 = compensation.grounded_gate(entry.m1) + capacitor.unit_farads(stage.cz, stage.cz)
    predicted = 1 / (2 * math.pi * stage.rg * c1)
    assert predicted == pytest.approx(measured_zero, rel=0.20)


COUPLING_HZ = 10e6


def mc_deck(entry, stage, bias):
    """Mc alone at its operating point, with its gate and drain each held by a source and 1 V AC on the drain."""
    omega = 2 * math.pi * COUPLING_HZ
    return "\n".join([f"* Mc gate-drain coupling at {entry.name}", spice.header(entry).rstrip(), "Vdd vdd 0 {vdd}",
                      f"Vx x 0 {bias.x:.6f}", f"Vout out 0 {bias.out:.6f} ac 1",
                      compensation.stage_lines("", stage, "x", "out", "vdd")[0], ".control",
                      f"ac lin 1 {COUPLING_HZ:g} {COUPLING_HZ:g}", f"let coupling = imag(i(vx)) / {omega:.8g}", "print coupling",
                      ".endc", ".end"]) + "\n"


# Listed miss: gate_drain adds the size of the signed intrinsic cgd to the overlap, where the AC run takes it
# away, so Mc's Cgd reads 13 times high at tt and its load on X 23 % high. The mend stops the sizing's joint
# rounds of the main loop and the stage from settling.
MC_CGD_MISS = "gate_drain adds the pfet's signed intrinsic cgd to its overlap, and the signed rule stops the joint rounds from settling"


@pytest.mark.xfail(strict=True, reason=MC_CGD_MISS)
def test_mc_gate_drain_against_ac(built, tmp_path):
    # Mc's coupling is a small difference of two figures near its overlap, so it is held in parts of the overlap
    _sizes, _candidate, stage, _measured, points = built
    entry = points[("tt", 0.0)]
    simulated = spice.value(spice.run(mc_deck(spice.corner("tt"), stage, entry), tmp_path), "coupling")
    assert compensation.gate_drain(entry.mc) == pytest.approx(simulated, rel=0, abs=0.05 * entry.mc["cgdo"])


def load_deck(entry, stage, bias):
    """The stage with X driven by a source at the main loop's DC level and OUT loaded as in the bench."""
    omega = 2 * math.pi * COUPLING_HZ
    lines = [f"* compensation stage's load on X at {entry.name}", spice.header(entry).rstrip(), "Vdd vdd 0 {vdd}",
             f"Vx x 0 {bias.x:.6f} ac 1", f"Cload out 0 {compensation.OUTPUT_LOAD * 1e15:g}f"]
    lines += compensation.stage_lines("", stage, "x", "out", "vdd")
    lines += [".control", f"ac lin 1 {COUPLING_HZ:g} {COUPLING_HZ:g}", f"let load = -imag(i(vx)) / {omega:.8g}", "print load",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.xfail(strict=True, reason=MC_CGD_MISS)
def test_mc_load_on_x_against_ac(built, tmp_path):
    _sizes, _candidate, stage, _measured, points = built
    entry = points[("tt", 0.0)]
    simulated = spice.value(spice.run(load_deck(spice.corner("tt"), stage, entry), tmp_path), "load")
    assert compensation.input_capacitance(entry) == pytest.approx(simulated, rel=0.10, abs=0)


def test_whole_block_holds_at_ss_cold_and_ff_hot(built, tmp_path):
    """The schematic of the built block, dark and lit, against the transimpedance and peaking budgets."""
    _sizes, candidate, stage, measured, _points = built
    text = compensation.main_subcircuit(candidate, measured)
    found = compensation.ac_runs(text, [stage], tmp_path, [spice.corner("ss_cold"), spice.corner("ff_hot")])
    for (corner, light), (shape,) in found.items():
        assert shape.tz >= compensation.TZ_DBOHM, (corner, light)
        assert shape.peaking <= compensation.PEAKING_TYPICAL_DB, (corner, light)


def test_block_noise_against_ngspice(built, tmp_path):
    """The block model's input noise to 1 GHz at tt (Rf, Rg, Mc, M1 and the inverter) against .noise of the schematic."""
    from quickreceiver.sizing import runs
    _sizes, candidate, stage, measured, points = built
    entry = spice.corner("tt")
    data = measured["tt"]
    trip = data.trip(candidate.length, candidate.units_n + candidate.load_n, candidate.units_p + candidate.load_p)
    main_text = compensation.main_subcircuit(candidate, measured).replace("main_loop", "box_tia")
    spice.run(runs.verify_deck(entry, main_text, candidate, trip, [0.0]), tmp_path / "units")
    main = model.loop(data, candidate, data, 0.0)
    main.noise_n = [(f, value * value) for f, value in runs.read_pairs(tmp_path / "units" / "unitn.txt")]
    main.noise_p = [(f, value * value) for f, value in runs.read_pairs(tmp_path / "units" / "unitp.txt")]
    block = compensation.Block(main, points[("tt", 0.0)], stage.rg, capacitor.unit_farads(stage.cz, stage.cz), stage.mc_fingers / 2)
    cell = (ROOT / "build" / "spice" / "box_tia.spice").read_text()
    deck = "\n".join([f"* whole block noise at {entry.name}", spice.header(entry).rstrip(), cell,
                      "Xdut in fb out vdd vss box_tia", "Vfb fb in 0", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Cd in 0 300f",
                      "Cload out 0 100f", "Iin 0 in dc 0 ac 1", ".control", "noise v(out) Iin dec 40 1e6 1e9",
                      "print inoise_total", ".endc", ".end"]) + "\n"
    simulated = spice.value(spice.run(deck, tmp_path / "whole"), "inoise_total")
    predicted = block.input_noise(1e9)
    assert predicted == pytest.approx(simulated, rel=0.30, abs=0)
