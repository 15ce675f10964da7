import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from quickreceiver import build, tech
from quickreceiver.cell import Cell, box
from quickreceiver.checks import guard_ring as check
from quickreceiver.guard_ring import TAP, guard_ring, sides
from quickreceiver.mosfet import transistor

ROOT = Path(__file__).resolve().parents[1]
CLEAR = 1200
NFET = {"g": "G", "d": "D", "s": "VSS", "b": "VSS"}
PFET = {"g": "G", "d": "D", "s": "VDD", "b": "VDD"}


def nfet(nf=2):
    return transistor("nfet_01v8", 1.0 * nf, 0.15, nf, NFET, name="M1")


def pfet():
    return transistor("pfet_01v8", 2.0, 0.15, 2, PFET, name="M1")


def around(part):
    return part.bbox().enlarged(CLEAR, CLEAR)


def write(tmp_path, parts, label=None):
    """A cell dut of the parts, with label on the met1 of the first ring among them."""
    cell = Cell("dut", [label] if label else [])
    for part in parts:
        placed = cell.place(part)
        if label and part.name.startswith("ring") and not cell.labels:
            cell.label(label, "met1", placed.pins[0].box)
    gds, _ = cell.write(tmp_path)
    return gds


def run(capsys, *paths):
    code = check.main([str(path) for path in paths])
    return code, capsys.readouterr().out.splitlines()


def cut(part, gap):
    """The part with every shape but the n-well taken out of gap."""
    kept = []
    for shape in part.shapes:
        if shape.layer == "nwell" or not shape.box.overlaps(gap):
            kept.append(shape)
            continue
        kept += [replace(shape, box=piece.bbox()) for piece in (db.Region(shape.box) - db.Region(gap)).each()]
    part.shapes = kept
    return part


@pytest.mark.parametrize("device, kind, supply", [(nfet, "p", "VSS"), (pfet, "n", "VDD")])
def test_ring_of_the_right_kind_passes(tmp_path, capsys, device, kind, supply):
    part = device()
    gds = write(tmp_path, [part, guard_ring(kind, around(part), supply)], supply)
    code, lines = run(capsys, gds)
    assert code == 0, lines

    diffusion = part.bbox(["diff"])
    x, y = diffusion.center().x / 1000, diffusion.center().y / 1000
    assert lines[0] == f"dut M1 {device.__name__} at ({x:.3f}, {y:.3f}): {kind}+ ring on {supply}"
    assert lines[-1] == "guard ring check passed: 1 devices in 1 GDS files"


def test_device_drawn_in_the_top_cell_has_no_name(tmp_path, capsys):
    part = nfet()
    gds = write(tmp_path, [part, guard_ring("p", around(part), "VSS")], "VSS")
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().flatten(True)
    layout.write(str(gds))
    code, lines = run(capsys, gds)
    assert code == 0, lines
    assert lines[0].startswith("dut nfet at (")


def test_missing_ring(tmp_path, capsys):
    gds = write(tmp_path, [nfet()])
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(": guard ring missing")
    assert lines[-1].startswith("guard ring check failed: 1 of 1 devices failed")


