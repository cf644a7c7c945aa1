from dataclasses import dataclass

from .. import doublet, draw
from ..circuit import Circuit
from ..primitives import guard, quad
from ..primitives.stack import Stack, col_via, draw_stack, gate_via

PORTS = ["vdd", "vss", "wp", "wn", "vbn", "pwm", "sum_p", "sum_n", "dump"]

QUAD_GAP = 0.2
M3_SPACE = 0.41


@dataclass
class Trunk:
    net: str
    x: float
    y1: float
    y2: float
    landings: tuple = ()


@dataclass
class GmCell:
    layout: object
    cell: object
    circuit: Circuit
    width: float
    height: float
    quads: dict
    rings: dict
    trunks: list


def leg_units(row):
    """Units of the doublet's legs: cols and gates left to right, internal nets by short names."""
    wide = quad.Unit
    folded_cols = ["{d}", "s", "m", "{t}", "m2", "s2", "{d}"]
    folded_gates = ["{g}", "s", "m", "m2", "s2", "{g}"]
    plain_cols = ["{d}", "s", "m", "{t}"]
    plain_gates = ["{g}", "s", "m"]

    def unit(name, cols, gates, d, g, t):
        return wide(name, [x.format(d=d, g=g, t=t) for x in gates], [x.format(d=d, g=g, t=t) for x in cols])

    return {
        "a1": unit("a1", folded_cols, folded_gates, "dp", "wp", "ta"),
        "b2": unit("b2", folded_cols, folded_gates, "dn", "wn", "tb"),
        "b1": unit("b1", plain_cols, plain_gates, "dp", "wp", "tb"),
        "a2": unit("a2", plain_cols, plain_gates, "dn", "wn", "ta"),
    }


def build(layout, row=None, name="gm_doublet"):
    row = row or doublet.doublet()
    cell = layout.create_cell(name)
    circuit = Circuit(name, PORTS)
    units = leg_units(row)
    lp, ld = row.pair_length, row.diode_length
    legs = ["dp", "dn", "ta", "tb", "wp", "wn"]

    wide = quad.build(layout, quad.QuadSpec(f"{name}_wide", "nmos", row.wide_width, [lp, ld, ld, ld, ld, lp],
                                            units["a1"], units["b2"], ports=legs))
    narrow = quad.build(layout, quad.QuadSpec(f"{name}_narrow", "nmos", row.unit_width, [lp, ld, ld],
                                              units["b1"], units["a2"], ports=legs))
    tail = quad.build(layout, quad.QuadSpec(f"{name}_tail", "nmos", row.tail_width, [row.tail_length],
                                            quad.Unit("ta", ["vbn"], ["ta", "vss"]),
                                            quad.Unit("tb", ["vbn"], ["tb", "vss"]),
                                            ports=["ta", "tb", "vbn"]))

    # floorplan: tail quad, narrow quad beside the switch island, wide quad on top
    ring_width = guard.WIDTH["ptap1"]
    frame_x = 0.4
    y_tail = ring_width + 0.3
    y_narrow = y_tail + tail.height + QUAD_GAP
    y_wide = y_narrow + narrow.height + QUAD_GAP
    content_width = max(wide.width, tail.width, narrow.width)
    inner = (ring_width, ring_width, frame_x + content_width - 0.4, y_wide + wide.height + 0.3)

    placements = {"tail": (tail, y_tail), "narrow": (narrow, y_narrow), "wide": (wide, y_wide)}
    tracks = []
    for key, (q, y) in placements.items():
        draw.place(cell, q.cell, frame_x, y)
        circuit.include(q.circuit, key, {n: n for n in q.circuit.ports})
        for net, ty, x1, x2 in q.tracks:
            tracks.append((net, ty + y, x1 + frame_x, x2 + frame_x))

    ring = guard.build(layout, f"{name}_ptap", "ptap1", inner, "vss", "sub")
    draw.place(cell, ring.cell, 0, 0)
    circuit.include(ring.circuit, "ptap", {"vss": "vss", "sub": "sub"})

    island = _island(layout, cell, circuit, row, name, frame_x + narrow.width + 0.7, y_narrow, y_wide,
                     inner[2])
    tracks.extend(island["tracks"])
    width, height = ring.outer[2], ring.outer[3]

    trunks = _plan_trunks(frame_x, narrow, tail, wide, island, y_tail, y_narrow, y_wide, height)
    _draw_trunks(cell, trunks, tracks)
    _ports(cell, trunks, ring, island, height)
    return GmCell(layout, cell, circuit, width, height, {"wide": wide, "narrow": narrow, "tail": tail},
                  {"ptap": ring, "ntap": island["ring"]}, trunks)


