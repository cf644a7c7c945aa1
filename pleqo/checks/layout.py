import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import cli, draw, tech

# a symmetric quad drawn on the grid gives equal centroids exactly, and one unit moved by one
# grid step puts them half a step apart
CENTROID_LIMIT = tech.GRID / 4
# widest gap between a unit and the dummy that shields it, in um
DUMMY_REACH = 2.0
SUPPLY = {"ptap": "vss", "ntap": "vdd"}
TAP_FOR = {"nmos": "ptap", "pmos": "ntap"}
METALS = ("Metal1", "Metal2", "Metal3")
VIAS = ("Via1", "Via2")
# space beside wide lines, by the kit's rule names
WIDE_RULES = (("Metal1", "M1_e"), ("Metal1", "M1_f"),
              *((f"Metal{n}", f"Mn_{kind}") for n in range(2, 6) for kind in "ef"))


class LayoutCheckError(ValueError):
    pass


@dataclass
class Gate:
    box: db.Box
    kind: str
    net: str
    left: str
    right: str


@dataclass
class Island:
    polygon: db.Polygon
    gates: list

    @property
    def box(self):
        return self.polygon.bbox()

    @property
    def nets(self):
        """Column and gate nets left to right: left column, gate, next column and so on."""
        sequence = [self.gates[0].left]
        for gate in self.gates:
            sequence += [gate.net, gate.right]
        return sequence

    @property
    def dummy(self):
        return len(set(self.nets)) == 1


@dataclass
class Quad:
    cell: str
    origin: tuple
    devices: list
    # None for a chain, which has no centroid
    offset: object
    dummies: int


@dataclass
class Ring:
    kind: str
    net: str
    box: db.Box
    closed: bool
    holes: list
    gates: dict = field(default_factory=dict)


@dataclass
class Fault:
    cell: str
    where: tuple
    reason: str


@dataclass
class Result:
    cell: str
    quads: list = field(default_factory=list)
    mirrors: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    faults: list = field(default_factory=list)
    spaced: list = field(default_factory=list)

    @property
    def worst(self):
        """The quad with the largest centroid offset, or None without a quad that has one."""
        return max((quad for quad in self.quads if quad.offset is not None), key=lambda quad: quad.offset,
                   default=None)

    def fail(self, cell, where, reason):
        self.faults.append(Fault(cell, where, reason))


def um(value):
    return value * tech.DBU


def point(box):
    return (round(um(box.left), 3), round(um(box.bottom), 3))


def read(path):
    """The layout and its one top cell."""
    if os.path.isdir(path):
        raise LayoutCheckError(f"{path} is a folder, not a layout file")
    if not os.path.isfile(path):
        raise LayoutCheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutCheckError(f"{path}: {len(tops)} top cells, one expected")
    if tops[0].bbox().empty():
        raise LayoutCheckError(f"{path}: {tops[0].name} is empty")
    if abs(layout.dbu - tech.DBU) > 1e-9:
        raise LayoutCheckError(f"{path}: database unit {layout.dbu} um, {tech.DBU} um expected")
    return layout, tops[0]


