"""sky130_fd_pr__cap_mim_m3_1 plates and arrays of equal plates, sized from the kit's own model."""

import functools
import math
import re

from quickreceiver import tech
from quickreceiver.cell import Part, box, grid_nm, spread
from quickreceiver.netlist import capacitor_line

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PAD = 600
GAP = tech.CAPM_2A
# The KLayout deck measures capm.2b from capm grown by capm.3, and Magic keeps unrelated met3
# 1.34 um from capm, so the island is held that far from the plates.
ISLAND_SPACE = tech.CAPM_3 + tech.CAPM_2B
INSET = max(tech.VIA2_5, tech.M3_4, tech.VIA3_5, tech.M4_3)
NUMBER = tech.NUMBER


def find(pattern, text, what, path):
    return tech.model_number(pattern, text, what, path, MODEL)


@functools.cache
def model():
    """The nominal facts of cap_mim_m3_1, read from the kit's model files, in F and um."""
    models, parameters = tech.continuous_models("models_capacitors.spice", "parameters_cap_nom.spice", "capacitor")
    block = re.search(rf"\.subckt\s+{MODEL}\s.*?\.ends\s+{MODEL}\b", models.read_text(), re.S)
    if not block:
        raise tech.TechError(f"{models} has no subcircuit {MODEL}")
    body = block.group(0)
    scale = find(r"wc\s*=\s*\{\s*w\s*\+\s*sw_cap_mim_dw\s*\*\s*" + NUMBER, body, "the effective width", models)
    if find(r"lc\s*=\s*\{\s*l\s*\+\s*sw_cap_mim_dw\s*\*\s*" + NUMBER, body, "the effective length", models) != scale:
        raise tech.TechError(f"{models} grows w and l of {MODEL} by different amounts")
    if not re.search(r"carea\s*=\s*\{\s*sw_cap_mim_ca\s*\*\s*wc\s*\*\s*lc\b", body):
        raise tech.TechError(f"{models} does not give the plate capacitance of {MODEL} in the form we read")
    nominal = parameters.read_text()
    area = find(r"sw_cap_mim_ca\s*=\s*\{\s*" + NUMBER, nominal, "sw_cap_mim_ca", parameters)
    grow = find(r"sw_cap_mim_dw\s*=\s*\{\s*" + NUMBER, nominal, "sw_cap_mim_dw", parameters) * scale
    # The model has no perimeter term of its own: growing both sides by dw gives ca * dw / 2 per um of edge.
    return {"area_f_per_um2": area, "dw_um": grow, "perimeter_f_per_um": area * grow / 2}


def unit_farads(width_um, length_um):
    """Nominal capacitance of one plate, as the kit's model computes it."""
    facts = model()
    return facts["area_f_per_um2"] * (width_um + facts["dw_um"]) * (length_um + facts["dw_um"])


def square_side(farads, units=1):
    """The side in nm, on the grid, of the square plate of which units in parallel give farads."""
    if not farads > 0 or not math.isfinite(farads):
        raise ValueError(f"farads = {farads} must be positive and finite")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"units = {units!r} must be a whole number, at least 1")
    facts = model()
    side_um = math.sqrt(farads / units / facts["area_f_per_um2"]) - facts["dw_um"]
    return round(side_um * 1000 / tech.GRID) * tech.GRID


def plate_nm(parameter, value_um):
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or not math.isfinite(value_um):
        raise ValueError(f"{parameter} = {value_um!r} must be a finite number of um")
    value_nm = grid_nm(parameter, value_um)
    if value_nm < tech.CAP_MIM_MIN:
        raise ValueError(f"{parameter} = {value_um} um is under the kit's smallest {MODEL} plate of "
                         f"{tech.CAP_MIM_MIN / 1000:g} um")
    if value_nm > tech.CAP_MIM_MAX:
        raise ValueError(f"{parameter} = {value_um} um is over the kit's largest {MODEL} plate of "
                         f"{tech.CAP_MIM_MAX / 1000:g} um; draw more units instead")
    return value_nm


def check_nets(nets):
    if isinstance(nets, str) or len(nets) != 2 or not all(isinstance(net, str) and net for net in nets):
        raise ValueError(f"nets = {nets!r} must name two nets, the top plate's and the bottom plate's")
    if nets[0].lower() == nets[1].lower():
        raise ValueError(f"nets = {nets!r} put both plates on one net (ngspice folds case)")


def check_capacitor(width_um, length_um, nets, units):
    width = plate_nm("width_um", width_um)
    length = plate_nm("length_um", length_um)
    check_nets(nets)
    if isinstance(units, (str, bytes)) or len(units) != 2:
        raise ValueError(f"units = {units!r} must be (columns, rows)")
    for label, count in zip(("columns", "rows"), units):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"units = {units!r}: {label} = {count!r} must be a whole number, at least 1")
    return width, length


def via_row(part, pad, layer):
    """One row of cuts along the middle of pad, INSET inside it."""
    size = tech.VIA2_1A if layer == "via2" else tech.VIA3_1
    space = tech.VIA2_2 if layer == "via2" else tech.VIA3_2
    for x in spread(pad.left + INSET, pad.right - INSET, size, space):
        for y in spread(pad.bottom + INSET, pad.top - INSET, size, space):
            part.add(layer, box(x, y, x + size, y + size))


