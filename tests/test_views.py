import pytest

from towpath.checks.views import TESTBENCH, ViewError, check_order, instance_nets, netlist, subckt_ports
from towpath.sizing.da import PORTS

TEXT = "** made-up\nx1 a b c d da4\nr1 a 0 50\n.end\n"


def test_instance_nets_in_pin_order():
    assert instance_nets(TEXT) == ["a", "b", "c", "d"]


@pytest.mark.parametrize("text", ["r1 a 0 50\n", TEXT + "x2 e f g h da4\n"])
def test_no_instance_or_two_fail(text):
    with pytest.raises(ViewError, match="instances of da4"):
        instance_nets(text)


def test_ports_are_read_and_a_missing_subckt_fails():
    assert subckt_ports(".subckt da4 RFIN RFOUT VDD VSS\n.ends da4\n") == ["RFIN", "RFOUT", "VDD", "VSS"]
    with pytest.raises(ViewError, match="no .subckt"):
        subckt_ports(".subckt other A B\n")


def test_pin_order_against_ports_both_ways():
    check_order(["RFIN", "RFOUT", "VDD", "GND"], PORTS)
    with pytest.raises(ViewError, match="pins reach"):
        check_order(["RFOUT", "RFIN", "VDD", "GND"], PORTS)
    with pytest.raises(ViewError, match="pins reach"):
        check_order(["RFIN", "RFOUT", "GND", "VDD"], PORTS)


def test_the_symbol_netlists_in_da4s_port_order(tmp_path):
    check_order(instance_nets(netlist(TESTBENCH, tmp_path)), PORTS)


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(ViewError, match="missing"):
        netlist(tmp_path / "none.sch", tmp_path)
