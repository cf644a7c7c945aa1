from dataclasses import dataclass

from .. import draw
from ..primitives import guard
from ..primitives.stack import Stack, col_via, draw_stack, gate_via

M3_SPACE = 0.41
MARGIN = 0.6
INNER_HEIGHT = 3.4
NWELL_OVER = 0.24


@dataclass
class RowCell:
    """A built row. width and height are its outline from the origin. The rings and trunks keep the
    coordinates they were drawn in, before the cell was moved by guard.HALO onto its outline."""

    layout: object
    cell: object
    circuit: object
    width: float
    height: float
    quads: dict
    rings: dict
    trunks: list


@dataclass
class Trunk:
    net: str
    x: float
    y1: float
    y2: float
    landings: tuple = ()


def stacks(row):
    steer = Stack("steer", "pmos", row.steer_width, [row.steer_length] * 4,
                  ["pwm_b", "pwm", "pwm", "pwm_b"], ["sum_p", "dp", "dump", "dn", "sum_n"], "nw")
    inverter_p = Stack("invp", "pmos", row.steer_width, [row.steer_length], ["pwm"], ["pwm_b", "vdd"], "nw")
    inverter_n = Stack("invn", "nmos", row.inverter_width, [row.inverter_length], ["pwm"], ["pwm_b", "vss"], "sub")
    return steer, inverter_p, inverter_n


def footprint(row):
    """Inner width and height of the island's ntap ring, and the NWell's extent from x0 and nwell_top."""
    steer, inverter_p, _ = stacks(row)
    ring_width = guard.WIDTH["ntap1"]
    inner_w = steer.span + 0.8 + inverter_p.span + 2 * MARGIN
    inner_h = INNER_HEIGHT
    return dict(inner_w=inner_w, inner_h=inner_h,
                nwell_w=inner_w + 2 * ring_width + 2 * NWELL_OVER,
                nwell_h=inner_h + 2 * ring_width + 2 * NWELL_OVER,
                pwm_x=inner_w + 2 * ring_width + 2 * NWELL_OVER + 0.6)


def island(layout, cell, circuit, row, name, x0, nwell_top, inverter_y, vss_y, x_limit):
    """PMOS steering switches and the pwm inverter in an ntap ring, the inverter NMOS below it.

    The ring's NWell ends at nwell_top, the inverter NMOS starts at inverter_y and its source
    drops on Metal1 to vss_y, which must land on a grounded frame.
    """
    steer, inverter_p, inverter_n = stacks(row)
    for stack in (steer, inverter_p, inverter_n):
        circuit.include(stack.circuit(), stack.name, {n: n for n in stack.circuit().ports})

    # ntap ring around the PMOS row
    ring_width = guard.WIDTH["ntap1"]
    size = footprint(row)
    inner_w, inner_h = size["inner_w"], size["inner_h"]
    ring_x = x0 + NWELL_OVER + ring_width
    ring_y = nwell_top - NWELL_OVER - ring_width - inner_h
    inner = (ring_x, ring_y, ring_x + inner_w, ring_y + inner_h)
    ring = guard.build(layout, f"{name}_ntap", "ntap1", inner, "vdd", "nw")
    draw.place(cell, ring.cell, 0, 0)
    circuit.include(ring.circuit, "ntap", {"vdd": "vdd", "nw": "nw"})
    ox1, oy1, ox2, oy2 = ring.outer
    draw.box(cell, "NWell", ox1 - NWELL_OVER, oy1 - NWELL_OVER, ox2 + NWELL_OVER, oy2 + NWELL_OVER)
    if ox2 + NWELL_OVER > x_limit - 0.3 or oy1 - NWELL_OVER - 1.0 < inverter_y + row.inverter_width:
        raise ValueError(f"{name}: steering island does not fit beside the quad")

    # PMOS row, gates on top
    y_row = ring_y + 0.7
    xs = ring_x + MARGIN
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

    x_right = x0 + size["pwm_x"]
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
    y_inv = inverter_y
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
            draw.vwire(cell, "Metal1", x, vss_y, y_inv + 0.1)
        else:
            yv = y_inv + row.inverter_width / 2
            col_via(cell, x, yv, below=0.2)
            draw.vwire(cell, "Metal2", x, yv - 0.15, yv + 0.6)
            col_stubs["inv_" + net] = (x, yv)

    return {"ring": ring, "tracks": tracks, "cols": col_stubs, "x_right": x_right, "steer": placed_steer,
            "inverter": placed_invn, "y_pwm_b": y_pwm_b, "outer": ring.outer}


def draw_trunks(cell, trunks, tracks):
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


def ports(cell, trunks, ring, island, edges, names):
    """Metal3 pins where the trunks meet the bottom or top edge, Metal1 pins on the rings."""
    bottom, top = edges
    for trunk in trunks:
        if trunk.net not in names:
            continue
        if trunk.y1 <= bottom:
            draw.pin(cell, trunk.net, "Metal3", trunk.x - 0.1, bottom, trunk.x + 0.1, bottom + 0.6)
        elif trunk.y2 >= top:
            draw.pin(cell, trunk.net, "Metal3", trunk.x - 0.1, top - 0.6, trunk.x + 0.1, top)
    ox1, oy1, ox2, oy2 = ring.outer
    draw.pin(cell, "vss", "Metal1", ox1 + 0.15, oy1 + 0.15, ox1 + 0.65, oy1 + 0.65)
    nx1, ny1, nx2, ny2 = island["outer"]
    draw.pin(cell, "vdd", "Metal1", nx1 + 0.15, ny1 + 0.15, nx1 + 0.85, ny1 + 0.85)
