import klayout.db as db
import pytest

from pleqo import pdk, tech

DEVICES = [
    ("nmos", {"w": "1u", "l": "0.13u"}),
    ("pmos", {"w": "2u", "l": "0.5u", "ng": "2"}),
    ("cmim", {"w": "4.72u", "l": "4.72u"}),
    ("ptap1", {"w": "0.78u", "l": "0.78u"}),
    ("ntap1", {"w": "0.78u", "l": "0.78u"}),
]


@pytest.fixture
def layout():
    return pdk.new_layout()


def gate_area(layout, cell):
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))

    return (region("Activ") & region("GatPoly")).area() * layout.dbu ** 2


# loading

@pytest.mark.parametrize("kind, params", DEVICES, ids=[kind for kind, _ in DEVICES])
def test_pcell_variant(layout, kind, params):
    cell = pdk.instantiate(layout, kind, **params)
    assert cell.is_pcell_variant()
    assert not cell.bbox().empty()
    drawn = cell.pcell_parameters_by_name()
    assert {key: drawn[key] for key in params} == params


@pytest.mark.parametrize("kind, params, area", [
    ("nmos", {"w": "1u", "l": "0.13u"}, 0.13),
    ("nmos", {"w": "2u", "l": "0.5u", "ng": "2"}, 1.0),
    ("pmos", {"w": "3u", "l": "1u", "ng": "3"}, 3.0),
])
def test_gate_area(layout, kind, params, area):
    cell = pdk.instantiate(layout, kind, **params)
    assert gate_area(layout, cell) == pytest.approx(area)


def test_same_parameters_share_a_variant(layout):
    first = pdk.instantiate(layout, "nmos", w="1u", l="1u")
    second = pdk.instantiate(layout, "nmos", w="1u", l="1u")
    other = pdk.instantiate(layout, "nmos", w="2u", l="1u")
    assert first.cell_index() == second.cell_index()
    assert other.cell_index() != first.cell_index()


def test_um():
    assert pdk.um(2) == "2u"
    assert pdk.um(0.13) == "0.13u"
    assert pdk.um(0.1234) == "0.125u"


# kit errors

def test_pdk_root_unset(monkeypatch, layout):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        tech.kit_root()
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        pdk.library()
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        pdk.instantiate(layout, "nmos", w="1u", l="1u")


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not installed"):
        pdk.library()


def test_wrong_kit():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.kit_root("nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        pdk.library("nokit")


# pcell errors

@pytest.mark.parametrize("params", [
    {"w": 1.0, "l": "1u"},
    {"w": "1u", "l": 1e-6},
    {"w": "1u", "l": "1u", "ng": 2},
])
def test_parameter_not_a_string(layout, params):
    with pytest.raises(pdk.PCellError, match="string"):
        pdk.instantiate(layout, "nmos", **params)


def test_unknown_kind(layout):
    with pytest.raises(pdk.PCellError, match="unknown"):
        pdk.instantiate(layout, "rppd", w="1u", l="1u")


def test_unknown_parameter(layout):
    with pytest.raises(pdk.PCellError, match="width"):
        pdk.instantiate(layout, "nmos", width="1u", l="1u")


def test_cmim_of_zero_size(layout):
    # the kit's cmim code prints its own traceback and returns an empty cell
    with pytest.raises(pdk.PCellError, match="drew nothing"):
        pdk.instantiate(layout, "cmim", w="0u", l="0u")
