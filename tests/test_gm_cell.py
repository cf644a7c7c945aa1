from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from pleqo import draw, pdk, sizing, tech
from pleqo.cells import gm_cell
from pleqo.checks import layout as check
from pleqo.primitives import guard, quad


@pytest.fixture(scope="module")
def built():
    return gm_cell.build(pdk.new_layout())


def test_size_within_cell_limits(built):
    assert built.width <= sizing.CELL_WIDTH and built.height <= sizing.CELL_HEIGHT
    box = built.cell.dbbox()
    assert box.width() <= sizing.CELL_WIDTH and box.height() <= sizing.CELL_HEIGHT


def test_outline_matches_drawing(built):
    assert gm_cell.outline(sizing.design()) == pytest.approx((built.width, built.height))
    ring = built.rings["ptap"].outer
    assert (built.width, built.height) == pytest.approx((ring[2] - ring[0] + 2 * guard.HALO,
                                                         ring[3] - ring[1] + 2 * guard.HALO))


def test_drawn_box_is_the_outline_on_the_placement_grid(built):
    box = built.cell.dbbox()

    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((0, 0, built.width, built.height))
    for size in (built.width, built.height):
        assert size / tech.PLACEMENT_GRID == pytest.approx(round(size / tech.PLACEMENT_GRID), abs=1e-6)
    ring = draw.region(built.cell, "Activ").bbox().to_dtype(tech.DBU)
    assert (ring.left, ring.bottom, built.width - ring.right, built.height - ring.top) == \
        pytest.approx((guard.HALO,) * 4)


def abutted_drc(built, folder, kit_drc, overlap=0.0):
    """Rule names that the kit's KLayout DRC reports on four gm_cells placed edge to edge, less overlap."""
    layout = built.layout
    top = layout.create_cell(f"abutted_{len(list(layout.each_cell()))}")
    step_x, step_y = built.width - overlap, built.height - overlap
    for x, y in [(0, 0), (step_x, 0), (0, step_y), (step_x, step_y)]:
        top.insert(db.DCellInstArray(built.cell.cell_index(), db.DTrans(x, y)))
    return kit_drc(top, folder)


def test_rows_abut_on_their_outlines(built, tmp_path, kit_drc):
    assert abutted_drc(built, tmp_path, kit_drc) == set()


def test_rows_abut_with_space_beside_wide_lines(built):
    layout = built.layout
    top = layout.create_cell("abutted_wide")
    for x, y in [(0, 0), (built.width, 0), (0, built.height), (built.width, built.height)]:
        top.insert(db.DCellInstArray(built.cell.cell_index(), db.DTrans(x, y)))
    result = check.Result(top.name)
    check.check_wide_space(result, layout, top)
    assert result.faults == [] and len(result.spaced) == 10


def test_rings_abutted_without_the_halo_break_the_rules(built, tmp_path, kit_drc):
    assert "M1.b" in abutted_drc(built, tmp_path, kit_drc, overlap=2 * guard.HALO)


def test_every_port_labelled_on_metal(built):
    assert set(draw.labels(built.cell)) == set(gm_cell.PORTS)
    assert draw.labels(built.cell)["vc"] == "Metal3"


def test_quads_centred_and_rings_closed(built):
    assert set(built.quads) == {"tail", "degeneration", "pair"}
    for placed in built.quads.values():
        assert quad.centroid_error(placed) < draw.tech.GRID
    for ring in built.rings.values():
        assert guard.is_closed(ring)


def test_device_sizes_follow_row(built):
    row = sizing.design()
    sizes = {}
    for device in built.circuit.devices:
        pins = device.pins
        if device.kind != "nmos" or {pins["d"], pins["g"], pins["s"]} == {"vss"}:
            continue
        sizes.setdefault((pins["g"], device.params["w"], device.params["l"]), 0)
        sizes[(pins["g"], device.params["w"], device.params["l"])] += 1
    assert sizes == {
        ("wp", row.pair_width, row.pair_length): 2,
        ("wn", row.pair_width, row.pair_length): 2,
        ("vc", row.degeneration_width, row.degeneration_length): 4,
        ("vcn", row.tail_width, row.tail_length): 1,
        ("vbn", row.tail_width, row.tail_length): 3,
        ("pwm", row.inverter_width, row.inverter_length): 1,
    }


def test_outline_grows_with_degeneration_width():
    row = sizing.design()
    wide = replace(row, ratio=1.0)
    assert gm_cell.outline(wide)[1] > gm_cell.outline(row)[1]


def test_unit_counts_checked():
    with pytest.raises(ValueError, match="units"):
        gm_cell.quad_specs(replace(sizing.design(), tail_units=3))
    with pytest.raises(ValueError, match="cascode"):
        gm_cell.quad_specs(replace(sizing.design(), tail_cascodes=2))


def test_tail_is_one_chain(built):
    chain = [device for device in built.circuit.devices
             if device.kind == "nmos" and device.pins["g"] in ("vcn", "vbn")]
    links = [(device.pins["d"], device.pins["g"], device.pins["s"]) for device in chain]
    assert sorted(links) == sorted([("ta", "vcn", "tc"), ("tc", "vbn", "tx"), ("tx", "vbn", "tm"),
                                    ("tm", "vbn", "vss")])


# netlists, with the quads' dummies counted apart

CASES = Path(__file__).parent / "cases"


def without_dummies(text):
    kept, dummies = [], 0
    for line in text.splitlines():
        fields = line.split()
        if line[:1] in "XM" and fields[1] == fields[2] == fields[3] == "vss":
            dummies += 1
        else:
            kept.append(line)
    return "\n".join(kept) + "\n", dummies


@pytest.mark.parametrize("writer, case", [("spice", "gm_cell.spice"), ("cdl", "gm_cell.cdl")])
def test_netlist_against_expected(built, writer, case):
    text, dummies = without_dummies(getattr(built.circuit, writer)())
    assert text == (CASES / case).read_text()
    # 12 dummy units around each of the three quads
    assert dummies == 36
