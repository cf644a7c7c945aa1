import pytest

from pleqo import draw, pdk, tech
from pleqo.checks import layout as check
from pleqo.primitives import mirror, quad

KINDS = ("nmos", "pmos")
SOURCE = {"nmos": "vss", "pmos": "vdd"}


def reference(kind, width=2.0, **options):
    """A stacked-diode reference and a 1:2 output, small enough for a quick DRC run."""
    branches = [mirror.Branch("ref", 1, out="vcn", mid="vbn"), mirror.Branch("out", 2, out="iout")]
    return mirror.MirrorSpec(f"{kind}_mirror", kind, width, [1.0, 1.0], [1.0], branches,
                             gate="vbn", cascode="vcn", source=SOURCE[kind], **options)


def sequence(*counts, order="interdigitated", rows=1, name="test_mirror"):
    branches = [mirror.Branch(branch, units, out=f"out{branch}") for branch, units in zip("ab", counts)]
    spec = mirror.MirrorSpec(name, "nmos", 2.0, [1.0], [1.0], branches, "vbn", "vcn", "vss", order=order, rows=rows)
    return [" ".join(row) for row in mirror.order(spec)]


@pytest.fixture(scope="module")
def layout():
    return pdk.new_layout()


@pytest.fixture(scope="module")
def built(layout):
    return {kind: mirror.build(layout, reference(kind)) for kind in KINDS}


# order of the units

@pytest.mark.parametrize("counts, interdigitated, centroid", [
    ((2, 2), "a b a b", "a b b a"),
    ((1, 2), "a b b", "b a b"),
    ((2, 3), "a b b a b", "a b b b a"),
    ((1, 4), "a b b b b", "b b a b b"),
    ((2, 8), "a b b b b a b b b b", "a b b b b b b b b a"),
])
def test_order(counts, interdigitated, centroid):
    assert sequence(*counts) == [interdigitated]
    assert sequence(*counts, order="centroid") == [centroid]


def test_rows_filled_in_turn():
    assert sequence(4, 4, rows=2) == ["a b a b", "a b a b"]
    assert sequence(4, 4, order="centroid", rows=2) == ["a b a b", "b a b a"]


def test_centroid_rows_mirror_each_other():
    rows = sequence(16, 9, order="centroid", rows=5)
    assert rows == ["a b a a b", "a a b a a", "b a b a b", "a a b a a", "b a a b a"]
    assert all(row == rows[-1 - index][::-1] for index, row in enumerate(rows))


def test_centroid_takes_one_odd_branch():
    with pytest.raises(ValueError, match="odd unit count at most, not a, b"):
        sequence(3, 3, order="centroid")


def test_rows_must_divide_the_units():
    with pytest.raises(ValueError, match="3 units do not fill 2 rows"):
        sequence(1, 2, rows=2)


def test_name_ends_in_mirror():
    with pytest.raises(ValueError, match="must end in _mirror"):
        sequence(1, 1, name="test")


def test_tracks_must_fit_the_width():
    # vbn, vcn and iout; the output branch's own mid net is jumpered, not tracked
    with pytest.raises(ValueError, match="3 column nets do not fit a 1.2 um cascode row"):
        mirror.size(reference("nmos", width=1.2))
    assert mirror.size(reference("nmos", width=1.3))


# built mirrors

@pytest.mark.parametrize("kind", KINDS)
def test_devices_and_ports(built, kind):
    made = built[kind]
    source = SOURCE[kind]
    devices = made.circuit.devices
    dummies = [device for device in devices if device.name.startswith("dum")]
    taps = [device for device in devices if device.kind not in KINDS]
    # three mirror units of two gates, three cascode units of one, a dummy of each at both row ends
    assert len(devices) - len(dummies) - len(taps) == 9
    assert len(dummies) == 6
    assert all(set(d.pins.values()) == {source, made.spec.body} for d in dummies)
    assert [(tap.kind, tap.pins["tie"]) for tap in taps] == [(mirror.TAPS[kind][0], source)]
    assert made.circuit.ports == sorted(["iout", "vbn", "vcn", source])
    assert made.rows == [["ref", "out", "out"]]
    made.circuit.spice()


@pytest.mark.parametrize("kind", KINDS)
def test_cascode_above_every_mirror_unit(built, kind):
    made = built[kind]
    cascodes = {(name, row, placed.x) for name, row, placed in made.units if row % 2}
    lower = [(name, row, placed.x) for name, row, placed in made.units if row % 2 == 0]
    assert len(lower) == len(cascodes) == 3
    assert all((name, row + 1, x) in cascodes for name, row, x in lower)


