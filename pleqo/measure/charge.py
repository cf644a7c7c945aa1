import os
from dataclasses import dataclass

import numpy as np

from .. import sizing
from ..sizing import COUNT_PERIOD
from .common import SLACK, MeasureError, check_time, high_level, read_columns

# phases in T_u, codes in the order they run, weights in mV as in the file names
RESET_PERIODS = 16
CONVERSION_PERIODS = 592
# integrate and settle of the charge testbench's conversions
WINDOW_PERIODS = 320
WARM_UP_CODE = 255
CHARGE_CODES = (1, 2, 4, 16, 64, 255)
CHARGE_WEIGHTS = (100, 0, -100)
STEADY_FILE = "charge_steady.txt"
STEADY_COLUMNS = ("w", "isum_p", "isum_n")
CHARGE_COLUMNS = ("time", "w", "pwm", "q_p", "q_n", "q_dump")

# slack of a pwl corner among the time points, and of a pulse width in T_u
TIME_SLACK = 5e-12
CODE_SLACK = 0.01


@dataclass(frozen=True)
class Charges:
    differences: dict
    charges: dict
    tail: float
    period: float = COUNT_PERIOD
    count: float = sizing.count_charge()

    def error(self, weight_mv, code):
        """Q(d) - d dI T_u in coulombs."""
        return self.charges[weight_mv, code] - code * self.differences[weight_mv] * self.period

    @property
    def worst(self):
        return max(self.charges, key=lambda key: abs(self.error(*key)))

    @property
    def error_counts(self):
        return abs(self.error(*self.worst)) / self.count

    @property
    def edge_fc(self):
        return self.error(0, max(CHARGE_CODES)) * 1e15


def steady_differences(path):
    """isum_p - isum_n of the operating point at each weight, with the sign that the weight must give."""
    columns = read_columns(path, STEADY_COLUMNS)
    differences = {}
    for weight_mv in CHARGE_WEIGHTS:
        rows = np.flatnonzero(np.abs(columns["w"] - weight_mv * 1e-3) <= SLACK)
        if rows.size != 1:
            raise MeasureError(f"{path}: {rows.size} operating points at {weight_mv:+d} mV, 1 is needed")
        differences[weight_mv] = float(columns["isum_p"][rows[0]] - columns["isum_n"][rows[0]])

    for weight_mv, difference in differences.items():
        if weight_mv and weight_mv * difference <= 0:
            raise MeasureError(f"{path}: isum_p - isum_n is {difference * 1e9:.4g} nA at {weight_mv:+d} mV, "
                               f"sum_p must sink more than sum_n at a positive weight and less at a negative one")
    return differences


def point_at(path, time, instant):
    index = int(np.argmin(np.abs(time - instant)))
    if abs(time[index] - instant) > TIME_SLACK:
        raise MeasureError(f"{path}: no time point within {TIME_SLACK * 1e12:g} ps of {instant * 1e6:.6g} us")
    return index


def window_charges(path, weight_mv):
    """Charge q_p - q_n of each code's window and the mean current of the last conversion into all three nets.

    The file starts with a warm-up conversion, so the codes run from the second conversion on.
    """
    columns = read_columns(path, CHARGE_COLUMNS)
    time = columns["time"]
    if time.size < 2:
        raise MeasureError(f"{path} has {time.size} time points")
    check_time(path, time)
    off = np.abs(columns["w"] - weight_mv * 1e-3) > SLACK
    if off.any():
        index = int(np.argmax(off))
        raise MeasureError(f"{path}: the weight is {columns['w'][index] * 1e3:.6g} mV at point {index + 1}, "
                           f"{weight_mv:+d} mV is expected")

    # the pulse of every conversion, warm-up included, against the code it should carry
    high = high_level(path, "pwm", columns["pwm"])
    period = COUNT_PERIOD
    length = CONVERSION_PERIODS * period
    sequence = (WARM_UP_CODE,) + CHARGE_CODES
    if time[-1] < len(sequence) * length - TIME_SLACK:
        done = int((time[-1] + TIME_SLACK) // length)
        raise MeasureError(f"{path}: the data ends at {time[-1] * 1e6:.6g} us, before conversion {done + 1} "
                           f"(code {sequence[done]}) ends at {(done + 1) * length * 1e6:.6g} us")
    for number, code in enumerate(sequence):
        start, stop = (point_at(path, time, instant) for instant in (number * length, (number + 1) * length))
        width = np.trapezoid(columns["pwm"][start:stop + 1], time[start:stop + 1]) / (high * period)
        if abs(width - code) > CODE_SLACK:
            raise MeasureError(f"{path}: conversion {number + 1} has a pulse of {width:.4g} T_u "
                               f"where code {code} is expected")

    difference = columns["q_p"] - columns["q_n"]
    charges = {}
    for number, code in enumerate(CHARGE_CODES, start=1):
        begin = number * length + RESET_PERIODS * period
        start, stop = (point_at(path, time, instant) for instant in (begin, begin + WINDOW_PERIODS * period))
        charges[code] = float(difference[stop] - difference[start])

    total = columns["q_p"] + columns["q_n"] + columns["q_dump"]
    last = len(CHARGE_CODES) * length
    start, stop = (point_at(path, time, instant) for instant in (last, last + length))
    return charges, float(total[stop] - total[start]) / length


def charge_folder(folder):
    """Charges of a charge bench run folder, with the tail current at zero weight."""
    differences = steady_differences(os.path.join(folder, STEADY_FILE))
    charges = {}
    tails = {}
    for weight_mv in CHARGE_WEIGHTS:
        found, tails[weight_mv] = window_charges(os.path.join(folder, f"charge_{weight_mv}.txt"), weight_mv)
        charges.update({(weight_mv, code): charge for code, charge in found.items()})
    return Charges(differences, charges, tails[0])


def print_charge(result):
    worst_weight, worst_code = result.worst
    print(f"error_counts = {result.error_counts:.4f}")
    print(f"edge_fc = {result.edge_fc:.4f}")
    print(f"worst_weight_mv = {worst_weight}")
    print(f"worst_code = {worst_code}")
    for weight_mv, name in zip(CHARGE_WEIGHTS, ("pos", "zero", "neg")):
        print(f"di_{name}_na = {result.differences[weight_mv] * 1e9:.5g}")
    for code in CHARGE_CODES:
        print(f"code{code}_counts = {result.error(max(CHARGE_WEIGHTS), code) / result.count:.4f}")
    print(f"tail_na = {result.tail * 1e9:.4f}")
