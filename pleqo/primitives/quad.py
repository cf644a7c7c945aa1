from dataclasses import dataclass, field

from .. import draw
from ..circuit import Circuit
from .stack import Stack, col_via, draw_stack, gate_via, track

FRAME = 0.3
GAP = 0.35
FRAME_GAP = 0.5
ROW_GAP = 0.6
DUMMY_WIDTH = 0.4
BAR = 0.4
CHANNEL = 2.0
TRACK_PITCH = 0.45


@dataclass
class Unit:
    """One matched device of a quad: gate and column nets of one unit, left to right."""

    name: str
    gates: list
    cols: list


@dataclass
class QuadSpec:
    name: str
    kind: str
    width: float
    lengths: list
    a: Unit
    b: Unit
    tie: str = "vss"
    body: str = "sub"
    ports: list = field(default_factory=list)
    # nets of the upper row's copies where they differ from the lower row's, for a chain in series
    a2: Unit = None
    b2: Unit = None

    def __post_init__(self):
        for lower, upper in ((self.a, self.a2), (self.b, self.b2)):
            if upper is not None and (upper.name != lower.name or len(upper.gates) != len(lower.gates)):
                raise ValueError(f"{self.name}: the upper copy of {lower.name} must keep its name and gate count")

    def copy(self, unit, index):
        """The unit drawn as copy index (1 lower row, 2 upper row)."""
        upper = self.a2 if unit is self.a else self.b2
        return upper if index == 2 and upper is not None else unit


@dataclass
class Quad:
    spec: QuadSpec
    cell: object
    circuit: Circuit
    width: float
    height: float
    tracks: list
    centroids: dict
    units: list


def _rename(unit, index, ports):
    def net(name):
        return name if name in ports else f"{unit.name}{index}_{name}"

    return [net(n) for n in unit.gates], [net(n) for n in unit.cols]


def _grid(spec):
    """x of the frames, dummies and units and y of the rows, without drawing anything."""
    span = Stack("probe", spec.kind, spec.width, spec.lengths, spec.a.gates, spec.a.cols, spec.body).span
    side_span = {"left": spec.lengths[0] + 0.68, "right": spec.lengths[-1] + 0.68}
    grid = {"frame_left": 0.0}
    grid["dummy_left"] = grid["frame_left"] + FRAME + FRAME_GAP
    grid["unit0"] = grid["dummy_left"] + side_span["left"] + GAP
    grid["unit1"] = grid["unit0"] + span + GAP
    grid["dummy_right"] = grid["unit1"] + span + GAP
    grid["frame_right"] = grid["dummy_right"] + side_span["right"] + FRAME_GAP
    grid["width"] = grid["frame_right"] + FRAME

    grid["dummy_bottom"] = BAR + 0.15
    grid["row1"] = grid["dummy_bottom"] + CHANNEL
    grid["row2"] = grid["row1"] + spec.width + ROW_GAP
    grid["dummy_top"] = grid["row2"] + spec.width + CHANNEL - DUMMY_WIDTH
    grid["height"] = grid["dummy_top"] + DUMMY_WIDTH + 0.15 + BAR
    return grid


def size(spec):
    """(width, height) of the quad that build draws for spec, in um."""
    grid = _grid(spec)
    return grid["width"], grid["height"]


