import pytest

from quickreceiver.cells.pair import pair, pair_name


def test_pair_is_named_by_device_and_length():
    assert pair_name("pfet_01v8", 0.355) == "pair_pfet_0p355"


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="device 'nokit'"):
        pair("nokit", 2.5, 0.15)
