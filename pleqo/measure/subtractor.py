import os
from dataclasses import dataclass

import numpy as np

from .. import sizing
from ..sizing import COUNT_PERIOD
from .common import SLACK, MeasureError, read_columns

# T_u in which the subtractor drives out in a conversion: integrate and settle
WINDOW_PERIODS = 576

# cases of row currents, out range and chop levels in V
SUBTRACTOR_CASES = 8
SUBTRACTOR_OUT = (0.3, 0.9)
SUBTRACTOR_COLUMNS = ("case", "out", "ip", "in", "iout", "chop")
CHOP_LOW = 0.1
CHOP_HIGH = 0.6

# leakage can take a row current this far below zero
LEAKAGE = 1e-12

# ip - in of smaller magnitude gives the output no sign to check
SIGN_CURRENT = 1e-9


def span_pct(current):
    """Charge of a steady current over the window in which the subtractor drives out, in percent of the
    full-scale span charge."""
    charge = abs(current) * WINDOW_PERIODS * COUNT_PERIOD
    return charge / (sizing.SPAN * sizing.INTEGRATION_CAPACITANCE) * 100


@dataclass(frozen=True)
class SubtractorErrors:
    """Output current errors iout - (ip - in) of the subtractor testbench.

    Every field holds one array for chop low and one for chop high, and partner gives the row of the
    chop high file at the same case and out as each row of the chop low file.
    """

    case: tuple
    out: tuple
    current_p: tuple
    current_n: tuple
    error: tuple
    partner: np.ndarray

    @property
    def worst(self):
        """(chopped, case, out, error) of the largest error, chop low and then the earlier row on a tie."""
        largest = [float(np.max(np.abs(error))) for error in self.error]
        chopped = int(largest[1] > largest[0])
        row = int(np.argmax(np.abs(self.error[chopped])))
        return chopped, int(self.case[chopped][row]), float(self.out[chopped][row]), float(self.error[chopped][row])

    @property
    def offset(self):
        """Largest error magnitude with the rows off, over both chop levels."""
        return max(float(np.max(np.abs(error[case == 0]))) for case, error in zip(self.case, self.error))

    @property
    def wrong_sign(self):
        """Points where the output flows against an ip - in of more than SIGN_CURRENT."""
        count = 0
        for current_p, current_n, error in zip(self.current_p, self.current_n, self.error):
            ideal = current_p - current_n
            count += int(np.sum((np.abs(ideal) > SIGN_CURRENT) & ((error + ideal) * ideal < 0)))
        return count

    @property
    def chop_change(self):
        """Largest change of the error between chop low and chop high at one case and out."""
        return float(np.max(np.abs(self.error[1][self.partner] - self.error[0])))


def subtractor_file(path, chopped, cases=SUBTRACTOR_CASES):
    """Case, out, ip, in and output error of one chop level, checked against the sweep the bench runs."""
    found = read_columns(path, SUBTRACTOR_COLUMNS)
    case, out, chop = found["case"], found["out"], found["chop"]

    # chop level of the file
    wrong = chop < CHOP_HIGH if chopped else chop > CHOP_LOW
    if wrong.any():
        index = int(np.argmax(wrong))
        limit = f"at least {CHOP_HIGH:g} V" if chopped else f"at most {CHOP_LOW:g} V"
        raise MeasureError(f"{path}: chop is {chop[index]:.4g} V at point {index + 1}, "
                           f"the file is for chop {'high' if chopped else 'low'} ({limit})")

    # cases
    whole = np.round(case)
    wrong = (np.abs(case - whole) > SLACK) | (whole < 0) | (whole > cases)
    if wrong.any():
        index = int(np.argmax(wrong))
        raise MeasureError(f"{path}: case {case[index]:.6g} at point {index + 1} is not a whole number "
                           f"from 0 to {cases}")
    case = whole.astype(int)
    missing = sorted(set(range(cases + 1)) - set(case.tolist()))
    if missing:
        raise MeasureError(f"{path}: no points for case {', '.join(str(number) for number in missing)}")

    # row currents
    for name in ("ip", "in"):
        wrong = found[name] < -LEAKAGE
        if wrong.any():
            index = int(np.argmax(wrong))
            raise MeasureError(f"{path}: {name} is {found[name][index] * 1e12:.4g} pA at case {case[index]}, "
                               f"out {out[index] * 1e3:.6g} mV, the rows must sink current")

    # out range of every case
    low, high = SUBTRACTOR_OUT
    for number in range(cases + 1):
        levels = out[case == number]
        if levels.min() > low + SLACK or levels.max() < high - SLACK:
            raise MeasureError(f"{path}: out covers {levels.min() * 1e3:.6g} mV to {levels.max() * 1e3:.6g} mV "
                               f"in case {number}, it must reach {low * 1e3:.0f} mV and {high * 1e3:.0f} mV")

    error = found["iout"] - (found["ip"] - found["in"])
    return case, out, found["ip"], found["in"], error


def chop_partners(paths, cases, outs):
    """Row of the second file at the same case and out as each row of the first."""
    same = (cases[0][:, None] == cases[1][None, :]) & (np.abs(outs[0][:, None] - outs[1][None, :]) <= SLACK)
    for first, counts in enumerate((same.sum(axis=1), same.sum(axis=0))):
        wrong = np.flatnonzero(counts != 1)
        if wrong.size:
            index = wrong[0]
            raise MeasureError(f"case {cases[first][index]}, out {outs[first][index] * 1e3:.6g} mV of {paths[first]} "
                               f"matches {counts[index]} points of {paths[1 - first]}, 1 is needed")
    return np.argmax(same, axis=1)


def subtractor_folder(folder):
    """Output errors of a subtractor bench run folder, chop low from subtractor_0.txt and high from subtractor_1.txt."""
    paths = [os.path.join(folder, f"subtractor_{chopped}.txt") for chopped in (0, 1)]
    files = [subtractor_file(path, chopped) for chopped, path in enumerate(paths)]
    case, out, current_p, current_n, error = (tuple(arrays) for arrays in zip(*files))
    return SubtractorErrors(case, out, current_p, current_n, error, chop_partners(paths, case, out))


def print_subtractor(result):
    chopped, case, out, error = result.worst
    print(f"error_pct = {span_pct(error):.4f}")
    print(f"error_pa = {error * 1e12:.4f}")
    print(f"worst_chopped = {chopped}")
    print(f"worst_case = {case}")
    print(f"worst_out_mv = {out * 1e3:.1f}")
    print(f"offset_pct = {span_pct(result.offset):.4f}")
    print(f"wrong_sign = {result.wrong_sign}")
    print(f"chop_pct = {span_pct(result.chop_change):.4f}")
