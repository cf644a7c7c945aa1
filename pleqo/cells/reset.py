from dataclasses import dataclass

from .. import draw, sizing
from ..circuit import Circuit
from ..primitives import switches
from ..primitives.stack import Stack

PORTS = ["vdd", "vss", "rst", "vreset", "out"]
# out next to the quiet vreset only, and far from rst_b, whose edge would otherwise couple onto it
TRUNK_NETS = ("rst_b", "rst", "vreset", "out")
TRACKS = ("out", "vreset")
PIN = 0.6


@dataclass
class ResetCell:
    layout: object
    cell: object
    circuit: object
    width: float
    height: float


def stacks(reset):
    """The transmission gate's PMOS and the inverter's, then their NMOS."""
    gate = dict(width=reset.switch_width, lengths=[reset.switch_length])
    inverter = dict(width=reset.inverter_width, lengths=[reset.inverter_length])
    pmos = [Stack("gatep", "pmos", gates=["rst_b"], cols=["vreset", "out"], body="nw", **gate),
            Stack("invp", "pmos", gates=["rst"], cols=["rst_b", "vdd"], body="nw", **inverter)]
    nmos = [Stack("gaten", "nmos", gates=["rst"], cols=["vreset", "out"], body="sub", **gate),
            Stack("invn", "nmos", gates=["rst"], cols=["rst_b", "vss"], body="sub", **inverter)]
    return pmos, nmos


def build(layout, reset=None, name="reset"):
    reset = reset or sizing.reset_design()
    cell = layout.create_cell(name)
    circuit = Circuit(name, PORTS)
    pmos, nmos = stacks(reset)
    row = switches.build(layout, cell, circuit, name, pmos, nmos, TRUNK_NETS, up=TRUNK_NETS[1:],
                         prefixes=("upper", "lower"), order=TRACKS)

    # pins: Metal3 at the top edge, Metal1 on the rings
    for net in TRUNK_NETS[1:]:
        x = row.trunks[net]
        draw.pin(cell, net, "Metal3", x - 0.1, row.high - PIN, x + 0.1, row.high)
    for net, ring, dx in (("vdd", row.pmos.ring.outer, 0.0), ("vss", row.nmos.ring.outer, row.width - row.nmos.width)):
        draw.pin(cell, net, "Metal1", dx + ring[0] + 0.15, ring[1] + 0.15, dx + ring[0] + 0.65, ring[1] + 0.65)
    width, height = draw.outline(cell)
    return ResetCell(layout, cell, circuit, width, height)
