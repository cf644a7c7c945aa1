from dataclasses import dataclass

import klayout.db as db

from .. import draw, sizing
from ..circuit import Circuit
from ..primitives import guard, quad
from . import steering

PORTS = ["vdd", "vss", "wp", "wn", "vc", "vbn", "vcn", "pwm", "sum_p", "sum_n", "dump"]
BOTTOM_PORTS = ("wp", "wn", "vc", "vbn", "vcn")
TRUNK_ORDER = ("wp", "wn", "vc", "vbn", "vcn", "ta", "tx", "sp", "sn", "dp", "dn")

QUAD_GAP = 0.2
FRAME_X = 0.4
MARGIN = 0.3
TRUNK_X = 1.6
TRUNK_PITCH = 0.6
# Metal3 past the last Via2 of a trunk (M3.c1)
END = 0.2
ISLAND_GAP = 0.7
# ptap ring to the island's NWell
NWELL_SPACE = 0.6


def undrawn(row, name="gm_cell"):
    """Why the cell cannot draw row, or None when it can."""
    if row.units != 2 or row.tail_units != 4 or row.tail_cascodes != 1:
        return (f"{name}: the quads draw 2 units per device and a tail of 1 cascode and 3 mirror "
                f"units, not {row.units}, {row.tail_cascodes} and {row.tail_units - row.tail_cascodes}")
    if row.arrangement != "series":
        return f"{name}: the cell draws the series arrangement only, not {row.arrangement}"
    return None


def quad_specs(row, name="gm_cell"):
    """The tail, degeneration and pair quads, bottom to top."""
    reason = undrawn(row, name)
    if reason:
        raise ValueError(reason)
    pair = (quad.Unit("p", ["wp"], ["dp", "sp"]), quad.Unit("n", ["wn"], ["dn", "sn"]))
    degeneration = (quad.Unit("dp", ["vc"], ["sp", "ta"]), quad.Unit("dn", ["vc"], ["sn", "ta"]))

    # one chain ta, tc, tx, tm, vss: the cascode unit first, then the mirror units
    tail = (quad.Unit("ta", ["vcn"], ["ta", "tc"]), quad.Unit("tb", ["vbn"], ["tc", "tx"]))
    tail_upper = dict(a2=quad.Unit("ta", ["vbn"], ["tm", "vss"]), b2=quad.Unit("tb", ["vbn"], ["tx", "tm"]))

    def ports(units):
        return sorted({net for unit in units for net in unit.gates + unit.cols} - {"vss"})

    return [
        ("tail", quad.QuadSpec(f"{name}_tail", "nmos", row.tail_width, [row.tail_length], *tail,
                               ports=ports(list(tail) + list(tail_upper.values())), **tail_upper)),
        ("degeneration", quad.QuadSpec(f"{name}_degeneration", "nmos", row.degeneration_width,
                                       [row.degeneration_length], *degeneration, ports=ports(degeneration))),
        ("pair", quad.QuadSpec(f"{name}_pair", "nmos", row.pair_width, [row.pair_length], *pair,
                               ports=ports(pair))),
    ]


def floorplan(row, name="gm_cell"):
    """Quad origins, the island's place and the ptap ring's inner box, without drawing."""
    specs = quad_specs(row, name)
    sizes = {key: quad.size(spec) for key, spec in specs}
    ring_width = guard.WIDTH["ptap1"]
    y = ring_width + MARGIN
    origins = {}
    for key, _ in specs:
        origins[key] = y
        y += sizes[key][1] + QUAD_GAP
    top = y - QUAD_GAP + MARGIN

    island = steering.footprint(row)
    island_x = FRAME_X + sizes["pair"][0] + ISLAND_GAP
    nwell_top = top - NWELL_SPACE
    nwell_bottom = nwell_top - island["nwell_h"]
    right = max(FRAME_X + max(w for w, _ in sizes.values()) - 0.4,
                island_x + island["pwm_x"] + 0.5)
    inner = guard.fit((ring_width, ring_width, right, top), "ptap1")
    ring_top = inner[3] + ring_width
    return dict(specs=specs, sizes=sizes, origins=origins, inner=inner, island_x=island_x,
                nwell_top=nwell_top, nwell_bottom=nwell_bottom, ring_top=ring_top,
                width=round(inner[2] + ring_width + 2 * guard.HALO, 6),
                height=round(ring_top + 2 * guard.HALO, 6))


def outline(row):
    """(width, height) in um of the gm_cell that build draws for row: its ring with the halo."""
    plan = floorplan(row)
    return plan["width"], plan["height"]


