import pytest

from quickreceiver import tech


def test_layers_come_from_the_kit():
    assert tech.layer("diff") == (65, 20)
    assert tech.layer("met1_pin") == (68, 16)
    assert tech.layer("met1_label") == (68, 5)
    assert tech.layer("poly_res") == (66, 13)


def test_missing_layer_properties_are_refused(tmp_path, monkeypatch):
    tech.kit_layers.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    try:
        with pytest.raises(tech.TechError, match="layer properties are missing"):
            tech.kit_layers()
    finally:
        monkeypatch.undo()
        tech.kit_layers.cache_clear()


def test_missing_kit_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.TechError, match="PDK_ROOT"):
        tech.pdk_root()


def test_rules_are_on_the_grid():
    rules = {name: value for name, value in vars(tech).items() if name.isupper() and isinstance(value, int)}
    assert rules["POLY_1A"] == 150 and rules["LICON_1"] == 170 and rules["M1_2"] == 140
    assert all(value % tech.GRID == 0 for value in rules.values())