class Extraction:
    """Flat geometry and nets of a top cell, from the kit's layers."""

    def __init__(self, layout, top):
        self.top = top

        # one flat circuit, so that equal names mean one net; the copy must outlive the extraction
        flat = layout.dup()
        flat_top = flat.cell(top.name)
        flat_top.flatten(True)
        self.flat = flat
        self.region = {name: db.Region(flat_top.shapes(flat.layer(*tech.layer(name)))).merged()
                       for name in ("Activ", "GatPoly", "NWell", "pSD")}
        self.gates = self.region["Activ"] & self.region["GatPoly"]

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
        layers = {name: l2n.make_polygon_layer(flat.layer(*tech.layer(name)), name)
                  for name in ("Activ", "GatPoly", "Cont") + METALS + VIAS}
        diffusion = layers["Activ"] - layers["GatPoly"]
        l2n.register(diffusion, "diffusion")
        chain = [diffusion, layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"], layers["Via2"],
                 layers["Metal3"]]
        for layer in chain + [layers["GatPoly"]]:
            l2n.connect(layer)
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(lower, upper)
        l2n.connect(layers["GatPoly"], layers["Cont"])
        for metal in METALS:
            l2n.connect(layers[metal], l2n.make_text_layer(flat.layer(*tech.layer(metal + ".text")), metal + "_text"))
        l2n.extract_netlist()
        self.l2n, self.poly, self.diffusion = l2n, layers["GatPoly"], diffusion

    def net(self, layer, at):
        found = self.l2n.probe_net(layer, at)
        return found.expanded_name() if found is not None else None

    def gate(self, polygon):
        box = polygon.bbox()
        centre = box.center()
        kind = "pmos" if (db.Region(polygon) - self.region["NWell"]).is_empty() else "nmos"
        net = self.net(self.poly, centre)
        left = self.net(self.diffusion, db.Point(box.left - 1, centre.y))
        right = self.net(self.diffusion, db.Point(box.right + 1, centre.y))
        if None in (net, left, right):
            raise LayoutCheckError(f"{self.top.name}: the gate at {point(box)} um has no source and drain "
                                   f"left and right of it")
        return Gate(box, kind, net, left, right)

    def islands(self):
        """Every Activ island, with its gates left to right."""
        gates = [self.gate(polygon) for polygon in self.gates.each()]
        found = []
        for polygon in self.region["Activ"].each():
            island = db.Region(polygon)
            inside = [gate for gate in gates if not (db.Region(gate.box) & island).is_empty()]
            found.append(Island(polygon, sorted(inside, key=lambda gate: gate.box.left)))
        return found

    def tap(self, island):
        """Kind and net of a diffusion island without a gate."""
        region = db.Region(island.polygon)
        in_well = (region - self.region["NWell"]).is_empty()
        implanted = (region - self.region["pSD"]).is_empty()
        if in_well:
            kind = "p+ diffusion in NWell" if implanted else "ntap"
        else:
            kind = "ptap" if implanted else "n+ diffusion outside NWell"
        at = inner_point(island.polygon)
        if at is None:
            raise LayoutCheckError(f"{self.top.name}: the tap at {point(island.box)} um is too narrow to probe")
        return kind, self.net(self.diffusion, at)


def inner_point(polygon):
    """A point just inside the polygon, next to the middle of one of its edges, or None."""
    for edge in polygon.each_edge():
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            candidate = db.Point(middle.x + dx, middle.y + dy)
            if polygon.inside(candidate) and not on_edge(polygon, candidate):
                return candidate
    return None


def on_edge(polygon, at):
    return any(edge.contains(at) for edge in polygon.each_edge())


def groups(layout, top, islands):
    """Islands with gates under each cell placed in the top cell, by instance."""
    activ = layout.layer(*tech.layer("Activ"))
    found = []
    for instance in top.each_inst():
        if instance.is_regular_array():
            raise LayoutCheckError(f"{top.name}: {instance.cell.name} is placed as an array, which the check "
                                   f"does not read")
        if instance.cell.child_instances() == 0:
            continue
        region = db.Region(instance.cell.begin_shapes_rec(activ)).transformed(instance.cplx_trans.s_trans())
        members = [island for island in islands
                   if island.gates and not (db.Region(island.polygon) & region).is_empty()]
        if members:
            found.append((instance, members))
    return found


def neighbour(island, direction, candidates):
    """Nearest candidate beside island in direction (left, right, below, above) and its gap in um."""
    box = island.box
    best, gap = None, None
    for other in candidates:
        if other is island:
            continue
        near = other.box
        if direction in ("left", "right"):
            if near.top <= box.bottom or near.bottom >= box.top:
                continue
            distance = box.left - near.right if direction == "left" else near.left - box.right
        else:
            if near.right <= box.left or near.left >= box.right:
                continue
            distance = box.bottom - near.top if direction == "below" else near.bottom - box.top
        if distance < 0:
            continue
        if gap is None or distance < gap:
            best, gap = other, distance
    return best, (um(gap) if gap is not None else None)


def covers(dummy, island, direction):
    near, box = dummy.box, island.box
    if direction in ("left", "right"):
        return near.bottom <= box.bottom and near.top >= box.top
    return near.left <= box.left and near.right >= box.right


def centroids(units):
    """Centroid in um of each gate position over units, area-weighted over the gate boxes."""
    count = len(units[0].gates)
    points = []
    for index in range(count):
        area = sum(unit.gates[index].box.area() for unit in units)
        x = sum(unit.gates[index].box.center().x * unit.gates[index].box.area() for unit in units) / area
        y = sum(unit.gates[index].box.center().y * unit.gates[index].box.area() for unit in units) / area
        points.append((um(x), um(y)))
    return points


