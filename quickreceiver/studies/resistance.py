"""Effective wiring resistance from each pin to every device terminal of an extracted netlist.

python -m quickreceiver.studies.resistance build/extracted/box_tia.spice --schematic build/spice/box_tia.spice
"""

import argparse
import itertools
import re
import statistics
import sys
from collections import defaultdict
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
# a scale factor, then at most a unit name
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?(ohms?|f|h)?", re.I)
# terminal kinds in the order of each kit subcircuit's nodes
TERMINALS = {"nfet": ("diffusion", "gate", "diffusion", "body"), "pfet": ("diffusion", "gate", "diffusion", "body"),
             "res": ("end", "end", "body")}
# what a net without a pin is measured from, the first kind it holds
DRIVES = {"diffusion": "diffusions", "end": "resistor ends"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple


@dataclass(frozen=True)
class Terminal:
    device: str
    terminal: str
    node: str
    ohms: float
    group: str = ""

    def label(self):
        return f"{self.device} ({self.group})" if self.group else self.device


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    number = float(match.group(1))
    if match.group(2):
        number *= SUFFIXES[match.group(2).lower()]
    return number


def lines_of(path):
    """Logical lines with their first line number, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
            continue
        joined.append((number, line))
    return joined


def read(path):
    """Ports, resistors (node, node, ohms) and devices of the one subcircuit in path."""
    ports, resistors, devices = None, [], []
    closed = False
    for number, line in lines_of(path):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise NetlistError(f"{where}: a second subcircuit; the study reads a flat netlist")
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is None or closed:
            raise NetlistError(f"{where}: {words[0]} outside the subcircuit")
        elif head == ".ends":
            closed = True
        elif head.startswith("r"):
            if len(words) < 4:
                raise NetlistError(f"{where}: a resistor needs two nodes and a value")
            ohms = value(words[3], where)
            if not ohms > 0:
                raise NetlistError(f"{where}: resistor {words[0]} of {ohms} ohm")
            resistors.append((words[1], words[2], ohms))
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{where}: a capacitor needs two nodes and a value")
            value(words[3], where)
        elif head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"{where}: an instance needs nodes and a subcircuit")
            devices.append(Device(words[0], plain[-1], tuple(plain[:-1])))
        else:
            raise NetlistError(f"{where}: the study does not read {words[0]!r}")
    if ports is None:
        raise NetlistError(f"{path}: no .subckt line")
    if not closed:
        raise NetlistError(f"{path}: the subcircuit has no .ends")
    return ports, resistors, devices


def terminal_names(device):
    model = device.model.lower()
    for key, names in TERMINALS.items():
        if f"__{key}" in model and len(names) == len(device.nodes):
            return list(names)
    return [f"t{index}" for index in range(1, len(device.nodes) + 1)]


def components(resistors, nodes):
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in resistors:
        parent[root(first)] = root(second)
    groups = defaultdict(set)
    for node in nodes:
        groups[root(node)].add(node)
    return list(groups.values())


def pin_of(nodes, ports):
    """The port node of a net, or else the node that bears the net's bare name (no '__'), or None."""
    found = sorted(node for node in nodes if node in ports)
    if len(found) > 1:
        raise NetlistError(f"ports {', '.join(found)} are joined by wiring")
    if found:
        return found[0]
    bare = sorted(node for node in nodes if "__" not in node)
    return bare[0] if len(bare) == 1 else None


def effective(resistors, pin, targets):
    """Resistance between pin and each target node, every other node left open."""
    # We fail on a target cut off from the pin and drop wiring that holds none, because a floating piece
    # leaves the matrix singular, and that can solve to a finite 1e16 ohm instead of an error.
    everything = {node for entry in resistors for node in entry[:2]} | {pin} | set(targets)
    wired = next(members for members in components(resistors, everything) if pin in members)
    cut = sorted(set(targets) - wired)
    if cut:
        raise NetlistError(f"{', '.join(cut)} not wired to {pin}")
    resistors = [entry for entry in resistors if entry[0] in wired]
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)} | {pin} | set(targets))
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = numpy.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        a, b = index[first], index[second]
        if a == b:
            continue
        conductance = 1.0 / ohms
        laplacian[a, a] += conductance
        laplacian[b, b] += conductance
        laplacian[a, b] -= conductance
        laplacian[b, a] -= conductance

    # With the pin grounded, the diagonal of the inverse is the resistance to each node.
    keep = [position for position in range(len(nodes)) if position != index[pin]]
    reduced = laplacian[numpy.ix_(keep, keep)]
    inverse = numpy.linalg.inv(reduced) if keep else numpy.zeros((0, 0))
    where = {nodes[position]: row for row, position in enumerate(keep)}
    found = {}
    for target in targets:
        found[target] = 0.0 if target == pin else float(inverse[where[target], where[target]])
        if not numpy.isfinite(found[target]) or found[target] < 0:
            raise NetlistError(f"the resistance from {pin} to {target} could not be solved")
    return found


