from collections import defaultdict

import pytest

from quickreceiver import tech
from quickreceiver.cell import Pin, Shape, box
from quickreceiver.cells.primitives import ringed
from quickreceiver.mosfet import transistor
from quickreceiver.router import PITCH, SPACE, Grid, RoutingError, check_spacing, drawn_groups, notch_fillers, route

AREA = box(-2000, -2000, 12000, 8000)


def pad(net, x, y, group, layer="met1"):
    shape_box = box(x, y, x + 600, y + 600)
    return Shape(layer, shape_box, net), Pin(net, layer, shape_box, group)


def joined(shapes, wires, net):
    """Pieces of one net's metal that touch, with via1 joining the layers, each a list of (layer, box)."""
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
    found = defaultdict(list)
    for index, piece in enumerate(pieces):
        if piece[0] != "via":
            found[find(index)].append(piece)
    return list(found.values())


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


def gate_pads(group, through):
    """Pin X near pad A1 and pin Y near pad A2, where A1 and A2 are one group joined off the routing layers."""
    x, x_pin = pad("A", 0, 0, "x")
    y, y_pin = pad("A", 10000, 6000, "y")
    a1, a1_pin = pad("A", 2000, 0, group)
    a2, a2_pin = pad("A", 8000, 6000, group)
    pins = [x_pin, y_pin, Pin("A", "met1", a1.box, group, through), Pin("A", "met1", a2.box, group, through)]
    return [x, y, a1, a2], pins


def piece_with(found, shape):
    return next(piece for piece in found if (shape.layer, shape.box) in piece)


@pytest.mark.parametrize("group", ["a", "z"])
def test_group_joined_through_li1_carries_no_routed_current(group):
    shapes, pins = gate_pads(group, through=True)
    x, y, a1, a2 = shapes
    found = joined(shapes, route(AREA, shapes, pins, ["A"]), "A")
    assert (y.layer, y.box) not in piece_with(found, x)

    shapes, pins = gate_pads(group, through=False)
    found = joined(shapes, route(AREA, shapes, pins, ["A"]), "A")
    piece = piece_with(found, x)
    assert (y.layer, y.box) in piece
    assert (a1.layer, a1.box) in piece or (a2.layer, a2.box) in piece


