import os
import subprocess
import sys

import klayout.db as db
import pytest

from pleqo import pdk, sizing, tech
from pleqo.cells import bias, dump_holder, gm_cell, gm_doublet, reset, subtractor
from pleqo.checks import layout as check
from pleqo.primitives import guard, quad

STEP = round(tech.GRID / tech.DBU)


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    paths = {}
    for name, module in (("gm_cell", gm_cell), ("gm_doublet", gm_doublet), ("bias", bias),
                         ("dump_holder", dump_holder), ("subtractor", subtractor), ("reset", reset)):
        paths[name] = folder / f"{name}.gds"
        layout = pdk.new_layout()
        module.build(layout).cell.write(str(paths[name]))
    return paths


def planted(source, folder, *edits):
    layout = db.Layout()
    layout.read(str(source))
    for edit in edits:
        edit(layout)
    path = folder / "planted.gds"
    layout.write(str(path))
    return path


def spec(key):
    return dict(gm_cell.quad_specs(sizing.design()))[key]


def instance_at(layout, cell_name, x, y):
    cell = layout.cell(cell_name)
    wanted = db.DPoint(x, y)
    for instance in cell.each_inst():
        if instance.dcplx_trans.disp.to_p() == wanted:
            return instance
    raise AssertionError(f"no instance at ({x}, {y}) in {cell_name}")


def lower_left_unit(layout, key):
    grid = quad._grid(spec(key))
    return instance_at(layout, f"gm_cell_{key}", grid["unit0"], grid["row1"])


def move_unit(key, dx, dy=0):
    """Moves the lower left unit of a gm_cell quad by dx and dy database units."""
    def edit(layout):
        lower_left_unit(layout, key).transform(db.Trans(dx, dy))
    return edit


def delete_unit(layout):
    lower_left_unit(layout, "pair").delete()


def add_unit(layout):
    """A fifth pair unit, placed 20 um left of the lower left one."""
    unit = lower_left_unit(layout, "pair")
    layout.cell("gm_cell_pair").insert(db.CellInstArray(unit.cell_index, db.Trans(db.Vector(-20000, 0)) * unit.trans))


def split_gate(layout):
    """A narrow second gate across the left column of the pair's lower left unit, beside its contacts."""
    unit = lower_left_unit(layout, "pair")
    poly = layout.layer(*tech.layer("GatPoly"))
    gate = unit.cell.bbox(poly)
    strip = db.Box(gate.left - 100, gate.bottom, gate.left - 40, gate.top)
    layout.cell("gm_cell_pair").shapes(poly).insert(strip.transformed(unit.trans))


def delete_dummy(layout):
    grid = quad._grid(spec("pair"))
    instance_at(layout, "gm_cell_pair", grid["unit0"], grid["dummy_bottom"]).delete()


def cut_ring(layout):
    ring = layout.cell("gm_cell_ptap")
    ring.flatten(True)
    activ = layout.layer(*tech.layer("Activ"))
    width = guard.WIDTH["ptap1"]
    gap = db.DBox(-0.1, 15.0, width + 0.1, 15.5).to_itype(layout.dbu)
    kept = db.Region(ring.shapes(activ)) - db.Region(gap)
    ring.shapes(activ).clear()
    ring.shapes(activ).insert(kept)


def implant_ntap(layout):
    ring = layout.cell("gm_cell_ntap")
    ring.shapes(layout.layer(*tech.layer("pSD"))).insert(ring.bbox())


def relabel_vdd(layout):
    top = layout.cell("gm_cell")
    for shape in top.shapes(layout.layer(*tech.layer("Metal1.text"))).each():
        if shape.text_string == "vdd":
            shape.text_string = "vss"


def flatten_pair(layout):
    top = layout.cell("gm_cell")
    for instance in top.each_inst():
        if instance.cell.name == "gm_cell_pair":
            instance.flatten()
    layout.cell("gm_cell_pair").prune_cell()


def array_pair(layout):
    top = layout.cell("gm_cell")
    placed = [instance for instance in top.each_inst() if instance.cell.name == "gm_cell_pair"][0]
    top.insert(db.CellInstArray(placed.cell_index, placed.trans, db.Vector(40000, 0), db.Vector(0, 40000), 2, 1))
    placed.delete()


def bare_gate(layout):
    """A gate over the left end of an Activ box, outside the cell's rings."""
    top = layout.cell("gm_cell")
    top.shapes(layout.layer(*tech.layer("Activ"))).insert(db.Box(40000, 0, 41000, 1000))
    top.shapes(layout.layer(*tech.layer("GatPoly"))).insert(db.Box(39800, -200, 40300, 1200))


