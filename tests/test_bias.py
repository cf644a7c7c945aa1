from dataclasses import replace

import pytest

from pleqo import draw, pdk, sizing
from pleqo.cells import bias


@pytest.fixture(scope="module")
def built():
    return bias.build(pdk.new_layout())


def test_set_currents_by_hand():
    currents = sizing.bias_design().currents(sizing.design())

    # one unit of 2.8 um carries 3.05 nA x 2.8 / 2.7 = 3.16296 nA
    assert currents["tail"] == pytest.approx(3.05e-9)
    assert currents["ibias"] == pytest.approx(16 * 3.16296e-9, rel=1e-5)
    assert currents["discharge"] == currents["pedestal"] == pytest.approx(9 * 3.16296e-9, rel=1e-5)
    assert currents["fold"] == pytest.approx(10 * 3.16296e-9, rel=1e-5)
    assert currents["hold"] == pytest.approx(8 * 3.16296e-9, rel=1e-5)
    assert currents["level"] == pytest.approx(4 * 3.16296e-9, rel=1e-5)
    assert currents["ibias"] > 8 * currents["tail"]


@pytest.mark.parametrize("field", ["unit_width", "reference_units", "discharge_units", "pedestal_units",
                                   "fold_units", "hold_units", "level_units", "level_width", "rows",
                                   "side_rows"])
def test_sizes_must_be_positive(field):
    with pytest.raises(ValueError, match=field):
        replace(sizing.bias_design(), **{field: 0})


@pytest.mark.parametrize("doubled", [-1, 17])
def test_doubled_cascodes_within_the_reference(doubled):
    with pytest.raises(ValueError, match="doubled_cascodes"):
        replace(sizing.bias_design(), doubled_cascodes=doubled)


def test_ports_labelled_in_the_top_cell(built):
    labels = draw.labels(built.cell)
    assert set(labels) == set(bias.PORTS)
    assert labels.pop("vdd") == "Metal1"
    assert set(labels.values()) == {"Metal3"}


def test_vcp_diode(built):
    sizes = sizing.bias_design()
    diode = [device for device in built.circuit.devices if device.kind == "pmos"]
    assert [device.params["l"] for device in diode] == list(sizes.level_lengths)
    assert {device.params["w"] for device in diode} == {sizes.level_width}
    assert {device.pins["g"] for device in diode} == {"vcp"}
    ends = [net for device in diode for net in (device.pins["d"], device.pins["s"])]
    assert ends.count("vdd") == 1 and ends.count("vcp") == 1


def test_units_follow_the_tail_chain(built):
    row, sizes = sizing.design(), sizing.bias_design()
    branches = {"ref": ("vcn", "vbn"), "dis": ("idis", None), "ped": ("iped", None), "fold": ("ifold", None),
                "hold": ("ihold", None), "level": ("vcp", None)}
    units = {"ref": sizes.reference_units, "dis": sizes.discharge_units, "ped": sizes.pedestal_units,
             "fold": sizes.fold_units, "hold": sizes.hold_units, "level": sizes.level_units}
    transistors = [device for device in built.circuit.devices if device.kind == "nmos"]
    active = [device for device in transistors if {device.pins[t] for t in "dgs"} != {"vss"}]

    # every unit: a cascode gate on vcn over three mirror gates on vbn, each 2.8 um x 5 um, and a second
    # cascode gate on the doubled reference units
    doubled = sizes.doubled_cascodes
    assert len(active) == 4 * sum(units.values()) + doubled
    assert {(device.params["w"], device.params["l"]) for device in active} == {(sizes.unit_width, row.tail_length)}
    assert sum(device.pins["g"] == "vcn" for device in active) == sum(units.values()) + doubled
    for name, (out, mid) in branches.items():
        outputs = [device for device in active
                   if device.pins["g"] == "vcn" and out in (device.pins["d"], device.pins["s"])]
        assert len(outputs) == units[name] + (doubled if name == "ref" else 0)
        if mid:
            assert all({device.pins["d"], device.pins["s"]} == {out, mid} for device in outputs)
    assert len(transistors) - len(active) == 2 * (sizes.rows + sizes.side_rows) * (3 + 1)
