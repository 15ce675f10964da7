"""Shared helpers: write one part as a cell, read a written GDS back per layer, and extract built test cells."""

import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from quickreceiver import tech
from quickreceiver.cell import Cell


class Drawn:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def region(self, key):
        index = self.layout.find_layer(*tech.layer(key))
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, key):
        index = self.layout.find_layer(*tech.layer(key))
        if index is None:
            return []
        found = []
        for shape in self.top.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                found.append((text.string, text.x, text.y))
        return found


@pytest.fixture
def drawn():
    return Drawn


@pytest.fixture
def write_part(tmp_path):
    """Write one part as cell dut, with each port labelled on its first pin."""
    def write(part, ports):
        cell = Cell("dut", ports)
        placed = cell.place(part)
        for net in ports:
            cell.label(net, "met1", placed.pins_of(net)[0].box)
        return cell.write(tmp_path)
    return write


ROOT = Path(__file__).resolve().parents[1]


def extract_built(cells, folder):
    """Built primitive test cells, extracted with R and C by signoff extract: {cell: netlist path}."""
    missing = [cell for cell in cells if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built: run make build first")
    done = subprocess.run(["signoff", "extract", "signoff/primitives.toml", *cells, "--to", str(folder), "--out", str(folder / "logs")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {cell: folder / f"{cell}.spice" for cell in cells}
