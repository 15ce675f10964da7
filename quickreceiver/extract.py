"""Extracted netlists of drawn cells, from the project's sign-off command (signoff extract)."""

import shutil
import subprocess
from pathlib import Path

PARASITICS = ("c", "rc")


class ExtractError(RuntimeError):
    pass


def config_text(names, folder, parasitics):
    quoted = ", ".join(f'"{name}"' for name in names)
    return "\n".join([
        "# written by quickreceiver.extract for signoff extract; generated, not edited",
        'kind = "analog"',
        'kit = "sky130"',
        "[library]",
        f"cells = [{quoted}]",
        f'layout = "{folder}/gds/{{cell}}.gds"',
        f'schematic = "{folder}/spice/{{cell}}.spice"',
        f'parasitics = "{parasitics}"',
        "",
    ])


def extract(cells, folder, parasitics="rc"):
    """Write the cells into folder, extract them with signoff, and return {name: path of the flat netlist}."""
    if parasitics not in PARASITICS:
        raise ExtractError(f"parasitics = {parasitics!r} must be one of {', '.join(PARASITICS)}")
    if not cells:
        raise ExtractError("no cells to extract")
    if shutil.which("signoff") is None:
        raise ExtractError("signoff is not on PATH; the project extracts its cells with signoff extract")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = [cell.name for cell in cells]
    for cell in cells:
        cell.write(folder)
    config = folder / "extract.toml"
    config.write_text(config_text(names, folder, parasitics))
    target = folder / "extracted"
    command = ["signoff", "extract", str(config), *names, "-j", "1", "--out", str(folder / "logs"), "--to", str(target)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise ExtractError(f"signoff extract failed in {folder}: {lines[-1] if lines else f'exit {done.returncode}'}")
    found = {}
    for name in names:
        path = target / f"{name}.spice"
        if not path.is_file() or f".subckt {name}" not in path.read_text():
            raise ExtractError(f"signoff extract wrote no subcircuit {name} in {path}")
        found[name] = path
    return found
