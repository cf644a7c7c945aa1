from dataclasses import dataclass
from fractions import Fraction

from .. import draw, tech
from ..circuit import Circuit
from . import guard
from .quad import FRAME, FRAME_GAP, GAP, ROW_GAP, TRACK_PITCH
from .stack import CONTACT_GAP, Stack, col_via, draw_stack, gate_via, track

TAPS = {"nmos": ("ptap1", "sub"), "pmos": ("ntap1", "nw")}
ORDERS = ("interdigitated", "centroid")

# Activ edge to the gate track in its channel
CHANNEL = CONTACT_GAP + TRACK_PITCH
# The gate tracks of neighbouring row pairs are 0.6 um apart, because their Via1 pads can sit
# one above the other and 0.45 um would leave them closer than M1.b.
PAIR_GAP = 2 * CHANNEL + 0.6
# outer rows' Activ to the inner box
MARGIN = 1.2
TRUNK_PITCH = 0.6
TRUNK_EDGE = 0.4
TRUNK_CLEAR = 0.4
# Metal3 past the last Via2 of a trunk
END = 0.2
# Metal2 of a row track past its last via
TRACK_END = 0.3
PIN = 0.6
# a spread row's outer tracks to its Activ edges, twice
SPREAD_INSET = 0.9


@dataclass
class Branch:
    """One device of the mirror: units strips in parallel, each a mirror unit under a cascode unit.

    Without a mid net of its own, each unit's mirror and cascode meet at a node of their own
    (name_x0, name_x1, ...), which a Metal1 jumper joins across the row gap. cascodes strips side
    by side make each cascode unit stronger than one, and need a mid net of the branch's own.
    """

    name: str
    units: int
    out: str
    mid: str = None
    cascodes: int = 1

    def __post_init__(self):
        if not self.name:
            raise ValueError("a branch needs a name")
        if not isinstance(self.units, int) or self.units < 1:
            raise ValueError(f"branch {self.name}: units must be a whole number from 1, not {self.units!r}")
        if self.mid is None:
            self.mid = f"{self.name}_x"
        if self.out == self.mid:
            raise ValueError(f"branch {self.name}: out and mid are both {self.out}, which shorts the cascode")
        if not isinstance(self.cascodes, int) or self.cascodes < 1:
            raise ValueError(f"branch {self.name}: cascodes must be a whole number from 1, not {self.cascodes!r}")
        if self.cascodes > 1 and self.internal:
            raise ValueError(f"branch {self.name}: {self.cascodes} cascode strips reach their mid net on a track, "
                             f"so the branch needs a mid net of its own")

    @property
    def internal(self):
        return self.mid == f"{self.name}_x"


@dataclass
class MirrorSpec:
    name: str
    kind: str
    width: float
    lengths: list
    cascode_lengths: list
    branches: list
    gate: str
    cascode: str
    source: str
    order: str = "interdigitated"
    rows: int = 1
    body: str = None
    ring: bool = True
    pins: str = "top"
    # row tracks spread across the unit width instead of TRACK_PITCH apart
    spread: bool = False

    def __post_init__(self):
        if not self.name.endswith("_mirror"):
            raise ValueError(f"mirror {self.name}: the name must end in _mirror, which the layout check reads")
        if self.kind not in TAPS:
            raise ValueError(f"mirror {self.name}: kind must be nmos or pmos, not {self.kind!r}")
        if self.width <= 0:
            raise ValueError(f"mirror {self.name}: width {self.width} um is not positive")
        for key in ("lengths", "cascode_lengths"):
            lengths = getattr(self, key)
            if not lengths or min(lengths) <= 0:
                raise ValueError(f"mirror {self.name}: {key} {lengths} must hold positive lengths")
        if not self.branches:
            raise ValueError(f"mirror {self.name}: no branches")
        names = [branch.name for branch in self.branches]
        for name in names:
            if names.count(name) > 1:
                raise ValueError(f"mirror {self.name}: branch {name} appears twice")
        for branch in self.branches:
            if self.source in (branch.out, branch.mid):
                raise ValueError(f"mirror {self.name}: branch {branch.name} reaches the source net {self.source}")
        if self.order not in ORDERS:
            raise ValueError(f"mirror {self.name}: order must be interdigitated or centroid, not {self.order!r}")
        if not isinstance(self.rows, int) or self.rows < 1:
            raise ValueError(f"mirror {self.name}: rows must be a whole number from 1, not {self.rows!r}")
        if self.pins not in ("top", "bottom"):
            raise ValueError(f"mirror {self.name}: pins must be top or bottom, not {self.pins!r}")
        if self.body is None:
            self.body = TAPS[self.kind][1]
        order(self)


