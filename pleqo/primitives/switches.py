from dataclasses import dataclass

from .. import draw, route, tech
from . import guard, island
from .stack import CONTACT_GAP, gate_via, track

TRACK_STEP = 0.5
TRUNK_PITCH = 0.6
# NWell of the PMOS island to the ptap ring of the NMOS one
WELL_GAP = 1.5
# Metal2 and Metal3 of a via stack, above Mn.d
STACK_PAD = 0.4
# a one-point track reaches M2.d's 0.144 um2
SHORTEST = 0.8


@dataclass
class SwitchRow:
    """A placed row of switches. trunks maps each trunk net to its x, low and high are the row's
    bottom and top edges, and vdd and vss are the via stacks on the two rings, (x, y) each."""

    pmos: object
    nmos: object
    trunks: dict
    width: float
    low: float
    high: float
    vdd: tuple
    vss: tuple


def stack_via(cell, x, y):
    """Via1 and Via2 on a ring's Metal1, up to a Metal3 pad."""
    draw.square(cell, "Via1", x, y, draw.VIA_SIZE)
    draw.square(cell, "Metal2", x, y, STACK_PAD)
    draw.square(cell, "Via2", x, y, draw.VIA_SIZE)
    draw.square(cell, "Metal3", x, y, STACK_PAD)


def _span(xs):
    """Ends of a track through every x, at least SHORTEST long."""
    low, high = min(xs) - route.END, max(xs) + route.END
    short = SHORTEST - (high - low)
    if short > 0:
        low, high = low - short / 2, high + short / 2
    return low, high


def _connections(placed_stacks):
    """Column and gate points of every net in the row, in the parent's coordinates; supply columns
    are left out."""
    columns, gates = {}, {}
    for placed, dx, dy, supply in placed_stacks:
        for index, net in enumerate(placed.stack.cols):
            if net != supply:
                columns.setdefault(net, []).append((placed.col_x(index) + dx, placed.y + dy))
        for index, net in enumerate(placed.stack.gates):
            x, y = placed.contacts[index]
            gates.setdefault(net, []).append((x + dx, y + dy))
    return columns, gates