@pytest.mark.parametrize("side", ["right", "top"])
@pytest.mark.parametrize("width", [TAP, tech.GRID])
def test_ring_with_a_gap_is_open(tmp_path, capsys, side, width):
    part = nfet()
    inside = around(part)
    bar = sides(inside, TAP)[side]
    middle = bar.center()
    if side == "right":
        gap = box(bar.left - CLEAR // 2, middle.y - width // 2, bar.right + CLEAR // 2, middle.y + (width + 1) // 2)
    else:
        gap = box(middle.x - width // 2, bar.bottom - CLEAR // 2, middle.x + (width + 1) // 2, bar.top + CLEAR // 2)
    gds = write(tmp_path, [part, cut(guard_ring("p", inside, "VSS"), gap)], "VSS")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(": guard ring open (the tap around it does not close)")


@pytest.mark.parametrize("short, verdict", [(0, "p+ ring on VSS"), (tech.GRID, "guard ring open (a closed ring holds only part of its diffusion)")])
def test_ring_edge_on_the_diffusion_edge(tmp_path, capsys, short, verdict):
    part = nfet()
    whole = around(part)
    inside = box(whole.left, whole.bottom, part.bbox(["diff"]).right - short, whole.top)
    gds = write(tmp_path, [part, guard_ring("p", inside, "VSS")], "VSS")
    code, lines = run(capsys, gds)
    assert code == (0 if short == 0 else 1)
    assert lines[0].endswith(f": {verdict}")


@pytest.mark.parametrize("device, kind, supply", [(nfet, "n", "VDD"), (pfet, "p", "VSS")])
def test_ring_of_the_wrong_kind(tmp_path, capsys, device, kind, supply):
    part = device()
    gds = write(tmp_path, [part, guard_ring(kind, around(part), supply)], supply)
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(f": guard ring of the wrong kind ({kind}+ ring around the {device.__name__})")


@pytest.mark.parametrize("label, shown", [(None, "no labelled net"), ("VDD", "VDD")])
def test_p_ring_not_tied_to_vss(tmp_path, capsys, label, shown):
    part = nfet()
    gds = write(tmp_path, [part, guard_ring("p", around(part), "VSS")], label)
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(f": guard ring of the wrong kind (p+ ring on {shown}, not VSS)")


def framed(ring, inside):
    """The n ring with its well cut down to a frame under the tap, clear of the inside by half a well width."""
    frame = inside.enlarged(-tech.NWELL_1 // 2, -tech.NWELL_1 // 2)
    ring.shapes = [shape for shape in ring.shapes if shape.layer != "nwell"]
    for bar in sides(frame, 2 * TAP + tech.NWELL_1).values():
        ring.add("nwell", bar)
    return ring


def test_n_ring_in_another_well(tmp_path, capsys):
    part = pfet()
    inside = around(part)
    well = part.bbox(["nwell"])
    assert well.enlarged(tech.NWELL_1 // 2, tech.NWELL_1 // 2).inside(inside)
    gds = write(tmp_path, [part, framed(guard_ring("n", inside, "VDD"), inside)], "VDD")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(": guard ring of the wrong kind (n+ ring in another n-well)")


def test_p_ring_on_both_supplies_is_not_tied_to_vss(tmp_path, capsys):
    part = nfet()
    cell = Cell("dut", ["VSS", "VDD"])
    cell.place(part)
    placed = cell.place(guard_ring("p", around(part), "VSS"))
    cell.label("VSS", "met1", placed.pins[0].box)
    cell.label("VDD", "met1", placed.pins[1].box)
    gds, _ = cell.write(tmp_path)
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(": guard ring of the wrong kind (p+ ring on VDD and VSS, not VSS)")


def test_ring_of_mixed_implant(tmp_path, capsys):
    part = nfet()
    inside = around(part)
    ring = guard_ring("p", inside, "VSS")
    # The bottom bar takes nsdm in place of psdm.
    implant = sides(inside.enlarged(-tech.PSD_5B, -tech.PSD_5B), TAP + 2 * tech.PSD_5B)["bottom"]
    ring.shapes = [shape for shape in ring.shapes if shape.layer != "psdm" or shape.box != implant]
    ring.add("nsdm", implant)
    gds = write(tmp_path, [part, ring], "VSS")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(": guard ring of the wrong kind (mixed tap ring around the nfet)")


@pytest.mark.parametrize("overlap, verdict", [
    (0, "p+ ring on VSS"),
    (tech.GRID, "guard ring of the wrong kind (mixed tap ring around the nfet)"),
    (TAP, "guard ring of the wrong kind (mixed tap ring around the nfet)"),
])
def test_p_ring_reaching_into_an_n_well(tmp_path, capsys, overlap, verdict):
    # An n-well beside the ring, its edge moved in over the right bar by overlap.
    part = nfet()
    inside = around(part)
    ring = guard_ring("p", inside, "VSS")
    edge = inside.right + TAP - overlap
    ring.add("nwell", box(edge, inside.bottom - TAP, edge + 2 * tech.NWELL_1, inside.top + TAP))
    gds = write(tmp_path, [part, ring], "VSS")
    code, lines = run(capsys, gds)
    assert code == (0 if overlap == 0 else 1), lines
    assert lines[0].endswith(f": {verdict}")


def test_p_ring_over_an_n_well_frame(tmp_path, capsys):
    part = nfet()
    inside = around(part)
    ring = guard_ring("p", inside, "VSS")
    for bar in sides(inside, TAP).values():
        ring.add("nwell", bar)
    gds = write(tmp_path, [part, ring], "VSS")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(": guard ring of the wrong kind (mixed tap ring around the nfet)")


@pytest.mark.parametrize("short, verdict", [
    (0, "n+ ring on VDD"),
    (tech.GRID, "guard ring of the wrong kind (mixed tap ring around the pfet)"),
])
def test_n_ring_leaving_its_well(tmp_path, capsys, short, verdict):
    # The ring's well stops short of the outer edge of its right bar, while it still holds the pfet's well.
    part = pfet()
    inside = around(part)
    ring = guard_ring("n", inside, "VDD")
    well = [shape.box for shape in ring.shapes if shape.layer == "nwell"][0]
    ring.shapes = [shape for shape in ring.shapes if shape.layer != "nwell"]
    ring.add("nwell", box(well.left, well.bottom, inside.right + TAP - short, well.top))
    gds = write(tmp_path, [part, ring], "VDD")
    code, lines = run(capsys, gds)
    assert code == (0 if short == 0 else 1), lines
    assert lines[0].endswith(f": {verdict}")


def test_n_ring_without_a_well(tmp_path, capsys):
    part = pfet()
    ring = guard_ring("n", around(part), "VDD")
    ring.shapes = [shape for shape in ring.shapes if shape.layer != "nwell"]
    gds = write(tmp_path, [part, ring], "VDD")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(": guard ring of the wrong kind (mixed tap ring around the pfet)")


@pytest.mark.parametrize("device, implant, kind, supply", [(pfet, "nsdm", "n", "VDD"), (nfet, "psdm", "p", "VSS")])
def test_diffusion_under_both_implants_takes_the_kind_of_its_well(tmp_path, capsys, device, implant, kind, supply):
    part = device()
    part.add(implant, part.bbox(["diff"]))
    gds = write(tmp_path, [part, guard_ring(kind, around(part), supply)], supply)
    code, lines = run(capsys, gds)
    assert code == 0, lines
    assert lines[0].startswith(f"dut M1 {device.__name__} at (")
    assert lines[0].endswith(f": {kind}+ ring on {supply}")


@pytest.mark.parametrize("short, verdict", [
    (0, "guard ring of the wrong kind (p+ ring around the pfet)"),
    (tech.GRID, "nfet diffusion in an n-well"),
])
def test_diffusion_under_both_implants_at_the_edge_of_a_well(tmp_path, capsys, short, verdict):
    # Only a diffusion wholly in the n-well is a pfet, so a well one grid short leaves an nfet in a well.
    part = nfet()
    diffusion = part.bbox(["diff"])
    part.add("psdm", diffusion)
    part.add("nwell", box(diffusion.left, diffusion.bottom, diffusion.right - short, diffusion.top))
    gds = write(tmp_path, [part, guard_ring("p", around(part), "VSS")], "VSS")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(f": {verdict}")


def test_diffusion_without_implant(tmp_path, capsys):
    part = nfet()
    part.shapes = [shape for shape in part.shapes if shape.layer != "nsdm"]
    gds = write(tmp_path, [part, guard_ring("p", around(part), "VSS")], "VSS")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0] == f"dut M1 transistor at {lines[0].split(' at ')[1].split(':')[0]}: diffusion under neither nsdm nor psdm"


def test_nfet_in_a_well_inside_a_p_ring(tmp_path, capsys):
    part = nfet()
    part.add("nwell", part.bbox(["diff"]).enlarged(tech.DIFFTAP_8, tech.NWELL_1))
    gds = write(tmp_path, [part, guard_ring("p", around(part), "VSS")], "VSS")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(": nfet diffusion in an n-well")


def test_pfet_outside_the_well_of_its_ring(tmp_path, capsys):
    part = pfet()
    part.shapes = [shape for shape in part.shapes if shape.layer != "nwell"]
    inside = around(part)
    gds = write(tmp_path, [part, framed(guard_ring("n", inside, "VDD"), inside)], "VDD")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(": pfet diffusion outside an n-well")


def test_each_device_gets_its_own_line(tmp_path, capsys):
    ringed, bare = nfet(), pfet()
    bare.name = "M2"
    inside = around(ringed)
    cell = Cell("dut", ["VSS"])
    cell.place(ringed)
    cell.place(bare, inside.right + 2 * TAP + 2 * CLEAR, 0)
    placed = cell.place(guard_ring("p", inside, "VSS"))
    cell.label("VSS", "met1", placed.pins[0].box)
    gds, _ = cell.write(tmp_path)
    code, lines = run(capsys, gds)
    assert code == 1
    assert [line.split(" at ")[0] for line in lines[:2]] == ["dut M1 nfet", "dut M2 pfet"]
    assert lines[0].endswith(": p+ ring on VSS") and lines[1].endswith(": guard ring missing")
    assert lines[2] == "guard ring check failed: 1 of 2 devices failed, 0 of 1 GDS files could not be checked"


def islands(part):
    return sorted((shape.box for shape in part.shapes if shape.layer == "diff"), key=lambda island: island.left)


def test_ring_around_part_of_a_device_is_open(tmp_path, capsys):
    # The ring's right bar crosses the fingers, so only the left of the diffusion lies in its hole.
    part = nfet()
    whole = around(part)
    half = box(whole.left, whole.bottom, part.bbox(["diff"]).center().x // tech.GRID * tech.GRID, whole.top)
    gds = write(tmp_path, [part, guard_ring("p", half, "VSS")], "VSS")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(": guard ring open (a closed ring holds only part of its diffusion)")


def test_lone_dummy_outside_the_ring_is_open(tmp_path, capsys):
    # With three fingers the last dummy stands on an island of its own past a break.
    part = nfet(3)
    main, dummy = islands(part)
    whole = around(part)
    inside = box(whole.left, whole.bottom, main.right, whole.top)
    assert inside.right + TAP < dummy.right
    gds = write(tmp_path, [part, guard_ring("p", inside, "VSS")], "VSS")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0].endswith(": guard ring open (a closed ring holds only part of its diffusion)")


def nested(outer_kind, inner_kind):
    part = nfet()
    inner = around(part)
    outer = inner.enlarged(TAP + 2 * CLEAR, TAP + 2 * CLEAR)
    supply = {"p": "VSS", "n": "VDD"}
    # Each ring is labelled with its own supply on its met1.
    cell = Cell("dut", ["VSS", "VDD"])
    cell.place(part)
    for kind, inside, name in ((inner_kind, inner, "ring_inner"), (outer_kind, outer, "ring_outer")):
        ring = guard_ring(kind, inside, supply[kind], name=name)
        # An outer n ring keeps its well off the p ring inside it.
        if kind == "n" and name == "ring_outer":
            ring = framed(ring, inside)
        placed = cell.place(ring)
        cell.label(supply[kind], "met1", placed.pins[0].box)
    return cell


@pytest.mark.parametrize("outer_kind, inner_kind, verdict", [
    ("n", "p", "p+ ring on VSS"),
    ("p", "n", "guard ring of the wrong kind (n+ ring around the nfet)"),
])
def test_innermost_ring_is_judged(tmp_path, capsys, outer_kind, inner_kind, verdict):
    gds, _ = nested(outer_kind, inner_kind).write(tmp_path)
    code, lines = run(capsys, gds)
    assert code == (0 if verdict.startswith("p+") else 1)
    assert lines[0].endswith(f": {verdict}")


def test_missing_gds(tmp_path, capsys):
    code, lines = run(capsys, tmp_path / "absent.gds")
    assert code == 1
    assert lines == [f"{tmp_path / 'absent.gds'}: GDS missing",
                     "guard ring check failed: 0 of 0 devices failed, 1 of 1 GDS files could not be checked"]


def test_unreadable_gds(tmp_path, capsys):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(bytes(range(7, 250, 3)) * 4)
    code, lines = run(capsys, garbage)
    assert code == 1
    assert lines[0].startswith(f"{garbage}: unreadable GDS")
    assert lines[-1].startswith("guard ring check failed")


def test_gds_without_transistors(tmp_path, capsys):
    gds = write(tmp_path, [guard_ring("p", box(0, 0, 5000, 3000), "VSS")], "VSS")
    code, lines = run(capsys, gds)
    assert code == 1
    assert lines[0] == f"{gds}: no transistor (poly over diffusion) in dut"


def test_one_bad_file_fails_the_others(tmp_path, capsys):
    part = nfet()
    gds = write(tmp_path, [part, guard_ring("p", around(part), "VSS")], "VSS")
    code, lines = run(capsys, gds, tmp_path / "absent.gds")
    assert code == 1
    assert lines[-1] == "guard ring check failed: 0 of 1 devices failed, 1 of 2 GDS files could not be checked"


def test_kit_missing_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    tech.kit_layers.cache_clear()
    try:
        code, lines = run(capsys, tmp_path / "absent.gds")
    finally:
        monkeypatch.undo()
        tech.kit_layers.cache_clear()
    assert code == 1
    assert lines[0].startswith("error: PDK_ROOT is not set")
    assert lines[-1] == "guard ring check failed"


def expected_devices():
    """Transistor names of the built box TIA and of every transistor test cell, from the sizes and the configuration."""
    sizes = build.read_sizes(ROOT / "build" / "sizes.json")
    expected = {("box_tia", name, entry["device"][:4]) for name, entry in sizes.items()
                if isinstance(entry, dict) and entry.get("device") in tech.TRANSISTORS and entry["nf"] > 0}
    library = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    expected |= {(cell, "M1", cell.split("_")[1]) for cell in library if cell.startswith(("prim_nfet_", "prim_pfet_"))}
    # a group is one placed part, under its group name
    expected |= {(cell, "M", "pfet" if cell.endswith("_pfet") else "nfet") for cell in library if cell.startswith("prim_group_")}
    expected |= {(cell, "M", cell.split("_")[2]) for cell in library if cell.startswith("prim_mirror_")}
    return expected


def test_built_cells_pass():
    expected = expected_devices()
    cells = sorted({cell for cell, _, _ in expected})
    paths = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built: run make build first")
    done = subprocess.run([sys.executable, "-m", "quickreceiver.checks.guard_ring", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert lines[-1] == f"guard ring check passed: {len(expected)} devices in {len(cells)} GDS files"
    found = set()
    for line in lines[:-1]:
        cell, name, kind = line.split(" ")[:3]
        ring = "p+ ring on VSS" if kind == "nfet" else "n+ ring on VDD"
        assert line.endswith(f": {ring}"), line
        found.add((cell, name, kind))
    assert len(lines) - 1 == len(expected)
    assert found == expected
    assert {"Ma", "Mb", "Mc", "M1"} <= {name for cell, name, _ in found if cell == "box_tia"}


def ring_under_a_plate(tmp_path, short):
    """An nfet in a p ring on VSS beside a MIM capacitor from VDD (met4) to VSS (met3), whose VSS pad drops onto the ring."""
    from quickreceiver.capacitor import capacitor

    device = nfet()
    plate = capacitor(3.0, 3.0, ("VDD", "VSS"), name="C1")
    inside = around(device)
    inside = box(inside.left, inside.bottom, inside.right + plate.bbox().width() + 2 * CLEAR, inside.top + 4000)
    cell = Cell("dut", ["VSS", "VDD"])
    cell.place(device)
    ring = cell.place(guard_ring("p", inside, "VSS"))
    placed = cell.place_at(plate, inside.right - CLEAR - plate.bbox().width(), inside.bottom - TAP)
    cell.label("VSS", "met1", ring.pins[0].box)
    cell.label("VDD", "met2", placed.pins_of("VDD")[0].box)
    pad, bar = placed.pins_of("VSS")[0].box, ring.pins[0].box
    joint = pad & bar
    centre = joint.center()
    cell.wire("via", box(centre.x - 75, centre.y - 75, centre.x + 75, centre.y + 75))
    if short:
        # a via3 off the plate under a met4 tab of the sheet, joining the VSS met3 to VDD
        plate_box = [shape.box for shape in placed.shapes if shape.layer == "capm"][0]
        tab = box(plate_box.left, plate_box.bottom - 500, plate_box.left + 500, plate_box.bottom)
        cell.wire("met4", tab)
        cell.wire("via3", box(tab.left + 150, tab.bottom + 150, tab.left + 350, tab.bottom + 350))
    return cell.write(tmp_path)[0]


@pytest.mark.parametrize("short, verdict, code", [
    (False, "p+ ring on VSS", 0),
    (True, "guard ring of the wrong kind (p+ ring on VDD and VSS, not VSS)", 1),
])
def test_a_plate_between_the_supplies_does_not_join_them(tmp_path, capsys, short, verdict, code):
    found, lines = run(capsys, ring_under_a_plate(tmp_path, short))
    assert found == code, lines
    assert lines[0].endswith(verdict), lines
