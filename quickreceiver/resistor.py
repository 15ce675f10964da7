"""res_high_po segments and series strings, sized from the kit's own resistor model.

The body length for a target resistance is solved from the sky130_fd_pr__res_high_po
subcircuit in the kit's continuous models: a head element of rhead_ps over weff plus a
width offset, and a body of rsh over weff times leff. We read every number of that
formula from the model files, so a kit update moves our lengths with it.
"""

import functools
import re

from quickreceiver import tech
from quickreceiver.cell import Part, box, grid_nm, spread
from quickreceiver.netlist import resistor_line

HEAD = tech.LICON_1C + tech.LICON_8A
SPACE = max(tech.POLY_9, 500)
MIN_LENGTH = 500
# Dummy straps stay narrower than wide metal, whose spacing is m1.3b.
STRAP = 1410
NUMBER = tech.NUMBER
DEVICE = "sky130_fd_pr__res_high_po"


def find(pattern, text, what, path):
    return tech.model_number(pattern, text, what, path, DEVICE)


@functools.cache
def model():
    """The nominal facts of sky130_fd_pr__res_high_po, read from the kit's model files."""
    models, parameters = tech.continuous_models("models_resistors.spice", "parameters_res_nom.spice", "resistor")
    text = models.read_text()
    block = re.search(r"\.subckt\s+sky130_fd_pr__res_high_po\s.*?\.ends\s+sky130_fd_pr__res_high_po\b", text, re.S)
    if not block:
        raise tech.TechError(f"{models} has no subcircuit sky130_fd_pr__res_high_po")
    body = block.group(0)
    nominal = parameters.read_text()
    facts = {
        "rhead_ps": find(r"rhead_ps\s*=\s*" + NUMBER, body, "rhead_ps", models),
        "head_dw": find(r"rhead\s+r0\s+rb\s+rhead_model\s+w\s*=\s*\{\s*weff\s*\+\s*" + NUMBER, body, "the head width", models),
        "body_dw": find(r"rbody_dw\s*=\s*\{\s*" + NUMBER, body, "rbody_dw", models),
        "narrow_slope": find(r"weff\s*=\s*\{\s*w\s*\+\s*rbody_dw\s*-\s*" + NUMBER, body, "weff", models),
        "narrow_width": find(r"weff\s*=\s*\{[^}]*max\(\s*" + NUMBER, body, "weff", models),
        "dl": find(r"leff\s*=\s*\{\s*l\s*\+\s*" + NUMBER, body, "leff", models),
        "tnom": find(r"(?s)\.model\s+rbody_model\s+r\b.*?tnom\s*=\s*" + NUMBER, body, "tnom", models),
        "rsh": find(r"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{\s*" + NUMBER, nominal, "rsh", parameters),
        "head_factor": find(r"sw_poly_head_res\s*=\s*\{\s*" + NUMBER, nominal, "the head factor", parameters),
    }
    tc1 = re.search(r"\.model\s+rbody_model\s+r\b.*?tc1\s*=\s*\{\s*(\w+)\s*\}.*?tc2\s*=\s*\{\s*(\w+)\s*\}", body, re.S)
    if not tc1:
        raise tech.TechError(f"{models} does not give the body temperature coefficients in the form we read")
    facts["tc1"] = find(rf"\.param\s+{tc1.group(1)}\s*=\s*" + NUMBER, text, tc1.group(1), models)
    facts["tc2"] = find(rf"\.param\s+{tc1.group(2)}\s*=\s*" + NUMBER, text, tc1.group(2), models)
    return facts


def effective_width(width_um):
    facts = model()
    return width_um + facts["body_dw"] - facts["narrow_slope"] * max(facts["narrow_width"] - width_um, 0.0)


def segment_ohms(width_um, length_um, temp=27.0):
    """Nominal resistance of one segment, as the kit's model computes it."""
    facts = model()
    weff = effective_width(width_um)
    head = facts["rhead_ps"] * facts["head_factor"] / (weff + facts["head_dw"])
    delta = temp - facts["tnom"]
    sheet = facts["rsh"] * (1 + facts["tc1"] * delta + facts["tc2"] * delta * delta)
    return head + sheet * (length_um + facts["dl"]) / weff


def segment_length(ohms, width_um, temp=27.0):
    """Body length in nm, on the grid, that gives ohms at temp."""
    facts = model()
    weff = effective_width(width_um)
    head = segment_ohms(width_um, -facts["dl"], temp)
    delta = temp - facts["tnom"]
    sheet = facts["rsh"] * (1 + facts["tc1"] * delta + facts["tc2"] * delta * delta)
    length_um = (ohms - head) * weff / sheet - facts["dl"]
    return round(length_um * 1000 / tech.GRID) * tech.GRID


