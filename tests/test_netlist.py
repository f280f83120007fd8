import pytest

from finsco import netlist


def test_chain_flattens_to_its_four_transistors(cases):
    devices = netlist.transistors((cases / "hierarchy.spice").read_text())
    assert devices == [
        ("xdut.xfirst.xn", "xdut.middle", "in", "0", "0"),
        ("xdut.xfirst.xp", "xdut.middle", "in", "vdd", "vdd"),
        ("xdut.xsecond.xn", "out", "xdut.middle", "0", "0"),
        ("xdut.xsecond.xp", "out", "xdut.middle", "vdd", "vdd"),
    ]


def test_unclosed_subcircuit_fails(cases):
    with pytest.raises(netlist.NetlistError):
        netlist.transistors((cases / "unclosed.spice").read_text())


def test_port_count_mismatch_fails(cases):
    with pytest.raises(netlist.NetlistError):
        netlist.transistors((cases / "wrong_ports.spice").read_text())


def test_empty_folder_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read_deck(tmp_path)
