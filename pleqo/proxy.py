import concurrent.futures
import os
import sys
import tempfile
import time
from dataclasses import dataclass

import numpy as np

from . import bench, cli, levels, spice
from .measure.common import MeasureError, check_time, read_columns
from .measure.residue import PERIOD, crossing, phases

CORNER = "tt"
CELLS = ("bias", "gm_cell", "dump_holder", "subtractor", "reset")
SCHEMATICS = os.path.join("build", "spice")
# netlists that replace the schematic in each run
NETLISTS = {
    "schematic": {},
    "extraction": {"subtractor": os.path.join("build", "reduced", "subtractor.spice")},
}
# every cell's full and reduced extraction, at three corners
REDUCTION = {
    "full": {cell: os.path.join("build", "extracted", f"{cell}.spice") for cell in CELLS},
    "reduced": {cell: os.path.join("build", "reduced", f"{cell}.spice") for cell in CELLS},
}
REDUCTION_CORNERS = ("tt", "ss_wcs", "ff_bcs")
# largest crossing difference of the reduced from the full extraction, counts
REDUCTION_LIMIT = 0.25

TRAN_FILE = "proxy_tran.txt"
COLUMNS = ("time", "out", "dis", "rst")
CONVERSIONS = 2
# out is read this far into integration, T_u 176 of the conversion
PROBE_PERIODS = 160


class ProxyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conversion:
    count: int
    crossing: float
    probe: float


def header(corner=CORNER):
    """The corner's models of the kit's lv devices, the only ones the proxy holds, found through .spiceinit."""
    return "\n".join([f"* {corner}", f".lib cornerMOSlv.lib {spice.CORNERS[corner]}", ".option abstol=1e-15",
                      ".temp 27", ".param vdd=1.2"]) + "\n"


def netlist_paths(name, root=".", netlists=NETLISTS):
    paths = {cell: os.path.join(root, SCHEMATICS, f"{cell}.spice") for cell in CELLS}
    paths.update({cell: os.path.join(root, path) for cell, path in netlists[name].items()})
    missing = [path for path in paths.values() if not os.path.isfile(path)]
    if missing:
        raise ProxyError(f"{', '.join(missing)} missing; make reduced writes the schematics and the extraction")
    return paths


def prepare(name, parent, root=".", corner=CORNER, netlists=NETLISTS):
    """A new run folder for one netlist, holding its header and cells, and the deck composed for it."""
    paths = netlist_paths(name, root, netlists)
    folder = tempfile.mkdtemp(prefix=f"{name}_{corner}_", dir=parent)
    header_path = os.path.join(folder, "header.spice")
    cells_path = os.path.join(folder, "cells.spice")
    with open(header_path, "w") as handle:
        handle.write(header(corner))

    cells = []
    for path in paths.values():
        with open(path) as handle:
            cells.append(handle.read().rstrip() + "\n")
    with open(cells_path, "w") as handle:
        handle.write("".join(cells))

    deck = bench.compose(bench.deck_text("proxy", root), corner, header_path, cells_path)
    return folder, deck


def measure(folder):
    """Count, crossing and out at PROBE_PERIODS of integration of each conversion of one run."""
    path = os.path.join(folder, TRAN_FILE)
    found = read_columns(path, COLUMNS)
    time = found["time"]
    if time.size < 2:
        raise MeasureError(f"{path} holds no transient")
    check_time(path, time)

    conversions = []
    for start, edge, end in phases(path, time, found["rst"], found["dis"], CONVERSIONS):
        count, counts = crossing(time, found["out"], edge, end, path=path)
        probe = float(np.interp(start + PROBE_PERIODS * PERIOD, time, found["out"]))
        conversions.append(Conversion(count, counts, probe))
    return conversions


def table(results):
    """Lines of the comparison, results holding each netlist's conversions."""
    lines = [f"{'netlist':<12}{'conversion':>11}{'count':>7}{'crossing':>11}{'out at T_u 176 (mV)':>21}"]
    for name, conversions in results.items():
        for index, conversion in enumerate(conversions):
            lines.append(f"{name:<12}{index:>11}{conversion.count:>7}{conversion.crossing:>11.4f}"
                         f"{conversion.probe * 1e3:>21.3f}")

    schematic, extraction = results["schematic"][-1], results["extraction"][-1]
    lines.append(f"extraction - schematic, conversion {CONVERSIONS - 1}: "
                 f"count {extraction.count - schematic.count:+d}, "
                 f"crossing {extraction.crossing - schematic.crossing:+.4f}, "
                 f"out at T_u 176 {(extraction.probe - schematic.probe) * 1e3:+.3f} mV")
    return lines


