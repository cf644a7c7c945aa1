import klayout.db
import pytest

from pleqo import pdk, tech
from pleqo.primitives import guard, quad


def leg_quad(layout):
    spec = quad.QuadSpec("legs", "nmos", 2.4, [1.5, 1.125, 1.125],
                         quad.Unit("b1", ["wp", "s", "m"], ["dp", "s", "m", "tb"]),
                         quad.Unit("a2", ["wn", "s", "m"], ["dn", "s", "m", "ta"]),
                         ports=["wp", "wn", "dp", "dn", "ta", "tb"])
    return quad.build(layout, spec)


def test_quad_centroids_coincide():
    built = leg_quad(pdk.new_layout())
    assert quad.centroid_error(built) < tech.GRID
    names = {name for name, _ in built.centroids}
    assert names == {"b1", "a2"}
    assert len(built.centroids) == 6


def test_unit_moved_by_hand_is_off_centroid():
    built = leg_quad(pdk.new_layout())
    name, index, placed = built.units[0]
    placed.x += 0.5
    assert quad.centroid_error(built) == pytest.approx(0.25)


def test_quad_dummies_and_circuit():
    built = leg_quad(pdk.new_layout())
    devices = built.circuit.devices
    active = [d for d in devices if not d.name.startswith("dum")]
    dummies = [d for d in devices if d.name.startswith("dum")]
    assert len(active) == 12
    assert all({d.pins[t] for t in "dgs"} == {"vss"} and d.pins["b"] == "sub" for d in dummies)
    assert len(dummies) == 2 * 8 + 4


def test_join_spans_both_bars():
    layout = pdk.new_layout()
    below = leg_quad(layout)
    above = quad.build(layout, quad.QuadSpec("upper", "nmos", 1.0, [1.0], quad.Unit("a", ["g"], ["d", "s"]),
                                             quad.Unit("b", ["g"], ["d", "s"]), ports=["g", "d", "s"]))
    top = layout.create_cell("top")
    quad.join(top, below, above, 0.4, 1.0, 1.0 + below.height + 0.2)
    shapes = list(top.shapes(layout.layer(*tech.layer("Metal1"))).each())
    assert len(shapes) == 1
    assert shapes[0].dbox == klayout.db.DBox(0.4, 1.0 + below.height - quad.BAR, 0.4 + min(below.width, above.width),
                                             1.0 + below.height + 0.2 + quad.BAR)


def test_join_refuses_other_ties_and_overlap():
    layout = pdk.new_layout()
    below = leg_quad(layout)
    other = quad.build(layout, quad.QuadSpec("other", "nmos", 1.0, [1.0], quad.Unit("a", ["g"], ["d", "s"]),
                                             quad.Unit("b", ["g"], ["d", "s"]), tie="d", ports=["g", "d", "s"]))
    top = layout.create_cell("top")
    with pytest.raises(ValueError, match="different nets"):
        quad.join(top, below, other, 0.4, 0.0, below.height + 0.2)
    with pytest.raises(ValueError, match="overlaps"):
        quad.join(top, below, below, 0.4, 0.0, below.height - 0.005)
    quad.join(top, below, below, 0.4, 0.0, below.height)


def test_guard_ring_closed():
    layout = pdk.new_layout()
    ring = guard.build(layout, "ring", "ptap1", (0, 0, 12, 9), "vss", "sub")
    assert guard.is_closed(ring)
    assert ring.circuit.devices[0].pins == {"tie": "vss", "well": "sub"}


def test_guard_ring_cut_is_open():
    layout = pdk.new_layout()
    ring = guard.build(layout, "ring", "ntap1", (0, 0, 6, 5), "vdd", "nw")
    instance = next(ring.cell.each_inst())
    instance.delete()
    assert not guard.is_closed(ring)


def test_guard_ring_rejects_empty_box():
    with pytest.raises(ValueError):
        guard.build(pdk.new_layout(), "ring", "ptap1", (0, 0, 0, 5), "vss", "sub")


def test_ring_halo_only_around_ptap():
    layout = pdk.new_layout()
    cell = layout.create_cell("top")
    ring = guard.build(layout, "nring", "ntap1", (1.0, 1.0, 6.0, 6.0), "vdd", "nw")
    with pytest.raises(ValueError, match="ptap1"):
        guard.halo(cell, ring)


