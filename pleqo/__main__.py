import argparse
import os
import sys

from . import pdk
from .cells import gm_cell


def build(out):
    layout = pdk.new_layout()
    gm = gm_cell.build(layout)
    for folder in ("gds", "spice", "cdl"):
        os.makedirs(os.path.join(out, folder), exist_ok=True)
    gm.cell.write(os.path.join(out, "gds", "gm_cell.gds"))
    with open(os.path.join(out, "spice", "gm_cell.spice"), "w") as handle:
        handle.write(gm.circuit.spice())
    with open(os.path.join(out, "cdl", "gm_cell.cdl"), "w") as handle:
        handle.write(gm.circuit.cdl())
    print(f"gm_cell {gm.width:.2f} um x {gm.height:.2f} um, {len(gm.circuit.devices)} devices")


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
