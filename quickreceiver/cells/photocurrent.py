"""The photocurrent loop: a degenerated nfet sink on IN, driven by an OTA that compares IN with X through low-pass filters.

Every part is one of the library's primitives, so the netlist written here is the one the layout will extract.
The OTA's pair is an interdigitated group whose drains sit on the diodes of two nfet mirrors, so the swing of the
sink's gate never reaches the pair. Its tail is one output finger among the bias diode's fingers.
"""

from quickreceiver import netlist
from quickreceiver.capacitor import capacitor
from quickreceiver.mirror import mirror
from quickreceiver.mosfet import group, transistor
from quickreceiver.resistor import resistor_string

NAME = "photocurrent_loop"
PORTS = ("IN", "X", "VDD", "VSS")
DEVICES = ("Ms", "Rs", "Rped", "Rfi1", "Rfi2", "Rfx1", "Rfx2", "Cfi", "Cfx", "pair", "load_a", "load_b", "load_p", "bias", "Rb",
           "Cint")


def check_sizes(sizes):
    if not isinstance(sizes, dict):
        raise ValueError("the loop's sizes must be a table of its devices")
    missing = [name for name in DEVICES if not isinstance(sizes.get(name), dict)]
    if missing:
        raise ValueError(f"the loop's sizes have no entry for {', '.join(missing)}")


def string(entry, nets, name):
    return resistor_string(entry["ohms"], entry["w"], entry["segments"], nets, dummy_net="VSS", body_net="VSS", name=name)


def plate(entry, nets, name):
    units = tuple(entry.get("units", (1, 1)))
    return capacitor(entry["w"], entry["l"], nets, units=units, name=name)


def load(entry, nets, name):
    return mirror(entry["device"], entry["finger_w"], entry["l"], entry["ratio"], nets, name=name)


def parts(sizes):
    """Every primitive of the loop with its nets, in netlist order."""
    check_sizes(sizes)
    ms = sizes["Ms"]
    pair = sizes["pair"]
    bias = sizes["bias"]

    # sink
    found = [transistor(ms["device"], ms["w"], ms["l"], ms["nf"], {"g": "VG", "d": "IN", "s": "SS", "b": "VSS"}, name="Ms"),
             string(sizes["Rs"], ("SS", "VSS"), "Rs")]

    # pedestal: the sink's standing current, fed into IN so that it keeps out of Rf
    found.append(string(sizes["Rped"], ("VDD", "IN"), "Rped"))

    # filters, each with its short segment next to IN or X
    found += [string(sizes["Rfi1"], ("IN", "FI1"), "Rfi1"), string(sizes["Rfi2"], ("FI1", "FI"), "Rfi2"),
              string(sizes["Rfx1"], ("X", "FX1"), "Rfx1"), string(sizes["Rfx2"], ("FX1", "FX"), "Rfx2"),
              plate(sizes["Cfi"], ("FI", "VSS"), "Cfi"), plate(sizes["Cfx"], ("FX", "VSS"), "Cfx")]

    # OTA: A takes IN and its current is sunk from the gate, B takes X and its current is turned and sourced
    found.append(group(pair["device"], pair["finger_w"], pair["l"], pair["pattern"],
                       {"A": {"g": "FI", "d": "DA", "s": "TAIL"}, "B": {"g": "FX", "d": "DB", "s": "TAIL"}, "b": "VDD"},
                       name="Mp"))
    found.append(load(sizes["load_a"], {"da": "DA", "db": "VG", "s": "VSS", "b": "VSS"}, "Mla"))
    found.append(load(sizes["load_b"], {"da": "DB", "db": "PM", "s": "VSS", "b": "VSS"}, "Mlb"))
    found.append(load(sizes["load_p"], {"da": "PM", "db": "VG", "s": "VDD", "b": "VDD"}, "Mlp"))

    # tail: B is one finger among the bias diode's fingers A
    found.append(group(bias["device"], bias["finger_w"], bias["l"], bias["pattern"],
                       {"A": {"g": "PB", "d": "PB", "s": "VDD"}, "B": {"g": "PB", "d": "TAIL", "s": "VDD"}, "b": "VDD"},
                       name="Mt"))
    found.append(string(sizes["Rb"], ("PB", "VSS"), "Rb"))

    found.append(plate(sizes["Cint"], ("VG", "VSS"), "Cint"))
    return found


def spice(sizes):
    devices = [device for part in parts(sizes) for device in part.devices]
    return netlist.subcircuit(NAME, PORTS, devices)