def build(layout, cell, circuit, name, pmos, nmos, trunk_nets, down=(), up=(), y=0.0,
          prefixes=("switches", "inverters"), order=(), risers=(), gate_order=None):
    """PMOS stacks in an ntap ring on vdd and NMOS stacks in a ptap ring on vss beside it, placed at
    height y in cell and added to circuit. Column nets run on Metal2 tracks below the row and gate
    nets on tracks above it. Each of trunk_nets gets a Metal3 trunk at the row's left, in that order,
    which joins its tracks and runs to the row's bottom edge for the nets in down and to its top
    edge for those in up. Tracks go in alphabetical order outwards from the row, after the nets
    in order (gate_order for the gate tracks, if given), so that a quiet net can be put between a
    sensitive one and an edge; None leaves an empty track. A net in risers that
    is both a column and a gate net is joined by a Metal3 riser at its first column instead of a trunk,
    so that its tracks stay short."""
    column_nets = {net for stack in pmos + nmos for net in stack.cols} - {"vdd", "vss"}
    gate_nets = {net for stack in pmos + nmos for net in stack.gates}
    base = guard.WIDTH["ntap1"]
    left = 0.6 + len(trunk_nets) * TRUNK_PITCH
    def ranked(nets, order):
        """Track order of nets, with the empty tracks (None) of order."""
        return [net for net in order if net is None or net in nets] + sorted(net for net in nets if net not in order)

    gate_order = order if gate_order is None else gate_order
    footroom = 0.6 + len(ranked(column_nets, order)) * TRACK_STEP
    headroom = CONTACT_GAP + 0.3 + len(ranked(gate_nets, gate_order)) * TRACK_STEP
    tall = max(stack.width for stack in pmos + nmos)
    # the NMOS ring is thinner and has no NWell around it, so its row needs more room below
    lift = tech.rule("NW_e") + base - guard.WIDTH["ptap1"]
    nets = sorted(column_nets | gate_nets)
    upper = island.build(layout, f"{name}_{prefixes[0]}", "pmos", pmos, "vdd",
                         [net for net in nets if any(net in stack.cols + stack.gates for stack in pmos)],
                         footroom=footroom, headroom=headroom, left=left)
    lower = island.build(layout, f"{name}_{prefixes[1]}", "nmos", nmos, "vss",
                         [net for net in nets if any(net in stack.cols + stack.gates for stack in nmos)],
                         footroom=footroom + lift, headroom=headroom + tall - max(stack.width for stack in nmos))
    if abs(lower.row_y - upper.row_y) > 1e-6:
        raise ValueError(f"{name}: the rows of the two islands lie at different heights")
    nmos_x = upper.width + WELL_GAP
    draw.place(cell, upper.cell, 0, y)
    draw.place(cell, lower.cell, nmos_x, y)
    circuit.include(upper.circuit, prefixes[0], {net: net for net in upper.circuit.ports})
    circuit.include(lower.circuit, prefixes[1], {net: net for net in lower.circuit.ports})

    # supply columns into the rings
    placed = [(stack, 0.0, y, "vdd") for stack in upper.placed.values()]
    placed += [(stack, nmos_x, y, "vss") for stack in lower.placed.values()]
    for stack, _, _, supply in placed:
        target = upper if supply == "vdd" else lower
        for index, net in enumerate(stack.stack.cols):
            if net == supply:
                island.to_ring(target.cell, target, stack.col_x(index))

    # column nets on tracks below the row, gate nets on tracks above it
    row_y = y + upper.row_y
    columns, gates = _connections(placed)
    below = {net: row_y - 0.6 - index * TRACK_STEP for index, net in enumerate(ranked(columns, order)) if net}
    top = row_y + tall + CONTACT_GAP
    above = {net: top + 0.3 + index * TRACK_STEP for index, net in enumerate(ranked(gates, gate_order)) if net}
    trunks = {net: 0.6 + base + index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}
    rise = {}
    for net in risers:
        if net in trunks or net not in columns or net not in gates:
            raise ValueError(f"{name}: riser net {net} must be a column and a gate net without a trunk")
        rise[net] = min(x for x, _ in columns[net])
    for net, points in columns.items():
        for x, point_y in points:
            draw.vwire(cell, "Metal1", x, below[net], point_y + 0.1)
            draw.square(cell, "Metal1", x, below[net], draw.PAD)
            draw.square(cell, "Via1", x, below[net], draw.VIA_SIZE)
        xs = [x for x, _ in points] + ([trunks[net]] if net in trunks else [])
        track(cell, below[net], *_span(xs))
    for net, points in gates.items():
        for x, point_y in points:
            gate_via(cell, x, point_y, above[net])
        xs = [x for x, _ in points] + ([trunks[net]] if net in trunks else []) + ([rise[net]] if net in rise else [])
        track(cell, above[net], *_span(xs))
    for net, x in rise.items():
        draw.vwire(cell, "Metal3", x, below[net] - route.END, above[net] + route.END)
        for level in (below[net], above[net]):
            draw.square(cell, "Via2", x, level, draw.VIA_SIZE)

    # trunks at the left, out to the edges where asked
    low, high = y, y + max(upper.height, lower.height)
    for net, x in trunks.items():
        ys = [levels[net] for levels in (below, above) if net in levels]
        if not ys:
            continue
        bottom, top_y = min(ys) - route.END, max(ys) + route.END
        if net in down:
            bottom = low
        if net in up:
            top_y = high
        draw.vwire(cell, "Metal3", x, bottom, top_y)
        for level in ys:
            draw.square(cell, "Via2", x, level, draw.VIA_SIZE)

    # the rings reach Metal3 through via stacks
    ring = upper.ring.outer
    vdd = (ring[0] + base / 2, y + ring[3] - base / 2)
    stack_via(cell, *vdd)
    ring = lower.ring.outer
    vss = (nmos_x + (ring[0] + ring[2]) / 2, y + ring[1] + guard.WIDTH["ptap1"] / 2)
    stack_via(cell, *vss)
    return SwitchRow(upper, lower, trunks, nmos_x + lower.width, low, high, vdd, vss)