def device_name(units):
    """Labelled gate nets of a device and the place of its lowest, leftmost unit."""
    gates = []
    for gate in units[0].gates:
        if not gate.net.startswith("$") and gate.net not in gates:
            gates.append(gate.net)
    first = min(units, key=lambda unit: (unit.box.bottom, unit.box.left))
    return f"{'-'.join(gates) or 'unlabelled'} at {point(first.box)}"


def check_quad(result, name, origin, members, islands, local):
    units = [island for island in members if not island.dummy]
    if len(units) != 4:
        result.fail(name, origin, f"{len(units)} active units where a quad has 4")
        return

    # two rows of two, by position
    by_height = sorted(units, key=lambda unit: unit.box.center().y)
    grid = [sorted(by_height[:2], key=lambda unit: unit.box.center().x),
            sorted(by_height[2:], key=lambda unit: unit.box.center().x)]
    keys = {id(unit): localised(unit, local) for unit in units}
    kinds = []
    for unit in units:
        if keys[id(unit)] not in kinds:
            kinds.append(keys[id(unit)])
    if len({len(unit.gates) for unit in units}) != 1:
        result.fail(name, origin, "the units have different numbers of gates")
        return

    if len(kinds) == 2 and all(sum(keys[id(u)] == kind for u in units) == 2 for kind in kinds):
        first = [u for u in units if keys[id(u)] == keys[id(grid[0][0])]]
        second = [u for u in units if keys[id(u)] != keys[id(grid[0][0])]]
        if keys[id(grid[1][1])] != keys[id(grid[0][0])]:
            result.fail(name, origin, f"off-centroid: {device_name(first)} and {device_name(second)} "
                                      f"do not sit on opposite diagonals")
    elif len(kinds) == 1:
        first, second = [grid[0][0], grid[1][1]], [grid[0][1], grid[1][0]]
    elif len(kinds) == 4 and is_chain(units):
        first = second = None
    else:
        result.fail(name, origin, f"the four units form {len(kinds)} devices, a quad holds 2")
        return

    # a chain is one device, so it has no centroid to match
    offset = None
    if first is not None:
        offset = max(max(abs(a[0] - b[0]), abs(a[1] - b[1]))
                     for a, b in zip(centroids(first), centroids(second)))
        devices = [device_name(first), device_name(second)]
    else:
        gates = sorted({gate.net for unit in units for gate in unit.gates if not gate.net.startswith("$")})
        lowest = min(units, key=lambda unit: (unit.box.bottom, unit.box.left))
        devices = [f"chain {'-'.join(gates) or 'unlabelled'} at {point(lowest.box)}"]
    if offset is not None and offset > CENTROID_LIMIT:
        result.fail(name, origin, f"off-centroid: {device_name(first)} and {device_name(second)} "
                                  f"centroids {offset:.4f} um apart, limit {CENTROID_LIMIT:.5f} um")

    dummies = set()
    sides = []
    for unit in units:
        for direction in ("left", "right", "below", "above"):
            found = shield(result, name, unit, direction, islands, units)
            if found is not None and found.dummy:
                dummies.add(id(found))
                if direction in ("left", "right"):
                    sides.append(found)
    for side in sides:
        for direction in ("below", "above"):
            found = shield(result, name, side, direction, islands, units)
            if found is not None and found.dummy:
                dummies.add(id(found))
    result.quads.append(Quad(name, origin, devices, offset, len(dummies)))


def is_chain(units):
    """True when the units join end to end into one path of series devices."""
    ends = [(unit.nets[0], unit.nets[-1]) for unit in units]
    counts = {}
    for left, right in ends:
        if left == right:
            return False
        for net in (left, right):
            counts[net] = counts.get(net, 0) + 1
    if sorted(counts.values()) != [1, 1] + [2] * (len(units) - 1):
        return False
    joined = {ends[0][0], ends[0][1]}
    remaining = ends[1:]
    while remaining:
        linked = [pair for pair in remaining if set(pair) & joined]
        if not linked:
            return False
        for pair in linked:
            joined.update(pair)
            remaining.remove(pair)
    return True