@dataclass
class Mirror:
    """A built mirror. units holds (branch name, row, placed stack) for every active unit, where
    row 2k is the mirror row of pair k and 2k + 1 its cascode row, counted from the bottom. pins
    maps each port to its Metal3 pin box (x1, y1, x2, y2)."""

    spec: MirrorSpec
    cell: object
    circuit: Circuit
    width: float
    height: float
    rows: list
    units: list
    pins: dict


def _spread(counts):
    """Branch names with the k-th unit of each at k / units of the way along; ties go by branch order."""
    total = sum(counts.values())
    slots = sorted((Fraction(k * total, units), rank, name)
                   for rank, (name, units) in enumerate(counts.items()) for k in range(units))
    return [name for _, _, name in slots]


def order(spec):
    """Branch names of the active units, one list per row pair, bottom to top and left to right."""
    counts = {branch.name: branch.units for branch in spec.branches}
    if spec.order == "interdigitated":
        sequence = _spread(counts)
    else:
        odd = [name for name, units in counts.items() if units % 2]
        if len(odd) > 1:
            raise ValueError(f"mirror {spec.name}: a centroid order takes one branch with an odd unit count "
                             f"at most, not {', '.join(odd)}")
        half = _spread({name: units // 2 for name, units in counts.items() if units > 1})
        sequence = half + odd + half[::-1]

    if len(sequence) % spec.rows:
        raise ValueError(f"mirror {spec.name}: {len(sequence)} units do not fill {spec.rows} rows evenly")
    length = len(sequence) // spec.rows
    return [sequence[row * length:(row + 1) * length] for row in range(spec.rows)]


def _span(spec, lengths):
    return Stack("probe", spec.kind, spec.width, lengths, [spec.gate] * len(lengths),
                 [spec.source] * (len(lengths) + 1), spec.body).span


def _trunk_nets(spec):
    """Nets in the order of their trunks, left to right. An internal mid net has none, because a
    Metal1 jumper joins its two units across the row gap."""
    nets = []
    mids = [branch.mid for branch in spec.branches if not branch.internal]
    for net in [spec.gate, spec.source] + mids + [spec.cascode] + [branch.out for branch in spec.branches]:
        if net not in nets:
            nets.append(net)
    return nets


def _ports(spec):
    nets = set(_trunk_nets(spec))
    # the ring ties the body to the source, so that the body is a well and no port
    if not spec.ring:
        nets.add(spec.body)
    return sorted(nets)


def _plan(spec):
    """x of the trunks, frames and units and y of the rows, without drawing anything."""
    spans = (_span(spec, spec.lengths), _span(spec, spec.cascode_lengths))
    mids = {branch.mid for branch in spec.branches if not branch.internal}
    for row, nets in (("mirror", mids | {spec.source}), ("cascode", mids | {b.out for b in spec.branches})):
        if len(nets) * TRACK_PITCH > spec.width + 0.05:
            raise ValueError(f"mirror {spec.name}: {len(nets)} column nets do not fit a {spec.width} um "
                             f"{row} row")

    base = 0.0
    if spec.ring:
        base = guard.WIDTH[TAPS[spec.kind][0]]
        if spec.kind == "pmos":
            base += tech.rule("NW_e")
    nets = _trunk_nets(spec)
    half = (len(nets) + 1) // 2
    trunks = {net: base + TRUNK_EDGE + index * TRUNK_PITCH for index, net in enumerate(nets[:half])}
    frame_left = max(trunks.values()) + TRUNK_CLEAR
    pitch = max(spans) + GAP
    for branch in spec.branches:
        if branch.cascodes * (spans[1] + GAP) - GAP > max(spans):
            raise ValueError(f"mirror {spec.name}: {branch.cascodes} cascode strips of branch {branch.name} do not "
                             f"fit above one mirror unit")
    first = frame_left + FRAME + FRAME_GAP + max(spans) + GAP
    units = [first + index * pitch for index in range(len(order(spec)[0]))]
    frame_right = units[-1] + 2 * max(spans) + GAP + FRAME_GAP
    right = frame_right + FRAME + TRUNK_CLEAR
    trunks.update({net: right + index * TRUNK_PITCH for index, net in enumerate(nets[half:])})
    inner_right = max(trunks.values()) + TRUNK_EDGE

    rows = []
    for pair in range(spec.rows):
        y = base + MARGIN + pair * (2 * spec.width + ROW_GAP + PAIR_GAP)
        rows += [y, y + spec.width + ROW_GAP]
    inner_top = rows[-1] + spec.width + MARGIN
    if spec.ring:
        # whole grid steps, so that the ring's pieces get whole contact pitches
        _, _, inner_right, inner_top = guard.fit((base, base, inner_right, inner_top), TAPS[spec.kind][0])
    return dict(units=units, rows=rows, trunks=trunks, frames=(frame_left, frame_right),
                tracks=(base + TRUNK_EDGE - 0.3, inner_right - TRUNK_EDGE + 0.3),
                inner=(base, base, inner_right, inner_top),
                width=round(inner_right + base, 6), height=round(inner_top + base, 6))


def size(spec):
    """(width, height) of the mirror that build draws for spec, in um."""
    plan = _plan(spec)
    return plan["width"], plan["height"]


def _row(cell, circuit, spec, plan, y, side, lengths, gate, slots, dummies, local=()):
    """One row of units (name, branch, columns, strips) with a dummy at each end, added to dummies;
    returns the placed strips, the first strip of each unit and the row's tracks."""
    count = len(lengths)
    span = _span(spec, lengths)
    xs = plan["units"]
    frame_left, frame_right = plan["frames"]
    source, body = spec.source, spec.body

    # end dummies, tied to the frames, the right one past every strip of the last unit
    last = slots[-1][3] * (span + GAP)
    for x, frame in ((xs[0] - GAP - span, frame_left + FRAME), (xs[-1] + last, frame_right)):
        name = f"dum{len(dummies) + 1}"
        stack = Stack(name, spec.kind, spec.width, lengths, [source] * count, [source] * (count + 1), body,
                      dummy=True)
        circuit.include(stack.circuit(), name, {source: source, body: body})
        placed = draw_stack(cell, stack, x, y, side)
        dummies.append(placed)
        outer = placed.col_x(0) if frame < x else placed.col_x(count)
        draw.hwire(cell, "Metal1", min(outer, frame), max(outer, frame), y + spec.width / 2, 0.3)

    units, firsts = [], []
    for x, (name, branch, cols, strips) in zip(xs, slots):
        for strip in range(strips):
            label = name if strip == 0 else f"{name}p{strip}"
            stack = Stack(label, spec.kind, spec.width, lengths, [gate] * count, cols, body)
            circuit.include(stack.circuit(), label, {net: net for net in stack.circuit().ports})
            units.append((branch, draw_stack(cell, stack, x + strip * (span + GAP), y, side)))
        firsts.append(units[-strips][1])

    # end columns on tracks across the row, the gate on a track in the channel
    nets = []
    for _, placed in units:
        for net in (placed.stack.cols[0], placed.stack.cols[-1]):
            if net not in nets and net not in local:
                nets.append(net)
    centre = y + spec.width / 2
    pitch = TRACK_PITCH
    if spec.spread and len(nets) > 1:
        pitch = max(pitch, (spec.width - SPREAD_INSET) / (len(nets) - 1))
    heights = {net: centre + (index - (len(nets) - 1) / 2) * pitch for index, net in enumerate(nets)}
    gate_y = (y + spec.width if side > 0 else y) + side * CHANNEL
    for _, placed in units:
        for index in (0, count):
            if placed.stack.cols[index] in heights:
                col_via(cell, placed.col_x(index), heights[placed.stack.cols[index]])
        for gx, gy in placed.contacts.values():
            gate_via(cell, gx, gy, gate_y)
    # each track from its first point to its last, its trunk included, so that it picks up no more
    # coupling than it needs
    reach = {net: [] for net in heights}
    reach[gate] = []
    for _, placed in units:
        for index in (0, count):
            if placed.stack.cols[index] in heights:
                reach[placed.stack.cols[index]].append(placed.col_x(index))
        reach[gate] += [gx for gx, _ in placed.contacts.values()]
    if source in heights:
        reach[source] += [frame + FRAME / 2 for frame in plan["frames"]]
    tracks = list(heights.items()) + [(gate, gate_y)]
    low, high = plan["tracks"]
    for net, ty in tracks:
        xs = reach[net] + ([plan["trunks"][net]] if net in plan["trunks"] else [])
        track(cell, ty, max(low, min(xs) - TRACK_END), min(high, max(xs) + TRACK_END))
    if source in heights:
        for frame in plan["frames"]:
            draw.square(cell, "Via1", frame + FRAME / 2, heights[source], draw.VIA_SIZE)
    return units, firsts, tracks


def build(layout, spec):
    """Rows of mirror units under their cascode units, end dummies, trunks and the guard ring."""
    plan = _plan(spec)
    rows = order(spec)
    cell = layout.create_cell(spec.name)
    circuit = Circuit(spec.name, _ports(spec))
    branches = {branch.name: branch for branch in spec.branches}
    taken = {name: 0 for name in branches}
    units, tracks, dummies = [], [], []

    for pair, names in enumerate(rows):
        mirror_slots, cascode_slots = [], []
        for name in names:
            branch, index = branches[name], taken[name]
            taken[name] += 1
            lower, upper = f"{name}_m{index}", f"{name}_c{index}"
            # an internal mid net is one node for each unit and the cascode unit above it
            mid = f"{branch.mid}{index}" if branch.internal else branch.mid
            mirror_slots.append((lower, name, [mid] + [f"{lower}_{k}" for k in range(1, len(spec.lengths))]
                                 + [spec.source], 1))
            cascode_slots.append((upper, name, [mid] + [f"{upper}_{k}" for k in range(1, len(spec.cascode_lengths))]
                                  + [branch.out], branch.cascodes))
        local = {mid for _, _, (mid, *_), _ in mirror_slots if mid not in _trunk_nets(spec)}
        pairs = []
        for row, side, lengths, gate, slots in ((2 * pair, -1, spec.lengths, spec.gate, mirror_slots),
                                               (2 * pair + 1, 1, spec.cascode_lengths, spec.cascode, cascode_slots)):
            placed, firsts, found = _row(cell, circuit, spec, plan, plan["rows"][row], side, lengths, gate, slots,
                                         dummies, local)
            units += [(name, row, stack) for name, stack in placed]
            pairs.append(firsts)
            tracks += found

        # mid columns of each unit and the cascode unit above it, joined across the row gap
        for lower, upper in zip(*pairs):
            x = lower.col_x(0)
            draw.vwire(cell, "Metal1", x, lower.top - 0.1, upper.y + 0.1)

    # frames on the source net, reaching into the ring's Metal1
    _, y1, _, y2 = plan["inner"]
    reach = -FRAME if spec.ring else FRAME
    for x in plan["frames"]:
        draw.box(cell, "Metal1", x, y1 + reach, x + FRAME, y2 - reach)

    # One trunk per net, its pin at the top or bottom edge of the cell. The Via2 cuts have no pads,
    # because draw.via2's 0.32 um pads would come within 0.19 um of the next track (Mn.b is 0.21 um).
    shortest = tech.rule("Mn_d") / draw.WIRE["Metal3"]
    pins = {}
    for net, x in plan["trunks"].items():
        ys = sorted(y for name, y in tracks if name == net)
        bottom, top = ys[0] - END, max(ys[-1] + END, ys[0] - END + shortest)
        if net in circuit.ports and spec.pins == "top":
            top = plan["height"]
        elif net in circuit.ports:
            bottom = 0.0
        draw.vwire(cell, "Metal3", x, bottom, top)
        for y in ys:
            draw.square(cell, "Via2", x, y, draw.VIA_SIZE)
        if net in circuit.ports:
            pins[net] = (x - 0.1, top - PIN, x + 0.1, top) if spec.pins == "top" else (x - 0.1, 0.0, x + 0.1, PIN)
            draw.pin(cell, net, "Metal3", *pins[net])

    if spec.ring:
        kind = TAPS[spec.kind][0]
        ring = guard.build(layout, f"{spec.name}_{kind[:4]}", kind, plan["inner"], spec.source, spec.body)
        draw.place(cell, ring.cell, 0, 0)
        circuit.include(ring.circuit, kind[:4], {spec.source: spec.source, spec.body: spec.body})
    if spec.kind == "pmos":
        draw.box(cell, "NWell", 0, 0, plan["width"], plan["height"])
    return Mirror(spec, cell, circuit, plan["width"], plan["height"], rows, units, pins)
