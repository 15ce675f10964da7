"""Grid maze router on met1 and met2 that joins pins by net name.

Nodes sit on a square grid of PITCH on both layers. A node, or the segment to its
neighbour, is open to a net when a square wire there overlaps nothing of another net and
keeps the metal spacing to every shape it does not join. Each net grows a tree from its
first pin group to the nearest group left by Dijkstra's search, with via1 between layers,
and raises RoutingError naming the net when a group cannot be reached. A group whose pins
are joined only through li1 or poly (through = False) is reached at one pin, and the tree
grows on from that pin alone. A wire that overlaps a shape of its own net too little to
join it is open only where another shape of that net, which the wire joins, holds the overlap.
"""

import heapq
import itertools
from collections import defaultdict

import klayout.db as db

from quickreceiver import tech

PITCH = 480
WIRE = tech.VIA_1A + 2 * (tech.VIA_5A + tech.GRID)
HALF = WIRE // 2
SPACE = max(tech.M1_2, tech.M2_2)
WIDE = min(tech.M1_3_WIDE, tech.M2_3_WIDE)
WIDE_SPACE = max(tech.M1_3B, tech.M2_3B)
MIN_WIDTH = max(tech.M1_1, tech.M2_1)
LAYERS = ("met1", "met2")
PREFERRED = {"met1": 0, "met2": 1}
STEP = 10
TURN = 5
OFF_AXIS = 10
VIA_COST = 40
APART_COST = 20
APART_REACH = 6
FOREIGN = "<unnamed>"


class RoutingError(RuntimeError):
    pass


def spacing(shape_box):
    return WIDE_SPACE if min(shape_box.width(), shape_box.height()) > WIDE else SPACE


def relation(first, second):
    """'touch' when the boxes share enough metal to join, 'clash' when closer than the spacing, else None."""
    overlap_x = min(first.right, second.right) - max(first.left, second.left)
    overlap_y = min(first.top, second.top) - max(first.bottom, second.bottom)
    if overlap_x >= 0 and overlap_y >= 0 and max(overlap_x, overlap_y) >= MIN_WIDTH:
        return "touch"
    space = max(spacing(first), spacing(second))
    if overlap_x > -space and overlap_y > -space:
        return "clash"
    return None


def gap_filler(square, shape_box):
    """Metal that closes a gap under SPACE between a wire and a shape facing it, or None."""
    overlap_x = min(square.right, shape_box.right) - max(square.left, shape_box.left)
    overlap_y = min(square.top, shape_box.top) - max(square.bottom, shape_box.bottom)
    if overlap_x >= MIN_WIDTH and -SPACE < overlap_y < 0:
        low, high = max(square.left, shape_box.left), min(square.right, shape_box.right)
        if square.top <= shape_box.bottom:
            return db.Box(low, square.top, high, shape_box.bottom)
        return db.Box(low, shape_box.top, high, square.bottom)
    if overlap_y >= MIN_WIDTH and -SPACE < overlap_x < 0:
        low, high = max(square.bottom, shape_box.bottom), min(square.top, shape_box.top)
        if square.right <= shape_box.left:
            return db.Box(square.right, low, shape_box.left, high)
        return db.Box(shape_box.right, low, square.left, high)
    return None


