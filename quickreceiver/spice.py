"""ngspice runs for the sizing code: the kit's model header for a corner, and one batch run in its own folder."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from quickreceiver import tech

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "low", "high")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float = 1.8
    passives: str = "nom"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"corner {self.name}: process {self.process!r} is not one of {', '.join(PROCESSES)}")
        if self.passives not in PASSIVES:
            raise ValueError(f"corner {self.name}: passives {self.passives!r} is not one of {', '.join(PASSIVES)}")


# The seven corners of the specification
CORNERS = (
    Corner("tt", "tt", 27),
    Corner("tt_cold", "tt", -40),
    Corner("tt_hot", "tt", 125),
    Corner("ss_cold", "ss", -40),
    Corner("ss_hot", "ss", 125),
    Corner("ff_cold", "ff", -40),
    Corner("ff_hot", "ff", 125),
)


def corner(name):
    for entry in CORNERS:
        if entry.name == name:
            return entry
    raise ValueError(f"unknown corner {name!r}")


def model_library():
    try:
        root = tech.pdk_root()
    except tech.TechError as error:
        raise SimulationError(str(error)) from None
    library = root / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"the sky130A model library is missing: {library}")
    return library


def model_lines(entry):
    """The cards of the kit's section for the corner's process, with its passive corner swapped in."""
    library = model_library()
    text = library.read_text()
    section = re.search(rf"^\.lib {entry.process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise SimulationError(f"{library} has no section {entry.process}")
    lines = []
    for line in section[1].splitlines():
        if line.startswith(".include "):
            path = line.split()[1].strip("\"'")
            # The kit pairs its passive corners with typical devices only, so they are swapped in by name.
            if entry.passives != "nom":
                other = "high" if entry.passives == "high" else "low"
                path = path.replace("parameters_res_nom", f"parameters_res_{other}").replace("parameters_cap_nom", f"parameters_cap_{other}")
                path = path.replace("res_typical__cap_typical", f"res_{other}__cap_{other}")
            full = library.parent / path
            if not full.is_file():
                raise SimulationError(f"model file missing: {full}")
            lines.append(f".include {full}")
        elif line.startswith("."):
            lines.append(line)
    if entry.passives != "nom" and not any(f"parameters_res_{entry.passives}" in line for line in lines):
        raise SimulationError(f"section {entry.process} names no passive corner to replace")
    return lines


def header(entry):
    return "\n".join(model_lines(entry) + [f".temp {entry.temp}", f".param vdd={entry.vdd}"]) + "\n"


def run(deck, folder):
    """Run one deck in batch mode, single-threaded, in its own folder; returns what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    output = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(output)
    if done.returncode != 0 or re.search(r"^(Error|.*fatal)", output, re.M | re.I):
        problem = next((line for line in output.splitlines() if re.match(r"(Error|.*fatal)", line, re.I)), f"exit {done.returncode}")
        raise SimulationError(f"ngspice failed in {folder}: {problem}")
    return output


def values(output, name):
    """Every number printed as 'name = number' (print, meas, echo), in order; a garbled number is no value."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", output, re.M)
    return [float(value) for value in found]


def value(output, name):
    found = values(output, name)
    if len(found) != 1:
        raise SimulationError(f"expected one value of {name}, found {len(found)}")
    return found[0]
