from dataclasses import dataclass

from .. import draw, route, sizing, tech
from ..circuit import Circuit
from ..primitives import guard, island, mirror
from ..primitives.stack import CONTACT_GAP, Stack, gate_via, track

PORTS = ["vdd", "vss", "vcp", "ifold", "sum_p", "sum_n", "chop", "dis", "out", "park"]
# nets that leave the switch row, and where
DOWN = ("mp", "so")
UP = ("fa", "fb")
SPINE = ("sum_p", "sum_n", "vcp", "chop", "dis", "out", "park")
TRACK_STEP = 0.5
TRUNK_PITCH = 0.6
# NWell of the PMOS island to the ptap ring of the NMOS one
WELL_GAP = 1.5
PIN = 0.6
# Metal2 of a via stack, above M2.d
STACK_PAD = 0.4


@dataclass
class SubtractorCell:
    layout: object
    cell: object
    circuit: object
    width: float
    height: float
    fold: object
    mirror: object


def fold_spec(sub, name="subtractor"):
    """The fold diode on ifold and the two fold sources, each unit one long PMOS on ifold."""
    branches = [mirror.Branch("fd", sub.fold_units, out="ifold"), mirror.Branch("fa", sub.fold_units, out="fa"),
                mirror.Branch("fb", sub.fold_units, out="fb")]
    return mirror.MirrorSpec(f"{name}_fold_mirror", "pmos", sub.fold_width, list(sub.fold_lengths[:-1]),
                             list(sub.fold_lengths[-1:]), branches, gate="ifold", cascode="ifold", source="vdd",
                             order="centroid", rows=sub.fold_rows, pins="bottom")


def mirror_spec(sub, name="subtractor"):
    """The NMOS mirror, sum_p's cascode on its stacked diode and its output on so."""
    branches = [mirror.Branch("in", sub.mirror_units, out="mp", mid="mg"),
                mirror.Branch("out", sub.mirror_units, out="so")]
    return mirror.MirrorSpec(f"{name}_mirror", "nmos", sub.mirror_width, list(sub.mirror_lengths),
                             list(sub.mirror_cascode_lengths), branches, gate="mg", cascode="mp", source="vss",
                             order="centroid", rows=sub.mirror_rows)


def stacks(sub, holder):
    """Summing cascodes, chop switches, output steering and the PMOS of the two inverters; then the
    inverters' NMOS and the NMOS half of the switch to out."""
    switch = dict(kind="pmos", width=sub.switch_width, lengths=[sub.switch_length] * 2, body="nw")
    cascode = dict(kind="pmos", width=holder.cascode_width, lengths=[holder.cascode_length], body="nw")
    pmos = [
        Stack("cascp", gates=["vcp"], cols=["mp", "sum_p"], **cascode),
        Stack("cascn", gates=["vcp"], cols=["sum_n", "so"], **cascode),
        Stack("chopa", gates=["chop", "chop_b"], cols=["sum_p", "fa", "sum_n"], **switch),
        Stack("chopb", gates=["chop_b", "chop"], cols=["sum_p", "fb", "sum_n"], **switch),
        Stack("steer", gates=["dis", "dis_b"], cols=["out", "so", "park"], **switch),
        Stack("invp", "pmos", sub.switch_width, [sub.inverter_length] * 2, ["chop", "dis"],
              ["chop_b", "vdd", "dis_b"], "nw"),
    ]
    # the NMOS half of the output switch passes the current out sources near 0.3 V
    nmos = [Stack("invn", "nmos", sub.inverter_width, [sub.inverter_length] * 2, ["chop", "dis"],
                  ["chop_b", "vss", "dis_b"], "sub"),
            Stack("steern", "nmos", sub.switch_width, [sub.switch_length], ["dis_b"], ["out", "so"], "sub")]
    return pmos, nmos


