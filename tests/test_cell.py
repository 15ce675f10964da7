import pytest

from quickreceiver import tech
from quickreceiver.cell import Cell, Part, box


def pads():
    part = Part("pads")
    for index, net in enumerate(("A", "B")):
        pad = part.add("met1", box(1000 * index, 0, 1000 * index + 600, 600), net)
        part.pin(net, "met1", pad)
    return part


def test_port_without_a_label_is_refused(tmp_path):
    cell = Cell("dut", ["A", "B"])
    placed = cell.place(pads())
    cell.label("A", "met1", placed.pins_of("A")[0].box)
    with pytest.raises(ValueError, match="dut: ports B have no label on metal"):
        cell.write(tmp_path)
    assert not (tmp_path / "gds").exists()


def test_every_port_labelled_is_written(tmp_path):
    cell = Cell("dut", ["A", "B"])
    placed = cell.place(pads())
    for net in ("A", "B"):
        cell.label(net, "met1", placed.pins_of(net)[0].box)
    gds, spice = cell.write(tmp_path)
    assert gds.is_file() and spice.is_file()


@pytest.mark.parametrize("x, y", [(tech.GRID + 1, 0), (0, tech.GRID - 1), (-1, 2 * tech.GRID), (2 * tech.GRID, -tech.GRID - 1)])
def test_placement_off_the_grid_is_refused(x, y):
    with pytest.raises(ValueError, match=f"pads placed off the {tech.GRID} nm grid at \\({x}, {y}\\)"):
        Cell("dut", ["A", "B"]).place(pads(), x, y)


@pytest.mark.parametrize("x, y", [(tech.GRID, 0), (0, -tech.GRID), (-3 * tech.GRID, 7 * tech.GRID)])
def test_placement_on_the_grid_is_taken(x, y):
    placed = Cell("dut", ["A", "B"]).place(pads(), x, y)
    assert placed.pins_of("A")[0].box == box(x, y, x + 600, y + 600)
