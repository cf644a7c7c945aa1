import math
import sys
from dataclasses import dataclass

import numpy as np

from . import cli
from .sizing import WEIGHT

GM_COLUMNS = ("w", "isum_p", "isum_n")

# local fit around each weight: half-width in V, points needed inside it
WINDOW = 0.01
FIT_POINTS = 5
FIT_ORDER = 3

# ngspice writes sweep values with rounding, so the ends and windows get 1 uV of slack
SLACK = 1e-6


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Flatness:
    g_zero: float
    g_low: float
    g_high: float

    @property
    def ratio_low(self):
        return self.g_low / self.g_zero

    @property
    def ratio_high(self):
        return self.g_high / self.g_zero

    @property
    def deviation_pct(self):
        return 100 * max(abs(self.ratio_low - 1), abs(self.ratio_high - 1))


def read_columns(path, names):
    """Named columns of a wrdata file written with wr_vecnames, every row complete and finite."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path} is not a text file (byte {error.start})") from None

    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")
    header = numbered[0][1]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: the header line has no column {', '.join(missing)}")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value in '{' '.join(fields)}'")
        rows.append(values)

    data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    return {name: data[:, header.index(name)] for name in names}


def slope_at(x, y, centre, window=WINDOW, points=FIT_POINTS, order=FIT_ORDER):
    """dy/dx at centre from a least-squares polynomial over the points within window of it."""
    inside = np.abs(x - centre) <= window + SLACK
    count = int(inside.sum())
    if count < points:
        raise MeasureError(f"{count} points within {window * 1e3:g} mV of {centre * 1e3:g} mV, "
                           f"{points} are needed")

    # fit in mV about the centre to keep the normal equations well conditioned
    offsets = (x[inside] - centre) * 1e3
    coefficients = np.polyfit(offsets, y[inside], order)
    return coefficients[-2] * 1e3


def gm_flatness(weight, difference, span=WEIGHT, window=WINDOW):
    """Incremental G_m of difference(weight) at -span, 0 and +span."""
    weight = np.asarray(weight, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if weight.size < 3 * FIT_POINTS:
        raise MeasureError(f"the sweep has {weight.size} points, at least {3 * FIT_POINTS} are needed")
    steps = np.diff(weight)
    if not np.all(steps > 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"the weight is not rising at point {index + 1} ({weight[index] * 1e3:g} mV)")
    reach = span + window - SLACK
    if weight[0] > -reach or weight[-1] < reach:
        raise MeasureError(f"the sweep covers {weight[0] * 1e3:g} mV to {weight[-1] * 1e3:g} mV, "
                           f"it must reach -{reach * 1e3:.0f} mV and +{reach * 1e3:.0f} mV")

    result = Flatness(*(slope_at(weight, difference, centre, window) for centre in (0.0, -span, span)))
    if result.g_zero <= 0:
        raise MeasureError(f"G_m at 0 mV is {result.g_zero * 1e9:.4g} nS, it must be positive "
                           f"(sum_p must rise with the weight)")
    return result


def gm_file(path):
    """Flatness from the gm testbench sweep, G_m = d(isum_p - isum_n)/dw with the currents the row sinks."""
    columns = read_columns(path, GM_COLUMNS)
    return gm_flatness(columns["w"], columns["isum_p"] - columns["isum_n"])


def main(argv=None):
    parser = cli.Parser(prog="python3 -m pleqo.measure", description="figures of a testbench from the data it wrote")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("gm", help="G_m flatness from the gm testbench sweep")
    command.add_argument("sweep", help="wrdata file with the columns w, isum_p and isum_n")
    args = parser.parse_args(argv)

    try:
        result = gm_file(args.sweep)
    except MeasureError as error:
        parser.exit(1, f"{parser.prog} {args.command}: {error}\n")

    print(f"deviation_pct = {result.deviation_pct:.4f}")
    print(f"g0_ns = {result.g_zero * 1e9:.4f}")
    print(f"gn_ratio = {result.ratio_low:.5f}")
    print(f"gp_ratio = {result.ratio_high:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