def _island(layout, cell, circuit, row, name, x0, y0, y_top, x_limit):
    """PMOS steering switches and the pwm inverter in an ntap ring, the inverter NMOS below it."""
    steer = Stack("steer", "pmos", row.steer_width, [row.steer_length] * 4,
                  ["pwm_b", "pwm", "pwm", "pwm_b"], ["sum_p", "dp", "dump", "dn", "sum_n"], "nw")
    inverter_p = Stack("invp", "pmos", row.steer_width, [row.steer_length], ["pwm"], ["pwm_b", "vdd"], "nw")
    inverter_n = Stack("invn", "nmos", row.inverter_width, [row.inverter_length], ["pwm"], ["pwm_b", "vss"], "sub")
    for stack in (steer, inverter_p, inverter_n):
        circuit.include(stack.circuit(), stack.name, {n: n for n in stack.circuit().ports})

    # ntap ring around the PMOS row
    ring_width = guard.WIDTH["ntap1"]
    margin = 0.6
    inner_w = steer.span + 0.8 + inverter_p.span + 2 * margin
    inner_h = 3.4
    ring_x = x0 + 0.24 + ring_width
    # nBuLay under the ring must stay 1 um from the wide quad's NMOS (NBL.e)
    ring_y = y_top + 0.55 - 1.1 - 0.24 - ring_width - inner_h
    inner = (ring_x, ring_y, ring_x + inner_w, ring_y + inner_h)
    ring = guard.build(layout, f"{name}_ntap", "ntap1", inner, "vdd", "nw")
    draw.place(cell, ring.cell, 0, 0)
    circuit.include(ring.circuit, "ntap", {"vdd": "vdd", "nw": "nw"})
    ox1, oy1, ox2, oy2 = ring.outer
    draw.box(cell, "NWell", ox1 - 0.24, oy1 - 0.24, ox2 + 0.24, oy2 + 0.24)
    if ox2 + 0.24 > x_limit - 0.3 or oy1 - 0.24 - 1.0 < y0 + 0.6 + row.inverter_width:
        raise ValueError(f"{name}: steering island does not fit beside the narrow quad")

    # PMOS row, gates on top
    y_row = ring_y + 0.7
    xs = ring_x + margin
    placed_steer = draw_stack(cell, steer, xs, y_row, 1)
    xi = xs + steer.span + 0.8
    placed_inv = draw_stack(cell, inverter_p, xi, y_row, 1)
    edge = y_row + row.steer_width
    y_pwm_b = edge + 0.8
    y_pwm = edge + 1.25
    tracks = []

    for index in (0, 3):
        gx, gy = placed_steer.contacts[index]
        gate_via(cell, gx, gy, y_pwm_b)
    g1, g2 = placed_steer.contacts[1], placed_steer.contacts[2]
    draw.hwire(cell, "Metal1", g1[0], g2[0], g1[1], 0.32)
    gate_via(cell, g1[0], g1[1], y_pwm)
    gx, gy = placed_inv.contacts[0]
    gate_via(cell, gx, gy, y_pwm)

    # inverter output to the pwm_b track, supply column to the ring
    out_x = placed_inv.col_x(0)
    col_via(cell, out_x, y_row + row.steer_width / 2)
    draw.vwire(cell, "Metal2", out_x, y_row + row.steer_width / 2 - 0.15, y_pwm_b + 0.1)
    supply_x = placed_inv.col_x(1)
    draw.hwire(cell, "Metal1", supply_x - 0.08, ox2 - 0.15, y_row + row.steer_width / 2, 0.3)

    x_right = ox2 + 0.24 + 0.6
    tracks.append(("pwm_b", y_pwm_b, ox1 + 0.05, out_x + 0.1))
    tracks.append(("pwm", y_pwm, xs - 0.3, x_right + 0.3))
    draw.hwire(cell, "Metal2", ox1 + 0.05, out_x + 0.1, y_pwm_b)
    draw.hwire(cell, "Metal2", xs - 0.3, x_right + 0.3, y_pwm)

    col_stubs = {}
    for index, net in enumerate(steer.cols):
        x = placed_steer.col_x(index)
        yv = y_row + 0.3
        col_via(cell, x, yv)
        draw.vwire(cell, "Metal2", x, yv - 0.15, yv + 0.6)
        col_stubs[net] = (x, yv + 0.45)

    # inverter NMOS below the ring
    y_inv = y0 + 0.6
    x_inv = ox1 + 0.2
    placed_invn = draw_stack(cell, inverter_n, x_inv, y_inv, 1)
    inv_edge = y_inv + row.inverter_width
    y_inv_pwm = inv_edge + 1.25
    gx, gy = placed_invn.contacts[0]
    gate_via(cell, gx, gy, y_inv_pwm)
    tracks.append(("pwm", y_inv_pwm, x_inv - 0.3, x_right + 0.3))
    draw.hwire(cell, "Metal2", x_inv - 0.3, x_right + 0.3, y_inv_pwm)
    for index, net in enumerate(inverter_n.cols):
        x = placed_invn.col_x(index)
        if net == "vss":
            draw.vwire(cell, "Metal1", x, y0 - QUAD_GAP - 0.2, y_inv + 0.1)
        else:
            yv = y_inv + row.inverter_width / 2
            col_via(cell, x, yv, below=0.2)
            draw.vwire(cell, "Metal2", x, yv - 0.15, yv + 0.6)
            col_stubs["inv_" + net] = (x, yv)

    return {"ring": ring, "tracks": tracks, "cols": col_stubs, "x_right": x_right, "steer": placed_steer,
            "inverter": placed_invn, "y_pwm_b": y_pwm_b, "outer": ring.outer}