@pytest.mark.parametrize("kind", KINDS)
def test_pins_on_metal3(built, kind):
    made = built[kind]
    assert draw.labels(made.cell) == {port: "Metal3" for port in made.circuit.ports}
    assert mirror.size(made.spec) == (made.width, made.height)


def signature(gate, sides, ports):
    def named(net):
        return net if net in ports else "internal"
    return named(gate), tuple(sorted(named(net) for net in sides))


@pytest.mark.parametrize("kind", KINDS)
def test_nets_joined(layout, built, kind):
    """The drawn gates reach the circuit's nets, and each internal net is drawn as one piece."""
    made = built[kind]
    ports = set(made.circuit.ports)
    gates = [gate for island in check.Extraction(layout, made.cell).islands() for gate in island.gates]
    transistors = [device for device in made.circuit.devices if device.kind in KINDS]
    assert sorted(signature(gate.net, (gate.left, gate.right), ports) for gate in gates) == \
        sorted(signature(device.pins["g"], (device.pins["d"], device.pins["s"]), ports) for device in transistors)

    drawn = {net for gate in gates for net in (gate.left, gate.right)} - ports
    wanted = {device.pins[terminal] for device in transistors for terminal in "ds"} - ports
    assert len(drawn) == len(wanted)


def test_centroid_order_shares_the_centroid():
    made = mirror.build(pdk.new_layout(), reference("nmos", order="centroid"))
    assert made.rows == [["out", "ref", "out"]]
    found = quad.centroids([unit for unit in made.units if unit[1] == 0])
    for index in range(2):
        assert found[("ref", index)] == pytest.approx(found[("out", index)], abs=tech.GRID)


# the kit's DRC on the mirror cell

@pytest.mark.parametrize("kind", KINDS)
def test_drc_clean(built, kind, tmp_path, kit_drc):
    assert kit_drc(built[kind].cell, tmp_path) == set()


# a reference with doubled cascode strips

def doubled(kind="nmos"):
    branches = [mirror.Branch("ref", 2, out="vcn", mid="vbn", cascodes=2), mirror.Branch("out", 2, out="iout")]
    return mirror.MirrorSpec("doubled_mirror", kind, 2.0, [1.0, 1.0, 1.0], [1.0], branches,
                             gate="vbn", cascode="vcn", source=SOURCE[kind], order="centroid")


def test_doubled_cascode_needs_its_own_mid_net():
    with pytest.raises(ValueError, match="needs a mid net of its own"):
        mirror.Branch("out", 2, out="iout", cascodes=2)


def test_doubled_cascode_must_fit_above_its_unit():
    branches = [mirror.Branch("ref", 1, out="vcn", mid="vbn", cascodes=2)]
    spec = mirror.MirrorSpec("tight_mirror", "nmos", 2.0, [1.0], [1.0], branches, "vbn", "vcn", "vss")
    with pytest.raises(ValueError, match="2 cascode strips of branch ref do not fit"):
        mirror.size(spec)


def test_doubled_cascode_drawn_and_checked(tmp_path, kit_drc):
    layout = pdk.new_layout()
    made = mirror.build(layout, doubled())
    cascodes = [device for device in made.circuit.devices if device.kind == "nmos" and device.pins["g"] == "vcn"]
    assert sorted({device.pins["d"], device.pins["s"]} == {"vbn", "vcn"} for device in cascodes) == \
        [False, False] + [True] * 4
    assert kit_drc(made.cell, tmp_path) == set()

    top = layout.create_cell("doubled_top")
    draw.place(top, made.cell, 1.0, 2.0)
    path = tmp_path / "doubled.gds"
    top.write(str(path))
    result = check.check(str(path))
    assert result.faults == []
    # the doubled units stand at both ends, so the right end dummy must clear both strips
    assert result.mirrors[0].rows == ["vbn iout iout vbn"]


def test_spread_tracks_span_the_row():
    # the lower row's two tracks, vbn and vss, TRACK_PITCH apart unless spread
    gaps = {}
    for spread in (False, True):
        layout = pdk.new_layout()
        built = mirror.build(layout, reference("nmos", width=2.0, spread=spread))
        row = built.units[[index for index, (_, number, _) in enumerate(built.units) if number == 0][0]][2]
        tracks = sorted({round((box.bbox().top + box.bbox().bottom) / 2 * 0.001, 3)
                         for box in draw.region(built.cell, "Metal2").merged().each()
                         if box.bbox().width() > 3 * box.bbox().height()
                         and row.y < box.bbox().bottom * 0.001 < row.y + 2.0})
        gaps[spread] = [b - a for a, b in zip(tracks, tracks[1:])]
    assert gaps[False] == pytest.approx([quad.TRACK_PITCH])
    assert gaps[True] == pytest.approx([2.0 - mirror.SPREAD_INSET])