def build(layout, row=None, name="gm_cell"):
    row = row or sizing.design()
    plan = floorplan(row, name)
    cell = layout.create_cell(name)
    circuit = Circuit(name, PORTS)

    # quads, bottom to top, left frames on the ring
    quads, tracks = {}, []
    for key, spec in plan["specs"]:
        built = quad.build(layout, spec)
        y = plan["origins"][key]
        draw.place(cell, built.cell, FRAME_X, y)
        circuit.include(built.circuit, key, {net: net for net in built.circuit.ports})
        for net, ty, x1, x2 in built.tracks:
            tracks.append((net, ty + y, x1 + FRAME_X, x2 + FRAME_X))
        if quads:
            below = list(quads)[-1]
            quad.join(cell, quads[below], built, FRAME_X, plan["origins"][below], y)
        quads[key] = built

    ring = guard.build(layout, f"{name}_ptap", "ptap1", plan["inner"], "vss", "sub")
    draw.place(cell, ring.cell, 0, 0)
    circuit.include(ring.circuit, "ptap", {"vss": "vss", "sub": "sub"})

    # steering island beside the pair quad, inverter NMOS under it
    y_pair = plan["origins"]["pair"]
    # the inverter's pwm via must clear the ntap ring's Metal1 as well as the nBuLay spacing
    inverter_y = plan["nwell_bottom"] - 1.6 - row.inverter_width
    vss_y = y_pair - QUAD_GAP - 0.2
    if plan["island_x"] + 1.0 > FRAME_X + plan["sizes"]["degeneration"][0]:
        raise ValueError(f"{name}: the degeneration quad does not reach under the inverter's ground")
    island = steering.island(layout, cell, circuit, row, name, plan["island_x"], plan["nwell_top"],
                             inverter_y, vss_y, plan["inner"][2])
    tracks.extend(island["tracks"])

    edges = (-guard.HALO, plan["ring_top"] + guard.HALO)
    trunks = _plan_trunks(tracks, island, quads["pair"], y_pair, edges)
    for trunk in trunks:
        if trunk.net in ("dp", "dn") and trunk.landings:
            tracks.append(trunk.extension)
            draw.hwire(cell, "Metal2", trunk.extension[2], trunk.extension[3], trunk.extension[1])
    steering.draw_trunks(cell, trunks, tracks)
    steering.ports(cell, trunks, ring, island, edges, PORTS)

    # outline from the origin, halo and ports on its edges
    guard.halo(cell, ring)
    cell.transform(db.DTrans(guard.HALO, guard.HALO))
    return steering.RowCell(layout, cell, circuit, plan["width"], plan["height"], quads,
                  {"ptap": ring, "ntap": island["ring"]}, trunks)


@dataclass
class IslandTrunk(steering.Trunk):
    extension: tuple = ()


def _plan_trunks(tracks, island, pair, y_pair, edges):
    """Metal3 trunks: one per quad net on the left, the island's columns, pwm and pwm_b."""
    bottom, top = edges
    trunks = []
    x = TRUNK_X
    for net in TRUNK_ORDER:
        ys = [y for name, y, _, _ in tracks if name == net]
        if not ys:
            continue
        y1 = bottom if net in BOTTOM_PORTS else min(ys) - END
        trunks.append(steering.Trunk(net, x, y1, max(ys) + END))
        x += TRUNK_PITCH

    # the island's dp and dn columns reach down to the pair quad's lower row, whose dp track lies
    # below its dn track, so the dp extension never passes under the dn column
    right = FRAME_X + pair.width
    lower = {}
    for net, y, _, x2 in pair.tracks:
        if net in ("dp", "dn") and net not in lower:
            lower[net] = y + y_pair
    if not lower.get("dp", 1e9) < lower.get("dn", -1e9):
        raise ValueError("the pair quad's lower row must carry dp below dn")
    cols = island["cols"]
    for net in ("sum_p", "dump", "sum_n"):
        cx, cy = cols[net]
        trunks.append(steering.Trunk(net, cx, cy - 0.15, top, (cy,)))
    for net in ("dp", "dn"):
        cx, cy = cols[net]
        extension = (net, lower[net], right - 0.2, cx + 0.2)
        trunks.append(IslandTrunk(net, cx, lower[net] - END, cy + 0.15, (cy,), extension))
    bx, by = cols["inv_pwm_b"]
    trunks.append(steering.Trunk("pwm_b", bx, by + 0.3, island["y_pwm_b"] + 0.2, (by + 0.45,)))
    trunks.append(steering.Trunk("pwm", island["x_right"], bottom, island["y_pwm_b"] + 0.7))
    return trunks
