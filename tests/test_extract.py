import pytest

from quickreceiver.cells.pair import pair
from quickreceiver.extract import ExtractError, extract


@pytest.fixture
def finger_pair():
    return pair("nfet_01v8", 2.5, 0.15)


def test_unknown_parasitics_are_refused(tmp_path, finger_pair):
    with pytest.raises(ExtractError, match="parasitics = 'x'"):
        extract([finger_pair], tmp_path, parasitics="x")


def test_nothing_to_extract_is_refused(tmp_path):
    with pytest.raises(ExtractError, match="no cells"):
        extract([], tmp_path)


def test_extraction_without_signoff_fails(tmp_path, monkeypatch, finger_pair):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ExtractError, match="signoff is not on PATH"):
        extract([finger_pair], tmp_path / "out")


def test_finger_pair_extracts_with_wiring_resistance(tmp_path, finger_pair):
    found = extract([finger_pair], tmp_path)
    text = found["pair_nfet_0p15"].read_text()
    assert ".subckt pair_nfet_0p15 D G S" in text
    assert any(line.startswith("R") for line in text.splitlines())
