from dataclasses import dataclass, field

from .. import draw, pdk
from ..circuit import Circuit

# PCell geometry of a single-finger sg13_lv_nmos or sg13_lv_pmos: the gate starts 0.34 um
# from the left edge of Activ and each S/D column is 0.3 um wide, so series gates that share
# a column sit L + 0.38 um apart.
GATE_OFFSET = 0.34
COLUMN = 0.3
PITCH_EXTRA = 0.38

CONTACT_GAP = 0.35
VIA_PAD = (0.21, 0.29)


@dataclass
class Stack:
    """Gates in series on one strip of diffusion; cols has one net more than gates."""

    name: str
    kind: str
    width: float
    lengths: list
    gates: list
    cols: list
    body: str
    dummy: bool = False

    def __post_init__(self):
        if len(self.lengths) != len(self.gates) or len(self.cols) != len(self.gates) + 1:
            raise ValueError(f"stack {self.name}: {len(self.gates)} gates need {len(self.gates) + 1} columns")

    @property
    def span(self):
        return COLUMN + sum(length + PITCH_EXTRA for length in self.lengths)

    def offsets(self):
        x = 0.0
        result = []
        for length in self.lengths:
            result.append(x)
            x += length + PITCH_EXTRA
        return result

    def col_offsets(self):
        starts = self.offsets()
        return [start + COLUMN / 2 for start in starts] + [starts[-1] + self.lengths[-1] + PITCH_EXTRA + COLUMN / 2]

    def gate_offsets(self):
        return [start + GATE_OFFSET + length / 2 for start, length in zip(self.offsets(), self.lengths)]

    def circuit(self):
        ports = sorted(set(self.gates) | set(self.cols) | {self.body})
        circuit = Circuit(self.name, ports)
        for index, (length, gate) in enumerate(zip(self.lengths, self.gates)):
            circuit.add(self.kind, f"g{index}", dict(w=self.width, l=length),
                        d=self.cols[index], g=gate, s=self.cols[index + 1], b=self.body)
        return circuit


@dataclass
class Placed:
    stack: Stack
    x: float
    y: float
    side: int
    contacts: dict = field(default_factory=dict)

    @property
    def top(self):
        return self.y + self.stack.width

    def col_x(self, index):
        return self.x + self.stack.col_offsets()[index]

    def gate_x(self, index):
        return self.x + self.stack.gate_offsets()[index]

    def gate_centres(self):
        return [(self.gate_x(i), self.y + self.stack.width / 2) for i in range(len(self.stack.gates))]

    @property
    def contact_y(self):
        if self.side > 0:
            return self.top + CONTACT_GAP
        return self.y - CONTACT_GAP


def draw_stack(cell, stack, x, y, side):
    """Draws stack with Activ from y to y + width; gate contacts on the top (side 1) or bottom (-1)."""
    layout = cell.layout()
    placed = Placed(stack, x, y, side)
    for offset, length in zip(stack.offsets(), stack.lengths):
        device = pdk.instantiate(layout, stack.kind, w=pdk.um(stack.width), l=pdk.um(length), ng="1")
        draw.place(cell, device, x + offset, y)

    yc = placed.contact_y
    edge = placed.top if side > 0 else y
    for index, length in enumerate(stack.lengths):
        gx = placed.gate_x(index)
        draw.box(cell, "GatPoly", gx - length / 2, edge, gx + length / 2, yc + side * 0.15)
        draw.poly_contact(cell, gx, yc)
        placed.contacts[index] = (gx, yc)

        net = stack.gates[index]
        for neighbour in (index, index + 1):
            if stack.cols[neighbour] == net:
                cx = placed.col_x(neighbour)
                draw.vwire(cell, "Metal1", cx, edge - side * 0.1, yc + side * 0.13)
                draw.hwire(cell, "Metal1", min(cx, gx) - 0.08, max(cx, gx) + 0.08, yc, 0.26)
    return placed


def col_via(cell, x, y, below=0.0):
    """Via1 on a source/drain column at y, with the Metal1 widened for the via (and below um further down)."""
    x, y = draw.tech.snap(x), draw.tech.snap(y)
    draw.box(cell, "Metal1", x - VIA_PAD[0] / 2, y - VIA_PAD[1] / 2 - below, x + VIA_PAD[0] / 2, y + VIA_PAD[1] / 2)
    draw.square(cell, "Via1", x, y, draw.VIA_SIZE)


def gate_via(cell, x, y_contact, y):
    """Metal1 from a gate contact to a Via1 at height y."""
    x = draw.tech.snap(x)
    low, high = sorted((y_contact, y))
    draw.box(cell, "Metal1", x - VIA_PAD[0] / 2, low - 0.145, x + VIA_PAD[0] / 2, high + 0.145)
    draw.square(cell, "Via1", x, y, draw.VIA_SIZE)


def track(cell, y, x1, x2):
    draw.hwire(cell, "Metal2", x1, x2, y)
