from dataclasses import dataclass

import numpy as np

from ..sizing import WEIGHT
from .common import SLACK, MeasureError, not_rising, read_columns

GM_COLUMNS = ("w", "isum_p", "isum_n")

# local fit around each weight: half-width in V, points needed inside it
WINDOW = 0.01
FIT_POINTS = 5
FIT_ORDER = 3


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
    index = not_rising(weight)
    if index is not None:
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
    try:
        return gm_flatness(columns["w"], columns["isum_p"] - columns["isum_n"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def print_gm(result):
    print(f"deviation_pct = {result.deviation_pct:.4f}")
    print(f"g0_ns = {result.g_zero * 1e9:.4f}")
    print(f"gn_ratio = {result.ratio_low:.5f}")
    print(f"gp_ratio = {result.ratio_high:.5f}")
