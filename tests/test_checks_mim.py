import subprocess
import sys
from pathlib import Path

import pytest

from quickreceiver import tech
from quickreceiver.capacitor import capacitor
from quickreceiver.cell import Cell, box
from quickreceiver.checks import mim

ROOT = Path(__file__).resolve().parents[1]
# one 6 by 4 um plate at the origin
PLATE = box(0, 0, 6000, 4000)


def write(tmp_path, under=()):
    """One plate with shapes of lower layers drawn beside it, written as cell dut."""
    cell = Cell("dut", ["TOP", "BOT"])
    placed = cell.place(capacitor(6.0, 4.0, ("TOP", "BOT")))
    for net in ("TOP", "BOT"):
        pin = placed.pins_of(net)[0]
        cell.label(net, pin.layer, pin.box)
    for layer, shape_box in under:
        cell.wire(layer, shape_box)
    return cell.write(tmp_path)[0]


def run(*paths):
    done = subprocess.run([sys.executable, "-m", "quickreceiver.checks.mim", *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout


@pytest.mark.parametrize("layer, shape_box", [
    ("met1", box(1000, 1000, 2000, 2000)),
    ("poly", box(0, 0, 6000, 4000)),
    ("nwell", box(-2000, -2000, 8000, 6000)),
    ("met1", box(-1000, 1000, 0, 2000)),
    ("li", box(6000, 1000, 7000, 2000)),
    ("met2", box(-1000, 1000, 1000, 2000)),
])
def test_shapes_inside_around_beside_or_above_pass(tmp_path, layer, shape_box):
    code, out = run(write(tmp_path, [(layer, shape_box)]))
    assert code == 0, out
    assert "dut: 1 plates, 0 straddling" in out
    assert out.splitlines()[-1] == "MIM plates: clear of every lower layer"


@pytest.mark.parametrize("layer, shape_box", [
    ("met1", box(-1000, 1000, 5, 2000)),
    ("met1", box(5995, 1000, 7000, 2000)),
    ("poly", box(1000, -300, 1150, 300)),
    ("diff", box(1000, 3000, 2000, 5000)),
    ("tap", box(-500, -500, 500, 500)),
    ("li", box(-1000, 1000, 1000, 2000)),
    ("nwell", box(3000, -2000, 8000, 6000)),
])
def test_a_plate_across_a_lower_shape_fails(tmp_path, layer, shape_box):
    code, out = run(write(tmp_path, [(layer, shape_box)]))
    assert code == 1
    assert f"straddles {layer}" in out and "(capm.10)" in out
    assert out.splitlines()[-1] == "MIM plates: failed"


def test_a_failing_cell_fails_the_run_in_either_order(tmp_path):
    good = write(tmp_path / "good")
    bad = write(tmp_path / "bad", [("met1", box(-1000, 1000, 1000, 2000))])
    for paths in ((good, bad), (bad, good)):
        assert run(*paths)[0] == 1


def test_missing_unreadable_and_plateless_gds_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    empty = Cell("none", ["A"])
    empty.wire("met1", box(0, 0, 1000, 1000), "A")
    empty.label("A", "met1", box(0, 0, 1000, 1000))
    plateless = empty.write(tmp_path / "none")[0]
    for path, words in ((tmp_path / "absent.gds", "GDS missing"), (garbled, "unreadable GDS"),
                        (plateless, "holds no MIM plate")):
        code, out = run(path)
        assert code == 1
        assert words in out
        assert out.splitlines()[-1] == "MIM plates: failed"


@pytest.mark.parametrize("cell", ["box_tia", "tia_single", "prim_cap_single", "prim_cap_array", "prim_cap_array_wide",
                                  "prim_cap_two_columns", "prim_cap_three_columns", "prim_cap_large_grid"])
def test_built_cells_keep_their_plates_clear(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is not built; run make build first"
    code, out = run(path)
    assert code == 0, out