@pytest.mark.parametrize("order", [1, -1])
def test_pads_on_one_drawn_strip_are_one_group(order):
    first, first_pin = pad("A", 0, 0, "p1")
    second, second_pin = pad("A", 4000, 0, "p2")
    strip = Shape("met1", box(600, 100, 4000, 500), "A")
    shapes, pins = [first, second, strip], [first_pin, second_pin][::order]

    assert drawn_groups(shapes, pins, "A") == {"p1": "p1", "p2": "p1"}
    assert route(AREA, shapes, pins, ["A"]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_group_on_two_drawn_pieces_joins_both(order):
    left, left_pin = pad("A", 0, 0, "g")
    right, right_pin = pad("A", 6000, 0, "g")
    above_left, above_left_pin = pad("A", 0, 3000, "q")
    above_right, above_right_pin = pad("A", 6000, 3000, "w")
    strips = [Shape("met1", box(100, 600, 500, 3000), "A"), Shape("met1", box(6100, 600, 6500, 3000), "A")]
    shapes = [left, right, above_left, above_right] + strips
    pins = [left_pin, right_pin][::order] + [above_left_pin, above_right_pin]

    assert drawn_groups(shapes, pins, "A") == {"g": "g", "q": "g", "w": "g"}
    assert route(AREA, shapes, pins, ["A"]) == []


def test_pads_short_of_a_drawn_strip_stay_apart():
    first, first_pin = pad("A", 0, 0, "p1")
    second, second_pin = pad("A", 4000, 0, "p2")
    strip = Shape("met1", box(600, 100, 4000 - tech.GRID, 500), "A")
    assert len(set(drawn_groups([first, second, strip], [first_pin, second_pin], "A").values())) == 2


def stacked(cut):
    """A met1 pad and a met2 pad of net A that overlap on x 300 to 600, with a via1 cut if given."""
    low, low_pin = pad("A", 0, 0, "low", layer="met1")
    high, high_pin = pad("A", 300, 0, "high", layer="met2")
    shapes = [low, high] + ([Shape("via", cut)] if cut else [])
    return drawn_groups(shapes, [low_pin, high_pin], "A")


def test_via1_inside_both_pads_joins_them():
    assert len(set(stacked(box(375, 225, 525, 375)).values())) == 1


@pytest.mark.parametrize("cut", [None, box(455, 225, 605, 375), box(295, 225, 445, 375)])
def test_pads_without_a_via1_inside_both_stay_apart(cut):
    assert len(set(stacked(cut).values())) == 2


def spanned(cut, gap=0, order=1, lower="met1"):
    """A via1 cut across two met1 boxes that meet at x = 300, gap nm apart, under one met2 pad, or the layers swapped."""
    upper = "met2" if lower == "met1" else "met1"
    halves = [Shape(lower, box(0, 0, 300, 600), "A"), Shape(lower, box(300 + gap, 0, 600, 600), "A")][::order]
    high, high_pin = pad("A", 200, 0, "high", layer=upper)
    low_pin = Pin("A", lower, box(0, 0, 300, 600), "low")
    return drawn_groups(halves + [high, Shape("via", cut)], [low_pin, high_pin], "A")


@pytest.mark.parametrize("lower", ["met1", "met2"])
@pytest.mark.parametrize("order", [1, -1])
def test_via1_across_two_touching_boxes_joins_them(order, lower):
    assert len(set(spanned(box(225, 225, 375, 375), order=order, lower=lower).values())) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_via1_across_two_boxes_with_a_gap_leaves_them_apart(order):
    assert len(set(spanned(box(225, 225, 375, 375), gap=tech.GRID, order=order).values())) == 2


@pytest.mark.parametrize("cut", [box(455, 225, 605, 375), box(195, 225, 345, 375)])
def test_via1_just_past_an_edge_leaves_the_layers_apart(cut):
    assert len(set(spanned(cut).values())) == 2


def held_across(pin_box, order):
    """A pin across two touching met1 boxes, the right one joined by a strip to the pad of group far."""
    halves = [Shape("met1", box(0, 0, 300, 600), "A"), Shape("met1", box(300, 0, 600, 600), "A")][::order]
    strip = Shape("met1", box(600, 100, 4000, 500), "A")
    far, far_pin = pad("A", 4000, 0, "far")
    return drawn_groups(halves + [strip, far], [Pin("A", "met1", pin_box, "near"), far_pin], "A")


@pytest.mark.parametrize("order", [1, -1])
def test_pin_across_two_touching_boxes_is_held_by_both(order):
    assert held_across(box(200, 0, 400, 600), order) == {"near": "far", "far": "far"}


@pytest.mark.parametrize("order", [1, -1])
def test_pin_just_past_two_touching_boxes_is_held_by_neither(order):
    assert held_across(box(200, 0, 400, 600 + tech.GRID), order) == {"near": "near", "far": "far"}


def test_route_keeps_off_blocked_ground_on_that_layer():
    # a met1 line that nothing may cross on met1, as under a MIM plate's edge
    line = Shape("met1", box(4000, -2000, 4010, 8000))
    a1, pin1 = pad("A", 0, 3000, "a1")
    a2, pin2 = pad("A", 9000, 3000, "a2")

    free = route(AREA, [a1, a2], [pin1, pin2], ["A"])
    assert any(layer == "met1" and wire_box.overlaps(line.box) for layer, wire_box, _ in free)

    wires = route(AREA, [a1, a2], [pin1, pin2], ["A"], blocked=[line])
    assert len(joined([a1, a2], wires, "A")) == 1
    crossing = line.box.enlarged(SPACE - 1, 0)
    assert not any(layer == "met1" and wire_box.overlaps(crossing) for layer, wire_box, _ in wires)
    assert any(layer == "met2" and wire_box.overlaps(line.box) for layer, wire_box, _ in wires)


def test_a_gap_under_the_spacing_in_one_net_is_filled():
    shapes = [Shape("met1", box(0, 0, 300, 1000), "A"), Shape("met1", box(300 + SPACE - tech.GRID, 0, 800, 1000), "A")]
    found = notch_fillers(shapes, [])
    assert found == [("met1", box(300, 0, 300 + SPACE - tech.GRID, 1000), "A")]


def test_a_gap_at_the_spacing_or_between_two_nets_is_left():
    apart = [Shape("met1", box(0, 0, 300, 1000), "A"), Shape("met1", box(300 + SPACE, 0, 800, 1000), "A")]
    assert notch_fillers(apart, []) == []
    two_nets = [Shape("met1", box(0, 0, 300, 1000), "A"), Shape("met2", box(350, 0, 800, 1000), "A"),
                Shape("met1", box(350, 0, 800, 1000), "B"), Shape("met1", box(850, 0, 900, 1000), None)]
    assert notch_fillers(two_nets, [("met1", box(850, 0, 1000, 100), "A")]) == []


def test_a_notch_between_a_wire_and_a_bus_corner_is_filled():
    # a strip rising into a bus, and a routed filler that stops 70 nm under the bus beside the strip
    shapes = [Shape("met1", box(0, 0, 260, 3000), "D"), Shape("met1", box(0, 2600, 5000, 3000), "D")]
    wires = [("met1", box(260, 2200, 320, 2530), "D"), ("met1", box(320, 2200, 650, 2600), "D")]
    found = notch_fillers(shapes, wires)
    assert found == [("met1", box(260, 2530, 320, 2600), "D")]


def grazing(strip):
    """A grid with net A's bus under the node at (960, 960) and the segment to its left, and a strip of A."""
    grid = Grid(AREA)
    grid.add("met1", box(0, 400, 1300, 900), "A")
    grid.add("met1", strip, "A")
    node = (960 // PITCH - grid.left, 960 // PITCH - grid.bottom)
    left = (node[0] - 1, node[1])
    return grid, node, left


def test_a_strip_end_inside_the_bus_leaves_the_track_open():
    # the strip's corner overlaps the square by 115 by 105 nm, all of it inside the bus
    grid, node, left = grazing(box(1010, 0, 1240, 900))
    assert grid.open("met1", node, "A")
    assert grid.open_edge("met1", left, 0, "A")
    assert not grid.open("met1", node, "B")
    assert not grid.open_edge("met1", left, 0, "B")


def test_a_corner_overlap_outside_the_bus_closes_the_track():
    # 5 by 5 nm of the strip's corner in the square would leave a neck under the minimum width
    grid, node, left = grazing(box(1120, 1120, 1400, 1500))
    assert not grid.open("met1", node, "A")
    assert not grid.open_edge("met1", left, 0, "A")


def metal_pieces(cell, net):
    shapes = [shape for shape in cell.shapes() if shape.layer in ("met1", "met2", "via")]
    return joined(shapes, [], net)


# Every node over the drain bus was closed, by the gate pads, by a source strip's corner or by the end
# of a drain strip, and that end lies inside the bus, so it must not close the node.
@pytest.mark.parametrize("w, l, nf, gate", [(33.9, 0.24, 1, "both"), (33.9, 0.24, 1, "top"), (33.25, 0.24, 2, "both")])
def test_drain_bus_between_the_gate_pads_routes(w, l, nf, gate):
    nets = {"g": "G", "d": "D", "s": "S", "b": "VDD"}
    part = transistor("pfet_01v8", w, l, nf, nets, gate=gate, dummies=False, straps=False, name="M1")
    cell = ringed("prim_pfet_tall", part, "n", "VDD", ["G", "D", "S", "VDD"])
    # A top bar's two pads are joined on li1, so the router reaches only one of them.
    assert len(metal_pieces(cell, "G")) == (1 if gate == "both" else 2)
    for net in ("D", "S"):
        assert len(metal_pieces(cell, net)) == 1, net