def sliver(layout):
    layout.cell("gm_cell").shapes(layout.layer(*tech.layer("Activ"))).insert(db.Box(40000, 0, 40001, 1000))


def delete_ptap(layout):
    layout.cell("gm_cell_ptap").prune_cell()


def strip_psd(layout):
    ring = layout.cell("gm_cell_ptap")
    ring.flatten(True)
    ring.shapes(layout.layer(*tech.layer("pSD"))).clear()


def reasons(result):
    return [fault.reason for fault in result.faults]


# built cells

@pytest.mark.parametrize("name, quads", [("gm_cell", 3), ("gm_doublet", 3)])
def test_built_cells_pass(views, name, quads):
    result = check.check(str(views[name]))
    assert result.faults == []
    assert len(result.quads) == quads
    assert all(found.dummies == 12 and found.offset in (0, None) for found in result.quads)
    assert {(ring.kind, ring.net) for ring in result.rings} == {("ptap", "vss"), ("ntap", "vdd")}


def test_gm_cell_rings_hold_every_gate(views):
    rings = {ring.kind: ring.gates for ring in check.check(str(views["gm_cell"])).rings}
    # 12 units and 36 dummies in the quads and the inverter's NMOS; four switches and the inverter's PMOS
    assert rings == {"ptap": {"nmos": 49}, "ntap": {"pmos": 5}}


def test_tail_read_as_one_chain(views):
    tail = [found for found in check.check(str(views["gm_cell"])).quads if found.cell == "gm_cell_tail"][0]
    assert [name.split(" at ")[0] for name in tail.devices] == ["chain vbn-vcn"]
    assert tail.offset is None and tail.dummies == 12

    # the chain has no centroid, so the worst offset is another quad's
    result = check.check(str(views["gm_cell"]))
    assert result.worst.cell != "gm_cell_tail"
    assert any(line.endswith("no centroid, 12 dummies") and "gm_cell_tail" in line for line in check.report(result))


@pytest.mark.parametrize("ends, chained", [
    ([("a", "b"), ("b", "c"), ("c", "d"), ("d", "e")], True),
    ([("d", "e"), ("a", "b"), ("c", "d"), ("b", "c")], True),
    ([("a", "b"), ("b", "c"), ("c", "a"), ("d", "e")], False),
    ([("a", "b"), ("c", "d"), ("b", "e"), ("d", "f")], False),
    ([("a", "a"), ("a", "b"), ("b", "c"), ("c", "d")], False),
])
def test_chain_of_units(ends, chained):
    units = [check.Island(None, [check.Gate(None, "nmos", "g", left, right)]) for left, right in ends]
    assert check.is_chain(units) is chained


def test_pair_devices_found(views):
    pair = [found for found in check.check(str(views["gm_cell"])).quads if found.cell == "gm_cell_pair"][0]
    assert [name.split()[0] for name in pair.devices] == ["wp", "wn"]


def test_bias_mirror_passes(views):
    result = check.check(str(views["bias"]))
    assert result.faults == [] and result.quads == []
    found, side = result.mirrors
    assert len(found.rows) == sizing.bias_design().rows
    assert sorted(" ".join(found.rows).split()) == sorted(
        ["vbn"] * 16 + ["idis"] * 9 + ["iped"] * 9 + ["ifold"] * 10)
    assert len(side.rows) == sizing.bias_design().side_rows
    assert sorted(" ".join(side.rows).split()) == sorted(["ihold"] * 8 + ["vcp"] * 4)
    assert sorted((ring.kind, ring.net) for ring in result.rings) == [("ntap", "vdd"), ("ptap", "vss"),
                                                                        ("ptap", "vss")]


def test_subtractor_mirrors_pass(views):
    result = check.check(str(views["subtractor"]))
    assert result.faults == [] and result.quads == []
    fold, nmos = sorted(result.mirrors, key=lambda found: found.cell)
    assert sorted(" ".join(fold.rows).split()) == sorted(["ifold", "fa", "fb"] * 4)
    assert sorted(" ".join(nmos.rows).split()) == sorted(["mg", "mx"] * 4)
    assert fold.rows[0].split() == fold.rows[-1].split()[::-1]
    assert sorted((ring.kind, ring.net) for ring in result.rings) == [("ntap", "vdd")] * 2 + [("ptap", "vss")] * 2


def test_reset_passes(views):
    result = check.check(str(views["reset"]))
    assert result.faults == [] and result.quads == [] and result.mirrors == []
    assert sorted((ring.kind, ring.net, ring.gates.get("pmos", 0) + ring.gates.get("nmos", 0))
                  for ring in result.rings) == [("ntap", "vdd", 2), ("ptap", "vss", 2)]