def merged(resistors, nodes, name):
    """The network with nodes joined into one node called name."""
    nodes = set(nodes)
    renamed = [(name if a in nodes else a, name if b in nodes else b, ohms) for a, b, ohms in resistors]
    return [entry for entry in renamed if entry[0] != entry[1]]


def between(resistors, first, second):
    """Resistance between the nodes of first all joined and those of second all joined."""
    first, second = set(first), set(second)
    if first & second:
        return 0.0
    joined = merged(merged(resistors, first, "<first>"), second, "<second>")
    return effective(joined, "<first>", ["<second>"])["<second>"]


def schematic_groups(path, nets):
    """Schematic instances by what they join, with the names that nets share with the extracted nets.

    Fingers and array units are named without their index, and resistor segments with it, because a string's
    segments are in series.
    """
    _, _, devices = read(path)
    # SPICE names are case-insensitive, so the extraction's x is the schematic's X.
    shared = {node.casefold() for device in devices for node in device.nodes} & {net.casefold() for net in nets}
    groups = defaultdict(set)
    for device in devices:
        name = device.name[1:] if device.name[:1] in "xX" else device.name
        if "end" not in terminal_names(device):
            name = re.sub(r"_\d+$", "", name)
        groups[signature(device, lambda node: node, shared)].add(name)
    return groups, shared


def signature(device, net_of, shared):
    """What a device joins, alike in the schematic and the extraction: nets not named alike in both count only by kind."""
    nets = [net_of(node).casefold() if net_of(node).casefold() in shared else "" for node in device.nodes]
    if terminal_names(device)[1:2] == ["gate"]:
        return device.model, nets[1], nets[3], frozenset(nets[0:3:2])
    return device.model, frozenset(nets)


@dataclass
class Extraction:
    ports: list
    resistors: list
    devices: list
    net_of: dict
    pins: dict

    def wiring(self, net):
        return [entry for entry in self.resistors if self.net_of[entry[0]] == net]


def load(path):
    """The netlist with every node given its net: the port it is wired to, or else the net's own name."""
    ports, resistors, devices = read(path)
    nodes = {node for first, second, _ in resistors for node in (first, second)}
    nodes |= {node for device in devices for node in device.nodes}
    net_of, pins = {}, {}
    for members in components(resistors, nodes):
        pin = pin_of(members, ports)
        name = pin if pin is not None else sorted(members)[0].split("__")[0]
        # a piece cut off from a port's wiring keeps the port's name but must not take away its pin
        if pin is not None or name not in pins:
            pins[name] = pin
        for node in members:
            net_of[node] = name
    return Extraction(ports, resistors, devices, net_of, pins)


def terminals(extraction, schematic=None):
    """Every device terminal as (net, Terminal with its group), resistance not yet solved."""
    groups, shared = schematic_groups(schematic, set(extraction.net_of.values())) if schematic else ({}, set())
    found = []
    for device in extraction.devices:
        group = "/".join(sorted(groups.get(signature(device, extraction.net_of.get, shared), ())))
        if len({extraction.net_of[node] for node in device.nodes}) == 1:
            group = "dummy"
        elif groups and not group:
            group = "not in the schematic"
        for kind, node in zip(terminal_names(device), device.nodes):
            found.append((extraction.net_of[node], Terminal(device.name, kind, node, 0.0, group)))
    return found


