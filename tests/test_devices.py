import pytest

from quickreceiver import spice
from quickreceiver.sizing import devices

LENGTH = 0.15
VOLTS = 0.8


def ac_gm(entry, kind, path, folder):
    """The pair's transconductance at VOLTS on gate and drain, from an AC run with the drain held at AC ground."""
    name = devices.pair_name(f"{kind}_01v8", LENGTH)
    source = "0" if kind == "nfet" else "vdd"
    deck = "\n".join([f"* pair gm at {entry.name}", spice.header(entry).rstrip(), f".include {path}",
                      "Vsupply vdd 0 {vdd}", f"Vg g 0 dc {VOLTS} ac 1", f"Vd d 0 {VOLTS}", f"X1 d g {source} {name}",
                      ".control", "ac lin 1 1e3 1e3", "let gm = mag(i(vd))", "print gm", ".endc", ".end", ""])
    return spice.value(spice.run(deck, folder), "gm")


def wrapped_pairs(folder):
    """The kit's bare finger pair in the subcircuit that the sweep takes for the drawn one."""
    pairs = {}
    for kind in ("nfet", "pfet"):
        name = devices.pair_name(f"{kind}_01v8", LENGTH)
        line = devices.device_line("1", "D", "G", "S", "S", f"{kind}_01v8", 2 * devices.FINGER, LENGTH, 2)
        path = folder / f"{name}.spice"
        path.write_text(f".subckt {name} D G S\n{line}\n.ends {name}\n")
        pairs[(kind, LENGTH)] = path
    return pairs


@pytest.fixture(scope="module", params=["bare", "drawn"])
def swept(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    if request.param == "bare":
        pairs = wrapped_pairs(folder)
    else:
        pairs = devices.draw_pairs(folder / "pairs", (LENGTH,))
    entry = spice.corner("tt")
    table = devices.measure_corner(entry, folder / "sweep", (LENGTH,), pairs).tables[LENGTH]
    return entry, pairs, table, folder


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_swept_gm_against_an_ac_run(swept, kind):
    entry, pairs, table, folder = swept
    reference = ac_gm(entry, kind, pairs[(kind, LENGTH)], folder / f"ac_{kind}")
    gm = table.at(kind, "gm", VOLTS)
    assert gm == pytest.approx(reference, rel=0.01, abs=0)


def test_drawn_pair_keeps_less_gm_than_the_bare_one(tmp_path):
    bare = devices.measure_corner(spice.corner("tt"), tmp_path / "bare", (LENGTH,), wrapped_pairs(tmp_path)).tables[LENGTH]
    drawn = devices.measure_corner(spice.corner("tt"), tmp_path / "drawn", (LENGTH,)).tables[LENGTH]
    for kind in ("nfet", "pfet"):
        # contacts and strips take a few percent, never half
        assert 0.8 * bare.at(kind, "gm", VOLTS) < drawn.at(kind, "gm", VOLTS) < bare.at(kind, "gm", VOLTS)