def check_string(ohms, w, segments, temp=27.0):
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise ValueError(f"segments = {segments!r} must be a whole number, at least 1")
    if not ohms > 0:
        raise ValueError(f"ohms = {ohms} must be positive")
    width = grid_nm("w", w)
    if width not in tech.RES_HIGH_PO_WIDTHS:
        widths = ", ".join(f"{value / 1000:g}" for value in tech.RES_HIGH_PO_WIDTHS)
        raise ValueError(f"w = {w} um is not one of the kit's res_high_po widths {widths} um (P+ poly.1a)")
    length = segment_length(ohms / segments, w, temp)
    if length < MIN_LENGTH:
        least = segment_ohms(w, MIN_LENGTH / 1000, temp) * segments
        raise ValueError(f"ohms = {ohms} in {segments} segments of w = {w} um needs a body under the kit's "
                         f"res_high_po minimum length of {MIN_LENGTH / 1000} um; the least is {least:.0f} ohm")
    return width, length


def contact_columns(left, width):
    return spread(left + tech.LICON_8A, left + width - tech.LICON_8A, tech.LICON_1B, tech.LICON_2C)


def draw_head(part, left, width, bottom, net, outer_edge):
    """Contacts, li1 and met1 of one head; outer_edge is "bottom" or "top"."""
    cut_bottom = bottom + tech.LICON_8A if outer_edge == "bottom" else bottom
    for cut in contact_columns(left, width):
        part.add("licon", box(cut, cut_bottom, cut + tech.LICON_1B, cut_bottom + tech.LICON_1C))
    head = box(left, bottom, left + width, bottom + HEAD)
    part.add("li", head, net)
    for cut_x in spread(left + tech.M1_4, left + width - tech.M1_4, tech.CT_1, tech.CT_2):
        for cut_y in spread(bottom + tech.M1_5, bottom + HEAD - tech.M1_5, tech.CT_1, tech.CT_2):
            part.add("mcon", box(cut_x, cut_y, cut_x + tech.CT_1, cut_y + tech.CT_1))
    return part.add("met1", head, net)


def resistor_string(ohms, w, segments, nets, dummy_net="VSS", body_net="VSS", name="R", temp=27.0):
    """A string of segments from nets[0] to nets[1], closed at each end by a dummy on dummy_net (None for none)."""
    width, length = check_string(ohms, w, segments, temp)
    end_a, end_b = nets

    part = Part(name)
    part.facts = {"ohms": ohms, "w": w, "segments": segments, "length_nm": length, "width_nm": width}
    dummies = dummy_net is not None
    count = segments + (2 if dummies else 0)
    total = length + 2 * HEAD
    inner = [f"{name}_{index}" for index in range(1, segments)]
    chain = [end_a] + inner + [end_b]

    heads = []
    for column in range(count):
        left = column * (width + SPACE)
        index = column - 1 if dummies else column
        part.add("poly", box(left, 0, left + width, total))
        part.add("poly_res", box(left, HEAD, left + width, HEAD + length))
        if dummies and index in (-1, segments):
            draw_head(part, left, width, 0, dummy_net, "bottom")
            draw_head(part, left, width, HEAD + length, dummy_net, "top")
            strap_width = min(width, STRAP)
            strap_left = left + (width - strap_width) // 2 // tech.GRID * tech.GRID
            strap = part.add("met1", box(strap_left, 0, strap_left + strap_width, total), dummy_net)
            part.pin(dummy_net, "met1", strap, f"{name}.dummy{column}")
            continue
        low_net, high_net = (chain[index], chain[index + 1]) if index % 2 == 0 else (chain[index + 1], chain[index])
        low = draw_head(part, left, width, 0, low_net, "bottom")
        high = draw_head(part, left, width, HEAD + length, high_net, "top")
        heads.append((index, low, high))
        part.devices.append(resistor_line(f"{name}_{index}", width, length, chain[index], chain[index + 1], body_net))

    # series joins, alternately at the top and the bottom
    for (index, low, high), (_, next_low, next_high) in zip(heads, heads[1:]):
        first, second = (high, next_high) if index % 2 == 0 else (low, next_low)
        part.add("met1", first + second, chain[index + 1])
    last_index, last_low, last_high = heads[-1]
    part.pin(end_a, "met1", heads[0][1], f"{name}.{end_a}")
    part.pin(end_b, "met1", last_high if last_index % 2 == 0 else last_low, f"{name}.{end_b}")

    # implants and markers over the whole string
    poly = part.bbox(["poly"])
    outline = poly.enlarged(tech.RPM_3, tech.RPM_3)
    grow = max(0, tech.RPM_1A - outline.width())
    grow += grow % (2 * tech.GRID)
    outline = outline.enlarged(grow // 2, 0)
    part.add("rpm", outline)
    part.add("psdm", outline)
    part.add("npc", poly.enlarged(tech.LICON_15, tech.LICON_15))
    return part