def shield(result, name, island, direction, islands, units):
    """The dummy or unit beside island in direction; records a fault when there is none."""
    found, gap = neighbour(island, direction, islands)
    where = point(island.box)
    label = "dummy" if island.dummy else "unit"
    if found is None or gap > DUMMY_REACH:
        result.fail(name, where, f"dummy missing {direction} the {label} {device_name([island])}")
        return None
    if found in units:
        return found
    if not found.dummy:
        result.fail(name, where, f"dummy missing {direction} the {label} {device_name([island])}, "
                                 f"the nearest device {device_name([found])} is not a dummy")
        return None
    if not covers(found, island, direction):
        result.fail(name, where, f"the dummy {direction} the {label} {device_name([island])} "
                                 f"does not cover its edge")
    return found


def localised(island, local):
    """The island's nets, those of its own numbered in the order they appear."""
    own = [net for index, net in enumerate(island.nets)
           if net in local[island_key(island)] and net not in island.nets[:index]]
    return tuple(f"local{own.index(net)}" if net in own else net for net in island.nets)


def island_key(island):
    return (island.box.left, island.box.bottom, island.box.right, island.box.top)


def local_nets(islands):
    """Nets of each island that no other island's gates or columns touch."""
    owners = {}
    for island in islands:
        if not island.gates:
            continue
        for net in set(island.nets):
            owners.setdefault(net, set()).add(island_key(island))
    return {island_key(island): {net for net in set(island.nets) if owners[net] == {island_key(island)}}
            for island in islands if island.gates}


@dataclass
class Mirror:
    cell: str
    origin: tuple
    rows: list
    dummies: int


def unit_rows(units):
    """Units sorted into rows by height, bottom to top, each left to right."""
    rows = []
    for unit in sorted(units, key=lambda unit: unit.box.center().y):
        last = rows[-1][-1].box if rows else None
        if last is not None and abs(unit.box.center().y - last.center().y) < last.height() / 2:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda unit: unit.box.left) for row in rows]


def branch_label(units, cascodes):
    """A branch is named by its mid net, or by the output of its cascode where the mid net has no label."""
    for unit in units:
        above = cascodes.get(id(unit))
        if above is None:
            continue
        mid = sorted({unit.nets[0], unit.nets[-1]} & {above.nets[0], above.nets[-1]})[0]
        out = above.nets[-1] if above.nets[0] == mid else above.nets[0]
        for net in (mid, out):
            if not net.startswith("$"):
                return net
    return units[0].nets[0]


def check_mirror(result, name, origin, members, islands, local):
    units = [island for island in members if not island.dummy]
    if not units:
        result.fail(name, origin, "no active units in the mirror")
        return
    rows = unit_rows(units)

    # a dummy at each end of every row, none between its units
    dummies = set()
    for row in rows:
        for unit, direction in ((row[0], "left"), (row[-1], "right")):
            found = shield(result, name, unit, direction, islands, units)
            if found is not None and found.dummy:
                dummies.add(id(found))
        box = row[0].box
        for island in islands:
            near = island.box
            if (island.dummy and box.left < near.left < row[-1].box.right
                    and near.bottom < box.top and near.top > box.bottom):
                result.fail(name, point(near), f"dummy between the units of the row at {point(box)} um")

    # the even rows are mirror rows, each under its cascode row
    lower = rows[::2]
    cascodes = {}
    for index, row in enumerate(lower):
        upper = rows[2 * index + 1] if 2 * index + 1 < len(rows) else []
        for unit in row:
            ends = {unit.nets[0], unit.nets[-1]}
            above = [other for other in upper if other.box.left < unit.box.right and other.box.right > unit.box.left
                     and ends & {other.nets[0], other.nets[-1]}]
            if above:
                cascodes[id(unit)] = above[0]
            else:
                result.fail(name, point(unit.box), f"cascode missing above the unit {device_name([unit])}")

    # branches by the output of the cascode above, since each unit may have a mid net of its own
    def branch_key(unit):
        above = cascodes.get(id(unit))
        ends = {unit.nets[0], unit.nets[-1]}
        outs = [net for net in (above.nets[0], above.nets[-1]) if net not in ends] if above else []
        return ("out", outs[0]) if outs else localised(unit, local)

    # branches of equal size, centroids within one unit pitch
    branches = {}
    for row in lower:
        for unit in row:
            if id(unit) in cascodes:
                branches.setdefault(branch_key(unit), []).append(unit)
    labels = {key: branch_label(group, cascodes) for key, group in branches.items()}
    steps_x = [b.box.center().x - a.box.center().x for row in lower for a, b in zip(row, row[1:])]
    heights = [row[0].box.center().y for row in lower]
    steps_y = [b - a for a, b in zip(heights, heights[1:])]
    pitch = (um(min(steps_x, default=0)), um(min(steps_y, default=0)))
    centres = {key: (um(sum(unit.box.center().x for unit in group) / len(group)),
                     um(sum(unit.box.center().y for unit in group) / len(group)))
               for key, group in branches.items()}
    # with a cascode missing the branches cannot be told apart, so only that fault stands
    complete = all(id(unit) in cascodes for row in lower for unit in row)
    keys = list(branches) if complete else []
    for index, first in enumerate(keys):
        for second in keys[index + 1:]:
            if len(branches[first]) != len(branches[second]):
                continue
            offset = [abs(a - b) for a, b in zip(centres[first], centres[second])]
            if any(apart > step + CENTROID_LIMIT for apart, step in zip(offset, pitch)):
                rows_pitch = f" or the {pitch[1]:.3f} um row pitch" if len(lower) > 1 else ""
                result.fail(name, origin, f"off-centroid: {labels[first]} and {labels[second]} centroids "
                                          f"{offset[0]:.4f} um apart in x and {offset[1]:.4f} um in y, beyond "
                                          f"the {pitch[0]:.3f} um unit pitch{rows_pitch}")

    order = [" ".join(labels.get(branch_key(unit), "?") for unit in row) for row in lower]
    result.mirrors.append(Mirror(name, origin, order, len(dummies)))