def _connections(placed_stacks):
    """Column and gate points of every net in the switch row, in the parent's coordinates; supply
    columns are left out."""
    columns, gates = {}, {}
    for placed, dx, dy, supply in placed_stacks:
        for index, net in enumerate(placed.stack.cols):
            if net != supply:
                columns.setdefault(net, []).append((placed.col_x(index) + dx, placed.y + dy))
        for index, net in enumerate(placed.stack.gates):
            x, y = placed.contacts[index]
            gates.setdefault(net, []).append((x + dx, y + dy))
    return columns, gates


def _stack_via(cell, x, y):
    """Via1 and Via2 on a ring's Metal1, for Metal3 above it."""
    draw.square(cell, "Via1", x, y, draw.VIA_SIZE)
    draw.square(cell, "Metal2", x, y, STACK_PAD)
    draw.square(cell, "Via2", x, y, draw.VIA_SIZE)


def build(layout, sub=None, holder=None, name="subtractor"):
    sub = sub or sizing.subtractor_design()
    holder = holder or sizing.holder_design()
    cell = layout.create_cell(name)
    circuit = Circuit(name, PORTS)

    # switch row: PMOS island with the trunks at its left, NMOS island at its right
    pmos, nmos = stacks(sub, holder)
    column_nets = {net for stack in pmos + nmos for net in stack.cols} - {"vdd", "vss"}
    gate_nets = {net for stack in pmos + nmos for net in stack.gates}
    trunk_nets = ["ifold"] + list(SPINE) + list(UP) + list(DOWN) + ["chop_b", "dis_b"]
    left = 0.6 + len(trunk_nets) * TRUNK_PITCH
    footroom = 0.6 + len(column_nets) * TRACK_STEP
    headroom = CONTACT_GAP + 0.3 + len(gate_nets) * TRACK_STEP
    tall = max(stack.width for stack in pmos + nmos)
    # the NMOS ring is thinner and has no NWell around it, so its row needs more room below
    lift = tech.rule("NW_e") + guard.WIDTH["ntap1"] - guard.WIDTH["ptap1"]
    switches = island.build(layout, f"{name}_switches", "pmos", pmos, "vdd", sorted(column_nets | gate_nets),
                            footroom=footroom, headroom=headroom, left=left)
    inverters = island.build(layout, f"{name}_inverters", "nmos", nmos, "vss",
                             ["chop", "chop_b", "dis", "dis_b", "out", "so"], footroom=footroom + lift,
                             headroom=headroom + tall - max(stack.width for stack in nmos))
    if abs(inverters.row_y - switches.row_y) > 1e-6:
        raise ValueError(f"{name}: the rows of the two islands lie at different heights")
    built = mirror.build(layout, mirror_spec(sub, name))
    fold = mirror.build(layout, fold_spec(sub, name))

    base = guard.WIDTH["ntap1"]
    mirror_x = left + base
    switch_y = built.height + 2 * route.EDGE + 2 * route.PITCH
    inverter_x = switches.width + WELL_GAP
    draw.place(cell, built.cell, mirror_x, 0)
    draw.place(cell, switches.cell, 0, switch_y)
    draw.place(cell, inverters.cell, inverter_x, switch_y)
    circuit.include(built.circuit, "mirror", {net: net for net in built.circuit.ports})
    circuit.include(switches.circuit, "switches", {net: net for net in switches.circuit.ports})
    circuit.include(inverters.circuit, "inverters", {net: net for net in inverters.circuit.ports})
    # one substrate under both ptap rings
    circuit.join(f"mirror_{built.spec.body}", "sub")

    # supply columns into the rings
    placed = [(stack, 0.0, switch_y, "vdd") for stack in switches.placed.values()]
    placed += [(stack, inverter_x, switch_y, "vss") for stack in inverters.placed.values()]
    for stack, _, _, supply in placed:
        target = switches if supply == "vdd" else inverters
        for index, net in enumerate(stack.stack.cols):
            if net == supply:
                island.to_ring(target.cell, target, stack.col_x(index))

    # column nets on tracks below the row, gate nets on tracks above it
    row_y = switch_y + switches.row_y
    columns, gates = _connections(placed)
    below = {net: row_y - 0.6 - index * TRACK_STEP for index, net in enumerate(sorted(columns))}
    top = row_y + tall + CONTACT_GAP
    above = {net: top + 0.3 + index * TRACK_STEP for index, net in enumerate(sorted(gates))}
    trunks = {net: 0.6 + base + index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}
    for net, points in columns.items():
        for x, y in points:
            draw.vwire(cell, "Metal1", x, below[net], y + 0.1)
            draw.square(cell, "Metal1", x, below[net], draw.PAD)
            draw.square(cell, "Via1", x, below[net], draw.VIA_SIZE)
        xs = [x for x, _ in points] + ([trunks[net]] if net in trunks else [])
        track(cell, below[net], min(xs) - route.END, max(xs) + route.END)
    for net, points in gates.items():
        for x, y in points:
            gate_via(cell, x, y, above[net])
        xs = [x for x, _ in points] + ([trunks[net]] if net in trunks else [])
        track(cell, above[net], min(xs) - route.END, max(xs) + route.END)

    # trunks at the left: down to channel A, up to channel B or on to the top edge
    edge_low = switch_y
    edge_high = switch_y + switches.height
    for net, x in trunks.items():
        ys = [levels[net] for levels in (below, above) if net in levels]
        if not ys:
            continue
        low, high = min(ys) - route.END, max(ys) + route.END
        if net in DOWN:
            low = edge_low
        if net in UP or net in SPINE:
            high = edge_high
        draw.vwire(cell, "Metal3", x, low, high)
        for y in ys:
            draw.square(cell, "Via2", x, y, draw.VIA_SIZE)

    # the rings reach the channels through via stacks
    ring = switches.ring.outer
    vdd_x, vdd_y = ring[0] + base / 2, switch_y + ring[3] - base / 2
    _stack_via(cell, vdd_x, vdd_y)
    ring = inverters.ring.outer
    vss_x, vss_y = inverter_x + (ring[0] + ring[2]) / 2, switch_y + ring[1] + guard.WIDTH["ptap1"] / 2
    _stack_via(cell, vss_x, vss_y)

    # channel A: the mirror's trunks to the switch row's, and vss to the inverters' ring
    pins = [route.Pin(net, mirror_x + (box[0] + box[2]) / 2, built.height, "below")
            for net, box in built.pins.items() if net in DOWN + ("vss",)]
    pins += [route.Pin(net, trunks[net], edge_low, "above") for net in DOWN]
    pins.append(route.Pin("vss", vss_x, vss_y + route.END, "above"))
    route.channel(cell, pins, built.height, order=list(DOWN) + ["vss"])

    # channel B: the fold's trunks to the switch row's, and ifold and vdd on to the top edge
    fold_y = edge_high + 2 * route.EDGE + 3 * route.PITCH
    draw.place(cell, fold.cell, mirror_x, fold_y)
    circuit.include(fold.circuit, "fold", {net: net for net in fold.circuit.ports})
    pins = [route.Pin(net, mirror_x + (box[0] + box[2]) / 2, fold_y, "above") for net, box in fold.pins.items()]
    pins += [route.Pin(net, trunks[net], edge_high, "below") for net in UP]
    pins += [route.Pin("ifold", trunks["ifold"], edge_high, "below"), route.Pin("vdd", vdd_x, vdd_y - route.END, "below")]
    route.channel(cell, pins, edge_high, order=["fa", "fb", "ifold", "vdd"])

    # port pins on the top edge, and vss on the mirror's own pin
    cell_top = fold_y + fold.height
    for net, x in [(net, trunks[net]) for net in SPINE] + [("ifold", trunks["ifold"]), ("vdd", vdd_x)]:
        draw.vwire(cell, "Metal3", x, edge_high, cell_top)
        draw.pin(cell, net, "Metal3", x - 0.1, cell_top - PIN, x + 0.1, cell_top)
    box = built.pins["vss"]
    draw.pin(cell, "vss", "Metal3", mirror_x + box[0], box[1], mirror_x + box[2], box[3])
    bounds = cell.dbbox()
    return SubtractorCell(layout, cell, circuit, bounds.width(), bounds.height(), fold, built)
