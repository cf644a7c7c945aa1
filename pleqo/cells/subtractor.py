from dataclasses import dataclass

from .. import draw, route, sizing
from ..circuit import Circuit
from ..primitives import guard, mirror, switches
from ..primitives.stack import Stack

PORTS = ["vdd", "vss", "vcp", "ifold", "sum_p", "sum_n", "chop", "dis", "out", "park"]
# nets that leave the switch row, and where
DOWN = ("mg", "mx")
UP = ("fa", "fb")
SPINE = ("sum_p", "sum_n", "vcp", "chop", "dis", "out", "park")
# the digital trunks beside vdd's stack and park only, out last, beside the fold's ring
TRUNK_NETS = ("dis_b", "dis", "chop_b", "chop", "park", "vcp", "ifold", "sum_p", "sum_n") + UP + DOWN + ("out",)
# Tracks nearest the row first. out lies beside park alone, and the inverters' outputs and the
# digital gates lie two empty tracks past the analog nets: a fF from a dis edge to fa, mp or out
# moved every count by up to 0.7 count in the residue testbench.
COLUMNS = ("out", "park", "fa", "fb", "sum_p", "sum_n", "sop", "sqp", "mg", "son", "sqn", "mx", "mp", None, None,
           "chop_b", "dis_b")
GATES = ("mp", "vcp", None, None, "chop", "chop_b", "dis_b", "dis")
# the cascode bias, joined by a riser instead of a trunk
RISERS = ("mp",)
PIN = 0.6
SHIELD_END = 0.6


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
    """The NMOS mirror without cascodes, its diode on mg and its output on mx; each unit is one long
    device on mg, half its gates in each row of the primitive, which keeps the rows and mx short. The
    row tracks are spread across the units' width, apart from mg's."""
    branches = [mirror.Branch("in", sub.mirror_units, out="mg"), mirror.Branch("out", sub.mirror_units, out="mx")]
    half = len(sub.mirror_lengths) // 2
    return mirror.MirrorSpec(f"{name}_mirror", "nmos", sub.mirror_width, list(sub.mirror_lengths[:half]),
                             list(sub.mirror_lengths[half:]), branches, gate="mg", cascode="mg", source="vss",
                             order="centroid", rows=sub.mirror_rows, spread=True)


def stacks(sub, holder):
    """PMOS: sum_p's cascode, sum_n's steering pair and its cascodes to out and to park, the chop
    switches and the inverters' PMOS. NMOS: the mirror's cascodes to out and to park, their steering
    pair, the input cascode diode and the inverters' NMOS.

    The steering pairs join sum_n and the mirror's output mx, which sit at fixed voltages, to the
    source of the out cascode or of the park cascode, so that no node that follows out is taken away
    from it when dis rises."""
    cascode = dict(kind="pmos", width=holder.cascode_width, body="nw")
    drive = dict(width=sub.steer_width)
    lower = dict(kind="nmos", width=sub.cascode_width, body="sub")
    pmos = [
        Stack("casco", gates=["vcp"], cols=["out", "sop"], lengths=[holder.cascode_length], **cascode),
        Stack("steerp", "pmos", gates=["dis", "dis_b"], cols=["sop", "sum_n", "sqp"], lengths=[sub.steer_length] * 2,
              body="nw", **drive),
        Stack("cascq", gates=["vcp"], cols=["sqp", "park"], lengths=[holder.cascode_length], **cascode),
        Stack("cascp", gates=["vcp"], cols=["mp", "sum_p"], lengths=[holder.cascode_length], **cascode),
        Stack("chopa", "pmos", sub.switch_width, [sub.switch_length] * 2, ["chop", "chop_b"],
              ["sum_p", "fa", "sum_n"], "nw"),
        Stack("chopb", "pmos", sub.switch_width, [sub.switch_length] * 2, ["chop_b", "chop"],
              ["sum_p", "fb", "sum_n"], "nw"),
        Stack("invp", "pmos", sub.switch_width, [sub.inverter_length] * 2, ["chop", "dis"],
              ["chop_b", "vdd", "dis_b"], "nw"),
    ]
    nmos = [
        Stack("caso", gates=["mp"], cols=["out", "son"], lengths=[sub.cascode_length], **lower),
        Stack("steern", "nmos", gates=["dis_b", "dis"], cols=["son", "mx", "sqn"], lengths=[sub.steer_length] * 2,
              body="sub", **drive),
        Stack("cascd", gates=["mp"], cols=["mp", "mg"], lengths=[sub.cascode_length], **lower),
        Stack("casq", gates=["mp"], cols=["park", "sqn"], lengths=[sub.cascode_length], **lower),
        Stack("invn", "nmos", sub.inverter_width, [sub.inverter_length] * 2, ["chop", "dis"],
              ["chop_b", "vss", "dis_b"], "sub"),
    ]
    return pmos, nmos


