import pytest

from pleqo import draw, pdk, sizing
from pleqo.cells import dump_holder


@pytest.fixture(scope="module")
def built():
    return dump_holder.build(pdk.new_layout())


def test_ports_labelled_in_the_top_cell(built):
    labels = draw.labels(built.cell)
    assert set(labels) == set(dump_holder.PORTS)
    assert labels.pop("vdd") == "Metal1"
    assert set(labels.values()) == {"Metal3"}


def test_follower_devices(built):
    sizes = sizing.holder_design()
    devices = {device.name.split("_")[-2]: device for device in built.circuit.devices if device.kind == "pmos"}
    assert set(devices) == {"sense", "source"}

    # sense: a summing-net cascode unit on vcp from dump to ihold
    sense = devices["sense"]
    assert (sense.params["w"], sense.params["l"]) == (sizes.cascode_width, sizes.cascode_length)
    assert sense.pins["g"] == "vcp" and {sense.pins["d"], sense.pins["s"]} == {"dump", "ihold"}

    # source: from vdd into dump, its gate on the sense drain
    source = devices["source"]
    assert (source.params["w"], source.params["l"]) == (sizes.source_width, sizes.source_length)
    assert source.pins["g"] == "ihold" and {source.pins["d"], source.pins["s"]} == {"vdd", "dump"}
    assert {device.pins["b"] for device in devices.values()} == {"nw"}


@pytest.mark.parametrize("field", ["cascode_width", "cascode_length", "source_width", "source_length"])
def test_sizes_must_be_positive(field):
    with pytest.raises(ValueError, match=field):
        sizing.Holder(**{field: 0})
