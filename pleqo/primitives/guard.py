from dataclasses import dataclass

import klayout.db as db

from .. import draw, pdk, tech
from ..circuit import Circuit

# ntap1 pieces draw nBuLay, which needs 1 um of width (NBL.a)
WIDTH = {"ptap1": 0.8, "ntap1": 1.0}
METAL_INSET = 0.15
# ring to cell outline: abutted rings stay 2 HALO apart, above Act.b, and their pSD joins
HALO = 0.15


_CLEAR = {}


def _clear(kind, width, height):
    """True when the contacts of a ring around a width x height box keep Cnt.b at its corners. The tap
    PCell centres its contacts in each piece, so for some lengths a side's end contact comes within
    0.18 um of the corner piece's."""
    key = (kind, round(width, 6), round(height, 6))
    if key not in _CLEAR:
        layout = db.Layout()
        layout.dbu = tech.DBU
        ring = build(layout, "probe", kind, (0, 0, width, height), "net", "well")
        contacts = db.Region(ring.cell.begin_shapes_rec(layout.layer(*tech.layer("Cont")))).merged()
        _CLEAR[key] = contacts.space_check(round(tech.rule("Cnt_b") / tech.DBU)).is_empty()
    return _CLEAR[key]


def fit(inner, kind, grid=tech.PLACEMENT_GRID):
    """inner with its right and top edges raised so that the ring and its halo span whole grid steps,
    and further, a step at a time, until the ring's corner contacts are clear."""
    width = WIDTH[kind]
    x1, y1, x2, y2 = inner
    outer_width = tech.snap_up(x2 - x1 + 2 * (width + HALO), grid) - 2 * HALO
    outer_height = tech.snap_up(y2 - y1 + 2 * (width + HALO), grid) - 2 * HALO
    for _ in range(8):
        inner_width, inner_height = outer_width - 2 * width, outer_height - 2 * width
        if _clear(kind, inner_width, inner_height):
            break
        outer_width += grid
    else:
        raise ValueError(f"no {kind} ring around {x2 - x1:.3f} um x {y2 - y1:.3f} um keeps its corner contacts apart")
    return (x1, y1, round(x1 - 2 * width + outer_width, 6), round(y1 - 2 * width + outer_height, 6))


def halo(cell, ring):
    """pSD from the ring's outer edge to the cell outline, HALO beyond it, so that abutted cells share it."""
    if ring.kind != "ptap1":
        raise ValueError(f"the halo is drawn around a ptap1 ring, not {ring.kind}")
    ox1, oy1, ox2, oy2 = ring.outer
    inside = ring.width / 2
    outline = db.DBox(ox1 - HALO, oy1 - HALO, ox2 + HALO, oy2 + HALO)
    core = db.DBox(ox1 + inside, oy1 + inside, ox2 - inside, oy2 - inside)
    dbu = cell.layout().dbu
    cell.shapes(draw.index(cell, "pSD")).insert(db.Region(outline.to_itype(dbu)) - db.Region(core.to_itype(dbu)))
    return outline


@dataclass
class Ring:
    kind: str
    net: str
    well: str
    cell: object
    circuit: Circuit
    outer: tuple
    inner: tuple
    width: float


def build(layout, name, kind, inner, net, well):
    """Closed ring of kind (ptap1 or ntap1) around the box inner = (x1, y1, x2, y2), tied to net."""
    if kind not in WIDTH:
        raise ValueError(f"guard ring kind must be ptap1 or ntap1, not {kind!r}")
    width = WIDTH[kind]
    x1, y1, x2, y2 = inner
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise ValueError(f"guard ring {name}: empty inner box {inner}")
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
    cell = layout.create_cell(name)

    # sides: the vertical ones own the corners so that no two pieces overlap
    pieces = [
        (ox1, oy1, width, oy2 - oy1),
        (x2, oy1, width, oy2 - oy1),
        (x1, oy1, x2 - x1, width),
        (x1, y2, x2 - x1, width),
    ]
    for px, py, pw, pl in pieces:
        tap = pdk.instantiate(layout, kind, w=pdk.um(pw), l=pdk.um(pl))
        draw.place(cell, tap, px, py)

    # one continuous Metal1 ring over the pieces, which leave gaps at their joints
    inset = METAL_INSET
    draw.box(cell, "Metal1", ox1 + inset, oy1 + inset, ox2 - inset, oy1 + width - inset)
    draw.box(cell, "Metal1", ox1 + inset, oy2 - width + inset, ox2 - inset, oy2 - inset)
    draw.box(cell, "Metal1", ox1 + inset, oy1 + inset, ox1 + width - inset, oy2 - inset)
    draw.box(cell, "Metal1", ox2 - width + inset, oy1 + inset, ox2 - inset, oy2 - inset)

    area = (ox2 - ox1) * (oy2 - oy1) - (x2 - x1) * (y2 - y1)
    perimeter = 2 * ((ox2 - ox1) + (oy2 - oy1)) + 2 * ((x2 - x1) + (y2 - y1))
    circuit = Circuit(name, [net, well])
    circuit.add(kind, "ring", dict(w=width, l=perimeter / 2, a=area, p=perimeter), tie=net, well=well)
    return Ring(kind, net, well, cell, circuit, (ox1, oy1, ox2, oy2), inner, width)


def is_closed(ring):
    """True when the ring's Activ is one piece with exactly one hole."""
    active = draw.region(ring.cell, "Activ").merged()
    if active.count() != 1:
        return False
    polygon = next(active.each())
    return polygon.holes() == 1