class Grid:
    def __init__(self, area):
        self.left = -(-area.left // PITCH)
        self.bottom = -(-area.bottom // PITCH)
        self.columns = area.right // PITCH - self.left + 1
        self.rows = area.top // PITCH - self.bottom + 1
        if self.columns < 1 or self.rows < 1:
            raise RoutingError(f"routing area {area} holds no grid node")
        self.touch = {layer: defaultdict(set) for layer in LAYERS}
        self.clash = {layer: set() for layer in LAYERS}
        self.fill = {layer: defaultdict(list) for layer in LAYERS}
        self.edge_touch = {layer: defaultdict(set) for layer in LAYERS}
        self.edge_clash = {layer: set() for layer in LAYERS}
        self.edge_fill = {layer: defaultdict(list) for layer in LAYERS}
        self.graze = {layer: defaultdict(list) for layer in LAYERS}
        self.edge_graze = {layer: defaultdict(list) for layer in LAYERS}
        self.drawn = {layer: defaultdict(list) for layer in LAYERS}
        self.no_via = set()

    def x(self, column):
        return (self.left + column) * PITCH

    def y(self, row):
        return (self.bottom + row) * PITCH

    def square(self, node):
        x, y = self.x(node[0]), self.y(node[1])
        return db.Box(x - HALF, y - HALF, x + HALF, y + HALF)

    def segment(self, node, direction):
        """The wire from node to its neighbour to the right (0) or above (1), squares included."""
        x, y = self.x(node[0]), self.y(node[1])
        if direction == 0:
            return db.Box(x - HALF, y - HALF, x + PITCH + HALF, y + HALF)
        return db.Box(x - HALF, y - HALF, x + HALF, y + PITCH + HALF)

    def span(self, shape_box):
        reach = HALF + spacing(shape_box)
        first_column = max(0, (shape_box.left - reach) // PITCH - self.left)
        last_column = min(self.columns - 1, (shape_box.right + reach) // PITCH - self.left + 1)
        first_row = max(0, (shape_box.bottom - reach) // PITCH - self.bottom)
        last_row = min(self.rows - 1, (shape_box.top + reach) // PITCH - self.bottom + 1)
        for column in range(first_column, last_column + 1):
            for row in range(first_row, last_row + 1):
                yield column, row

    def add(self, layer, shape_box, net):
        self.drawn[layer][net].append(shape_box)
        for node in self.span(shape_box):
            square = self.square(node)
            found = relation(square, shape_box)
            filler = gap_filler(square, shape_box) if found == "clash" else None
            overlap = square & shape_box
            if found == "touch":
                self.touch[layer][node].add(net)
            elif filler is not None:
                self.fill[layer][node].append((net, filler))
            elif found == "clash" and not overlap.empty():
                self.graze[layer][node].append((net, overlap))
            elif found == "clash":
                self.clash[layer].add(node)
            for direction in (0, 1):
                segment = self.segment(node, direction)
                found = relation(segment, shape_box)
                filler = gap_filler(segment, shape_box) if found == "clash" else None
                overlap = segment & shape_box
                if found == "touch":
                    self.edge_touch[layer][(node, direction)].add(net)
                elif filler is not None:
                    self.edge_fill[layer][(node, direction)].append((net, filler))
                elif found == "clash" and not overlap.empty():
                    self.edge_graze[layer][(node, direction)].append((net, overlap))
                elif found == "clash":
                    self.edge_clash[layer].add((node, direction))

    def held(self, layer, wire, grazes):
        # An overlap under the minimum width both ways can leave a neck, so it must lie inside another
        # shape of that net which the wire joins in full, as a strip's end lies inside its bus.
        for net, overlap in grazes:
            if not any(overlap.inside(other) and relation(wire, other) == "touch" for other in self.drawn[layer][net]):
                return False
        return True

    def add_via(self, cut):
        half = tech.VIA_1A // 2
        for node in self.span(cut):
            x, y = self.x(node[0]), self.y(node[1])
            gap_x = max(cut.left - x - half, x - half - cut.right)
            gap_y = max(cut.bottom - y - half, y - half - cut.top)
            if gap_x < tech.VIA_2 and gap_y < tech.VIA_2:
                self.no_via.add(node)

    def open(self, layer, node, net):
        if node in self.clash[layer] or not self.touch[layer].get(node, set()) <= {net}:
            return False
        grazes = self.graze[layer].get(node)
        if grazes and not self.held(layer, self.square(node), grazes):
            return False
        return all(owner == net for owner, _ in self.fill[layer].get(node, ()))

    def reaches(self, layer, node, shape_box):
        square = self.square(node)
        found = relation(square, shape_box)
        return found == "touch" or (found == "clash" and gap_filler(square, shape_box) is not None)

    def open_edge(self, layer, node, direction, net):
        key = (node, direction)
        if key in self.edge_clash[layer] or not self.edge_touch[layer].get(key, set()) <= {net}:
            return False
        grazes = self.edge_graze[layer].get(key)
        if grazes and not self.held(layer, self.segment(node, direction), grazes):
            return False
        return all(owner == net for owner, _ in self.edge_fill[layer].get(key, ()))

    def inside(self, node):
        return 0 <= node[0] < self.columns and 0 <= node[1] < self.rows


def neighbours(grid, state, net):
    layer, node = state
    column, row = node
    for direction, step in ((0, 1), (0, -1), (1, 1), (1, -1)):
        other = (column + step, row) if direction == 0 else (column, row + step)
        if not grid.inside(other):
            continue
        low = node if step == 1 else other
        if grid.open_edge(layer, low, direction, net) and grid.open(layer, other, net):
            cost = STEP if direction == PREFERRED[layer] else STEP + OFF_AXIS
            yield (layer, other), cost, direction
    other_layer = LAYERS[1 - LAYERS.index(layer)]
    if node not in grid.no_via and grid.open(other_layer, node, net):
        yield (other_layer, node), VIA_COST, None


def search(grid, net, sources, targets, penalty):
    """Cheapest path from any source state to any target state, or None."""
    best = {}
    heap = []
    for order, state in enumerate(sorted(sources)):
        best[state] = 0
        heapq.heappush(heap, (0, order, state, None))
    came = {}
    counter = len(heap)
    while heap:
        cost, _, state, heading = heapq.heappop(heap)
        if cost > best.get(state, float("inf")):
            continue
        if state in targets:
            path = [state]
            while path[-1] in came:
                path.append(came[path[-1]])
            return path[::-1]
        for other, step, direction in neighbours(grid, state, net):
            extra = step + penalty.get(other[1], 0)
            if heading is not None and direction is not None and direction != heading:
                extra += TURN
            total = cost + extra
            if total < best.get(other, float("inf")):
                best[other] = total
                came[other] = state
                counter += 1
                heapq.heappush(heap, (total, counter, other, direction))
    return None


def pin_states(grid, net, pins):
    states = set()
    for pin in pins:
        if pin.layer not in LAYERS:
            raise RoutingError(f"net {net}: pin on {pin.layer} is not on a routing layer ({', '.join(LAYERS)})")
        for node in grid.span(pin.box):
            if grid.reaches(pin.layer, node, pin.box) and grid.open(pin.layer, node, net):
                states.add((pin.layer, node))
    return states


def wires_of(grid, net, used_nodes, used_edges, vias):
    wires = []
    for layer, node in sorted(used_nodes):
        wires.append((layer, grid.square(node), net))
        wires += [(layer, filler, net) for _, filler in grid.fill[layer].get(node, ())]
    for layer, node, direction in sorted(used_edges):
        wires.append((layer, grid.segment(node, direction), net))
        wires += [(layer, filler, net) for _, filler in grid.edge_fill[layer].get((node, direction), ())]
    for node in sorted(vias):
        x, y = grid.x(node[0]), grid.y(node[1])
        half = tech.VIA_1A // 2
        wires.append(("via", db.Box(x - half, y - half, x + half, y + half), net))
    return wires


def covering(pieces, area, layer):
    """Indices of the pieces on layer over area when together they cover it whole, else none."""
    over = [index for index, piece in enumerate(pieces) if piece.layer == layer and piece.box.overlaps(area)]
    metal = db.Region([pieces[index].box for index in over])
    return over if (db.Region(area) - metal).is_empty() else []


def drawn_groups(shapes, pins, net):
    """Each pin group of net mapped to one name for all the groups that drawn met1, met2 and via1 already join."""
    pieces = [shape for shape in shapes if shape.net == net and shape.layer in LAYERS]
    cuts = [shape.box for shape in shapes if shape.layer == "via"]
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, second in itertools.combinations(range(len(pieces)), 2):
        a, b = pieces[first], pieces[second]
        if a.layer == b.layer and relation(a.box, b.box) == "touch":
            parent[root(first)] = root(second)

    # A cut can sit across two touching boxes, so it joins every piece over it once each layer covers it whole.
    for cut in cuts:
        lower, upper = (covering(pieces, cut, layer) for layer in LAYERS)
        if lower and upper:
            for index in lower + upper:
                parent[root(index)] = root(lower[0])

    # A group's pins are joined already, so every piece that holds one of them counts as one piece.
    held = defaultdict(set)
    for pin in pins:
        if pin.net == net and pin.through:
            held[pin.group] |= set(covering(pieces, pin.box, pin.layer))
    for indices in held.values():
        for index in indices:
            parent[root(index)] = root(min(indices))

    names = {group: root(min(indices)) if indices else group for group, indices in held.items()}
    merged = defaultdict(list)
    for group, owner in names.items():
        merged[owner].append(group)
    return {group: min(groups) for groups in merged.values() for group in groups}


def route(area, shapes, pins, nets, keep_apart=(), blocked=()):
    """Wires (layer, box, net) that join the pins of each net in nets, in that order, and keep off blocked."""
    grid = Grid(area)
    for shape in shapes:
        if shape.layer in LAYERS:
            grid.add(shape.layer, shape.box, shape.net or FOREIGN)
        elif shape.layer == "via":
            grid.add_via(shape.box)
    for shape in blocked:
        grid.add(shape.layer, shape.box, FOREIGN)
    apart = defaultdict(set)
    for first, second in keep_apart:
        apart[first].add(second)
        apart[second].add(first)

    routed = defaultdict(set)
    wires = []
    for net in nets:
        groups = defaultdict(list)
        rename = drawn_groups(shapes, pins, net)
        for pin in pins:
            if pin.net == net:
                groups[rename.get(pin.group, pin.group)].append(pin)
        if not groups:
            raise RoutingError(f"net {net} has no pins")
        names = sorted(groups)
        pin_sets = {name: [pin_states(grid, net, [pin]) for pin in groups[name]] for name in names}
        through = {name: all(pin.through for pin in groups[name]) for name in names}
        for name in names:
            if not any(pin_sets[name]):
                raise RoutingError(f"net {net}: no routing track can land on pin group {name}")

        def reached(name, touched):
            # A group joined only by li1 or poly must not pass routed current, so only its pins touched join the tree.
            if through[name]:
                return set().union(*pin_sets[name])
            return set().union(*(states for states in pin_sets[name] if states & touched))

        penalty = {}
        for other in apart[net]:
            for column, row in routed[other]:
                for dx in range(-APART_REACH, APART_REACH + 1):
                    for dy in range(-APART_REACH, APART_REACH + 1):
                        node = (column + dx, row + dy)
                        penalty[node] = max(penalty.get(node, 0), APART_COST * (APART_REACH + 1 - max(abs(dx), abs(dy))))

        first = names[0]
        tree = reached(first, next(states for states in pin_sets[first] if states))
        left = {name: set().union(*pin_sets[name]) for name in names[1:]}
        used_nodes, used_edges, vias = set(), set(), set()
        while left:
            targets = set().union(*left.values())
            joined = [name for name in left if tree & left[name]]
            if joined:
                touched = set(tree)
                for name in joined:
                    left.pop(name)
                    tree |= reached(name, touched)
                continue
            path = search(grid, net, tree, targets, penalty)
            if path is None:
                raise RoutingError(f"net {net}: cannot reach pin groups {', '.join(sorted(left))}")
            for first_state, second_state in zip(path, path[1:]):
                if first_state[0] != second_state[0]:
                    vias.add(first_state[1])
                    continue
                low = min(first_state[1], second_state[1])
                direction = 0 if first_state[1][1] == second_state[1][1] else 1
                used_edges.add((first_state[0], low, direction))
            used_nodes |= set(path)
            tree |= set(path)
            for name in [name for name in left if left[name] & set(path)]:
                left.pop(name)
                tree |= reached(name, set(path))

        for layer, node in used_nodes:
            grid.touch[layer][node].add(net)
            routed[net].add(node)
        for layer, node, direction in used_edges:
            grid.edge_touch[layer][(node, direction)].add(net)
        wires += wires_of(grid, net, used_nodes, used_edges, vias)

    wires += notch_fillers(shapes, wires)
    check_spacing(shapes, wires)
    return wires


def metal_by_net(shapes, wires, layer):
    """The drawn shapes and wires of layer as one region a net, unnamed shapes under FOREIGN."""
    regions = defaultdict(db.Region)
    for shape in shapes:
        if shape.layer == layer:
            regions[shape.net or FOREIGN].insert(shape.box)
    for wire_layer, wire_box, net in wires:
        if wire_layer == layer:
            regions[net].insert(wire_box)
    return regions


def notch_fillers(shapes, wires):
    """Metal that closes every gap under SPACE between two pieces of one net, such as a filler beside a bus corner."""
    found = []
    # Half a spacing less one nm closes gaps under SPACE and leaves those at it; mode 4 keeps square corners.
    half = (SPACE - 1) // 2
    for layer in LAYERS:
        regions = metal_by_net(shapes, wires, layer)
        for net in sorted(regions):
            if net == FOREIGN:
                continue
            metal = regions[net].merged()
            gaps = metal.sized(half, half, 4).sized(-half, -half, 4) - metal
            for polygon in gaps.each():
                for piece in polygon.decompose_trapezoids():
                    found.append((layer, piece.bbox(), net))
    return found


def check_spacing(shapes, wires):
    """Every pair of nets keeps SPACE on each routing layer once the wires are in."""
    for layer in LAYERS:
        regions = metal_by_net(shapes, wires, layer)
        nets = sorted(regions)
        for index, net in enumerate(nets):
            # Metal exactly SPACE away only touches the grown region, so the AND stays empty.
            grown = regions[net].merged().sized(SPACE)
            for other in nets[index + 1:]:
                if not (grown & regions[other]).is_empty():
                    raise RoutingError(f"{layer}: nets {net} and {other} come closer than {SPACE} nm")
