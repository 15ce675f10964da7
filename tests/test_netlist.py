import pytest

from quickreceiver import netlist


def test_ports_naming_a_net_twice_are_refused():
    with pytest.raises(ValueError, match="dut: ports A B A name a net twice"):
        netlist.subcircuit("dut", ["A", "B", "A"], [])


def test_ports_of_distinct_nets_are_written():
    assert ".subckt dut A B" in netlist.subcircuit("dut", ["A", "B"], []).splitlines()


def test_ports_differing_only_in_case_are_refused():
    with pytest.raises(ValueError, match="name a net twice"):
        netlist.subcircuit("dut", ["A", "a"], [])