@pytest.mark.parametrize("inner, outer", [
    ((0.8, 0.8, 27.2, 36.9), (28.0, 37.7)),
    ((0.8, 0.8, 27.17, 35.38), (28.0, 36.2)),
    ((0.8, 0.8, 27.201, 36.9), (28.1, 37.7)),
])
def test_ring_fit_puts_ring_and_halo_on_the_grid(inner, outer):
    x1, y1, x2, y2 = guard.fit(inner, "ptap1")

    assert (x1, y1) == inner[:2]
    assert (x2 + 0.8, y2 + 0.8) == pytest.approx(outer)
    assert [round((size + 2 * guard.HALO) / tech.PLACEMENT_GRID, 6) % 1 for size in outer] == [0, 0]


def _contact_spacing_errors(ring):
    layout = ring.cell.layout()
    contacts = klayout.db.Region(ring.cell.begin_shapes_rec(layout.layer(*tech.layer("Cont")))).merged()
    return contacts.space_check(round(tech.rule("Cnt_b") / tech.DBU)).count()


def test_ntap_ring_corner_contacts():
    """Some ntap1 rings put a side's end contact 0.17 um from the corner piece's (5.1 um and 5.4 um
    wide inside, among others); every ring that fit sizes keeps Cnt.b."""
    layout = pdk.new_layout()
    widths = [round(5.0 + 0.05 * step, 2) for step in range(20)]
    bare = [_contact_spacing_errors(guard.build(layout, f"bare{index}", "ntap1", (0, 0, width, 5.0), "vdd", "nw"))
            for index, width in enumerate(widths)]
    assert bare[2] > 0 and bare[8] > 0
    for index, width in enumerate(widths):
        box = guard.fit((0, 0, width, 5.0), "ntap1")
        assert _contact_spacing_errors(guard.build(layout, f"fitted{index}", "ntap1", box, "vdd", "nw")) == 0


def test_island_rejects_a_stack_of_the_other_kind():
    from pleqo.primitives import island
    from pleqo.primitives.stack import Stack

    stack = Stack("m", "nmos", 1.0, [0.13], ["g"], ["a", "b"], "sub")
    with pytest.raises(ValueError, match="not a pmos on nw"):
        island.build(pdk.new_layout(), "island", "pmos", [stack], "vdd", ["g", "a", "b"])


def test_island_row_and_ring():
    from pleqo.primitives import island
    from pleqo.primitives.stack import Stack

    stacks = [Stack("a", "pmos", 1.0, [0.5], ["g"], ["x", "y"], "nw"),
              Stack("b", "pmos", 2.0, [1.0], ["g"], ["y", "vdd"], "nw")]
    layout = pdk.new_layout()
    built = island.build(layout, "island", "pmos", stacks, "vdd", ["g", "x", "y"], footroom=2.0)
    assert built.circuit.ports == ["g", "nw", "vdd", "x", "y"]
    assert {placed.y for placed in built.placed.values()} == {built.row_y}
    assert built.row_y == pytest.approx(built.ring.inner[1] + 2.0)
    assert guard.is_closed(built.ring)
    assert built.placed["b"].x > built.placed["a"].x + stacks[0].span


def test_channel_joins_pins_and_refuses_crossings():
    from pleqo import draw, route

    layout = pdk.new_layout()
    cell = layout.create_cell("channel")
    pins = [route.Pin("a", 1.0, 0.0, "below"), route.Pin("a", 5.0, 3.0, "above"),
            route.Pin("b", 2.0, 0.0, "below"), route.Pin("b", 8.0, 3.0, "above"), route.Pin("c", 9.0, 0.0, "below")]
    height = route.channel(cell, pins, 0.0, order=["a", "b", "c"])
    assert height == pytest.approx(2 * route.EDGE + route.PITCH)
    assert draw.region(cell, "Via2").count() == 4
    assert draw.region(cell, "Metal2").merged().count() == 2

    crossing = [route.Pin("a", 1.0, 0.0, "below"), route.Pin("a", 4.0, 3.0, "above"),
                route.Pin("b", 1.2, 3.0, "above"), route.Pin("b", 6.0, 0.0, "below")]
    with pytest.raises(route.RouteError, match="cross"):
        route.channel(layout.create_cell("crossing"), crossing, 0.0, order=["b", "a"])
    with pytest.raises(route.RouteError, match="leaves out c"):
        route.channel(layout.create_cell("short"), pins, 0.0, order=["a", "b"])
    with pytest.raises(route.RouteError, match="side"):
        route.channel(layout.create_cell("side"), [route.Pin("a", 0.0, 0.0, "left")], 0.0)