def reduction_table(results, limit=REDUCTION_LIMIT):
    """Lines of the reduced against the full extraction, results holding each (netlist, corner) run's
    conversions and seconds, and the corners and conversions whose crossings differ by more than limit."""
    lines = [f"{'corner':<8}{'netlist':<9}{'seconds':>9}" + "".join(
        f"{f'count {index}':>9}{f'crossing {index}':>12}" for index in range(CONVERSIONS))]
    over = []
    for corner in REDUCTION_CORNERS:
        for name in REDUCTION:
            conversions, seconds = results[name, corner]
            lines.append(f"{corner:<8}{name:<9}{seconds:>9.1f}" + "".join(
                f"{conversion.count:>9}{conversion.crossing:>12.4f}" for conversion in conversions))
        differences = [reduced.crossing - full.crossing
                       for full, reduced in zip(results["full", corner][0], results["reduced", corner][0])]
        lines.append(f"{corner:<8}reduced - full, crossings " + ", ".join(f"{value:+.4f}" for value in differences))
        over += [f"{corner} conversion {index} ({value:+.4f} counts)" for index, value in enumerate(differences)
                 if not abs(value) <= limit]
    return lines, over


def timed(deck, folder):
    start = time.monotonic()
    log = bench.execute(deck, folder, spice.environment())
    return log, time.monotonic() - start


def reduction(parser, args):
    """The proxy on every cell's full and reduced extraction at three corners, args.jobs runs at once."""
    try:
        parent = os.path.abspath(args.folder or tempfile.mkdtemp(prefix="pleqo_reduction_"))
        runs = {(name, corner): prepare(name, parent, corner=corner, netlists=REDUCTION)
                for corner in REDUCTION_CORNERS for name in REDUCTION}
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            done = {key: pool.submit(timed, deck, folder) for key, (folder, deck) in runs.items()}
            finished = {key: future.result() for key, future in done.items()}
        results = {key: (measure(folder), finished[key][1]) for key, (folder, _) in runs.items()}
    except (ProxyError, MeasureError, bench.BenchError, levels.LevelsError, *cli.ERRORS) as error:
        cli.stop(parser, error)
    lines, over = reduction_table(results)
    print("\n".join(lines))
    for key, (folder, _) in runs.items():
        print(f"{key[0]:<8} {key[1]:<7} {folder}  stepping_failed = "
              f"{len(bench.FAILED_STEPPING.findall(finished[key][0]))}")
    if over:
        print(f"python3 -m pleqo.proxy: reduced and full extraction differ by more than {REDUCTION_LIMIT} count at "
              f"{'; '.join(over)}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = cli.Parser(prog="python3 -m pleqo.proxy",
                        description="the subtractor's schematic against its reduced extraction in two chained "
                                    "conversions of a mixed vector, at tt")
    parser.add_argument("--folder", help="parent of the ngspice run folders (a temporary folder by default)")
    parser.add_argument("--reduction", action="store_true",
                        help="every cell's full against its reduced extraction at tt, ss_wcs and ff_bcs instead")
    parser.add_argument("--jobs", type=int, default=len(REDUCTION) * len(REDUCTION_CORNERS),
                        help="ngspice runs at once with --reduction, one core each (6)")
    args = parser.parse_args(argv)
    cli.check_folder(parser, "--folder", args.folder)
    if args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")
    cli.check_simulator(parser)
    if args.folder:
        try:
            os.makedirs(args.folder, exist_ok=True)
        except OSError as error:
            cli.stop(parser, error)
    if args.reduction:
        return reduction(parser, args)

    try:
        parent = os.path.abspath(args.folder or tempfile.mkdtemp(prefix="pleqo_proxy_"))
        runs = {name: prepare(name, parent) for name in NETLISTS}
        with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
            done = {name: pool.submit(bench.execute, deck, folder, spice.environment())
                    for name, (folder, deck) in runs.items()}
            logs = {name: future.result() for name, future in done.items()}
        results = {name: measure(folder) for name, (folder, _) in runs.items()}
    except (ProxyError, MeasureError, bench.BenchError, levels.LevelsError, *cli.ERRORS) as error:
        cli.stop(parser, error)

    print("\n".join(table(results)))
    for name, (folder, _) in runs.items():
        print(f"{name:<12}{folder}  stepping_failed = {len(bench.FAILED_STEPPING.findall(logs[name]))}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "python3 -m pleqo.proxy"))
