from dataclasses import dataclass

from .. import draw, route, sizing
from ..circuit import Circuit
from ..primitives import island, mirror
from ..primitives.stack import CONTACT_GAP, Stack, gate_via, track

PORTS = ["vdd", "vss", "vbn", "vcn", "vcp", "idis", "iped", "ifold", "ihold"]
# island to the mirror, and the vcp jog above the mirror
ISLAND_GAP = 1.5
JOG = 0.6


@dataclass
class BiasCell:
    layout: object
    cell: object
    circuit: object
    width: float
    height: float
    mirror: object
    side: object
    level: object


def level_stack(bias):
    """The vcp diode, its gate strips in series."""
    count = len(bias.level_lengths)
    cols = ["vdd"] + [f"level_{index}" for index in range(1, count)] + ["vcp"]
    return Stack("level", "pmos", bias.level_width, list(bias.level_lengths), ["vcp"] * count, cols, "nw")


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


def side_spec(bias, row, name="bias"):
    """The hold and vcp sinks. They sit in a mirror of their own because seven output nets do not fit
    the tracks of one unit_width row, and neither needs the matching of the column currents."""
    chain = row.tail_chain()
    lengths = [length for gate, _, length in chain if gate == "vbn"]
    cascode = [length for gate, _, length in chain if gate == "vcn"]
    branches = [mirror.Branch("hold", bias.hold_units, out="ihold"),
                mirror.Branch("level", bias.level_units, out="vcp")]
    return mirror.MirrorSpec(f"{name}_side_mirror", "nmos", bias.unit_width, lengths, cascode, branches,
                             gate="vbn", cascode="vcn", source="vss", order="interdigitated", rows=bias.side_rows)


def _lift(cell, x, y_from, y_to):
    draw.vwire(cell, "Metal3", x, y_from, y_to + route.END)
    draw.square(cell, "Via2", x, y_to, draw.VIA_SIZE)


def _centre(pin):
    return (pin[0] + pin[2]) / 2


def build(layout, bias=None, row=None, name="bias"):
    bias = bias or sizing.bias_design()
    row = row or sizing.design()
    built = mirror.build(layout, mirror_spec(bias, row, name))
    side = mirror.build(layout, side_spec(bias, row, name))
    cell = layout.create_cell(name)
    draw.place(cell, built.cell, 0, 0)
    side_x = built.width + ISLAND_GAP
    draw.place(cell, side.cell, side_x, 0)
    circuit = Circuit(name, PORTS)
    circuit.include(built.circuit, "mirror", {net: net for net in built.circuit.ports})
    circuit.include(side.circuit, "side", {net: net for net in side.circuit.ports})
    # one substrate under both rings
    circuit.join(f"side_{side.spec.body}", f"mirror_{built.spec.body}")
    missing = set(PORTS) - set(built.pins) - set(side.pins) - {"vdd"}
    if missing:
        raise ValueError(f"{name}: the mirrors have no pin for {', '.join(sorted(missing))}")

    # gate, cascode and source of the side mirror from the main one, over the main one's top
    top = max(built.height, side.height)
    for step, net in enumerate(("vbn", "vss", "vcn")):
        y = top + JOG * (step + 1)
        main_x, side_x_pin = _centre(built.pins[net]), side_x + _centre(side.pins[net])
        _lift(cell, main_x, built.height - 0.6, y)
        _lift(cell, side_x_pin, side.height - 0.6, y)
        draw.hwire(cell, "Metal2", main_x - route.END, side_x_pin + route.END, y)

    # vcp diode beside the side mirror, its top level with the mirror's
    level = island.build(layout, f"{name}_level", "pmos", [level_stack(bias)], "vdd", ["vcp"])
    level_x = side_x + side.width + ISLAND_GAP
    level_y = side.height - level.height
    draw.place(cell, level.cell, level_x, level_y)
    circuit.include(level.circuit, "level", {"vdd": "vdd", "nw": "nw", "vcp": "vcp"})
    diode = level.placed["level"]
    island.to_ring(level.cell, level, diode.col_x(0))
    for index in range(1, len(bias.level_lengths)):
        # a column of a 0.3 um strip alone is below M1.d
        x = diode.col_x(index)
        draw.vwire(level.cell, "Metal1", x, level.row_y - 0.25, level.row_y + bias.level_width, 0.2)
    contacts = [diode.contacts[index] for index in sorted(diode.contacts)]
    draw.hwire(level.cell, "Metal1", contacts[0][0], contacts[-1][0], contacts[0][1], 0.32)
    vcp_y = contacts[0][1] + CONTACT_GAP + 0.15
    gate_via(level.cell, contacts[0][0], contacts[0][1], vcp_y)
    track(level.cell, vcp_y, level.ring.inner[0] + 0.3, contacts[0][0] + 0.3)

    # vcp from the side mirror's trunk over its top edge into the island
    trunk_x = side_x + _centre(side.pins["vcp"])
    jog_y = side.height + JOG
    entry_x = level_x + level.ring.inner[0] + 0.5
    _lift(cell, trunk_x, side.height - 0.6, jog_y)
    draw.hwire(cell, "Metal2", trunk_x - route.END, entry_x + route.END, jog_y)
    _lift(cell, entry_x, level_y + vcp_y - route.END, jog_y)
    draw.square(cell, "Via2", entry_x, level_y + vcp_y, draw.VIA_SIZE)

    # ports again in the top cell, where signoff and the column look for them
    pins = {net: box for net, box in built.pins.items()}
    pins["ihold"] = side.pins["ihold"]
    pins["ihold"] = (side_x + pins["ihold"][0], pins["ihold"][1], side_x + pins["ihold"][2], pins["ihold"][3])
    pins["vcp"] = (entry_x - 0.1, jog_y - 0.5, entry_x + 0.1, jog_y + 0.1)
    for net in PORTS:
        if net != "vdd":
            draw.pin(cell, net, "Metal3", *pins[net])
    ox1, oy1, _, _ = level.ring.outer
    draw.pin(cell, "vdd", "Metal1", level_x + ox1 + 0.15, level_y + oy1 + 0.15, level_x + ox1 + 0.85,
             level_y + oy1 + 0.85)
    width, height = draw.outline(cell)
    return BiasCell(layout, cell, circuit, width, height, built, side, level)