def test_dump_holder_passes(views):
    result = check.check(str(views["dump_holder"]))
    assert result.faults == [] and result.quads == [] and result.mirrors == []
    (ring,) = result.rings
    assert (ring.kind, ring.net, ring.gates) == ("ntap", "vdd", {"pmos": 2})


# planted copies

@pytest.mark.parametrize("dx, dy", [(STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP)])
def test_unit_moved_one_grid_step(views, tmp_path, dx, dy):
    result = check.check(str(planted(views["gm_cell"], tmp_path, move_unit("pair", dx, dy))))
    assert {fault.cell for fault in result.faults} == {"gm_cell_pair"}
    assert len(result.faults) == 2
    assert reasons(result)[0].startswith("off-centroid: wp at")
    # the dummy below (or beside) stays where it was, so it no longer spans the unit
    assert reasons(result)[1].endswith("does not cover its edge")
    assert result.worst.offset == pytest.approx(tech.GRID / 2)


@pytest.mark.parametrize("dx, dy, fails", [(2, 0, False), (3, 0, True), (0, 2, False), (0, 3, True)])
def test_centroid_limit(views, tmp_path, dx, dy, fails):
    result = check.check(str(planted(views["gm_cell"], tmp_path, move_unit("pair", dx, dy))))
    assert result.worst.offset == pytest.approx((dx + dy) * tech.DBU / 2)
    assert any(reason.startswith("off-centroid") for reason in reasons(result)) == fails


@pytest.mark.parametrize("edit, count", [(delete_unit, 3), (add_unit, 5)])
def test_quad_unit_count(views, tmp_path, edit, count):
    result = check.check(str(planted(views["gm_cell"], tmp_path, edit)))
    assert f"{count} active units where a quad has 4" in reasons(result)
    assert "gm_cell_pair" not in {found.cell for found in result.quads}


def test_quad_unit_detached(views, tmp_path):
    # 20 um away the unit's columns and gate lose their wires and read as a third device
    result = check.check(str(planted(views["gm_cell"], tmp_path, move_unit("pair", -20000))))
    assert "the four units form 3 devices, a quad holds 2" in reasons(result)


def test_quad_unit_with_two_gates(views, tmp_path):
    result = check.check(str(planted(views["gm_cell"], tmp_path, split_gate)))
    assert reasons(result) == ["the units have different numbers of gates"]


def test_quad_placed_as_array(views, tmp_path):
    with pytest.raises(check.LayoutCheckError, match="gm_cell: gm_cell_pair is placed as an array"):
        check.check(str(planted(views["gm_cell"], tmp_path, array_pair)))


def test_gate_without_diffusion(views, tmp_path):
    with pytest.raises(check.LayoutCheckError, match=r"gm_cell: the gate at \(40.0, 0.0\) um has no source and drain"):
        check.check(str(planted(views["gm_cell"], tmp_path, bare_gate)))


def test_tap_too_narrow(views, tmp_path):
    with pytest.raises(check.LayoutCheckError, match=r"gm_cell: the tap at \(40.0, 0.0\) um is too narrow to probe"):
        check.check(str(planted(views["gm_cell"], tmp_path, sliver)))


def test_dummy_deleted(views, tmp_path):
    result = check.check(str(planted(views["gm_cell"], tmp_path, delete_dummy)))
    assert len(result.faults) == 1
    assert result.faults[0].reason.startswith("dummy missing below the unit wp")


def test_ring_cut(views, tmp_path):
    result = check.check(str(planted(views["gm_cell"], tmp_path, cut_ring)))
    assert reasons(result) == [result.faults[0].reason]
    assert result.faults[0].reason.startswith("ring open: the ptap around")


def test_ring_on_wrong_tap(views, tmp_path):
    result = check.check(str(planted(views["gm_cell"], tmp_path, implant_ntap)))
    assert reasons(result) == ["wrong tap: 5 pmos gates inside a p+ diffusion in NWell ring, ntap on vdd expected"]


def test_ring_without_implant(views, tmp_path):
    result = check.check(str(planted(views["gm_cell"], tmp_path, strip_psd)))
    assert reasons(result) == ["wrong tap: 49 nmos gates inside a n+ diffusion outside NWell ring, "
                               "ptap on vss expected"]


def test_quads_without_ring(views, tmp_path):
    result = check.check(str(planted(views["gm_cell"], tmp_path, delete_ptap)))
    assert reasons(result) == ["no ring: 49 nmos gates inside no guard ring"]


