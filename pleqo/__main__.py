import argparse
import os
import sys

from . import pdk
from .cells import gm_cell, gm_doublet

CELLS = {"gm_cell": gm_cell.build, "gm_doublet": gm_doublet.build}


def build(out):
    for folder in ("gds", "spice", "cdl"):
        os.makedirs(os.path.join(out, folder), exist_ok=True)
    for name, builder in CELLS.items():
        built = builder(pdk.new_layout())
        built.cell.write(os.path.join(out, "gds", f"{name}.gds"))
        with open(os.path.join(out, "spice", f"{name}.spice"), "w") as handle:
            handle.write(built.circuit.spice())
        with open(os.path.join(out, "cdl", f"{name}.cdl"), "w") as handle:
            handle.write(built.circuit.cdl())
        print(f"{name} {built.width:.2f} um x {built.height:.2f} um, {len(built.circuit.devices)} devices")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pleqo")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the GDS and netlists of every cell")
    command.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    if args.command == "build":
        build(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
