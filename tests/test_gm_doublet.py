import pytest

from pleqo import draw, pdk, tech
from pleqo.cells import gm_doublet
from pleqo.primitives import guard, quad


def built():
    return gm_doublet.build(pdk.new_layout())


def test_size_within_cell_limits():
    cell = built()
    assert cell.width <= 30.0
    assert cell.height <= 40.0
    box = cell.cell.dbbox()
    assert box.width() <= 30.0 and box.height() <= 40.0


def test_drawn_box_is_the_outline_on_the_placement_grid():
    cell = built()
    box = cell.cell.dbbox()

    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((0, 0, cell.width, cell.height))
    for size in (cell.width, cell.height):
        assert size / tech.PLACEMENT_GRID == pytest.approx(round(size / tech.PLACEMENT_GRID), abs=1e-6)


def test_every_port_labelled_on_metal():
    cell = built()
    assert set(draw.labels(cell.cell)) == set(gm_doublet.PORTS)


def test_quads_centred_and_rings_closed():
    cell = built()
    for q in cell.quads.values():
        assert quad.centroid_error(q) < draw.tech.GRID
    for ring in cell.rings.values():
        assert guard.is_closed(ring)


def test_netlists_agree_on_devices():
    cell = built()
    spice = cell.circuit.spice().splitlines()
    cdl = cell.circuit.cdl().splitlines()
    mos = [line for line in spice if line.startswith("X")]
    assert len(mos) == sum(1 for d in cell.circuit.devices if d.kind in ("nmos", "pmos"))
    assert sum(1 for line in cdl if line.startswith("R")) == 2
    assert all(" sub " in line for line in cdl if "sg13_lv_nmos" in line)
