import errno
import os
import shutil
import sys
import tempfile

from . import cli, pdk
from .cells import bias, dump_holder, gm_cell, gm_doublet, reset, subtractor

CELLS = {"gm_cell": gm_cell.build, "gm_doublet": gm_doublet.build, "bias": bias.build,
         "dump_holder": dump_holder.build, "subtractor": subtractor.build, "reset": reset.build}
VIEWS = ("gds", "spice", "cdl")


class BuildError(RuntimeError):
    pass


def _write(built, view, path):
    if view == "gds":
        built.cell.write(path)
        return
    text = built.circuit.spice() if view == "spice" else built.circuit.cdl()
    with open(path, "w") as handle:
        handle.write(text)


def _make_folders(path, made):
    """os.makedirs that notes every folder it makes, outermost first."""
    missing = []
    while not os.path.isdir(path):
        missing.append(path)
        path = os.path.dirname(path)
    for folder in reversed(missing):
        # a build into a sibling folder can make a shared parent first
        try:
            os.mkdir(folder)
        except FileExistsError:
            if not os.path.isdir(folder):
                raise
            continue
        made.append(folder)


def _install(staged, out, paths):
    """Moves every staged view into out, or puts the old views back when one move fails."""
    made, moved = [], []
    try:
        for relative in paths:
            target = os.path.join(out, relative)
            _make_folders(os.path.dirname(target), made)
            old = os.path.join(staged, "old", relative)
            had = os.path.lexists(target)
            if had:
                _make_folders(os.path.dirname(old), [])
                os.replace(target, old)
            moved.append((relative, had))
            os.replace(os.path.join(staged, "new", relative), target)
    except OSError:
        for relative, had in reversed(moved):
            target = os.path.join(out, relative)
            if not os.path.lexists(os.path.join(staged, "new", relative)):
                os.remove(target)
            if had:
                os.replace(os.path.join(staged, "old", relative), target)
        _remove_folders(made)
        raise


def _remove_folders(made):
    for folder in reversed(made):
        try:
            os.rmdir(folder)
        except OSError as error:
            # another build may have written into it meanwhile
            if error.errno != errno.ENOTEMPTY:
                raise


def build(out):
    """Draws every cell and writes its views into out, all of them or none."""
    out = os.path.abspath(out)
    paths = [os.path.join(view, f"{name}.{view}") for name in CELLS for view in VIEWS]
    if os.path.lexists(out) and not os.path.isdir(out):
        raise BuildError(f"{out} is not a folder")
    for relative in paths:
        target = os.path.join(out, relative)
        if os.path.lexists(target) and not os.path.isfile(target):
            raise BuildError(f"{target} is in the way and is not a file")
        if os.path.lexists(os.path.dirname(target)) and not os.path.isdir(os.path.dirname(target)):
            raise BuildError(f"{os.path.dirname(target)} is not a folder")

    pdk.library()
    cells = {name: builder(pdk.new_layout()) for name, builder in CELLS.items()}

    # Staged inside out, so that every move stays on out's own file system (out may be a mount
    # point) and nothing is written into its parent.
    made = []
    _make_folders(out, made)
    try:
        staged = tempfile.mkdtemp(prefix=".staging.", dir=out)
        try:
            for name, built in cells.items():
                for view in VIEWS:
                    path = os.path.join(staged, "new", view, f"{name}.{view}")
                    _make_folders(os.path.dirname(path), [])
                    _write(built, view, path)
            _install(staged, out, paths)
        finally:
            shutil.rmtree(staged, ignore_errors=True)
    except BaseException:
        _remove_folders(made)
        raise
    return cells


def main(argv=None):
    parser = cli.Parser(prog="python3 -m pleqo", description="Pleqo cell generator for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the GDS and netlists of every cell")
    command.add_argument("--out", required=True,
                         help="folder that receives gds/, spice/ and cdl/; views already there are replaced")
    args = parser.parse_args(argv)

    cli.check_folder(parser, "--out", args.out)
    try:
        cells = build(args.out)
    except (BuildError, pdk.PCellError, *cli.ERRORS) as error:
        cli.stop(parser, error)
    for name, built in cells.items():
        box = built.cell.dbbox()
        transistors = sum(device.kind in ("nmos", "pmos") for device in built.circuit.devices)
        print(f"{name} {box.width():.2f} um x {box.height():.2f} um, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "python3 -m pleqo"))
