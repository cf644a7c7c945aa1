import pytest

from pleqo import draw, pdk, sizing
from pleqo.cells import reset


@pytest.fixture(scope="module")
def built():
    return reset.build(pdk.new_layout())


def test_ports_labelled_in_the_top_cell(built):
    labels = draw.labels(built.cell)
    assert set(labels) == set(reset.PORTS)
    assert {net: labels[net] for net in ("vdd", "vss")} == {"vdd": "Metal1", "vss": "Metal1"}
    assert {labels[net] for net in ("rst", "vreset", "out")} == {"Metal3"}


def test_transmission_gate(built):
    sizes = sizing.reset_design()
    devices = {device.name: device for device in built.circuit.devices if device.kind in ("nmos", "pmos")}
    gate = [device for device in devices.values() if {device.pins["d"], device.pins["s"]} == {"vreset", "out"}]
    assert sorted((device.kind, device.pins["g"]) for device in gate) == [("nmos", "rst"), ("pmos", "rst_b")]
    assert {(device.params["w"], device.params["l"]) for device in gate} == {(sizes.switch_width,
                                                                              sizes.switch_length)}
    inverter = [device for device in devices.values() if device.pins["g"] == "rst" and "rst_b" in
                (device.pins["d"], device.pins["s"])]
    assert sorted(device.kind for device in inverter) == ["nmos", "pmos"]


@pytest.mark.parametrize("field", ["switch_width", "switch_length", "inverter_width", "inverter_length"])
def test_sizes_must_be_positive(field):
    with pytest.raises(ValueError, match=field):
        sizing.Reset(**{field: 0})