def test_ring_on_wrong_net(views, tmp_path):
    result = check.check(str(planted(views["gm_cell"], tmp_path, relabel_vdd)))
    assert reasons(result) == ["wrong net: the ntap ring is on vss, vdd expected"]


def test_quad_drawn_flat(views, tmp_path):
    result = check.check(str(planted(views["gm_cell"], tmp_path, flatten_pair)))
    assert reasons(result) == ["12 dummies outside any quad cell"]
    assert len(result.quads) == 2


@pytest.mark.parametrize("pair_steps, degeneration_steps, worst", [(1, 2, "gm_cell_degeneration"),
                                                                     (2, 1, "gm_cell_pair")])
def test_worst_quad_reported(views, tmp_path, pair_steps, degeneration_steps, worst):
    path = planted(views["gm_cell"], tmp_path, move_unit("pair", pair_steps * STEP),
                   move_unit("degeneration", degeneration_steps * STEP))
    result = check.check(str(path))
    assert {fault.cell for fault in result.faults} == {"gm_cell_pair", "gm_cell_degeneration"}
    assert result.worst.cell == worst
    assert result.worst.offset == pytest.approx(tech.GRID)
    assert f"worst centroid offset 0.0050 um in {worst}" in "\n".join(check.report(result))


# dummy reach, on made-up islands

def island(box, net, column=None):
    column = column or net
    gate = check.Gate(db.Box(box.left + 100, box.bottom, box.right - 100, box.top), "nmos", net, column, column)
    return check.Island(db.Polygon(box), [gate])


@pytest.mark.parametrize("gap, fails", [(2000, False), (2001, True), (2005, True)])
def test_dummy_reach(gap, fails):
    unit = island(db.Box(0, 0, 1000, 1000), "wp")
    dummy = island(db.Box(0, -gap - 400, 1000, -gap), "vss")
    result = check.Result("made_up")
    check.shield(result, "quad", unit, "below", [unit, dummy], [unit])
    assert bool(result.faults) == fails


@pytest.mark.parametrize("direction, box", [("below", db.Box(0, -800, 900, -400)),
                                            ("below", db.Box(100, -800, 1000, -400)),
                                            ("left", db.Box(-800, 0, -400, 900)),
                                            ("left", db.Box(-800, 100, -400, 1000))])
def test_short_dummy_found(direction, box):
    unit = island(db.Box(0, 0, 1000, 1000), "wp", "dp")
    dummy = island(box, "vss")
    result = check.Result("made_up")
    check.shield(result, "quad", unit, direction, [unit, dummy], [unit])
    assert reasons(result) == [f"the dummy {direction} the unit wp at (0.0, 0.0) does not cover its edge"]


def test_device_beside_unit_is_no_dummy():
    unit = island(db.Box(0, 0, 1000, 1000), "wp", "dp")
    other = island(db.Box(0, -800, 1000, -400), "wn", "dn")
    result = check.Result("made_up")
    check.shield(result, "quad", unit, "below", [unit, other], [unit])
    assert reasons(result) == ["dummy missing below the unit wp at (0.0, 0.0), "
                               "the nearest device wn at (0.0, -0.8) is not a dummy"]


# quads and mirrors of made-up units, two gates each

def unit(x, y, gate, columns, shifts=(0, 0)):
    gates = [check.Gate(db.Box(x + 300 + 1000 * index + shift, y, x + 800 + 1000 * index + shift, y + 1000),
                        "nmos", gate, columns[index], columns[index + 1]) for index, shift in enumerate(shifts)]
    return check.Island(db.Polygon(db.Box(x, y, x + 2100, y + 1000)), gates)


def made_up_quad(upper, shifts=(0, 0)):
    """Units of devices a and b, a b in the lower row and upper in the upper one."""
    nets = {"a": ("ga", ["a0", "a1", "a2"]), "b": ("gb", ["b0", "b1", "b2"])}
    units = [unit(0, 0, *nets["a"], shifts), unit(3000, 0, *nets["b"])]
    units += [unit(3000 * index, 2000, *nets[name]) for index, name in enumerate(upper)]
    result = check.Result("made_up")
    check.check_quad(result, "quad", (0, 0), units, units, check.local_nets(units))
    return result


@pytest.mark.parametrize("shifts", [(4, 2), (2, 4)])
def test_worst_gate_position_counts(shifts):
    # one unit of device a moved 4 nm at one gate and 2 nm at the other puts the centroids 2 nm apart
    (found,) = made_up_quad("ba", shifts).quads
    assert found.offset == pytest.approx(0.002)