def build(layout, spec):
    """Common-centroid quad A B / B A with a ring of dummy units; returns the cell, circuit and centroids."""
    cell = layout.create_cell(spec.name)
    ports = set(spec.ports) | {spec.tie, spec.body}
    grid = _grid(spec)
    left_len, right_len = spec.lengths[0], spec.lengths[-1]
    x_frame_left, x_dummy_left, x_unit0, x_unit1, x_dummy_right, x_frame_right, width = (
        grid[key] for key in ("frame_left", "dummy_left", "unit0", "unit1", "dummy_right", "frame_right", "width"))
    y_dummy_bottom, y_row1, y_row2, y_dummy_top, height = (
        grid[key] for key in ("dummy_bottom", "row1", "row2", "dummy_top", "height"))

    circuit = Circuit(spec.name, sorted(ports))
    tie, body = spec.tie, spec.body
    dummies = 0

    def dummy_stack(lengths, width):
        nonlocal dummies
        dummies += 1
        stack = Stack(f"dummy{dummies}", spec.kind, width, lengths, [tie] * len(lengths),
                      [tie] * (len(lengths) + 1), body, dummy=True)
        circuit.include(stack.circuit(), f"dum{dummies}", {tie: tie, body: body})
        return stack

    # dummy rows below and above, aligned with the units
    positions = [(x_dummy_left, [left_len]), (x_unit0, spec.lengths), (x_unit1, spec.lengths),
                 (x_dummy_right, [right_len])]
    for y, side in ((y_dummy_bottom, -1), (y_dummy_top, 1)):
        for x, lengths in positions:
            draw_stack(cell, dummy_stack(lengths, DUMMY_WIDTH), x, y, side)
        yc = y - 0.35 if side < 0 else y + DUMMY_WIDTH + 0.35
        draw.box(cell, "Metal1", x_frame_left, yc - BAR / 2, width, yc + BAR / 2)

    # frame joining both bars
    bar_low = y_dummy_bottom - 0.35 - BAR / 2
    bar_high = y_dummy_top + DUMMY_WIDTH + 0.35 + BAR / 2
    for x in (x_frame_left, x_frame_right):
        draw.box(cell, "Metal1", x, bar_low, x + FRAME, bar_high)

    units = []
    tracks = []
    rows = ((y_row1, -1, (spec.a, 1), (spec.b, 1)), (y_row2, 1, (spec.b, 2), (spec.a, 2)))
    for y, side, first, second in rows:
        # side dummies, tied to the frame
        for x, length, frame_x in ((x_dummy_left, left_len, x_frame_left + FRAME),
                                   (x_dummy_right, right_len, x_frame_right)):
            stack = dummy_stack([length], spec.width)
            placed = draw_stack(cell, stack, x, y, side)
            outer = placed.col_x(0) if frame_x < x else placed.col_x(1)
            draw.hwire(cell, "Metal1", min(outer, frame_x), max(outer, frame_x), y + spec.width / 2, 0.3)

        row_nets = []
        gate_nets = []
        placed_units = []
        for (unit, index), x in ((first, x_unit0), (second, x_unit1)):
            unit = spec.copy(unit, index)
            gates, cols = _rename(unit, index, ports)
            stack = Stack(f"{unit.name}{index}", spec.kind, spec.width, spec.lengths, gates, cols, body)
            circuit.include(stack.circuit(), f"{unit.name}{index}", {n: n for n in stack.circuit().ports})
            placed = draw_stack(cell, stack, x, y, side)
            placed_units.append((unit, placed))
            units.append((unit.name, index, placed))
            for net in cols:
                if net in ports and net not in row_nets:
                    row_nets.append(net)
            for i, net in enumerate(gates):
                if net in ports and net not in cols[i:i + 2] and net not in gate_nets:
                    gate_nets.append(net)

        # column nets on tracks across the row, gate nets on tracks in the channel
        if len(row_nets) * TRACK_PITCH > spec.width + 0.05:
            raise ValueError(f"{spec.name}: {len(row_nets)} column nets do not fit a {spec.width} um row")
        row_y = {net: y + spec.width / 2 + (k - (len(row_nets) - 1) / 2) * TRACK_PITCH
                 for k, net in enumerate(row_nets)}
        edge = y + spec.width if side > 0 else y
        gate_y = {net: edge + side * (0.35 + TRACK_PITCH * (k + 1)) for k, net in enumerate(gate_nets)}
        for unit, placed in placed_units:
            for i, net in enumerate(placed.stack.cols):
                if net in row_y:
                    col_via(cell, placed.col_x(i), row_y[net])
            for i, net in enumerate(placed.stack.gates):
                if net in gate_y:
                    gx, gy = placed.contacts[i]
                    gate_via(cell, gx, gy, gate_y[net])
        for net, ty in list(row_y.items()) + list(gate_y.items()):
            track(cell, ty, x_frame_left, width)
            tracks.append((net, ty, x_frame_left, width))

        # columns on the tie net reach the frame through their track
        if tie in row_y:
            for x in (x_frame_left + FRAME / 2, x_frame_right + FRAME / 2):
                draw.square(cell, "Via1", x, row_y[tie], draw.VIA_SIZE)

    return Quad(spec, cell, circuit, width, height, tracks, centroids(units), units)


def join(cell, below, above, x, y_below, y_above):
    """Metal1 across the gap between the bars of two quads placed at x, one above the other."""
    # two bars wider than 0.3 um need 0.22 um between them over more than 1 um (M1.e)
    if below.spec.tie != above.spec.tie:
        raise ValueError(f"{below.spec.name} and {above.spec.name} tie their dummies to different nets")
    if y_above < y_below + below.height:
        raise ValueError(f"{above.spec.name} overlaps {below.spec.name}")
    draw.box(cell, "Metal1", x, y_below + below.height - BAR, x + min(below.width, above.width), y_above + BAR)


def centroids(units):
    """Centroid of each device, keyed by (unit name, gate index), from the placed units."""
    points = {}
    for name, _, placed in units:
        for index, point in enumerate(placed.gate_centres()):
            points.setdefault((name, index), []).append(point)
    return {key: (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
            for key, pts in points.items()}


def centroid_error(quad):
    """Largest offset in x or y, over the gate positions, between the centroids of A and B."""
    found = centroids(quad.units)
    worst = 0.0
    for (name, index), (x, y) in found.items():
        if name != quad.spec.a.name:
            continue
        bx, by = found[(quad.spec.b.name, index)]
        worst = max(worst, abs(x - bx), abs(y - by))
    return worst