def check_rings(result, extraction, islands):
    rings, gates = [], []
    for island in islands:
        if island.gates:
            gates.extend(island.gates)
            continue
        kind, net = extraction.tap(island)
        holes = [db.Polygon(list(island.polygon.each_point_hole(index))) for index in range(island.polygon.holes())]
        ring = Ring(kind, net, island.box, bool(holes), holes)
        rings.append(ring)

    cell = result.cell
    loose = {}
    for gate in gates:
        centre = gate.box.center()
        around = [(hole.area(), ring) for ring in rings for hole in ring.holes if hole.inside(centre)]
        if not around:
            loose.setdefault(gate.kind, []).append(gate)
            continue
        ring = min(around, key=lambda pair: pair[0])[1]
        ring.gates[gate.kind] = ring.gates.get(gate.kind, 0) + 1

    for ring in rings:
        for kind in ring.gates:
            wanted = TAP_FOR[kind]
            if ring.kind != wanted:
                result.fail(cell, point(ring.box), f"wrong tap: {ring.gates[kind]} {kind} gates inside a "
                                                   f"{ring.kind} ring, {wanted} on {SUPPLY[wanted]} expected")
        if ring.gates and ring.kind in SUPPLY and ring.net != SUPPLY[ring.kind]:
            result.fail(cell, point(ring.box), f"wrong net: the {ring.kind} ring is on {ring.net}, "
                                               f"{SUPPLY[ring.kind]} expected")
    for kind, stray in loose.items():
        first = stray[0].box
        open_rings = [ring for ring in rings if not ring.closed and ring.box.contains(first.center())]
        if open_rings:
            reason = (f"ring open: the {open_rings[0].kind} around {len(stray)} {kind} gates at "
                      f"{point(open_rings[0].box)} um has no hole")
        else:
            reason = f"no ring: {len(stray)} {kind} gates inside no guard ring"
        result.fail(cell, point(first), reason)
    result.rings = [ring for ring in rings if ring.closed]


def check_wide_space(result, layout, top):
    """Space beside lines wider than each rule's width over a run longer than its length."""
    for name, rule in WIDE_RULES:
        label = rule.replace("_", ".")
        space, width, run = (tech.rule(key) for key in (rule, f"{rule}_w", f"{rule}_cr"))
        metal = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()
        half = draw.dbu(width / 2)
        wide = metal.sized(-half).sized(half)
        # shielded, as the kit's deck runs it, two 0.4 um Metal1 bars 0.2 um apart pass
        pairs = metal.separation_check(wide, draw.dbu(space), False, db.Metrics.Euclidian, None, draw.dbu(run) + 1,
                                       None, False)
        found = {}
        for pair in pairs.each():
            found.setdefault((pair.bbox().left, pair.bbox().bottom, pair.bbox().right, pair.bbox().top), pair)
        for key in sorted(found):
            result.fail(top.name, point(found[key].bbox()),
                        f"{label}: {name} {um(found[key].distance()):.3f} um beside a line wider than {width} um "
                        f"over more than {run} um, {space} um required")
        result.spaced.append((label, name))