def test_quad_units_in_columns():
    result = made_up_quad("ab")
    assert [reason for reason in reasons(result) if reason.startswith("off-centroid")] == [
        "off-centroid: ga at (0.0, 0.0) and gb at (3.0, 0.0) do not sit on opposite diagonals",
        "off-centroid: ga at (0.0, 0.0) and gb at (3.0, 0.0) centroids 3.0000 um apart, limit 0.00125 um"]


def test_mirror_without_active_units():
    dummies = [island(db.Box(0, 0, 1000, 1000), "vss"), island(db.Box(1500, 0, 2500, 1000), "vss")]
    result = check.Result("made_up")
    check.check_mirror(result, "made_up_mirror", (0, 0), dummies, dummies, {})
    assert reasons(result) == ["no active units in the mirror"]


def test_mirror_dummy_between_units():
    row = [island(db.Box(-1500, 0, -500, 1000), "vss"), island(db.Box(0, 0, 1000, 1000), "vbn", "outa"),
           island(db.Box(1500, 0, 2500, 1000), "vss"), island(db.Box(3000, 0, 4000, 1000), "vbn", "outb"),
           island(db.Box(4500, 0, 5500, 1000), "vss")]
    result = check.Result("made_up")
    check.check_mirror(result, "made_up_mirror", (0, 0), row, row, check.local_nets(row))
    assert "dummy between the units of the row at (0.0, 0.0) um" in reasons(result)


# rings of made-up taps, nested

class Taps:
    def __init__(self, kinds):
        self.kinds = kinds

    def tap(self, island):
        return self.kinds[island.box.left]


def ring(outer, inner):
    polygon = db.Polygon(db.Box(-outer, -outer, outer, outer))
    polygon.insert_hole(db.Box(-inner, -inner, inner, inner))
    return check.Island(polygon, [])


@pytest.mark.parametrize("reverse", [False, True])
def test_gate_counted_in_innermost_ring(reverse):
    gate = check.Gate(db.Box(-500, -500, 500, 500), "pmos", "g", "s", "d")
    rings = [ring(20000, 19000), ring(5000, 4000)]
    taps = Taps({-20000: ("ptap", "vss"), -5000: ("ntap", "vdd")})
    result = check.Result("made_up")
    check.check_rings(result, taps, [check.Island(db.Polygon(gate.box), [gate])] + rings[::-1 if reverse else 1])
    assert result.faults == []
    assert sorted((found.kind, found.gates) for found in result.rings) == [("ntap", {"pmos": 1}), ("ptap", {})]


# inputs that cannot be read

def test_missing_file(tmp_path):
    with pytest.raises(check.LayoutCheckError, match="no such file"):
        check.check(str(tmp_path / "none.gds"))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    with pytest.raises(check.LayoutCheckError, match="not a readable layout"):
        check.check(str(path))


def test_empty_layout(tmp_path):
    layout = pdk.new_layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(check.LayoutCheckError, match="empty is empty"):
        check.check(str(path))


def test_two_top_cells(views, tmp_path):
    def extra(layout):
        layout.create_cell("stray").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    with pytest.raises(check.LayoutCheckError, match="2 top cells"):
        check.check(str(planted(views["gm_cell"], tmp_path, extra)))


def test_no_cells(tmp_path):
    path = tmp_path / "none.gds"
    db.Layout().write(str(path))
    with pytest.raises(check.LayoutCheckError, match="0 top cells, one expected"):
        check.check(str(path))


def test_other_database_unit(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.0005
    layout.create_cell("fine").shapes(layout.layer(*tech.layer("Metal1"))).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "fine.gds"
    layout.write(str(path))
    with pytest.raises(check.LayoutCheckError, match="database unit 0.0005 um, 0.001 um expected"):
        check.check(str(path))


# command line

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(*paths, cwd=None, env=None):
    # the package is found from any folder, since it is not installed
    env = dict(os.environ if env is None else env, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "pleqo.checks.layout", *map(str, paths)],
                          capture_output=True, text=True, cwd=cwd, env=env)


def snapshot(folder):
    return sorted((str(path.relative_to(folder)), path.stat().st_size) for path in folder.rglob("*"))


def one_line_failure(folder, *paths, env=None):
    """The command's error, run in folder, which it must leave as it was."""
    before = snapshot(folder)
    done = run(*paths, cwd=folder, env=env)
    assert done.returncode == 1
    assert done.stdout == "" and len(done.stderr.splitlines()) == 1
    assert snapshot(folder) == before
    return done.stderr.strip()


def metal_only(folder):
    layout = pdk.new_layout()
    layout.create_cell("plate").shapes(layout.layer(*tech.layer("Metal1"))).insert(db.Box(0, 0, 1000, 1000))
    path = folder / "plate.gds"
    layout.write(str(path))
    return path


