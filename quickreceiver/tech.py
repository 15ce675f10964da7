"""SKY130 layers and the design rules that our generators draw to.

Layer numbers are read from the kit's KLayout layer properties. Rule values are in
nanometres (one database unit) and carry the names of the SkyWater SKY130 periphery
rules, so a DRC report can be traced back to the constant that set the shape.
"""

import functools
import os
import re
from pathlib import Path

DBU_UM = 0.001
GRID = 5


class TechError(RuntimeError):
    pass


# layer keys and their names in the layer properties
LAYER_NAMES = {
    "nwell": "nwell.drawing",
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "psdm": "psdm.drawing",
    "nsdm": "nsdm.drawing",
    "poly": "poly.drawing",
    "poly_res": "poly.res",
    "rpm": "rpm.drawing",
    "npc": "npc.drawing",
    "licon": "licon1.drawing",
    "li": "li1.drawing",
    "li_pin": "li1.pin",
    "li_label": "li1.label",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "met1_pin": "met1.pin",
    "met1_label": "met1.label",
    "via": "via.drawing",
    "met2": "met2.drawing",
    "met2_pin": "met2.pin",
    "met2_label": "met2.label",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "capm": "capm.drawing",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "boundary": "prBoundary.boundary",
}

METALS = {"li": ("li_pin", "li_label"), "met1": ("met1_pin", "met1_label"), "met2": ("met2_pin", "met2_label")}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set, so the sky130A kit cannot be found")
    return Path(root)


def layer_properties_path():
    return pdk_root() / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def continuous_models(models, parameters, what):
    """The kit's continuous model file and nominal parameter file of one device family, both of which must exist."""
    folder = pdk_root() / "sky130A" / "libs.tech" / "combined" / "continuous"
    paths = folder / models, folder / parameters
    for path in paths:
        if not path.is_file():
            raise TechError(f"the kit's {what} model file is missing: {path}")
    return paths


def model_number(pattern, text, what, path, device):
    """The number that pattern's group holds in a model file's text."""
    match = re.search(pattern, text)
    if not match:
        raise TechError(f"{path} does not give {what} of {device} in the form we read")
    return float(match.group(1))


@functools.cache
def kit_layers():
    path = layer_properties_path()
    if not path.is_file():
        raise TechError(f"the kit's KLayout layer properties are missing: {path}")
    found = {}
    for name in re.findall(r"<name>\s*([^<]+?)\s*</name>", path.read_text()):
        match = re.fullmatch(r"(\S+) - (\d+)/(\d+)", name)
        if match:
            found.setdefault(match.group(1), (int(match.group(2)), int(match.group(3))))
    missing = [name for name in LAYER_NAMES.values() if name not in found]
    if missing:
        raise TechError(f"{path} does not name the layers {', '.join(missing)}")
    return found


def layer(key):
    return kit_layers()[LAYER_NAMES[key]]


# devices of the kit that we draw
TRANSISTORS = {"nfet_01v8": "nsdm", "pfet_01v8": "psdm"}
TRANSISTOR_MIN_L = 150
RES_HIGH_PO_WIDTHS = (350, 690, 1410, 2850, 5730)
# plate sides that the kit's own cap_mim_m3_1 generators accept
CAP_MIM_MIN = 2000
CAP_MIM_MAX = 30000

# nwell
NWELL_1 = 840

# diff and tap
DIFFTAP_2 = 420
DIFFTAP_3 = 270
DIFFTAP_8 = 180
DIFFTAP_10 = 180

# poly
POLY_1A = 150
POLY_2 = 210
POLY_7 = 250
POLY_8 = 130
POLY_9 = 480

# rpm and npc
RPM_1A = 1270
RPM_3 = 200
NPC_2 = 270

# implants
NSD_5A = 125
NSD_5B = 125
PSD_5A = 125
PSD_5B = 125

# licon
LICON_1 = 170
LICON_1B = 190
LICON_1C = 2000
LICON_2 = 170
LICON_2C = 510
LICON_5A = 40
LICON_5C = 60
LICON_7 = 120
LICON_8 = 50
LICON_8A = 80
LICON_9 = 110
LICON_11 = 55
LICON_14 = 190
LICON_15 = 100

# li1
LI_1 = 170
LI_3 = 170
LI_5 = 80

# mcon
CT_1 = 170
CT_2 = 190

# met1
M1_1 = 140
M1_2 = 140
M1_3B = 280
M1_3_WIDE = 3000
M1_4 = 30
M1_5 = 60

# via
VIA_1A = 150
VIA_2 = 170
VIA_4A = 55
VIA_5A = 85

# met2
M2_1 = 140
M2_2 = 140
M2_3B = 280
M2_3_WIDE = 3000
M2_4 = 55
M2_5 = 85

# via2
VIA2_1A = 200
VIA2_2 = 200
VIA2_4 = 40
VIA2_5 = 85

# met3
M3_1 = 300
M3_2 = 300
M3_3D = 400
M3_4 = 65

# via3
VIA3_1 = 200
VIA3_2 = 200
VIA3_4 = 60
VIA3_5 = 90

# met4
M4_1 = 300
M4_2 = 300
M4_3 = 65
M4_5B = 400

# capm
CAPM_1 = 1000
CAPM_2A = 840
CAPM_2B = 1200
CAPM_3 = 140
CAPM_4 = 140
CAPM_5 = 140
CAPM_8 = 140
CAPM_11 = 500
