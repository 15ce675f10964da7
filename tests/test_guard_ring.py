import pytest

from quickreceiver import tech
from quickreceiver.cell import Cell, box
from quickreceiver.guard_ring import TAP, guard_ring, sides

# two contacts and their space across the inside
SMALLEST = 2 * tech.LICON_1 + tech.LICON_2


def write(tmp_path, kind):
    cell = Cell("dut", ["R"])
    placed = cell.place(guard_ring(kind, box(0, 0, 5000, 3000), "R"))
    cell.label("R", "met1", placed.pins[0].box)
    return cell.write(tmp_path)


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_ring_is_closed_and_contacted(tmp_path, drawn, kind, implant):
    gds, _ = write(tmp_path, kind)
    layout = drawn(gds)
    for layer in ("tap", "li", "met1"):
        polygons = list(layout.region(layer).each())
        assert len(polygons) == 1 and polygons[0].holes() == 1, layer
    assert (layout.region("tap") - layout.region(implant)).is_empty()
    for layer in ("licon", "mcon"):
        cuts = layout.region(layer)
        for side in (box(-500, 0, 0, 3000), box(5000, 0, 5500, 3000), box(0, -500, 5000, 0), box(0, 3000, 5000, 3500)):
            assert not (cuts & side).is_empty(), (layer, side)
    if kind == "n":
        assert (layout.region("tap") - layout.region("nwell")).is_empty()
    else:
        assert layout.region("nwell").is_empty()


def test_bad_rings_are_refused():
    with pytest.raises(ValueError, match="kind = 'x'"):
        guard_ring("x", box(0, 0, 5000, 3000), "R")
    with pytest.raises(ValueError, match="x.1b"):
        guard_ring("p", box(0, 0, 5002, 3000), "R")
    with pytest.raises(ValueError, match="too small"):
        guard_ring("p", box(0, 0, 400, 3000), "R")


@pytest.mark.parametrize("width, height", [(SMALLEST - tech.GRID, 3000), (3000, SMALLEST - tech.GRID)])
def test_ring_just_under_the_smallest_is_refused(width, height):
    assert SMALLEST == 510
    with pytest.raises(ValueError, match="too small to hold contacts on every side"):
        guard_ring("p", box(0, 0, width, height), "R")


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_at_the_smallest_is_contacted_on_every_side(kind):
    inside = box(0, 0, SMALLEST, SMALLEST)
    part = guard_ring(kind, inside, "R")
    for layer in ("licon", "mcon"):
        cuts = [shape.box for shape in part.shapes if shape.layer == layer]
        for side, bar in sides(inside, TAP).items():
            assert any(cut.inside(bar) for cut in cuts), (layer, side)
