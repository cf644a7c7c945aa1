import os
import shutil
import sys
import tempfile
import threading

import klayout.db as db

from . import tech

LIBRARY = "SG13_dev"

KINDS = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "cmim": "cap_cmim",
    "ptap1": "ptap1",
    "ntap1": "ntap1",
}


_registering = threading.Lock()


class PCellError(RuntimeError):
    pass


def library(kit=tech.KIT):
    """The kit's SG13_dev PCell library, registered as the kit's autorun macro does."""
    root = tech.kit_root(kit)
    with _registering:
        lib = db.Library.library_by_name(LIBRARY)
        if lib is not None:
            return lib
        python = os.path.join(root, "libs.tech", "klayout", "python")
        for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
            if not os.path.isdir(path):
                raise tech.KitError(f"{path} is missing from the kit")
            if path not in sys.path:
                sys.path.append(path)
        _register()

        lib = db.Library.library_by_name(LIBRARY)
        if lib is None:
            raise tech.KitError(f"the kit's python folder did not register {LIBRARY}")
        return lib


def _register():
    # The kit's library writes each preprocessed PCell module to <module>_pre.py in the temporary
    # folder, imports it and deletes it, so two processes that register at once delete each
    # other's files. It gets a folder of its own for the import. tempfile.tempdir is process-wide,
    # so library() holds a lock while it is switched, and a thread that makes temporary files
    # without a dir= must not run meanwhile.
    private = tempfile.mkdtemp(prefix="sg13g2_pycell_")
    shared = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private)


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    return layout


def instantiate(layout, kind, **params):
    """A PCell variant of the kit in layout; parameters are strings with units ('2u')."""
    if kind not in KINDS:
        raise PCellError(f"unknown device kind {kind!r}; one of {', '.join(KINDS)}")
    for key, value in params.items():
        if not isinstance(value, str):
            raise PCellError(f"{kind} parameter {key} must be a string such as '2u', not {value!r}")
    lib = library()
    declaration = lib.layout().pcell_declaration(kind)
    if declaration is None:
        raise PCellError(f"{LIBRARY} has no PCell {kind}")
    known = {p.name for p in declaration.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise PCellError(f"{kind} has no parameter {', '.join(sorted(unknown))}")
    cell = layout.create_cell(kind, LIBRARY, params)
    if cell is None:
        raise PCellError(f"{LIBRARY} could not make {kind} with {params}")
    if cell.bbox().empty():
        layout.delete_cell(cell.cell_index())
        raise PCellError(f"{kind} with {params} drew nothing")
    if kind in ("nmos", "pmos") and _gate_area(layout, cell) == 0:
        layout.delete_cell(cell.cell_index())
        raise PCellError(f"{kind} with {params} drew no gate")
    return cell


def _gate_area(layout, cell):
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))

    return (region("Activ") & region("GatPoly")).area()


def um(value):
    """A length in um as the string a PCell takes."""
    text = f"{tech.snap(value):.3f}".rstrip("0").rstrip(".")
    return text + "u"