def check(path):
    """Quads, mirrors, dummies, guard rings and the space beside wide lines of the one top cell at path."""
    layout, top = read(path)
    extraction = Extraction(layout, top)
    islands = extraction.islands()
    result = Result(top.name)
    local = local_nets(islands)
    grouped = set()
    for instance, members in groups(layout, top, islands):
        name = instance.cell.name
        # a mirror is checked even without dummies, which it must then report missing
        mirror = name.endswith("_mirror")
        if not mirror and not any(island.dummy for island in members):
            continue
        grouped.update(id(island) for island in members)
        origin = (round(instance.dcplx_trans.disp.x, 3), round(instance.dcplx_trans.disp.y, 3))
        checker = check_mirror if mirror else check_quad
        checker(result, name, origin, members, [i for i in islands if i.gates], local)

    # a quad drawn flat in the top cell would otherwise go unchecked
    stray = [island for island in islands if island.gates and island.dummy and id(island) not in grouped]
    if stray:
        result.fail(top.name, point(stray[0].box), f"{len(stray)} dummies outside any quad cell")
    check_rings(result, extraction, islands)
    check_wide_space(result, layout, top)

    # a layout without transistors or rings would otherwise pass with nothing read
    if not any(island.gates for island in islands) and not result.rings:
        raise LayoutCheckError(f"{path}: nothing to check, {top.name} holds no transistor and no closed guard ring")
    return result


def report(result):
    """What was found in the cell, ending in pass when nothing failed."""
    lines = []
    for quad in result.quads:
        centroid = "no centroid" if quad.offset is None else f"centroid offset {quad.offset:.4f} um"
        lines.append(f"{result.cell}: quad {quad.cell} at {quad.origin} um, devices {' and '.join(quad.devices)}, "
                     f"{centroid}, {quad.dummies} dummies")
    for mirror in result.mirrors:
        lines.append(f"{result.cell}: mirror {mirror.cell} at {mirror.origin} um, rows {' / '.join(mirror.rows)}, "
                     f"{mirror.dummies} dummies")
    for ring in result.rings:
        counted = ", ".join(f"{count} {kind}" for kind, count in sorted(ring.gates.items())) or "no"
        lines.append(f"{result.cell}: ring {ring.kind} on {ring.net} at {point(ring.box)} um "
                     f"around {counted} gates")
    if result.spaced:
        metals = {}
        for label, metal in result.spaced:
            metals.setdefault(label, []).append(metal)
        checked = "; ".join(f"{label} on {', '.join(names)}" for label, names in metals.items())
        lines.append(f"{result.cell}: space beside wide lines, {checked}")
    worst = result.worst
    if worst is not None:
        lines.append(f"{result.cell}: worst centroid offset {worst.offset:.4f} um in {worst.cell}")
    if not result.faults:
        lines.append(f"{result.cell}: pass")
    return lines


def complaints(result):
    """One line per fault and their count, none when the cell passed."""
    if not result.faults:
        return []
    lines = [f"{result.cell}: FAIL {fault.cell} at {fault.where} um: {fault.reason}" for fault in result.faults]
    return lines + [f"{result.cell}: {len(result.faults)} faults"]


def main(argv=None):
    parser = cli.Parser(prog="python3 -m pleqo.checks.layout",
                        description="centroids, dummies, guard rings and space beside wide lines of built layouts")
    parser.add_argument("layouts", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)

    # flush each stream as it is written, so that the two stay in order where they are joined
    failed = 0
    for path in args.layouts:
        try:
            result = check(path)
        except (LayoutCheckError, tech.KitError) as error:
            print(f"{parser.prog}: {cli.reason(error)}", file=sys.stderr, flush=True)
            failed += 1
            continue
        found = report(result)
        if found:
            print("\n".join(found), flush=True)
        if result.faults:
            print("\n".join(complaints(result)), file=sys.stderr, flush=True)
            failed += 1
    if failed and len(args.layouts) > 1:
        print(f"{parser.prog}: {failed} of {len(args.layouts)} layouts failed", file=sys.stderr, flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "python3 -m pleqo.checks.layout"))