def build(layout, sub=None, holder=None, name="subtractor"):
    sub = sub or sizing.subtractor_design()
    holder = holder or sizing.holder_design()
    cell = layout.create_cell(name)
    circuit = Circuit(name, PORTS)

    built = mirror.build(layout, mirror_spec(sub, name))
    fold = mirror.build(layout, fold_spec(sub, name))
    mirror_x = 0.6 + len(TRUNK_NETS) * switches.TRUNK_PITCH + guard.WIDTH["ntap1"]
    # flipped left to right, so that its output's trunk comes out beside the switch row's trunks
    draw.place(cell, built.cell, mirror_x, 0, flip=built.width)
    def flipped(box):
        return mirror_x + built.width - box[2], box[1], mirror_x + built.width - box[0], box[3]
    circuit.include(built.circuit, "mirror", {net: net for net in built.circuit.ports})

    # switch row, its trunks at the left, between the two mirrors
    pmos, nmos = stacks(sub, holder)
    row = switches.build(layout, cell, circuit, name, pmos, nmos, TRUNK_NETS, down=DOWN, up=UP + SPINE,
                         y=built.height + 2 * route.EDGE + 2 * route.PITCH, risers=RISERS,
                         order=COLUMNS, gate_order=GATES)
    # one substrate under both ptap rings
    circuit.join(f"mirror_{built.spec.body}", "sub")
    trunks, edge_low, edge_high = row.trunks, row.low, row.high
    vdd_x, vdd_y = row.vdd
    vss_x, vss_y = row.vss

    # channel A: the mirror's trunks to the switch row's, and vss to the inverters' ring
    pins = [route.Pin(net, mirror_x + built.width - (box[0] + box[2]) / 2, built.height, "below")
            for net, box in built.pins.items() if net in DOWN + ("vss",)]
    pins += [route.Pin(net, trunks[net], edge_low, "above") for net in DOWN]
    pins.append(route.Pin("vss", vss_x, vss_y + route.END, "above"))
    route.channel(cell, pins, built.height, order=list(DOWN) + ["vss"])
    # vss across the whole channel, a shield between the row's digital tracks and mg and mx
    draw.hwire(cell, "Metal2", SHIELD_END, mirror_x + built.width - SHIELD_END,
               built.height + route.EDGE + len(DOWN) * route.PITCH)

    # channel B: the fold's trunks to the switch row's, and ifold and vdd on to the top edge
    fold_y = edge_high + 2 * route.EDGE + 3 * route.PITCH
    draw.place(cell, fold.cell, mirror_x, fold_y)
    circuit.include(fold.circuit, "fold", {net: net for net in fold.circuit.ports})
    pins = [route.Pin(net, mirror_x + (box[0] + box[2]) / 2, fold_y, "above") for net, box in fold.pins.items()]
    pins += [route.Pin(net, trunks[net], edge_high, "below") for net in UP]
    pins += [route.Pin("ifold", trunks["ifold"], edge_high, "below"),
             route.Pin("vdd", vdd_x, vdd_y - route.END, "below")]
    route.channel(cell, pins, edge_high, order=["vdd", "fa", "fb", "ifold"])
    # vdd across the whole channel, a shield between the row's gate tracks and fa and fb
    draw.hwire(cell, "Metal2", SHIELD_END, mirror_x + fold.width - SHIELD_END, edge_high + route.EDGE)

    # port pins on the top edge, and vss on the mirror's own pin
    cell_top = fold_y + fold.height
    for net, x in [(net, trunks[net]) for net in SPINE] + [("ifold", trunks["ifold"]), ("vdd", vdd_x)]:
        draw.vwire(cell, "Metal3", x, edge_high, cell_top)
        draw.pin(cell, net, "Metal3", x - 0.1, cell_top - PIN, x + 0.1, cell_top)
    draw.pin(cell, "vss", "Metal3", *flipped(built.pins["vss"]))
    width, height = draw.outline(cell)
    return SubtractorCell(layout, cell, circuit, width, height, fold, built)