def _plan_trunks(frame_x, narrow, tail, wide, island, y_tail, y_narrow, y_wide, height):
    cols = island["cols"]
    top = height
    bottom = 0.0
    x = frame_x + 1.2
    pitch = 0.6
    trunks = []
    for net in ("wp", "wn", "vbn", "ta", "tb", "dp", "dn"):
        if net in ("wp", "wn", "vbn"):
            y1, y2 = bottom, (y_wide + wide.height if net != "vbn" else y_tail + tail.height)
        elif net in ("ta", "tb"):
            y1, y2 = y_tail, y_wide + wide.height
        else:
            y1, y2 = y_narrow, y_wide + wide.height
        trunks.append(Trunk(net, x, y1, y2))
        x += pitch

    for net in ("sum_p", "dp", "dump", "dn", "sum_n"):
        cx, cy = cols[net]
        trunks.append(Trunk(net, cx, cy - 0.15, top if net not in ("dp", "dn") else y_wide + wide.height, (cy,)))
    bx, by = cols["inv_pwm_b"]
    trunks.append(Trunk("pwm_b", bx, by + 0.3, island["y_pwm_b"] + 0.2, (by + 0.45,)))
    trunks.append(Trunk("pwm", island["x_right"], bottom, island["y_pwm_b"] + 0.7))
    return trunks


def _draw_trunks(cell, trunks, tracks):
    for index, trunk in enumerate(trunks):
        for other in trunks[index + 1:]:
            overlap = min(trunk.y2, other.y2) > max(trunk.y1, other.y1)
            if overlap and abs(trunk.x - other.x) < M3_SPACE:
                raise ValueError(f"trunks {trunk.net} and {other.net} are {abs(trunk.x - other.x):.3f} um apart")
        draw.vwire(cell, "Metal3", trunk.x, trunk.y1, trunk.y2)
        for y in trunk.landings:
            draw.square(cell, "Via2", trunk.x, y, draw.VIA_SIZE)
        for net, y, x1, x2 in tracks:
            if net == trunk.net and x1 + 0.1 <= trunk.x <= x2 - 0.1 and trunk.y1 <= y <= trunk.y2:
                draw.square(cell, "Via2", trunk.x, y, draw.VIA_SIZE)


def _ports(cell, trunks, ring, island, height):
    for trunk in trunks:
        if trunk.net not in PORTS:
            continue
        if trunk.y1 <= 0.0:
            draw.pin(cell, trunk.net, "Metal3", trunk.x - 0.1, 0.0, trunk.x + 0.1, 0.6)
        elif trunk.y2 >= height:
            draw.pin(cell, trunk.net, "Metal3", trunk.x - 0.1, height - 0.6, trunk.x + 0.1, height)
    ox1, oy1, ox2, oy2 = ring.outer
    draw.pin(cell, "vss", "Metal1", ox1 + 0.15, oy1 + 0.15, ox1 + 0.65, oy1 + 0.65)
    nx1, ny1, nx2, ny2 = island["outer"]
    draw.pin(cell, "vdd", "Metal1", nx1 + 0.15, ny1 + 0.15, nx1 + 0.85, ny1 + 0.85)