def origin(extraction, net, entries):
    """(kind, nodes) that net is measured from: its pin (kind None), or else all its diffusions or all its resistor ends."""
    if net in extraction.ports:
        if extraction.pins[net] is None:
            raise NetlistError(f"net {net} has wiring but no pin node to measure from")
        return None, [extraction.pins[net]]

    # Magic names a net without a port at one of its nodes, often a gate finger, so we measure from its drivers instead.
    kind = next((kind for kind in DRIVES if any(terminal.terminal == kind for terminal in entries)), None)
    if kind is None:
        raise NetlistError(f"net {net} has wiring but no pin, diffusion or resistor end to measure from")
    nodes = sorted({terminal.node for terminal in entries if terminal.terminal == kind})

    # joined drivers must be wired together already
    wiring = extraction.wiring(net)
    everything = {node for entry in wiring for node in entry[:2]} | set(nodes)
    piece = next(members for members in components(wiring, everything) if nodes[0] in members)
    cut = sorted(set(nodes) - piece)
    if cut:
        raise NetlistError(f"{', '.join(cut)} not wired to {nodes[0]}")
    return kind, nodes


def study(path, schematic=None):
    """{net: {terminal kind: ([Terminal], ohms to them all joined)}} for every net that holds a resistor.

    A net without a pin is measured from its diffusions joined, or where it has none from its resistor ends joined,
    and those terminals are left out.
    """
    extraction = load(path)
    by_net = defaultdict(list)
    for net, terminal in terminals(extraction, schematic):
        by_net[net].append(terminal)

    results = {}
    for net, entries in sorted(by_net.items()):
        wiring = extraction.wiring(net)
        if not wiring:
            continue
        kind, nodes = origin(extraction, net, entries)
        source = nodes[0] if kind is None else f"the {DRIVES[kind]} of {net}"
        measured = [terminal for terminal in entries if terminal.terminal != kind]
        targets = [source if terminal.node in nodes else terminal.node for terminal in measured]
        solved = effective(merged(wiring, nodes, source), source, targets)
        kinds = defaultdict(list)
        for terminal, target in zip(measured, targets):
            kinds[terminal.terminal].append(replace(terminal, ohms=solved[target]))
        if kinds:
            results[net] = {kind: (found, between(wiring, nodes, [item.node for item in found]))
                            for kind, found in sorted(kinds.items())}
    return results


def paths(path, schematic):
    """(net, group, group, ohms) for each two device groups whose diffusions or resistor ends share a net, each joined.

    Ma to Mb is the path of the inverter's own current, and Rf_0 to Rf_1 the wiring between two segments of Rf.
    """
    extraction = load(path)
    nodes = defaultdict(lambda: defaultdict(list))
    for net, terminal in terminals(extraction, schematic):
        if terminal.terminal in DRIVES and terminal.group not in ("", "dummy", "not in the schematic"):
            nodes[net][terminal.group].append(terminal.node)
    rows = []
    for net in sorted(nodes):
        wiring = extraction.wiring(net)
        if not wiring:
            continue
        for first, second in itertools.combinations(sorted(nodes[net]), 2):
            rows.append((net, first, second, between(wiring, nodes[net][first], nodes[net][second])))
    return rows


def diffusion_nodes(extraction, schematic):
    """{net: {device group: [nodes]}} of the source and drain diffusions of the schematic's devices."""
    nodes = defaultdict(lambda: defaultdict(list))
    for net, terminal in terminals(extraction, schematic):
        if terminal.terminal == "diffusion" and terminal.group not in ("", "dummy", "not in the schematic"):
            nodes[net][terminal.group].append(terminal.node)
    return nodes


def from_pins(path, schematic):
    """(net, group, ohms) from the pin of each net to the diffusions of each device group on it, the group's joined.

    In a mirror, the source pin to MA and to MB are the source paths of its two devices.
    """
    extraction = load(path)
    nodes = diffusion_nodes(extraction, schematic)
    rows = []
    for net in sorted(nodes):
        wiring = extraction.wiring(net)
        if not wiring or net not in extraction.ports:
            continue
        pin = origin(extraction, net, [])[1]
        for group in sorted(nodes[net]):
            rows.append((net, group, between(wiring, pin, nodes[net][group])))
    return rows


