import pytest

from quickreceiver import spice
from quickreceiver.spice import SimulationError

PRINTED = """tz_dbohm            =  6.461000e+01
top_dbohm           =  6.472000e+01 at=  1.200000e+09
bw_mhz = 1384.5
count = -3
"""


@pytest.mark.parametrize("name, number", [("tz_dbohm", 64.61), ("top_dbohm", 64.72), ("bw_mhz", 1384.5),
                                          ("count", -3.0)])
def test_printed_numbers_are_read(name, number):
    assert spice.value(PRINTED, name) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("line", ["gm = 12.5garbage", "gm = 1.2.3", "gm = nan", "gm = ", "gm = e5", "gm = 1.5e"])
def test_a_garbled_number_is_no_value(line):
    assert spice.values(line + "\n", "gm") == []
    with pytest.raises(SimulationError, match="found 0"):
        spice.value(line + "\n", "gm")


def test_a_name_printed_twice_is_refused():
    with pytest.raises(SimulationError, match="found 2"):
        spice.value("gm = 1\ngm = 2\n", "gm")
