from dataclasses import dataclass

from .. import draw, tech
from ..circuit import Circuit
from . import guard
from .quad import GAP
from .stack import draw_stack

MARGIN = 0.6
# room above the gate contacts for two Metal2 tracks
HEADROOM = 1.8


@dataclass
class Island:
    """Stacks of one kind in a row inside a tap ring. placed maps each stack's name to its Placed;
    ring is the guard ring, whose outer box starts NW_e from the origin for pmos and at it for nmos."""

    cell: object
    circuit: Circuit
    placed: dict
    ring: object
    width: float
    height: float
    row_y: float


def build(layout, name, kind, stacks, supply, ports, gap=GAP, margin=MARGIN, headroom=HEADROOM, footroom=None,
          left=None):
    """stacks left to right with their Activ bottoms level and gate contacts on top, in a ptap ring on
    supply for nmos or an ntap ring on supply in an NWell for pmos. ports are the nets the island
    shows besides supply and the well. footroom is the room below the row and left the room left of
    it, margin by default."""
    footroom = margin if footroom is None else footroom
    left = margin if left is None else left
    tap, well = {"nmos": ("ptap1", "sub"), "pmos": ("ntap1", "nw")}[kind]
    for stack in stacks:
        if stack.kind != kind or stack.body != well:
            raise ValueError(f"island {name}: stack {stack.name} is not a {kind} on {well}")
    over = tech.rule("NW_e") if kind == "pmos" else 0.0
    ring_width = guard.WIDTH[tap]
    span = sum(stack.span for stack in stacks) + gap * (len(stacks) - 1)
    tallest = max(stack.width for stack in stacks)
    x1 = y1 = over + ring_width
    inner = guard.fit((x1, y1, x1 + span + left + margin, y1 + tallest + footroom + headroom), tap)

    cell = layout.create_cell(name)
    circuit = Circuit(name, sorted(set(ports) | {supply, well}))
    placed = {}
    x, y = inner[0] + left, inner[1] + footroom
    for stack in stacks:
        circuit.include(stack.circuit(), stack.name, {net: net for net in stack.circuit().ports})
        placed[stack.name] = draw_stack(cell, stack, x, y, 1)
        x += stack.span + gap

    ring = guard.build(layout, f"{name}_{tap[:4]}", tap, inner, supply, well)
    draw.place(cell, ring.cell, 0, 0)
    circuit.include(ring.circuit, tap[:4], {supply: supply, well: well})
    width, height = ring.outer[2] + over, ring.outer[3] + over
    if kind == "pmos":
        draw.box(cell, "NWell", 0, 0, width, height)
    return Island(cell, circuit, placed, ring, width, height, y)


def to_ring(cell, island, x):
    """Metal1 from the bottom of a source/drain column at x down into the ring."""
    draw.vwire(cell, "Metal1", x, island.ring.outer[1] + guard.METAL_INSET, island.row_y + 0.1, 0.3)