def drops(path, schematic, amps):
    """(net, group, fingers, volts): the mean drop from each net's pin to a group's diffusions on it, every finger drawing amps.

    In a mirror of equal fingers, the difference of the source drops of A and B, times gm/Id, is the ratio
    error that the wiring leaves.
    """
    extraction = load(path)
    nodes = diffusion_nodes(extraction, schematic)
    rows = []
    for net in sorted(nodes):
        wiring = extraction.wiring(net)
        if not wiring or net not in extraction.ports:
            continue
        pin = origin(extraction, net, [])[1][0]
        everything = sorted({node for entry in wiring for node in entry[:2]} | {pin})
        index = {node: position for position, node in enumerate(everything)}
        cut = sorted({node for found in nodes[net].values() for node in found} - set(index))
        if cut:
            raise NetlistError(f"{', '.join(cut)} not wired to {pin}")
        laplacian = numpy.zeros((len(everything), len(everything)))
        for first, second, ohms in wiring:
            a, b = index[first], index[second]
            if a != b:
                laplacian[a, a] += 1 / ohms
                laplacian[b, b] += 1 / ohms
                laplacian[a, b] -= 1 / ohms
                laplacian[b, a] -= 1 / ohms
        currents = numpy.zeros(len(everything))
        for found in nodes[net].values():
            for node in found:
                currents[index[node]] += amps
        keep = [position for position in range(len(everything)) if position != index[pin]]
        volts = numpy.zeros(len(everything))
        volts[keep] = numpy.linalg.solve(laplacian[numpy.ix_(keep, keep)], currents[keep])
        for group in sorted(nodes[net]):
            found = nodes[net][group]
            rows.append((net, group, len(found), float(numpy.mean([volts[index[node]] for node in found]))))
    return rows


def summary(terminals):
    ordered = sorted(terminals, key=lambda item: (item.ohms, item.device))
    return ordered[-1], statistics.median(item.ohms for item in ordered), ordered[0]


def table(results):
    lines = ["| net | terminals | count | largest (ohm) | at | median (ohm) | smallest (ohm) | at | all joined (ohm) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for net, kinds in results.items():
        for kind, (terminals, joined) in kinds.items():
            largest, median, smallest = summary(terminals)
            lines.append(f"| {net} | {kind} | {len(terminals)} | {largest.ohms:.1f} | {largest.label()} | "
                         f"{median:.1f} | {smallest.ohms:.1f} | {smallest.label()} | {joined:.2f} |")
    return "\n".join(lines) + "\n"


def path_table(rows):
    lines = ["| net | from | to | ohms |", "|---|---|---|---|"]
    lines += [f"| {net} | {first} | {second} | {ohms:.2f} |" for net, first, second, ohms in rows]
    return "\n".join(lines) + "\n"


def pin_table(rows):
    lines = ["| net | group | ohms |", "|---|---|---|"]
    lines += [f"| {net} | {group} | {ohms:.2f} |" for net, group, ohms in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quickreceiver.studies.resistance",
                                     description="Wiring resistance from each pin to the device terminals of an extracted netlist")
    parser.add_argument("netlist", help="flat RC netlist, such as signoff extract writes")
    parser.add_argument("--schematic", help="the cell's schematic netlist, to name the device groups")
    parser.add_argument("--finger-current", type=float, metavar="AMPS",
                        help="with --schematic, the mean drop to each group when every finger draws AMPS")
    arguments = parser.parse_args(argv)
    try:
        results = study(arguments.netlist, arguments.schematic)
    except (NetlistError, numpy.linalg.LinAlgError) as error:
        print(f"resistance: {error}", file=sys.stderr)
        return 1
    if not results:
        print(f"resistance: {arguments.netlist} holds no wiring resistance; extract it with parasitics = \"rc\"", file=sys.stderr)
        return 1
    print(table(results), end="")
    print("\nA net without a pin is measured from its diffusions joined, or where it has none from its resistor ends "
          "joined, and those terminals have no row.")
    if arguments.schematic:
        print("\nBetween the diffusions and resistor ends of device groups on one net, each group's joined\n")
        print(path_table(paths(arguments.netlist, arguments.schematic)), end="")
        print("\nFrom the pin of each net to the diffusions of each device group on it, the group's joined\n")
        print(pin_table(from_pins(arguments.netlist, arguments.schematic)), end="")
        if arguments.finger_current is not None:
            print(f"\nMean drop from the pin of each net to each group's diffusions, every finger drawing "
                  f"{arguments.finger_current:g} A\n")
            lines = ["| net | group | fingers | mean drop (mV) |", "|---|---|---|---|"]
            lines += [f"| {net} | {group} | {count} | {1e3 * volts:.4f} |"
                      for net, group, count, volts in drops(arguments.netlist, arguments.schematic, arguments.finger_current)]
            print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
