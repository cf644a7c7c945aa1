import klayout.db as db

from .. import doublet, draw
from ..circuit import Circuit
from ..primitives import guard, quad
from . import steering

PORTS = ["vdd", "vss", "wp", "wn", "vbn", "pwm", "sum_p", "sum_n", "dump"]

QUAD_GAP = 0.2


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
    inner = guard.fit((ring_width, ring_width, frame_x + content_width - 0.4, y_wide + wide.height + 0.3), "ptap1")

    placements = {"tail": (tail, y_tail), "narrow": (narrow, y_narrow), "wide": (wide, y_wide)}
    tracks = []
    for key, (q, y) in placements.items():
        draw.place(cell, q.cell, frame_x, y)
        circuit.include(q.circuit, key, {n: n for n in q.circuit.ports})
        for net, ty, x1, x2 in q.tracks:
            tracks.append((net, ty + y, x1 + frame_x, x2 + frame_x))

    quad.join(cell, tail, narrow, frame_x, y_tail, y_narrow)
    quad.join(cell, narrow, wide, frame_x, y_narrow, y_wide)

    ring = guard.build(layout, f"{name}_ptap", "ptap1", inner, "vss", "sub")
    draw.place(cell, ring.cell, 0, 0)
    circuit.include(ring.circuit, "ptap", {"vss": "vss", "sub": "sub"})

    # nBuLay under the ntap ring must stay 1 um from the wide quad's NMOS (NBL.e)
    island = steering.island(layout, cell, circuit, row, name, frame_x + narrow.width + 0.7, y_wide - 0.55,
                             y_narrow + 0.6, y_narrow - QUAD_GAP - 0.2, inner[2])
    tracks.extend(island["tracks"])
    edges = (-guard.HALO, ring.outer[3] + guard.HALO)
    trunks = _plan_trunks(frame_x, narrow, tail, wide, island, y_tail, y_narrow, y_wide, edges)
    steering.draw_trunks(cell, trunks, tracks)
    steering.ports(cell, trunks, ring, island, edges, PORTS)

    # outline from the origin, halo and ports on its edges
    outline = guard.halo(cell, ring)
    cell.transform(db.DTrans(guard.HALO, guard.HALO))
    width, height = round(outline.width(), 6), round(outline.height(), 6)
    return steering.RowCell(layout, cell, circuit, width, height, {"wide": wide, "narrow": narrow, "tail": tail},
                  {"ptap": ring, "ntap": island["ring"]}, trunks)


def _plan_trunks(frame_x, narrow, tail, wide, island, y_tail, y_narrow, y_wide, edges):
    cols = island["cols"]
    bottom, top = edges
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
        trunks.append(steering.Trunk(net, x, y1, y2))
        x += pitch

    for net in ("sum_p", "dp", "dump", "dn", "sum_n"):
        cx, cy = cols[net]
        trunks.append(steering.Trunk(net, cx, cy - 0.15, top if net not in ("dp", "dn") else y_wide + wide.height, (cy,)))
    bx, by = cols["inv_pwm_b"]
    trunks.append(steering.Trunk("pwm_b", bx, by + 0.3, island["y_pwm_b"] + 0.2, (by + 0.45,)))
    trunks.append(steering.Trunk("pwm", island["x_right"], bottom, island["y_pwm_b"] + 0.7))
    return trunks


