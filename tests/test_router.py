import pytest

from quickreceiver.cell import Pin, Shape, box
from quickreceiver.router import SPACE, RoutingError, check_spacing, route

AREA = box(-2000, -2000, 12000, 8000)


def pad(net, x, y, group, layer="met1"):
    shape_box = box(x, y, x + 600, y + 600)
    return Shape(layer, shape_box, net), Pin(net, layer, shape_box, group)


def joined(shapes, wires, net):
    """Groups of one net's metal that touch, with via1 joining the layers."""
    pieces = [(shape.layer, shape.box) for shape in shapes if shape.net == net]
    pieces += [(layer, wire_box) for layer, wire_box, wire_net in wires if wire_net == net]
    parent = list(range(len(pieces)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, (layer, first_box) in enumerate(pieces):
        for second, (other_layer, second_box) in enumerate(pieces[:first]):
            same = layer == other_layer and first_box.touches(second_box)
            via = "via" in (layer, other_layer) and first_box.overlaps(second_box)
            if same or via:
                parent[find(first)] = find(second)
    return {find(index) for index, piece in enumerate(pieces) if piece[0] != "via"}


def test_route_crosses_a_wall_on_met2_without_a_short():
    wall = Shape("met1", box(4000, -1500, 4500, 7500), "B")
    a1, a_pin1 = pad("A", 0, 3000, "a1")
    a2, a_pin2 = pad("A", 9000, 3000, "a2")
    b1, b_pin = pad("B", 6000, 6000, "b1")
    shapes = [wall, a1, a2, b1]
    pins = [a_pin1, a_pin2, b_pin, Pin("B", "met1", wall.box, "wall")]

    wires = route(AREA, shapes, pins, ["A", "B"])

    assert len(joined(shapes, wires, "A")) == 1
    assert len(joined(shapes, wires, "B")) == 1
    assert any(layer == "via" and net == "A" for layer, _, net in wires)


def test_route_is_deterministic():
    a1, pin1 = pad("A", 0, 0, "a1")
    a2, pin2 = pad("A", 8000, 5000, "a2")
    first = route(AREA, [a1, a2], [pin1, pin2], ["A"])
    second = route(AREA, [a1, a2], [pin1, pin2], ["A"])
    assert first == second


def test_enclosed_pin_raises_naming_the_net():
    inner, inner_pin = pad("A", 5000, 3000, "inner")
    outer, outer_pin = pad("A", 0, 0, "outer")
    walls = []
    for layer in ("met1", "met2"):
        walls += [Shape(layer, box(4000, 2000, 7000, 2400), "B"), Shape(layer, box(4000, 4200, 7000, 4600), "B"),
                  Shape(layer, box(4000, 2000, 4400, 4600), "B"), Shape(layer, box(6600, 2000, 7000, 4600), "B")]
    with pytest.raises(RoutingError, match="net A"):
        route(AREA, [inner, outer] + walls, [inner_pin, outer_pin], ["A"])


def test_net_without_pins_raises():
    with pytest.raises(RoutingError, match="net C has no pins"):
        route(AREA, [], [], ["C"])


def test_crossing_nets_stay_apart():
    shapes, pins = [], []
    for net, (x1, y1, x2, y2) in {"A": (0, 3000, 9000, 3000), "B": (4500, -1000, 4500, 7000)}.items():
        for index, (x, y) in enumerate(((x1, y1), (x2, y2))):
            shape, pin = pad(net, x, y, f"{net}{index}")
            shapes.append(shape)
            pins.append(pin)
    wires = route(AREA, shapes, pins, ["A", "B"])
    assert len(joined(shapes, wires, "A")) == 1
    assert len(joined(shapes, wires, "B")) == 1


def facing(layer, gap):
    """Net A's pad and net B's wire side by side, gap nm apart."""
    return [Shape(layer, box(0, 0, 1000, 600), "A")], [(layer, box(1000 + gap, 0, 2000 + gap, 600), "B")]


@pytest.mark.parametrize("layer", ["met1", "met2"])
def test_metal_closer_than_the_spacing_is_refused(layer):
    with pytest.raises(RoutingError, match=f"{layer}: nets A and B come closer than {SPACE} nm"):
        check_spacing(*facing(layer, SPACE - 1))


@pytest.mark.parametrize("layer", ["met1", "met2"])
def test_metal_at_the_spacing_is_accepted(layer):
    check_spacing(*facing(layer, SPACE))
