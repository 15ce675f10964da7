"""SPICE lines for the devices we draw, in the form that Magic's extraction writes them."""

from dataclasses import dataclass, field


def um(value_nm):
    """A length in nm as Magic prints it in um: 5000 is 5, 1615 is 1.615."""
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict)

    def line(self):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.nets)} {self.model} {values}".rstrip()


def area_um2(value_nm2):
    return f"{value_nm2 / 1e6:.6g}"


def finger_line(name, model, nets, finger_nm, length_nm, drain, source):
    """One finger (nets drain, gate, source, body) with the drain and source (area nm2, perimeter nm) that fall to it."""
    params = {"ad": area_um2(drain[0]), "pd": um(drain[1]), "as": area_um2(source[0]), "ps": um(source[1]),
              "w": um(finger_nm), "l": um(length_nm)}
    return Device(name, model, tuple(nets), params)


def resistor_model(width_nm):
    """The kit's res_high_po subcircuit for one of its widths, such as sky130_fd_pr__res_high_po_1p41."""
    return f"sky130_fd_pr__res_high_po_{um(width_nm).replace('.', 'p')}"


def resistor_line(name, width_nm, length_nm, end_a, end_b, body):
    """A res_high_po segment under the kit's name for its width, with l between the contact edges."""
    return Device(name, resistor_model(width_nm), (end_a, end_b, body), {"l": um(length_nm)})


def capacitor_line(name, width_nm, length_nm, top, bottom):
    """One cap_mim_m3_1 plate, top plate first, with w across x and l along y as Magic measures them."""
    return Device(name, "sky130_fd_pr__cap_mim_m3_1", (top, bottom), {"l": um(length_nm), "w": um(width_nm)})


def subcircuit(name, ports, devices):
    # ngspice folds case, so A and a would be one net
    if len({port.lower() for port in ports}) != len(ports):
        raise ValueError(f"{name}: ports {' '.join(ports)} name a net twice")
    lines = [f"* {name}, written by quickreceiver from its layout description", f".subckt {name} {' '.join(ports)}"]
    lines += [device.line() for device in devices]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)