def track_heights(cell, near, far):
    """y of the horizontal Metal2 tracks between near and far."""
    from pleqo import draw

    low, high = sorted((near, far))
    return sorted({round((box.bbox().top + box.bbox().bottom) / 2 * 0.001, 3)
                   for box in draw.region(cell, "Metal2").merged().each()
                   if box.bbox().width() > 3 * box.bbox().height() and low < box.bbox().bottom * 0.001 < high})


def test_switch_row_leaves_empty_tracks():
    from pleqo.circuit import Circuit
    from pleqo.primitives import switches
    from pleqo.primitives.stack import Stack

    pmos = [Stack("a", "pmos", 1.0, [0.13], ["g"], ["x", "y"], "nw"),
            Stack("b", "pmos", 1.0, [0.13], ["h"], ["y", "z"], "nw")]
    nmos = [Stack("c", "nmos", 1.0, [0.13], ["g"], ["x", "z"], "sub")]
    heights = {}
    for name, order, gate_order in (("packed", ("x", "y", "z"), ("h", "g")),
                                    ("spaced", ("x", None, None, "y", "z"), ("h", None, "g"))):
        layout = pdk.new_layout()
        cell = layout.create_cell(name)
        row = switches.build(layout, cell, Circuit(name, ["x", "y", "z", "g", "h"]), name, pmos, nmos,
                             ("g", "h", "x", "y", "z"), order=order, gate_order=gate_order)
        row_y = row.pmos.row_y
        heights[name] = (track_heights(cell, row.low, row_y), track_heights(cell, row_y + 1.0, row.high))
    steps = {name: ([b - a for a, b in zip(below, below[1:])], [b - a for a, b in zip(above, above[1:])])
             for name, (below, above) in heights.items()}
    step = switches.TRACK_STEP
    assert steps["packed"][0] == pytest.approx([step, step])
    # below the row z, y and x outwards, two empty tracks between x and y
    assert sorted(steps["spaced"][0]) == pytest.approx([step, 3 * step])
    assert steps["spaced"][1] == pytest.approx([2 * step])
    assert steps["packed"][1] == pytest.approx([step])


def test_place_flips_left_to_right():
    from pleqo import draw

    layout = pdk.new_layout()
    child = layout.create_cell("child")
    draw.box(child, "Metal1", 0.0, 0.0, 1.0, 2.0)
    draw.box(child, "Metal2", 0.0, 0.0, 4.0, 0.5)
    parent = layout.create_cell("parent")
    draw.place(parent, child, 10.0, 3.0, flip=4.0)
    metal1 = draw.region(parent, "Metal1").bbox()
    assert (metal1.left * 0.001, metal1.right * 0.001, metal1.bottom * 0.001) == pytest.approx((13.0, 14.0, 3.0))
    assert draw.region(parent, "Metal2").bbox().left * 0.001 == pytest.approx(10.0)


# placement grid of every built cell

@pytest.fixture(scope="module")
def built_cells():
    from pleqo.__main__ import CELLS

    return {name: builder(pdk.new_layout()) for name, builder in CELLS.items()}


def test_every_built_cell_on_the_placement_grid(built_cells):
    from pleqo import draw

    for name, built in built_cells.items():
        assert draw.off_grid(built.cell) is None, name
        assert (built.width, built.height) == pytest.approx((built.cell.dbbox().width(), built.cell.dbbox().height()))


@pytest.mark.parametrize("dx, dy, found", [(0.03, 0.0, "starts at"), (0.0, -0.03, "starts at"),
                                             (0.0, 0.0, None)])
def test_cell_moved_off_the_grid(dx, dy, found):
    from pleqo import draw

    layout = pdk.new_layout()
    cell = layout.create_cell("moved")
    draw.box(cell, "Metal1", 0.0, 0.0, 1.0, 1.0)
    draw.outline(cell)
    cell.transform(klayout.db.DTrans(dx, dy))
    reason = draw.off_grid(cell)
    assert (reason is None) if found is None else (found in reason)


def test_outline_rounds_up_to_whole_steps():
    from pleqo import draw

    layout = pdk.new_layout()
    cell = layout.create_cell("odd")
    draw.box(cell, "Metal1", -0.03, 0.02, 1.02, 0.5)
    draw.vwire(cell, "Metal3", 0.5, 0.1, 0.5)
    assert draw.off_grid(cell) is not None
    assert draw.outline(cell) == pytest.approx((1.1, 0.5))
    assert draw.off_grid(cell) is None
    metal3 = draw.region(cell, "Metal3").bbox()
    assert metal3.top * 0.001 == pytest.approx(0.5)

    cell = layout.create_cell("wide")
    draw.box(cell, "Metal1", 0.0, 0.0, 1.03, 1.0)
    assert "not whole" in draw.off_grid(cell)
