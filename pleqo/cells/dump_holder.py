from dataclasses import dataclass

from .. import draw, sizing
from ..circuit import Circuit
from ..primitives import island
from ..primitives.stack import CONTACT_GAP, Stack, col_via, gate_via, track

PORTS = ["vdd", "vcp", "ihold", "dump"]
TRACK_STEP = 0.5
PIN = 0.6


@dataclass
class HolderCell:
    layout: object
    cell: object
    circuit: object
    width: float
    height: float
    island: object


def stacks(holder):
    return [
        Stack("sense", "pmos", holder.cascode_width, [holder.cascode_length], ["vcp"], ["ihold", "dump"], "nw"),
        Stack("source", "pmos", holder.source_width, [holder.source_length], ["ihold"], ["vdd", "dump"], "nw"),
    ]


def build(layout, holder=None, name="dump_holder"):
    holder = holder or sizing.holder_design()
    built = island.build(layout, f"{name}_island", "pmos", stacks(holder), "vdd", ["vcp", "ihold", "dump"])
    placed = built.placed
    cell = layout.create_cell(name)
    draw.place(cell, built.cell, 0, 0)
    circuit = Circuit(name, PORTS)
    circuit.include(built.circuit, "island", {"vdd": "vdd", "nw": "nw", "vcp": "vcp", "ihold": "ihold",
                                             "dump": "dump"})

    island.to_ring(cell, built, placed["source"].col_x(0))

    # gate tracks above the row: ihold lower, vcp upper
    sense, source = placed["sense"], placed["source"]
    contact_y = sense.top + CONTACT_GAP
    ihold_y = contact_y + TRACK_STEP
    vcp_y = ihold_y + TRACK_STEP
    left = built.ring.inner[0] + 0.3
    right = built.ring.inner[2] - 0.3
    gate_via(cell, *source.contacts[0], ihold_y)
    gate_via(cell, *sense.contacts[0], vcp_y)
    ihold_x = sense.col_x(0)
    col_via(cell, ihold_x, sense.top - 0.3)
    draw.vwire(cell, "Metal2", ihold_x, sense.top - 0.45, ihold_y)
    track(cell, ihold_y, ihold_x - 0.1, source.gate_x(0) + 0.3)
    track(cell, vcp_y, left, sense.gate_x(0) + 0.3)

    # dump along the bottom of the row
    dump_y = built.row_y + holder.source_width / 2
    col_via(cell, sense.col_x(1), dump_y)
    col_via(cell, source.col_x(1), dump_y, below=0.2)
    track(cell, dump_y, sense.col_x(1) - 0.2, source.col_x(1) + 0.2)

    # Metal3 to pins on the top edge
    top = built.height
    pins = {"vcp": (left + 0.2, vcp_y), "ihold": (source.gate_x(0) - 1.0, ihold_y),
            "dump": (source.col_x(1) - 1.0, dump_y)}
    for net, (x, y) in pins.items():
        draw.vwire(cell, "Metal3", x, y - 0.2, top)
        draw.square(cell, "Via2", x, y, draw.VIA_SIZE)
        draw.pin(cell, net, "Metal3", x - 0.1, top - PIN, x + 0.1, top)
    ox1, oy1, _, _ = built.ring.outer
    draw.pin(cell, "vdd", "Metal1", ox1 + 0.15, oy1 + 0.15, ox1 + 0.85, oy1 + 0.85)
    width, height = draw.outline(cell)
    return HolderCell(layout, cell, circuit, width, height, built)
