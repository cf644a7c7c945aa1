from pathlib import Path

import pytest

from pleqo.circuit import Circuit, CircuitError

CASES = Path(__file__).parent / "cases"

TAP = {"w": 0.78, "l": 0.78}


def inverter():
    circuit = Circuit("inv", ports=["in", "out", "vdd", "vss"])
    circuit.add("ptap1", "tap_sub", TAP, tie="vss", well="sub")
    circuit.add("ntap1", "tap_well", TAP, tie="vdd", well="nwell")
    circuit.add("nmos", "mn", {"w": 1.0, "l": 0.13}, d="out", g="in", s="vss", b="sub")
    circuit.add("pmos", "mp", {"w": 2.0, "l": 0.13, "ng": 2}, d="out", g="in", s="vdd", b="nwell")
    circuit.add("cmim", "cload", {"w": 5.0, "l": 5.0}, plus="out", minus="vss")
    return circuit


def test_spice_netlist():
    assert inverter().spice() == (CASES / "inv.spice").read_text()


def test_cdl_netlist():
    assert inverter().cdl() == (CASES / "inv.cdl").read_text()


# terminals

def test_missing_terminal():
    circuit = Circuit("bad", ports=["a"])
    with pytest.raises(CircuitError, match="terminals"):
        circuit.add("nmos", "m1", {"w": 1.0, "l": 1.0}, d="a", g="a", s="a")


def test_extra_terminal():
    circuit = Circuit("bad", ports=["a"])
    with pytest.raises(CircuitError, match="terminals"):
        circuit.add("cmim", "c1", {"w": 5.0, "l": 5.0}, plus="a", minus="a", sub="a")


def test_terminals_of_another_kind():
    circuit = Circuit("bad", ports=["a", "b"])
    with pytest.raises(CircuitError, match="terminals"):
        circuit.add("ptap1", "t1", TAP, plus="a", minus="b")


def test_unknown_kind():
    circuit = Circuit("bad", ports=["a"])
    with pytest.raises(CircuitError, match="unknown"):
        circuit.add("rppd", "r1", {}, plus="a", minus="a")


# devices and nets

def test_duplicate_device():
    circuit = inverter()
    with pytest.raises(CircuitError, match="twice"):
        circuit.add("nmos", "mn", {"w": 1.0, "l": 0.13}, d="out", g="in", s="vss", b="sub")


def test_well_tied_to_two_nets():
    circuit = inverter()
    circuit.add("ptap1", "tap_extra", TAP, tie="vdd", well="sub")
    with pytest.raises(CircuitError, match="tied to vss and vdd"):
        circuit.spice()
    with pytest.raises(CircuitError, match="tied to vss and vdd"):
        circuit.cdl()


def test_taps_in_either_order():
    for order in ((("vss", "sub"), ("sub", "deep")), (("sub", "deep"), ("vss", "sub"))):
        circuit = Circuit("chain", ports=["vss", "out"])
        for index, (tie, well) in enumerate(order):
            circuit.add("ptap1", f"tap{index}", TAP, tie=tie, well=well)
        circuit.add("nmos", "mn", {"w": 1.0, "l": 0.13}, d="out", g="vss", s="sub", b="deep")
        assert "Xmn out vss vss vss sg13_lv_nmos" in circuit.spice()


def test_tap_without_size():
    circuit = Circuit("bad", ports=["vss"])
    circuit.add("ptap1", "tap", {}, tie="vss", well="sub")
    circuit.add("nmos", "mn", {"w": 1.0, "l": 0.13}, d="vss", g="vss", s="vss", b="sub")
    with pytest.raises(CircuitError, match="needs w and l"):
        circuit.cdl()


def test_port_is_a_tied_well():
    circuit = Circuit("bad", ports=["vss", "sub", "out"])
    circuit.add("ptap1", "tap", TAP, tie="vss", well="sub")
    circuit.add("nmos", "mn", {"w": 1.0, "l": 0.13}, d="out", g="vss", s="vss", b="sub")
    with pytest.raises(CircuitError, match="well"):
        circuit.spice()


@pytest.mark.parametrize("writer", ["spice", "cdl"])
def test_port_reaching_no_device(writer):
    circuit = inverter()
    circuit.ports.append("enable")
    with pytest.raises(CircuitError, match="enable"):
        getattr(circuit, writer)()


@pytest.mark.parametrize("writer", ["spice", "cdl"])
def test_port_listed_twice(writer):
    circuit = inverter()
    circuit.ports.append("out")
    with pytest.raises(CircuitError, match="twice"):
        getattr(circuit, writer)()


def test_join_merges_two_inner_nets():
    circuit = Circuit("top", ["a"])
    circuit.add("nmos", "m1", dict(w=1, l=1), d="a", g="a", s="x", b="sub1")
    circuit.add("nmos", "m2", dict(w=1, l=1), d="a", g="a", s="x", b="sub2")
    circuit.join("sub2", "sub1")
    assert {device.pins["b"] for device in circuit.devices} == {"sub1"}
    with pytest.raises(CircuitError, match="is a port"):
        circuit.join("a", "sub1")
    with pytest.raises(CircuitError, match="no net"):
        circuit.join("sub2", "sub1")
