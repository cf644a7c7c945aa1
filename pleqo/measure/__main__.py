import sys

from .. import cli
from . import bias, charge, dump, gm, reset, residue, subtractor
from .common import MeasureError


def main(argv=None):
    parser = cli.Parser(prog="python3 -m pleqo.measure", description="figures of a testbench from the data it wrote")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("gm", help="G_m flatness from the gm testbench sweep")
    command.add_argument("sweep", help="wrdata file with the columns w, isum_p and isum_n")
    command = commands.add_parser("charge", help="charge per code from the charge testbench")
    command.add_argument("folder", help="run folder holding charge_steady.txt and charge_<weight in mV>.txt")
    command = commands.add_parser("bias",
                                  help="tail, discharge, pedestal, fold and hold errors from the bias testbench")
    command.add_argument("currents", help="wrdata file with out, tail0 to tail7, discharge, pedestal, fold and hold")
    command = commands.add_parser("dump", help="dump voltage against the summing nets from the dump-holder testbench")
    command.add_argument("levels", help="wrdata file with k, idump, dump, sum_p and sum_n")
    command = commands.add_parser("subtractor", help="output current error from the subtractor testbench")
    command.add_argument("folder", help="run folder holding subtractor_0.txt and subtractor_1.txt")
    command = commands.add_parser("reset", help="settling, charge injection and leakage of the reset switch")
    command.add_argument("folder", help="run folder holding reset_cycle.txt and reset_hold.txt")
    command = commands.add_parser("residue", help="counts of chained conversions against the subtractor's steady output")
    command.add_argument("folder", help="run folder holding residue_tran.txt and residue_steady.txt")
    args = parser.parse_args(argv)

    try:
        if args.command == "gm":
            gm.print_gm(gm.gm_file(args.sweep))
        elif args.command == "bias":
            bias.print_bias(bias.bias_errors(args.currents))
        elif args.command == "dump":
            dump.print_dump(dump.dump_levels(args.levels))
        elif args.command == "subtractor":
            subtractor.print_subtractor(subtractor.subtractor_folder(args.folder))
        elif args.command == "residue":
            residue.print_residue(residue.residue_folder(args.folder))
        elif args.command == "reset":
            reset.print_reset(reset.reset_folder(args.folder))
        else:
            charge.print_charge(charge.charge_folder(args.folder))
    except MeasureError as error:
        parser.exit(1, f"{parser.prog} {args.command}: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "python3 -m pleqo.measure"))