def plate(part, plate_box, nets, name):
    """One capm plate with its via3, and its netlist line."""
    part.add("capm", plate_box)
    for x in spread(plate_box.left + tech.CAPM_4, plate_box.right - tech.CAPM_4, tech.VIA3_1, tech.VIA3_2):
        for y in spread(plate_box.bottom + tech.CAPM_4, plate_box.top - tech.CAPM_4, tech.VIA3_1, tech.VIA3_2):
            part.add("via3", box(x, y, x + tech.VIA3_1, y + tech.VIA3_1))
    part.devices.append(capacitor_line(name, plate_box.width(), plate_box.height(), *nets))


def plate_row(area, spans, nets, name="Cdec"):
    """Plates over the x spans of area (nm), on one met3 bottom plate under one met4 sheet that cover area whole.

    The caller brings the met3 plate (nets[1]) and the met4 sheet (nets[0]) down to its supplies.
    """
    check_nets(nets)
    if not spans:
        raise ValueError(f"{name}: no plate spans over {area}")
    edges = [value for span in spans for value in span]
    for value in (area.left, area.bottom, area.right, area.top, *edges):
        if value % tech.GRID:
            raise ValueError(f"{name}: plates {list(spans)} over {area} are off the {tech.GRID} nm grid (x.1b)")
    if edges != sorted(edges) or edges[0] < area.left or edges[-1] > area.right:
        raise ValueError(f"{name}: plates {list(spans)} must lie in order inside {area}")
    for (_, right), (left, _) in zip(spans, spans[1:]):
        if left - right < GAP:
            raise ValueError(f"{name}: plates {list(spans)} come closer than {GAP / 1000:g} um (capm.2a)")

    part = Part(name)
    farads = 0.0
    for index, (left, right) in enumerate(spans):
        for side in (right - left, area.height()):
            if not tech.CAP_MIM_MIN <= side <= tech.CAP_MIM_MAX:
                raise ValueError(f"plate {index} of {name} has a side of {side / 1000:g} um, outside the kit's "
                                 f"{tech.CAP_MIM_MIN / 1000:g} to {tech.CAP_MIM_MAX / 1000:g} um")
        plate(part, box(left, area.bottom, right, area.top), nets, f"{name}_{index}")
        farads += unit_farads((right - left) / 1000, area.height() / 1000)
    part.facts = {"farads": farads, "area": area}
    part.add("met3", area.enlarged(tech.CAPM_3, tech.CAPM_3), nets[1])
    part.add("met4", area, nets[0])
    return part


def capacitor(width_um, length_um, nets, units=(1, 1), name="C1"):
    """Plates of width_um (x) by length_um (y) in columns x rows, all between nets (top, bottom).

    Every plate sits on one met3 bottom plate, which drops to a met2 pad below the array
    through via2. One met4 sheet covers every plate through via3 and reaches up to a met3 island
    above the array, where it drops through via3 and via2 to a met2 pad.
    """
    width, length = check_capacitor(width_um, length_um, nets, units)
    top_net, bottom_net = nets
    columns, rows = units

    part = Part(name)
    part.facts = {"w": width_um, "l": length_um, "units": (columns, rows), "width_nm": width, "length_nm": length,
                  "farads": columns * rows * unit_farads(width / 1000, length / 1000)}

    # plates and their via3
    for row in range(rows):
        for column in range(columns):
            left, bottom = column * (width + GAP), row * (length + GAP)
            # Magic reads w across x, so a part turned by 90 degrees extracts with w and l exchanged. LVS
            # compares the plate area alone and the model is symmetric in w and l, so the lines stay as drawn.
            plate(part, box(left, bottom, left + width, bottom + length), nets, f"{name}_{row * columns + column}")
    plates = part.bbox(["capm"])

    # bottom plate and its pad below
    pad = box(plates.left - tech.CAPM_3, plates.bottom - tech.CAPM_8 - PAD, plates.right + tech.CAPM_3,
              plates.bottom - tech.CAPM_8)
    part.add("met3", box(pad.left, pad.bottom, pad.right, plates.top + tech.CAPM_3), bottom_net)
    via_row(part, pad, "via2")
    part.add("met2", pad, bottom_net)
    part.pin(bottom_net, "met2", pad, f"{name}.bottom")

    # met4 sheet and the island above
    # The sheet spans the gaps between columns too. Separate columns wider than 3 um, joined by a
    # narrow bus, leave two pieces of Magic's met4.5a halo 0.04 um apart on every bridge.
    island = box(pad.left, plates.top + ISLAND_SPACE, pad.right, plates.top + ISLAND_SPACE + PAD)
    part.add("met4", box(plates.left, plates.bottom, plates.right, island.top), top_net)
    part.add("met4", island, top_net)
    part.add("met3", island, top_net)
    via_row(part, island, "via3")
    via_row(part, island, "via2")
    part.add("met2", island, top_net)
    part.pin(top_net, "met2", island, f"{name}.top")
    return part
