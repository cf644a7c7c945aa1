from dataclasses import dataclass

from .. import draw, sizing
from ..circuit import Circuit
from ..primitives import mirror

PORTS = ["vss", "vbn", "vcn", "idis", "iped", "ifold"]


@dataclass
class BiasCell:
    layout: object
    cell: object
    circuit: object
    width: float
    height: float
    mirror: object


def mirror_spec(bias, row, name="bias"):
    """The cascode mirror of the bias cell, its units cut like the row's tail chain."""
    chain = row.tail_chain()
    lengths = [length for gate, _, length in chain if gate == "vbn"]
    cascode = [length for gate, _, length in chain if gate == "vcn"]
    plain = bias.reference_units - bias.doubled_cascodes
    branches = [mirror.Branch(name, units, out="vcn", mid="vbn", cascodes=cascodes)
                for name, units, cascodes in (("ref", plain, 1), ("refd", bias.doubled_cascodes, 2)) if units]
    branches += [
        mirror.Branch("dis", bias.discharge_units, out="idis"),
        mirror.Branch("ped", bias.pedestal_units, out="iped"),
        mirror.Branch("fold", bias.fold_units, out="ifold"),
    ]
    return mirror.MirrorSpec(f"{name}_mirror", "nmos", bias.unit_width, lengths, cascode, branches,
                             gate="vbn", cascode="vcn", source="vss", order="interdigitated", rows=bias.rows)


def build(layout, bias=None, row=None, name="bias"):
    bias = bias or sizing.bias_design()
    row = row or sizing.design()
    built = mirror.build(layout, mirror_spec(bias, row, name))
    cell = layout.create_cell(name)
    draw.place(cell, built.cell, 0, 0)
    circuit = Circuit(name, PORTS)
    circuit.include(built.circuit, "mirror", {net: net for net in built.circuit.ports})

    # ports again in the top cell, where signoff and the column look for them
    missing = set(PORTS) - set(built.pins)
    if missing:
        raise ValueError(f"{name}: the mirror has no pin for {', '.join(sorted(missing))}")
    for net in PORTS:
        draw.pin(cell, net, "Metal3", *built.pins[net])
    box = cell.dbbox()
    return BiasCell(layout, cell, circuit, box.width(), box.height(), built)
