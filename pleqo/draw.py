import klayout.db as db

from . import tech

VIA_SIZE = 0.19
CONT_SIZE = 0.16
WIRE = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2}
PAD = 0.32
TRACK = {"Metal1": 0.4, "Metal2": 0.45, "Metal3": 0.45}


def dbu(value):
    return int(round(tech.snap(value) / tech.DBU))


def index(cell, name):
    return cell.layout().layer(*tech.layer(name))


def box(cell, name, x1, y1, x2, y2):
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    shape = db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))
    cell.shapes(index(cell, name)).insert(shape)
    return shape


def square(cell, name, x, y, size):
    """A square centred on (x, y) after snapping the centre, so that it stays square."""
    x, y = tech.snap(x), tech.snap(y)
    return box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(cell, name, x1, x2, y, width=None):
    half = (width or WIRE[name]) / 2
    return box(cell, name, x1, y - half, x2, y + half)


def vwire(cell, name, x, y1, y2, width=None):
    half = (width or WIRE[name]) / 2
    return box(cell, name, x - half, y1, x + half, y2)


def via1(cell, x, y):
    square(cell, "Via1", x, y, VIA_SIZE)
    square(cell, "Metal1", x, y, PAD)
    square(cell, "Metal2", x, y, PAD)


def via2(cell, x, y):
    square(cell, "Via2", x, y, VIA_SIZE)
    square(cell, "Metal2", x, y, PAD)
    square(cell, "Metal3", x, y, PAD)


def poly_contact(cell, x, y):
    """Contact from GatPoly to Metal1 centred at (x, y); the poly pad is 0.3 um square."""
    square(cell, "Cont", x, y, CONT_SIZE)
    square(cell, "GatPoly", x, y, 0.3)
    square(cell, "Metal1", x, y, PAD)


def pin(cell, name, metal, x1, y1, x2, y2):
    """A port: the pin shape and its label on the same metal."""
    box(cell, metal + ".pin", x1, y1, x2, y2)
    text = db.Text(name, db.Trans(db.Vector(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2))))
    cell.shapes(index(cell, metal + ".text")).insert(text)


def region(cell, name, recursive=True):
    layer = index(cell, name)
    if recursive:
        return db.Region(cell.begin_shapes_rec(layer))
    return db.Region(cell.shapes(layer))


def outline(cell, grid=tech.PLACEMENT_GRID):
    """Moves cell's content so that it starts at the origin and draws prBoundary over whole steps of
    grid, so that cells placed edge to edge land on the grid; returns the outline's (width, height)."""
    bounds = cell.dbbox()
    cell.transform(db.DTrans(-bounds.left, -bounds.bottom))
    width, height = tech.snap_up(bounds.width(), grid), tech.snap_up(bounds.height(), grid)

    # Metal3 pins on the top edge follow it up
    top, raised = dbu(bounds.height()), dbu(height)
    for name in ("Metal3", "Metal3.pin"):
        for shape in cell.shapes(index(cell, name)).each():
            if shape.is_box() and shape.box.top == top:
                shape.box = db.Box(shape.box.left, shape.box.bottom, shape.box.right, raised)
    box(cell, "prBoundary", 0.0, 0.0, width, height)
    return width, height


def off_grid(cell, grid=tech.PLACEMENT_GRID):
    """Why cell's outline does not start at the origin or span whole steps of grid, or None."""
    extent, step = cell.bbox(), round(grid / cell.layout().dbu)
    bounds = cell.dbbox()
    if (extent.left, extent.bottom) != (0, 0):
        return f"{cell.name} starts at ({bounds.left:g}, {bounds.bottom:g}) um, not at the origin"
    if extent.width() % step or extent.height() % step:
        return f"{cell.name} is {bounds.width():g} um x {bounds.height():g} um, not whole {grid:g} um steps"
    return None


def place(parent, child, x, y, mirror_x=False, flip=None):
    """Instance of child with its origin at (x, y); mirror_x flips it about the x axis. flip, the
    child's width, flips it left to right instead, with its lower left corner kept at (x, y)."""
    if flip is not None:
        trans = db.Trans(db.Trans.M90, dbu(x + flip), dbu(y))
    else:
        trans = db.Trans(db.Trans.M0 if mirror_x else db.Trans.R0, dbu(x), dbu(y))
    return parent.insert(db.CellInstArray(child.cell_index(), trans))


def labels(cell, metals=("Metal1", "Metal2", "Metal3")):
    """Port name to metal for every label in cell's own shapes that sits on a pin of its metal."""
    found = {}
    for metal in metals:
        pins = region(cell, metal + ".pin", recursive=False)
        for shape in cell.shapes(index(cell, metal + ".text")).each():
            point = shape.text.trans.disp
            if pins.interacting(db.Region(db.Box(point, point).enlarged(1))).count():
                found[shape.text.string] = metal
    return found