def test_nothing_to_check(tmp_path):
    path = metal_only(tmp_path)
    assert one_line_failure(tmp_path, path.name) == ("python3 -m pleqo.checks.layout: plate.gds: nothing to check, "
                                                     "plate holds no transistor and no closed guard ring")


def test_folder_given(tmp_path):
    (tmp_path / "gds").mkdir()
    assert one_line_failure(tmp_path, "gds") == "python3 -m pleqo.checks.layout: gds is a folder, not a layout file"


def test_kit_root_unset(views, tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    line = one_line_failure(tmp_path, views["gm_cell"], env=env)
    assert line.startswith("python3 -m pleqo.checks.layout: PDK_ROOT is not set")


def test_command_faults_on_stderr(views, tmp_path):
    path = planted(views["gm_cell"], tmp_path, delete_dummy)
    before = snapshot(tmp_path)
    done = run(path, cwd=tmp_path)
    assert done.returncode == 1
    assert snapshot(tmp_path) == before
    assert not any(": FAIL " in line for line in done.stdout.splitlines())
    assert "gm_cell: quad gm_cell_pair at (0.55, 24.45) um" in done.stdout
    errors = done.stderr.splitlines()
    assert len(errors) == 2
    assert errors[0].startswith("gm_cell: FAIL gm_cell_pair at") and "dummy missing below" in errors[0]
    assert errors[1] == "gm_cell: 1 faults"


def test_command_passes_built_cells(views):
    done = run(views["gm_cell"], views["gm_doublet"])
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "gm_doublet: pass"
    assert done.stderr == ""


def test_command_fails_planted_copy_and_unreadable_file(views, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("garbled\n")
    done = run(planted(views["gm_cell"], tmp_path, delete_dummy), garbled)
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert any(line.startswith("gm_cell: FAIL gm_cell_pair at") and "dummy missing below" in line for line in lines)
    assert any("garbled.gds: not a readable layout" in line for line in lines)
    assert lines[-1].endswith("2 of 2 layouts failed")


# mirrors, each placed in a top cell of its own

@pytest.fixture(scope="module")
def mirrors(tmp_path_factory):
    from pleqo.primitives import mirror

    reference = [mirror.Branch("ref", 1, out="vcn", mid="vbn"), mirror.Branch("out", 2, out="iout")]
    matched = [mirror.Branch("a", 2, out="outa"), mirror.Branch("b", 2, out="outb")]
    folder = tmp_path_factory.mktemp("mirrors")
    layout = pdk.new_layout()
    views = {}
    for key, kind, source, branches in (("nmos", "nmos", "vss", reference), ("pmos", "pmos", "vdd", reference),
                                        ("pair", "nmos", "vss", matched)):
        spec = mirror.MirrorSpec(f"{key}_mirror", kind, 2.0, [1.0, 1.0], [1.0], branches, gate="vbn",
                                 cascode="vcn", source=source)
        built = mirror.build(layout, spec)
        top = layout.create_cell(f"{key}_top")
        top.insert(db.DCellInstArray(built.cell.cell_index(), db.DTrans(1.0, 2.0)))
        views[key] = (folder / f"{key}.gds", built)
        top.write(str(views[key][0]))
    return views


def delete_instances(built, doomed):
    """Deletes the instances in the mirror's cell for which doomed is true, and cells no longer placed."""
    def edit(layout):
        cell = layout.cell(built.spec.name)
        children = set()
        for instance in [instance for instance in cell.each_inst() if doomed(instance)]:
            children.add(instance.cell_index)
            instance.delete()
        for index in children:
            if layout.cell(index).parent_cells() == 0:
                layout.cell(index).prune_cell()
    return edit


def swap_units(built, one, other):
    """Moves whatever is drawn for the units in slots one and other of the row pair into each other's place."""
    xs = sorted({placed.x for _, row, placed in built.units if row == 0})
    pitch = xs[1] - xs[0]

    def edit(layout):
        cell = layout.cell(built.spec.name)
        moves = []
        for slot, target in ((one, other), (other, one)):
            low, high = xs[slot] - 0.15, xs[slot] + pitch - 0.15
            shift = db.DTrans(xs[target] - xs[slot], 0.0)
            items = list(cell.each_inst()) + [shape for layer in layout.layer_indexes()
                                              for shape in cell.shapes(layer).each()]
            moves += [(item, shift) for item in items if low < item.dbbox().left and item.dbbox().right < high]
        for item, shift in moves:
            item.transform(shift)
    return edit


@pytest.mark.parametrize("key, rows, ring", [("nmos", ["vbn iout iout"], ("ptap", "vss")),
                                             ("pmos", ["vbn iout iout"], ("ntap", "vdd")),
                                             ("pair", ["outa outb outa outb"], ("ptap", "vss"))])
def test_built_mirrors_pass(mirrors, key, rows, ring):
    result = check.check(str(mirrors[key][0]))
    assert result.faults == []
    assert [(found.cell, found.rows, found.dummies) for found in result.mirrors] == [(f"{key}_mirror", rows, 4)]
    assert [(found.kind, found.net) for found in result.rings] == [ring]
    assert (f"{key}_top: mirror {key}_mirror at (1.0, 2.0) um, rows {rows[0]}, 4 dummies"
            in check.report(result))


def test_mirror_end_dummy_deleted(mirrors, tmp_path):
    path, built = mirrors["nmos"]
    first = min((placed for _, row, placed in built.units if row == 0), key=lambda placed: placed.x)

    def doomed(instance):
        at = instance.dcplx_trans.disp
        return at.x < first.x and at.y == pytest.approx(first.y)
    result = check.check(str(planted(path, tmp_path, delete_instances(built, doomed))))
    assert len(result.faults) == 1
    assert result.faults[0].reason.startswith("dummy missing left the unit vbn at")


def test_mirror_cascode_deleted(mirrors, tmp_path):
    path, built = mirrors["nmos"]
    cascode = next(placed for name, row, placed in built.units if name == "out" and row == 1)

    def doomed(instance):
        return instance.dcplx_trans.disp == db.DVector(cascode.x, cascode.y)
    result = check.check(str(planted(path, tmp_path, delete_instances(built, doomed))))
    assert len(result.faults) == 1
    assert result.faults[0].reason.startswith("cascode missing above the unit vbn at")


def test_mirror_forced_off_centroid(mirrors, tmp_path):
    path, built = mirrors["pair"]
    result = check.check(str(planted(path, tmp_path, swap_units(built, 1, 2))))
    assert result.mirrors[0].rows == ["outa outa outb outb"]
    assert len(result.faults) == 1
    assert result.faults[0].reason.startswith("off-centroid: outa and outb centroids")


def move_mirror_unit(built, slot, dx, dy):
    """Moves the gates of the unit in the given slot of the mirror row by dx and dy database units."""
    row = sorted((placed for _, row, placed in built.units if row == 0), key=lambda placed: placed.x)
    low, high = row[slot].x - 0.15, row[slot].x + row[1].x - row[0].x - 0.15

    def edit(layout):
        cell = layout.cell(built.spec.name)
        for instance in list(cell.each_inst()):
            box = instance.dbbox()
            if instance.dcplx_trans.disp.y == pytest.approx(row[slot].y) and low < box.left and box.right < high:
                instance.transform(db.Trans(dx, dy))
    return edit


# the outer outa unit moved out in x, and the inner outb unit moved up, by 1.0 nm and 1.5 nm of centroid
@pytest.mark.parametrize("slot, dx, dy, apart", [(0, -2, 0, None), (0, -3, 0, "3.4115 um apart in x and 0.0000"),
                                                 (1, 0, 2, None), (1, 0, 3, "3.4100 um apart in x and 0.0015")])
def test_mirror_centroid_limit(mirrors, tmp_path, slot, dx, dy, apart):
    path, built = mirrors["pair"]
    result = check.check(str(planted(path, tmp_path, move_mirror_unit(built, slot, dx, dy))))
    assert result.mirrors[0].rows == ["outa outb outa outb"]
    assert reasons(result) == ([f"off-centroid: outa and outb centroids {apart} um in y, beyond the 3.410 um "
                                f"unit pitch"] if apart else [])


def test_pmos_mirror_without_ring(mirrors, tmp_path):
    path, built = mirrors["pmos"]
    result = check.check(str(planted(path, tmp_path, delete_instances(
        built, lambda instance: instance.cell.name.endswith("_ntap")))))
    assert reasons(result) == ["no ring: 15 pmos gates inside no guard ring"]


# every dummy group that the layouts keep (doc/layout_check.rst, Dummy groups)
DUMMY_GROUPS = {
    "gm_cell": {"gm_cell_tail": 12, "gm_cell_degeneration": 12, "gm_cell_pair": 12},
    "gm_doublet": {"gm_doublet_tail": 12, "gm_doublet_narrow": 12, "gm_doublet_wide": 12},
    "bias": {"bias_mirror": 16, "bias_side_mirror": 16},
    "subtractor": {"subtractor_mirror": 16, "subtractor_fold_mirror": 8},
    "dump_holder": {},
    "reset": {},
}


@pytest.mark.parametrize("name", sorted(DUMMY_GROUPS))
def test_dummy_groups_in_built_cells(views, name):
    result = check.check(str(views[name]))
    found = {group.cell: group.dummies for group in result.quads + result.mirrors}
    assert found == DUMMY_GROUPS[name]


def bars(metal, low, high, gap, run, shift=0.0):
    """Two bars run um long, low and high um wide and gap um apart left of the cell, the upper one shift um right."""
    def edit(layout):
        shapes = layout.top_cell().shapes(layout.layer(*tech.layer(metal)))
        shapes.insert(db.DBox(-40, 0, -40 + run, low))
        shapes.insert(db.DBox(-40 + shift, low + gap, -40 + shift + run, low + gap + high))
    return edit


def wide_faults(result):
    return [fault.reason for fault in result.faults if fault.reason[:4] in ("M1.e", "M1.f", "Mn.e", "Mn.f")]


@pytest.mark.parametrize("metal, low, high, gap, run, fault", [
    ("Metal1", 0.4, 0.4, 0.22, 5.0, None),
    ("Metal1", 0.4, 0.4, 0.215, 5.0, "M1.e: Metal1 0.215 um"),
    ("Metal1", 0.3, 0.3, 0.2, 5.0, None),
    ("Metal1", 0.305, 0.3, 0.2, 5.0, "M1.e: Metal1 0.200 um"),
    ("Metal1", 0.3, 0.305, 0.2, 5.0, "M1.e: Metal1 0.200 um"),
    ("Metal1", 0.4, 0.4, 0.2, 1.0, None),
    ("Metal1", 0.4, 0.4, 0.2, 1.005, "M1.e: Metal1 0.200 um"),
    ("Metal1", 10.005, 0.2, 0.6, 12.0, None),
    ("Metal1", 10.005, 0.2, 0.595, 12.0, "M1.f: Metal1 0.595 um"),
    ("Metal1", 10.0, 0.2, 0.595, 12.0, None),
    ("Metal2", 0.4, 0.4, 0.24, 5.0, None),
    ("Metal2", 0.4, 0.4, 0.235, 5.0, "Mn.e: Metal2 0.235 um"),
    ("Metal2", 0.39, 0.39, 0.21, 5.0, None),
    ("Metal5", 0.2, 0.395, 0.235, 5.0, "Mn.e: Metal5 0.235 um"),
    ("Metal3", 10.005, 0.2, 0.595, 12.0, "Mn.f: Metal3 0.595 um"),
])
def test_space_beside_wide_lines(views, tmp_path, metal, low, high, gap, run, fault):
    result = check.check(str(planted(views["reset"], tmp_path, bars(metal, low, high, gap, run))))
    found = wide_faults(result)
    if fault is None:
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith(fault), found
        assert [f.where for f in result.faults] == [(-40.0, low)]


@pytest.mark.parametrize("shift, fault", [(4.0, False), (3.995, True), (-4.0, False), (-3.995, True)])
def test_space_beside_wide_lines_over_part_of_a_run(views, tmp_path, shift, fault):
    result = check.check(str(planted(views["reset"], tmp_path, bars("Metal1", 0.4, 0.4, 0.2, 5.0, shift))))
    assert len(wide_faults(result)) == fault


@pytest.mark.parametrize("name, cell, ys", [("gm_cell", gm_cell, [12.35, 24.25]),
                                            ("gm_doublet", gm_doublet, [10.95, 21.65])])
def test_stacked_quads_unjoined(tmp_path, monkeypatch, name, cell, ys):
    monkeypatch.setattr(quad, "join", lambda *args: None)
    layout = pdk.new_layout()
    path = tmp_path / f"{name}.gds"
    cell.build(layout).cell.write(str(path))
    result = check.check(str(path))
    assert [fault.where for fault in result.faults] == [(0.8, y) for y in ys]
    assert all(reason.startswith("M1.e: Metal1 0.200 um beside a line wider than 0.3 um over more than 1.0 um, "
                                 "0.22 um required") for reason in wide_faults(result))
    assert len(wide_faults(result)) == 2


@pytest.mark.parametrize("name", sorted(DUMMY_GROUPS))
def test_built_cells_keep_space_beside_wide_lines(views, name):
    result = check.check(str(views[name]))
    assert wide_faults(result) == []
    assert (f"{name}: space beside wide lines, M1.e on Metal1; M1.f on Metal1; Mn.e on Metal2, Metal3, Metal4, "
            f"Metal5; Mn.f on Metal2, Metal3, Metal4, Metal5") in check.report(result)
