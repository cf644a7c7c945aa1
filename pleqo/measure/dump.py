from dataclasses import dataclass

import numpy as np

from .. import sizing
from .common import SLACK, MeasureError, not_rising, read_columns

# rows the bench steers onto the summing nets, from none to all
DUMP_ROWS = 8
DUMP_COLUMNS = ("k", "idump", "dump", "sum_p", "sum_n")


@dataclass(frozen=True)
class DumpLevels:
    """Dump voltage against both summing nets at each count of rows steered onto them."""

    rows_on: np.ndarray
    idump: np.ndarray
    offset_p: np.ndarray
    offset_n: np.ndarray

    def offset(self, point):
        """dump - sum of larger magnitude at one point, sum_p on a tie."""
        return float(max(self.offset_p[point], self.offset_n[point], key=abs))

    @property
    def worst(self):
        """(rows on, "p" or "n", dump - sum) of the largest offset, the earlier point and then sum_p on a tie."""
        offsets = np.column_stack([self.offset_p, self.offset_n])
        point, net = divmod(int(np.argmax(np.abs(offsets))), 2)
        return int(round(self.rows_on[point])), "pn"[net], float(offsets[point, net])


def dump_levels(path, rows=DUMP_ROWS, row=None):
    """Offsets of the dump net from the summing nets at each k of the dump-holder testbench."""
    tail = (row or sizing.design()).tail_current
    found = read_columns(path, DUMP_COLUMNS)
    rows_on = found["k"]

    # a row is half switched between whole k, so only whole k are column states
    listed = " ".join(f"{value:g}" for value in rows_on[:12]) + (" ..." if rows_on.size > 12 else "")
    if (rows_on.size < 2 or not_rising(rows_on) is not None or abs(rows_on[0]) > SLACK
            or abs(rows_on[-1] - rows) > SLACK):
        raise MeasureError(f"{path}: k must rise from 0 to {rows}, not {listed or 'empty'}")
    whole = np.abs(rows_on - np.round(rows_on)) <= SLACK
    if not np.array_equal(np.round(rows_on[whole]), np.arange(rows + 1, dtype=float)):
        raise MeasureError(f"{path}: k must pass every whole value from 0 to {rows}, not {listed}")
    rows_on, idump = np.round(rows_on[whole]), found["idump"][whole]

    # current the rows sink from dump
    for count, current in zip(rows_on[:-1], idump[:-1]):
        if current <= 0:
            raise MeasureError(f"{path}: idump is {current * 1e9:.4g} nA at k = {count:.0f}, "
                               f"the rows must sink current from dump")
    steps = np.diff(idump)
    if np.any(steps >= 0):
        count = int(np.argmax(steps >= 0))
        raise MeasureError(f"{path}: idump does not fall from k = {count} to k = {count + 1} "
                           f"({idump[count] * 1e9:.4g} nA to {idump[count + 1] * 1e9:.4g} nA)")

    # every row dumped at k = 0 and none at k = rows
    largest = float(np.max(idump))
    if largest < (rows - 0.5) * tail:
        raise MeasureError(f"{path}: idump reaches only {largest / tail:.3g} tails ({largest * 1e9:.4g} nA), "
                           f"the sweep never dumped every row")
    if abs(idump[-1]) >= 0.5 * tail:
        raise MeasureError(f"{path}: idump is {idump[-1] * 1e9:.4g} nA at k = {rows}, "
                           f"it must stay below half a tail ({0.5 * tail * 1e9:.4g} nA)")

    dump = found["dump"][whole]
    return DumpLevels(rows_on, idump, dump - found["sum_p"][whole], dump - found["sum_n"][whole])


def print_dump(result):
    rows_on, net, offset = result.worst
    print(f"offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"offset_signed_mv = {offset * 1e3:.4f}")
    print(f"worst_rows_on = {rows_on}")
    print(f"worst_net_p = {int(net == 'p')}")
    print(f"dump_na_max = {float(np.max(result.idump)) * 1e9:.4f}")
    print(f"offset_empty_mv = {result.offset(0) * 1e3:.4f}")
    print(f"offset_full_mv = {result.offset(-1) * 1e3:.4f}")
